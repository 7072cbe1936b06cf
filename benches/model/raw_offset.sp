* ============================================================================
* raw_offset.sp -- static output with both choppers held straight
* ============================================================================
* The phases are held at their clk-high levels (ph1), so the first stage's
* offset is not chopped and the output carries it times the noise gain.
.param vicm=1.1

* ----------------------------------------------------------------------------
* Supplies, zero input, references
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

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xbias  ben benb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias
xrnet  inp inn sump sumn outp outn 0 apuchop_rnet
* Gm4's inputs are tied to vbpc, where the hold sits and the pair is
* balanced, so the output holds the offset with no correction.
xcore  avdd 0 sump sumn o1p o1n ph1 ph1b ph2 ph2b c1 c1b c2 c2b cmc
+ vbp vbpc vbnc vbnf vbpc vbpc apuchop_core
xcmfb  outp outn vcm cmc vbp vbpc vbnc avdd 0 apuchop_cmfb
xst2   o1p o1n outp outn vcm 0 avdd ben vbn avdd 0 apuchop_stage2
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
let vstatic = v(outp) - v(outn)
echo "vstatic_v = $&vstatic"
.endc
.end
