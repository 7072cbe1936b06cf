apuchop rrl -- per-period fractions of the ripple-reduction loop
* ============================================================================
* rrl.sp -- per-period fractions of the ripple-reduction loop
* ============================================================================
* The loop is opened at the sampling inputs, which see a square wave of
* +ampl in ph1 and -ampl in ph2, as a raw offset of ampl/21 leaves at the
* outputs. The amplifier runs with both choppers held straight, so each hold
* update moves its output by -k ampl, and k follows from two outputs taken
* just before successive updates. The output reset is low from the start,
* as in the chop bench, so the loop takes its first update one period after
* the clock starts (7.5 us), in the fast gear, and the run goes on through the
* gear change to three updates in the slow gear. A reset released during the
* run stopped it at tt on a too small timestep with the 10 ns step bound,
* three times at three placings of the release.
.include spice/core.spice

.param vicm=1.1
.param ampl=0.01
.param tper=5u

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
* Loop clocks: kit buffer, level shifters and clock generator
* ----------------------------------------------------------------------------
vclk   clkg   0 pulse(0 {dvdd} 2.5u 1n 1n {tper/2-1n} {tper})
rclk   clkg   clks 1k
cclk   clks   0 1p
xbclk  clk_d  clks dvdd 0 sg13g2_buf_1
xiclk  clk_db clk_d dvdd 0 sg13g2_inv_1
xlclk  clk_d  clk_db clk_h clk_hb dvdd avdd 0 apuchop_lshift
xben   en_d   dvdd dvdd 0 sg13g2_buf_1
xien   en_db  en_d dvdd 0 sg13g2_inv_1
xlen   en_d   en_db en_h en_hb dvdd avdd 0 apuchop_lshift
xlbias en_d   en_db ben benb dvdd avdd 0 apuchop_lshift
vrst   rstg   0 0
rrst   rstg   rsts 1k
crst   rsts   0 1p
xbrst  rst_d  rsts dvdd 0 sg13g2_buf_1
xirst  rst_db rst_d dvdd 0 sg13g2_inv_1
xlrst  rst_d  rst_db rst rstb dvdd avdd 0 apuchop_lshift
xclk   clk_h  en_h ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd 0 apuchop_clkgen
xbias  ben    benb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias

* ----------------------------------------------------------------------------
* Square wave at the sampling inputs, edges with the clock
* ----------------------------------------------------------------------------
* +ampl for the seven periods that the first seven updates take in, then
* -5 ampl, so that the slow updates move the output by some 0.4 mV each,
* well above the transient's tolerance, and back towards zero. A constant
* level of either source is the same in both halves and drops out.
vsqp  sqp0 sqpa pulse({0.85-ampl/2} {0.85+ampl/2} 2.5u 20n 20n {tper/2-20n} {tper} 7)
vsqp2 sqpa 0    pulse({5*ampl/2} {-5*ampl/2} 37.5u 20n 20n {tper/2-20n} {tper})
vsqn  sqn0 sqna pulse({0.85+ampl/2} {0.85-ampl/2} 2.5u 20n 20n {tper/2-20n} {tper} 7)
vsqn2 sqna 0    pulse({-5*ampl/2} {5*ampl/2} 37.5u 20n 20n {tper/2-20n} {tper})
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
xst2   o1p o1n outp outn vcm 0 avdd avdd vbn avdd 0 apuchop_stage2
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u

bdiff vdiff 0 v=v(outp)-v(outn)
bhold vhold 0 v=v(ia)-v(ib)
bcm   vhcm  0 v=(v(ia)+v(ib))/2

* ----------------------------------------------------------------------------
* Output just before each update, from the first at 7.5 us
* ----------------------------------------------------------------------------
.meas tran v1 find v(vdiff) at=7.4u
.meas tran v2 find v(vdiff) at=12.4u
.meas tran v3 find v(vdiff) at=17.4u
.meas tran v4 find v(vdiff) at=22.4u
.meas tran v5 find v(vdiff) at=27.4u
.meas tran v6 find v(vdiff) at=32.4u
.meas tran v7 find v(vdiff) at=37.4u
.meas tran v8 find v(vdiff) at=42.4u
.meas tran v9 find v(vdiff) at=47.4u
.meas tran v10 find v(vdiff) at=52.4u
.meas tran hold_cm_v find v(vhcm) at=52.4u

* An update counts as fast where it moves the output by more than a tenth of
* ampl. The fast fraction is read from the second update, because the first
* takes in a period that starts with the clock. The slow fraction is read
* from the last update, the second to take in the -5 ampl square wave, since
* the first compares a ph1 level of -5 ampl with a ph2 level of +ampl.
.meas tran rrl_fast param='-(v3-v2)/ampl'
.meas tran rrl_slow param='(v10-v9)/(5*ampl)'
.meas tran fast_updates param='(abs(v2-v1) > ampl/10) + (abs(v3-v2) > ampl/10)
+ + (abs(v4-v3) > ampl/10) + (abs(v5-v4) > ampl/10) + (abs(v6-v5) > ampl/10)
+ + (abs(v7-v6) > ampl/10) + (abs(v8-v7) > ampl/10)'

.options method=gear maxord=2 reltol=5e-4
.save v(vdiff) v(vhold) v(vhcm)
.tran 2n 52.5u 0 10n
.control
optran 0 0 0 2n 10u 5u
run
quit
.endc
.end
