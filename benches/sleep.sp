apuchop sleep -- power-down current
* ============================================================================
* sleep.sp -- power-down current
* ============================================================================
.include spice/core.spice
.include spice/analog.spice
.include spice/apuchop.spice

.param vicm=1.1
.param tper=5u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrv  drv  0 {dvdd}
vvcm  vcmr 0 0.85
rvcm  vcmr vcm 1k

* ----------------------------------------------------------------------------
* 20 mV drop through 20 Ohm each side
* ----------------------------------------------------------------------------
vip ip0 0 {vicm+0.01}
vin in0 0 {vicm-0.01}
rsp ip0 inp 20
rsn in0 inn 20

* ----------------------------------------------------------------------------
* pd held high, clk running
* ----------------------------------------------------------------------------
vclk clks 0 pulse(0 {dvdd} 0 1n 1n {tper/2-1n} {tper})
xbclk clk clks drv 0 sg13g2_buf_1
xbpd  pd  drv  drv 0 sg13g2_buf_1

xdut avdd dvdd 0 inp inn outp outn vcm clk pd ready apuchop
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Averages over the last two whole periods
* ----------------------------------------------------------------------------
.meas tran iavdd avg i(vavdd) from={2*tper} to={4*tper}
.meas tran idvdd avg i(vdvdd) from={2*tper} to={4*tper}
bivcm ivcm_v 0 v=(v(vcmr)-v(vcm))/1k
.meas tran ivcm  avg v(ivcm_v) from={2*tper} to={4*tper}
.meas tran iinp  avg i(vip) from={2*tper} to={4*tper}
.meas tran ipd_ua    param='-1e6*(iavdd+idvdd)'
.meas tran iavdd_ua  param='-1e6*iavdd'
.meas tran idvdd_ua  param='-1e6*idvdd'
.meas tran ivcm_pd_ua param='1e6*ivcm'
.meas tran iin_pd_ua  param='-1e6*iinp'

.options method=gear maxord=2 reltol=5e-4
.save v(ivcm_v) i(vavdd) i(vdvdd) i(vip)
.tran 5n {4*tper}
.control
optran 0 0 0 2n 10u 5u
run
* stop here, or batch mode runs the analysis a second time
quit
.endc
.end
