apuchop core_gain -- first-stage DC gain of the drawn core
* ============================================================================
* core_gain.sp -- first-stage DC gain of the drawn core
* ============================================================================
* The phase ports are tied to the rails so that both choppers stay straight:
* ph1 and c1 high, ph1b and c1b low, ph2 and c2 low, ph2b and c2b high. The
* loop is closed by the real resistor network, CMFB and second stage, and the
* gain is the AC ratio at 0.01 Hz.
.include spice/core.spice
.include spice/bias.spice
.include spice/rnet.spice
.include spice/cmfb.spice
.include spice/stage2.spice

.param vicm=1.1

* ----------------------------------------------------------------------------
* Supplies, inputs, references
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vvcm  vcmr 0 0.85
rvcm  vcmr vcm 1k
vip   ip0 0 dc {vicm} ac 0.5
vin   in0 0 dc {vicm} ac 0.5 180
rsp   ip0 inp 20
rsn   in0 inn 20

* ----------------------------------------------------------------------------
* Core with the blocks around it
* ----------------------------------------------------------------------------
xbias  avdd 0 avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias
xrnet  inp inn sump sumn outp outn 0 apuchop_rnet
* Gm4's inputs ia and ib are both tied to vbpc, where the loop's hold sits,
* so its pair is balanced and adds no correction.
xcore  avdd 0 sump sumn o1p o1n avdd 0 0 avdd avdd 0 0 avdd cmc
+ vbp vbpc vbnc vbnf vbpc vbpc apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd 0 apuchop_cmfb
xst2   o1p o1n outp outn vcm 0 avdd avdd vbn avdd 0 apuchop_stage2
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u

.options method=gear maxord=2 reltol=5e-4

.control
* 1 ns steps, not the 2 ns of the other decks: with 2 ns the transient
* operating point of the extracted core stopped on a too small timestep.
optran 0 0 0 1n 20u 5u
ac lin 1 0.01 0.01
let stage = (v(o1p) - v(o1n)) / (v(sump) - v(sumn))
let core_gain_db = db(stage)
echo "core_gain_db = $&core_gain_db"
.endc
.end
