apuchop chop -- offset, gain and common mode while chopping
* ============================================================================
* chop.sp -- offset, gain and common mode while chopping
* ============================================================================
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

.param vicm=1.1
.param duty=0.5
.param tseg=7.5u
.param tper=5u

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
vip ip0 0 pwl(0 {vicm} {tseg} {vicm} {tseg+100n} {vicm+0.01} {2*tseg} {vicm+0.01}
+ {2*tseg+100n} {vicm-0.01})
vin in0 0 pwl(0 {vicm} {tseg} {vicm} {tseg+100n} {vicm-0.01} {2*tseg} {vicm-0.01}
+ {2*tseg+100n} {vicm+0.01})

.include benches/chop_meas.inc

.save v(vdiff) v(vcmo)
.tran 2n {3*tseg}
.control
optran 0 0 0 2n 10u 5u
run
* stop here, or batch mode runs the analysis a second time
quit
.endc
.end
