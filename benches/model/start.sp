* ============================================================================
* start.sp -- bias start from its enable, avdd steady
* ============================================================================
.param tenable=0.5u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* The enable pair has the 2 ns edges of a level shifter output.
vavdd avdd 0 {vdd}
ven   en   0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
venb  enb  0 pwl(0 {vdd} {tenable} {vdd} {tenable+2n} 0)

xdut  en enb avdd 0 vbp vbpc vbn vbnc vbnf apuchop_bias

* ----------------------------------------------------------------------------
* Consumer gate loads and wire estimates
* ----------------------------------------------------------------------------
xlp   avdd vbp  avdd avdd sg13_hv_pmos w=120u l=2u ng=30
xlpc  avdd vbpc avdd avdd sg13_hv_pmos w=32u  l=1u ng=8
xln   0    vbn  0    0    sg13_hv_nmos w=100u l=2u ng=50
xlnc  0    vbnc 0    0    sg13_hv_nmos w=16u  l=1u ng=8
xlnf  0    vbnf 0    0    sg13_hv_nmos w=48u  l=4u ng=8
xwp   vbp  0    cparasitic c=50f
xwpc  vbpc 0    cparasitic c=50f
xwn   vbn  0    cparasitic c=50f
xwnc  vbnc 0    cparasitic c=50f
xwnf  vbnf 0    cparasitic c=50f

* ----------------------------------------------------------------------------
* Current monitor
* ----------------------------------------------------------------------------
xmp   mp   vbp  avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xmpc  mo   vbpc mp   avdd sg13_hv_pmos w=4u l=1u ng=1
vmon  mo   0    0

.options method=gear reltol=1e-4
.save v(en) i(vmon)
.tran 1n {tenable+5u}

.control
run

* ----------------------------------------------------------------------------
* Last exit from a 2 % band about the final current
* ----------------------------------------------------------------------------
* A bias that never started still settles to its own final value, so a final
* current below 5 uA is reported as a 1000 us start.
let last   = length(time) - 1
let ibias  = i(vmon)
let ifinal = ibias[last]
let error  = abs(ibias - ifinal)
let band   = 0.02 * ifinal
let t_last_out = -1
meas tran t_last_out when error=$&band cross=last
let tstart_us = (t_last_out - 0.5u - 1n) * 1e6
if ifinal < 5e-6
  let tstart_us = 1000
end
let ibias_ua = ifinal * 1e6
echo "tstart_us = $&tstart_us"
echo "ibias_ua = $&ibias_ua"
.endc
.end
