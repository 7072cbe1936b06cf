* ============================================================================
* ratio.sp -- gain network resistances at the operating levels
* ============================================================================
.param vicm=1.1

* ----------------------------------------------------------------------------
* Network at its levels for a 20 mV reading
* ----------------------------------------------------------------------------
vip   inp  0 {vicm+0.01}
vin   inn  0 {vicm-0.01}
vsp   sump 0 {vicm}
vsn   sumn 0 {vicm}
vop   outp 0 1.05
von   outn 0 0.65
xrnet inp inn sump sumn outp outn 0 apuchop_rnet

.control
op
let r1a = (v(inp) - v(sump)) / (-i(vip))
let r1b = (v(inn) - v(sumn)) / (-i(vin))
let r2a = (v(outn) - v(sump)) / (-i(von))
let r2b = (v(outp) - v(sumn)) / (-i(vop))
echo "r1a_ohm = $&r1a"
echo "r1b_ohm = $&r1b"
echo "r2a_ohm = $&r2a"
echo "r2b_ohm = $&r2b"
.endc
.end
