* ============================================================================
* analog.spice -- all analog blocks of apuchop
* ============================================================================

.subckt apuchop_analog avdd dvdd vss inp inn outp outn vcm chop_clk chop_en
+ bias_en out_rst

* ----------------------------------------------------------------------------
* Control into the avdd domain
* ----------------------------------------------------------------------------
xiclk  clkb   chop_clk dvdd vss sg13g2_inv_1
xien   enb_d  chop_en  dvdd vss sg13g2_inv_1
xibias biasb  bias_en  dvdd vss sg13g2_inv_1
xirst  rstb_d out_rst  dvdd vss sg13g2_inv_1
xlclk  chop_clk clkb   clk_h  clk_hb  dvdd avdd vss apuchop_lshift
xlen   chop_en  enb_d  en_h   en_hb   dvdd avdd vss apuchop_lshift
xlbias bias_en  biasb  ben    benb    dvdd avdd vss apuchop_lshift
xlrst  out_rst  rstb_d rst    rstb    dvdd avdd vss apuchop_lshift

* ----------------------------------------------------------------------------
* Chopper phases and bias
* ----------------------------------------------------------------------------
xclk   clk_h en_h ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd vss apuchop_clkgen
xbias  ben benb avdd vss vbp vbpc vbn vbnc vbnf apuchop_bias

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xrnet  inp inn sump sumn outp outn vss apuchop_rnet
xcore  avdd vss sump sumn o1p o1n ph1 ph1b ph2 ph2b c1 c1b c2 c2b cmc
+ vbp vbpc vbnc vbnf ia ib apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd vss apuchop_cmfb
xst2   o1p o1n outp outn vcm rst rstb ben vbn avdd vss apuchop_stage2

* ----------------------------------------------------------------------------
* Ripple-reduction loop
* ----------------------------------------------------------------------------
xrrl   outp outn ia ib ph1 ph2 c1 c1b c2 c2b clk_h clk_hb rst rstb ben vbp vbpc vbn
+ vbnc vbnf avdd vss apuchop_rrl

* wire loads on the long bias and phase nets
xcwb1 vbp  vss cparasitic c=50f
xcwb2 vbpc vss cparasitic c=50f
xcwb3 vbn  vss cparasitic c=50f
xcwb4 vbnc vss cparasitic c=50f
xcwb5 vbnf vss cparasitic c=50f
xcwb6 cmc  vss cparasitic c=30f

.ends apuchop_analog
