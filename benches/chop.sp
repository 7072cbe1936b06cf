apuchop chop -- offset, gain and common mode while chopping
* ============================================================================
* chop.sp -- offset, gain and common mode while chopping
* ============================================================================
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

.param vicm=1.1
.param duty=0.5
.param tper=5u
.param tlast=1.5u

* The zero segment ends after seven periods of chopping, when the
* ripple-reduction loop has settled on the mismatch samples at tt. Rows that
* read only the offset or the common mode set tz to 7.5 us.
.param tz=37.5u

* ----------------------------------------------------------------------------
* Chopper clock, high for duty times the period
* ----------------------------------------------------------------------------
* The generator is rounded by 1 kOhm and 1 pF, because its sharp corners at
* the kit buffer input stopped one mismatch sample with a timestep error.
vclk clkg 0    pulse(0 {dvdd} 2.5u 1n 1n {duty*tper-1n} {tper})
rclk clkg clks 1k
cclk clks 0    1p

* ----------------------------------------------------------------------------
* Shunt drop of 0, +20 mV and -20 mV
* ----------------------------------------------------------------------------
* Each step comes at a ph1 start, at tz and tz + 2 tper, where it moves the
* ripple-reduction correction most: the loop integrates what the step leaves
* in the rest of that half period, and the next half does not take it back.
* The gain row is read at this placing so that it carries the step's
* correction. tstep moves the steps later into the period.
.param tstep=0
vip ip0 0 pwl(0 {vicm} {tz+tstep} {vicm} {tz+tstep+100n} {vicm+0.01}
+ {tz+2*tper+tstep} {vicm+0.01} {tz+2*tper+tstep+100n} {vicm-0.01})
vin in0 0 pwl(0 {vicm} {tz+tstep} {vicm} {tz+tstep+100n} {vicm-0.01}
+ {tz+2*tper+tstep} {vicm-0.01} {tz+2*tper+tstep+100n} {vicm+0.01})

.include benches/chop_meas.inc

.save v(vdiff) v(vcmo)

* Steps of up to 10 ns between the clock edges: the decks with the extracted
* core once stopped on a too small timestep with this bound, which the
* rounded clock source above cured for this deck.
.tran 2n {tz+4*tper} 0 10n
.control
optran 0 0 0 2n 10u 5u
run
wrdata chop.txt v(vdiff)
* stop here, or batch mode runs the analysis a second time
quit
.endc
.end
