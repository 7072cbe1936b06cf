* ============================================================================
* top_rig.inc -- macro with supplies, 20 mV drop, clk and ADC load
* ============================================================================
* The deck that includes this drives pds, the pd pin's buffer input.

.param vicm=1.1
.param vdrop=0.02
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
* Shunt drop through 20 Ohm each side
* ----------------------------------------------------------------------------
vip ip0 0 {vicm+vdrop/2}
vin in0 0 {vicm-vdrop/2}
rsp ip0 inp 20
rsn in0 inn 20

* ----------------------------------------------------------------------------
* clk and pd from kit buffers on their own dvdd copy
* ----------------------------------------------------------------------------
* The generator is rounded by 1 kOhm and 1 pF, as in the chop deck, so the
* kit buffer sees no sharp corner at the 10 ns step bound.
vclk  clkg 0 pulse(0 {dvdd} 0 1n 1n {tper/2-1n} {tper})
rclk  clkg clks 1k
cclk  clks 0 1p
xbclk clk clks drv 0 sg13g2_buf_1
xbpd  pd  pds  drv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Macro and ADC load
* ----------------------------------------------------------------------------
xdut avdd dvdd 0 inp inn outp outn vcm clk pd ready apuchop
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* Decks take the operating point from 'optran 0 0 0 2n 10u 5u', a transient
* with the supplies ramped from zero, because the level-shifter and clock
* latches defeat gmin and source stepping.
.options method=gear maxord=2 reltol=5e-4
