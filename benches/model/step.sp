* ============================================================================
* step.sp -- 20 mV input step while chopping
* ============================================================================
.param vicm=1.1
.param tper=5u
.param tstep=1u

.include $ROOT/benches/rig.inc

* ----------------------------------------------------------------------------
* Chopper clock and the step, 100 ns edges
* ----------------------------------------------------------------------------
vclk  clkg 0    pulse(0 {dvdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rclk  clkg clks 1k
cclk  clks 0    1p
vip   ip0  0    pwl(0 {vicm} {tstep} {vicm} {tstep+100n} {vicm+0.01})
vin   in0  0    pwl(0 {vicm} {tstep} {vicm} {tstep+100n} {vicm-0.01})

bdiff vdiff 0 v=v(outp)-v(outn)

* The output has settled by the first clock edge, 1.5 us after the step, so
* one period from there is read. Steps of up to 10 ns, as in the chop deck,
* and 10 ns steps in the supply ramp of the operating point.
.save v(vdiff)
.tran 2n {3*tper/2} 0 10n
.control
optran 0 0 0 10n 10u 5u
run
wrdata step_spice_raw.txt v(vdiff)
quit
.endc
.end
