* ============================================================================
* offset.sp -- output at zero input while chopping
* ============================================================================
.param vicm=1.1
.param tper=5u

.include $ROOT/benches/rig.inc

* ----------------------------------------------------------------------------
* Chopper clock and zero input
* ----------------------------------------------------------------------------
vclk  clkg 0    pulse(0 {dvdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rclk  clkg clks 1k
cclk  clks 0    1p
vip   ip0  0    {vicm}
vin   in0  0    {vicm}

* ----------------------------------------------------------------------------
* Two whole periods after half a period of settling
* ----------------------------------------------------------------------------
bdiff vdiff 0 v=v(outp)-v(outn)
bsup  isup  0 v=-(i(vavdd)+i(vdvdd))
.meas tran vzero avg v(vdiff) from={tper/2} to={5*tper/2}
.meas tran isum  avg v(isup)  from={tper/2} to={5*tper/2}
.meas tran vend  find v(vdiff) at={5*tper/2-1n}
.meas tran vzero_uv   param='1e6*vzero + 0*vend'
.meas tran iactive_ua param='1e6*isum + 0*vend'

* Steps of up to 10 ns, as in the chop deck, and 10 ns steps in the supply
* ramp of the operating point
.save v(vdiff) v(isup)
.tran 2n {5*tper/2} 0 10n
.control
optran 0 0 0 10n 10u 5u
run
quit
.endc
.end
