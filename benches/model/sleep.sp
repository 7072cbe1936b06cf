* ============================================================================
* sleep.sp -- summed supply current with pd high
* ============================================================================
.param vicm=1.1
.param tper=5u

* ----------------------------------------------------------------------------
* Supplies, 20 mV drop, pd high and clk running
* ----------------------------------------------------------------------------
vavdd avdd 0    {vdd}
vdvdd dvdd 0    {dvdd}
vdrv  drv  0    {dvdd}
vvcm  vcmr 0    0.85
rvcm  vcmr vcm  1k
vip   ip0  0    {vicm+0.01}
vin   in0  0    {vicm-0.01}
rsp   ip0  inp  20
rsn   in0  inn  20
vclk  clkg 0    pulse(0 {dvdd} 0 1n 1n {tper/2-1n} {tper})
rclk  clkg clks 1k
cclk  clks 0    1p
xbclk clk  clks drv 0 sg13g2_buf_1
xbpd  pd   drv  drv 0 sg13g2_buf_1

xdut  avdd dvdd 0 inp inn outp outn vcm clk pd ready apuchop
xclp  outp 0 cap_cmim w=36.5u l=36.5u
xcln  outn 0 cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* One whole period after one period
* ----------------------------------------------------------------------------
.meas tran iavdd avg i(vavdd) from={tper} to={2*tper}
.meas tran idvdd avg i(vdvdd) from={tper} to={2*tper}
.meas tran iend  find i(vavdd) at={2*tper-1n}
.meas tran ipd_ua param='-1e6*(iavdd+idvdd) + 0*iend'

.options method=gear maxord=2 reltol=5e-4
* Steps of up to 10 ns. The clock is rounded by 1 kOhm and 1 pF, as in the
* chop deck, so that the kit buffer sees no sharp corner. The supply ramp of
* the operating point keeps 2 ns steps. With 10 ns it stopped on 'timestep
* too small' at ff_hot (node vcm), and with 5 ns at ss_cold (node benb).
.save i(vavdd) i(vdvdd)
.tran 5n {2*tper} 0 10n
.control
optran 0 0 0 2n 10u 5u
run
quit
.endc
.end
