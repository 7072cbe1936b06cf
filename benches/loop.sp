apuchop loop -- phase margins with static choppers
* ============================================================================
* loop.sp -- phase margins with static choppers
* ============================================================================
* The loop is broken at the outputs by double injection, between the output
* stage and everything it drives (feedback network, CMFB sense, ADC load).
.include spice/core.spice

.param vicm=1.1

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
* Controls: chopper clock held high, so both choppers stay straight
* ----------------------------------------------------------------------------
xbclk  clk_d dvdd dvdd 0 sg13g2_buf_1
xiclk  clk_db clk_d dvdd 0 sg13g2_inv_1
xlclk  clk_d clk_db clk_h clk_hb dvdd avdd 0 apuchop_lshift
xben   en_d dvdd dvdd 0 sg13g2_buf_1
xien   en_db en_d dvdd 0 sg13g2_inv_1
xlen   en_d en_db en_h en_hb dvdd avdd 0 apuchop_lshift
xlbias en_d en_db ben benb dvdd avdd 0 apuchop_lshift
xlrst  en_db en_d rst rstb dvdd avdd 0 apuchop_lshift
xclk   clk_h en_h ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd 0 apuchop_clkgen
xbias  ben benb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias

* ----------------------------------------------------------------------------
* Signal path with the break at the outputs
* ----------------------------------------------------------------------------
xrnet  inp inn sump sumn outp outn 0 apuchop_rnet
xcore  avdd 0 sump sumn o1p o1n ph1 ph1b ph2 ph2b c1 c1b c2 c2b cmc
+ vbp vbpc vbnc vbnf ia ib apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd 0 apuchop_cmfb
xst2   o1p o1n ampp ampn vcm rst rstb ben vbn avdd 0 apuchop_stage2
vinjp  outp ampp dc 0 ac 0
vinjn  outn ampn dc 0 ac 0
iinjp  0 outp dc 0 ac 0
iinjn  0 outn dc 0 ac 0
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u

* With the clock held, the ripple-reduction loop never updates its hold, so
* it loads the outputs with its sampling capacitors and nothing else.
xrrl   outp outn ia ib ph1 ph2 c1 c1b c2 c2b clk_h clk_hb rst rstb ben vbp vbpc vbn
+ vbnc vbnf avdd 0 apuchop_rrl

.options method=gear maxord=2 reltol=5e-4
* Operating point from a transient with ramped supplies, as in rig.inc, but
* 7 us long: with the clock held there are no edges after the ramp. The 2 ns
* step stays, because a 10 ns step lets the freeze latch m of the
* ripple-reduction loop power up high, which moves its hold and the loop gain.

.control
optran 0 0 0 2n 7u 5u

* differential, voltage then current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 0.01 1g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 0.01 1g
let tv = -(ac1.v(ampp) - ac1.v(ampn)) / (ac1.v(outp) - ac1.v(outn))
let ia = (i(vinjp) - i(vinjn)) / 2
let ti = ia / (0.5 - ia)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac fc_dm when tdm_db = 0 fall = 1
meas ac ph_dm find tdm_ph at = fc_dm
meas ac dc_dm find tdm_db at = 0.01
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm / 1e6
echo "pm_dm_deg = $&pm_dm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "loop_dm_db = $&dc_dm"
wrdata loop_dm.txt tdm_db tdm_ph

* common mode, voltage then current
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 0.01 1g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 0
ac dec 40 0.01 1g
let tvc = -(ac3.v(ampp) + ac3.v(ampn)) / (ac3.v(outp) + ac3.v(outn))
let iac = (i(vinjp) + i(vinjn)) / 2
let tic = iac / (0.5 - iac)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac fc_cm when tcm_db = 0 fall = 1
meas ac ph_cm find tcm_ph at = fc_cm
meas ac dc_cm find tcm_db at = 0.01
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm / 1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "loop_cm_db = $&dc_cm"
wrdata loop_cm.txt tcm_db tcm_ph
.endc
.end
