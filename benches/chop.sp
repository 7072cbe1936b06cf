apuchop chop -- offset and gain while chopping
* ============================================================================
* chop.sp -- offset and gain while chopping
* ============================================================================
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

vclk clks 0 pulse(0 {dvdd} 2.5u 1n 1n 2.499u 5u)

.param vicm=1.1
.param tseg=20u
.param tper=5u

* ----------------------------------------------------------------------------
* Shunt drop of 0, +20 mV and -20 mV
* ----------------------------------------------------------------------------
vip ip0 0 pwl(0 {vicm} {tseg} {vicm} {tseg+100n} {vicm+0.01} {2*tseg} {vicm+0.01}
+ {2*tseg+100n} {vicm-0.01})
vin in0 0 pwl(0 {vicm} {tseg} {vicm} {tseg+100n} {vicm-0.01} {2*tseg} {vicm-0.01}
+ {2*tseg+100n} {vicm+0.01})

* ----------------------------------------------------------------------------
* Averages over two whole periods at the end of each segment
* ----------------------------------------------------------------------------
bdiff vdiff 0 v=v(outp)-v(outn)
bcm   vcmo  0 v=(v(outp)+v(outn))/2
.meas tran vzero  avg v(vdiff) from={tseg-2*tper}   to={tseg}
.meas tran vplus  avg v(vdiff) from={2*tseg-2*tper} to={2*tseg}
.meas tran vminus avg v(vdiff) from={3*tseg-2*tper} to={3*tseg}
.meas tran vocmz  avg v(vcmo)  from={tseg-2*tper}   to={tseg}
.meas tran gain      param='(vplus-vminus)/0.04'
.meas tran offset_uv param='1e6*vzero/gain'
.meas tran vocm_v    param='vocmz'

.save v(vdiff) v(vcmo)
.tran 2n {3*tseg}
.control
optran 0 0 0 2n 20u 5u
run
* stop here, or batch mode runs the analysis a second time
quit
.endc
.end
