apuchop startup -- bias start-up on an avdd ramp
* ============================================================================
* startup.sp -- bias start-up on an avdd ramp
* ============================================================================

.param tramp=1u

* ============================================================================
* Supplies and enables
* ============================================================================
vavdd    avdd   0      pwl(0 0 {tramp} {vdd})
vdut     avdd   avdd_b 0
ren      avdd   en     1k
renb     enb    0      1k

xdut en enb avdd_b 0 vbp vbpc vbn vbnc vbnf apuchop_bias

* ============================================================================
* Consumer gate loads and wire estimates
* ============================================================================
* Loads are drawn as the summed consumer fingers with drain tied to source,
* which gives the full channel capacitance and errs on the heavy side.
xlp      avdd   vbp    avdd   avdd  sg13_hv_pmos w=120u l=2u ng=30
xlpc     avdd   vbpc   avdd   avdd  sg13_hv_pmos w=32u  l=1u ng=8
xln      0      vbn    0      0     sg13_hv_nmos w=100u l=2u ng=50
xlnc     0      vbnc   0      0     sg13_hv_nmos w=16u  l=1u ng=8
xlnf     0      vbnf   0      0     sg13_hv_nmos w=48u  l=4u ng=8
xwp      vbp    0      cparasitic c=50f
xwpc     vbpc   0      cparasitic c=50f
xwn      vbn    0      cparasitic c=50f
xwnc     vbnc   0      cparasitic c=50f
xwnf     vbnf   0      cparasitic c=50f

* ============================================================================
* Current monitor
* ============================================================================
xmp      mp     vbp    avdd   avdd  sg13_hv_pmos w=4u l=2u ng=1
xmpc     mo     vbpc   mp     avdd  sg13_hv_pmos w=4u l=1u ng=1
vmon     mo     0      0

* The run ends 39 us after the ramp, at 40 us for the default ramp, and its
* last values are the reference.
.options method=gear reltol=1e-4
.save v(avdd) i(vmon) i(vdut) @n.xdut.xsukick.nsg13_hv_nmos[ids] @n.xdut.xsukickc.nsg13_hv_nmos[ids]
.tran {tramp/200} {tramp+39u}

.control
run

* ----------------------------------------------------------------------------
* Values at the end of the run
* ----------------------------------------------------------------------------
let last   = length(time) - 1
let ibias  = i(vmon)
let istart = @n.xdut.xsukick.nsg13_hv_nmos[ids] + @n.xdut.xsukickc.nsg13_hv_nmos[ids]
let vfinal = v(avdd)[last]
let ifinal = ibias[last]
let ifinal_start = istart[last]

* ----------------------------------------------------------------------------
* Settling from avdd at 90%
* ----------------------------------------------------------------------------
let t_avdd90   = -1
let t_last_out = 1
let v90   = 0.9 * vfinal
meas tran t_avdd90 when v(avdd)=$&v90 rise=1
let error = abs(ibias - ifinal)
let band  = 0.02 * ifinal
meas tran t_last_out when error=$&band cross=last

* A bias that never started still settles to its own final value, so a final
* current below half of 10 uA is reported as 1000 us. The presets make a failed
* measure give about 1e6 us.
let settle_us = (t_last_out - t_avdd90) * 1e6
if settle_us < 0
  let settle_us = 0
end
if ifinal < 5e-6
  let settle_us = 1000
end

let ibias_ua   = ifinal * 1e6
let istart_ua  = ifinal_start * 1e6
let istart_pct = 100 * ifinal_start / ifinal
let idd_ua     = i(vdut)[last] * 1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
echo "istart_pct = $&istart_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
