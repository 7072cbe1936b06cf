apuchop hold -- drift of the held ripple correction in power-down
* ============================================================================
* hold.sp -- drift of the held ripple correction in power-down
* ============================================================================
* As in the loop's block bench, the sampling inputs see a square wave while
* the amplifier runs with both choppers held straight, here 30 mV for four
* periods, and the output reset is low from the start, so four updates of the
* fast gear from 7.5 us set the hold about 90 mV apart. The output shift over
* the first three gives the input-referred correction per volt of hold
* difference. The square wave then stops, so the integrator comes back to
* the hold as in a settled loop, the clock stops low and the bias goes off at
* tsleep, as in power-down, where the output reset is low too. A reset
* raised at the entry stopped the run at ff_hot on a too small timestep at
* node vcm. The Gm4 pair's floating source settles for some 100 us after
* the entry and pulls the hold through its gate capacitance. Read from 70 to
* 100 us, 100 to 200 us and 200 to 300 us at ff_hot, the drift fell from 9.9
* to 4.8 and then -1.8 uV/ms at the input. The step up to 100 us is printed,
* and the drift is read from 100 to 250 us.
.include spice/core.spice

.param vicm=1.1
.param ampl=0.03
.param tper=5u
.param tsleep=33u

* ----------------------------------------------------------------------------
* Supplies, inputs, references
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm  vcmr 0 0.85
rvcm  vcmr vcm 1k
vip   ip0 0 {vicm}
vin   in0 0 {vicm}
rsp   ip0 inp 20
rsn   in0 inn 20

* ----------------------------------------------------------------------------
* Loop clocks for six periods, bias off from tsleep
* ----------------------------------------------------------------------------
vclk   clkg   0 pulse(0 {dvdd} 2.5u 1n 1n {tper/2-1n} {tper} 6)
rclk   clkg   clks 1k
cclk   clks   0 1p
xbclk  clk_d  clks dvdd 0 sg13g2_buf_1
xiclk  clk_db clk_d dvdd 0 sg13g2_inv_1
xlclk  clk_d  clk_db clk_h clk_hb dvdd avdd 0 apuchop_lshift
xben   en_d   dvdd dvdd 0 sg13g2_buf_1
xien   en_db  en_d dvdd 0 sg13g2_inv_1
xlen   en_d   en_db en_h en_hb dvdd avdd 0 apuchop_lshift
vbias  biasg  0 pwl(0 {dvdd} {tsleep} {dvdd} {tsleep+200n} 0)
rbias  biasg  biass 1k
cbias  biass  0 1p
xbbias bias_d biass dvdd 0 sg13g2_buf_1
xibias bias_db bias_d dvdd 0 sg13g2_inv_1
xlbias bias_d bias_db ben benb dvdd avdd 0 apuchop_lshift
vrst   rstg   0 0
rrst   rstg   rsts 1k
crst   rsts   0 1p
xbrst  rst_d  rsts dvdd 0 sg13g2_buf_1
xirst  rst_db rst_d dvdd 0 sg13g2_inv_1
xlrst  rst_d  rst_db rst rstb dvdd avdd 0 apuchop_lshift
xclk   clk_h  en_h ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd 0 apuchop_clkgen
xbias  ben    benb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias

* ----------------------------------------------------------------------------
* Square wave at the sampling inputs
* ----------------------------------------------------------------------------
vsqp  sqp0 0 pulse({0.85-ampl/2} {0.85+ampl/2} 2.5u 20n 20n {tper/2-20n} {tper} 4)
vsqn  sqn0 0 pulse({0.85+ampl/2} {0.85-ampl/2} 2.5u 20n 20n {tper/2-20n} {tper} 4)
rsqp  sqp0 sqp 100
rsqn  sqn0 sqn 100

xrrl  sqp sqn ia ib ph1 ph2 c1 c1b c2 c2b clk_h clk_hb rst rstb ben vbp vbpc vbn vbnc
+ vbnf avdd 0 apuchop_rrl

* ----------------------------------------------------------------------------
* Amplifier, choppers held straight, Gm4 on the hold
* ----------------------------------------------------------------------------
xrnet  inp inn sump sumn outp outn 0 apuchop_rnet
xcore  avdd 0 sump sumn o1p o1n avdd 0 0 avdd avdd 0 0 avdd cmc
+ vbp vbpc vbnc vbnf ia ib apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd 0 apuchop_cmfb
xst2   o1p o1n outp outn vcm rst rstb ben vbn avdd 0 apuchop_stage2
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u

bdiff vdiff 0 v=v(outp)-v(outn)
bhold vhold 0 v=v(ia)-v(ib)

* ----------------------------------------------------------------------------
* Correction per volt of hold difference, then the drift asleep
* ----------------------------------------------------------------------------
.meas tran v_before  find v(vdiff) at=7.4u
.meas tran v_after   find v(vdiff) at=22.4u
.meas tran h_before  find v(vhold) at=7.4u
.meas tran h_after   find v(vhold) at=22.4u
.meas tran uv_per_mv param='abs(1e3*(v_after-v_before)/21/(h_after-h_before))'
.meas tran h_asleep  find v(vhold) at=34.5u
.meas tran h_late    find v(vhold) at=100u
.meas tran h_end     find v(vhold) at=250u
.meas tran hold_mv   param='1e3*h_asleep'
.meas tran step_uv   param='1e3*(h_late-h_asleep)*uv_per_mv'
.meas tran hold_mv_per_ms param='1e3*(h_end-h_late)/150e-3'
.meas tran drift_uv_per_ms param='hold_mv_per_ms*uv_per_mv'

.options method=gear maxord=2 reltol=5e-4
.save v(vdiff) v(vhold)
.tran 2n 250u 0 10n
.control
optran 0 0 0 2n 10u 5u
run
quit
.endc
.end
