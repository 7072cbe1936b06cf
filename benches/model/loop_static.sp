* ============================================================================
* loop_static.sp -- differential loop gain with static choppers
* ============================================================================
* The phases, bias enable and reset are held by DC sources at the levels
* that clkgen and the level shifters give with clk high, so a plain
* operating point converges and no ramped-supply transient is needed.
.param vicm=1.1
.param reset=0

* ----------------------------------------------------------------------------
* Supplies, inputs, references
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vvcm  vcmr 0 0.85
rvcm  vcmr vcm 1k
vip   ip0  0 {vicm}
vin   in0  0 {vicm}
rsp   ip0  inp 20
rsn   in0  inn 20

* ----------------------------------------------------------------------------
* Static controls: both choppers straight, bias on, reset open
* ----------------------------------------------------------------------------
vph1  ph1  0 {vdd}
vph1b ph1b 0 0
vph2  ph2  0 0
vph2b ph2b 0 {vdd}
vc1   c1   0 {vdd}
vc1b  c1b  0 0
vc2   c2   0 0
vc2b  c2b  0 {vdd}
vben  ben  0 {vdd}
vbenb benb 0 0
vrst  rst  0 {vdd*reset}
vrstb rstb 0 {vdd*(1-reset)}

* ----------------------------------------------------------------------------
* Signal path with the break at the outputs
* ----------------------------------------------------------------------------
xbias  ben benb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias
xrnet  inp inn sump sumn outp outn 0 apuchop_rnet
* The ripple-reduction hold is a floating node in a plain operating point, so
* Gm4's inputs are tied to vbpc, where the hold sits and the pair is
* balanced.
xcore  avdd 0 sump sumn o1p o1n ph1 ph1b ph2 ph2b c1 c1b c2 c2b cmc
+ vbp vbpc vbnc vbnf vbpc vbpc apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd 0 apuchop_cmfb
xst2   o1p o1n ampp ampn vcm rst rstb ben vbn avdd 0 apuchop_stage2
vinjp  outp ampp dc 0 ac 0
vinjn  outn ampn dc 0 ac 0
iinjp  0 outp dc 0 ac 0
iinjn  0 outn dc 0 ac 0
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u

* wire loads as in the analog top
xcwb1  vbp  0 cparasitic c=50f
xcwb2  vbpc 0 cparasitic c=50f
xcwb3  vbn  0 cparasitic c=50f
xcwb4  vbnc 0 cparasitic c=50f
xcwb5  vbnf 0 cparasitic c=50f
xcwb6  cmc  0 cparasitic c=30f

.options method=gear maxord=2 reltol=5e-4

.control
op
let vlow  = v(ip0) - 0.3
let vhigh = v(ip0) + 0.3
set vlow  = $&vlow
set vhigh = $&vhigh

* differential, voltage then current injection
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
let pm_deg = 180 + ph_dm
let fc_mhz = fc_dm / 1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "loop_gain_db = $&dc_dm"

* output swing, input swept 300 mV either side with the loop closed
dc vip $vlow $vhigh 5m
let outp_max = vecmax(v(outp))
let outn_max = vecmax(v(outn))
let outp_min = vecmin(v(outp))
let outn_min = vecmin(v(outn))
echo "outp_max_v = $&outp_max"
echo "outn_max_v = $&outn_max"
echo "outp_min_v = $&outp_min"
echo "outn_min_v = $&outn_min"

* output stage held in reset
alterparam reset = 1
reset
op
let ireset_ua = -1e6 * i(vavdd)
echo "ireset_ua = $&ireset_ua"
.endc
.end
