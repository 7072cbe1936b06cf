* ============================================================================
* rig.inc -- analog top with supplies, vcm, controls and ADC load
* ============================================================================
* The deck that includes this sets vicm, feeds ip0 and in0 and drives clks.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrv  drv  0 {dvdd}
vvcm  vcmr 0 0.85
rvcm  vcmr vcm 1k
rsp   ip0 inp 20
rsn   in0 inn 20

* ----------------------------------------------------------------------------
* Controls from kit cells: chopping on, bias on, reset off
* ----------------------------------------------------------------------------
xbclk  chop_clk clks drv 0 sg13g2_buf_1
xben   chop_en  drv  drv 0 sg13g2_buf_1
xbbias bias_en  drv  drv 0 sg13g2_buf_1
xbrst  out_rst  0    drv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Amplifier and ADC load
* ----------------------------------------------------------------------------
xdut avdd dvdd 0 inp inn outp outn vcm chop_clk chop_en bias_en out_rst
+ apuchop_analog
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* Decks take the operating point from 'optran 0 0 0 2n 10u 5u', a transient
* with the supplies ramped from zero, because the level-shifter and clock
* latches defeat gmin and source stepping.
.options method=gear maxord=2 reltol=5e-4
