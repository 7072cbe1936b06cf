apuchop clkgen bench: level shifters, clkgen and chopper gate loads
* ============================================================================
* clkgen.sp -- chopper phases into the CH1 and CH2 gates
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Supplies ramp up in 200 ns because the operating point with every latch
* at full supply did not converge at ss, -40 C.
vavdd  avdd  0  pwl(0 0 200n {vdd})
vdvdd  dvdd  0  pwl(0 0 200n {dvdd})

* Five clock periods from 2 us, then the clock stops low and en falls at 26 us.
vclk   clk_gen 0  pulse(0 {dvdd} 2u 2n 2n 2.498u 5u 5)
ven    en_gen  0  pwl(0 0 1u 0 1.002u {dvdd} 26u {dvdd} 26.002u 0)

* Each generator is rounded by 1 kOhm and 1 pF, because sharp corners at the
* kit buffer input stopped the transient with a timestep error.
rclk   clk_gen clk_src 1k
ren    en_gen  en_src  1k
cclk   clk_src 0       1p
cen    en_src  0       1p

* ----------------------------------------------------------------------------
* dvdd drivers and level shifters
* ----------------------------------------------------------------------------
xbuf_clk  clk_d   clk_src dvdd 0 sg13g2_buf_1
xinv_clk  clk_db  clk_d   dvdd 0 sg13g2_inv_1
xls_clk   clk_d clk_db clk_a clk_ab dvdd avdd 0 apuchop_lshift

xbuf_en   en_d    en_src  dvdd 0 sg13g2_buf_1
xinv_en   en_db   en_d    dvdd 0 sg13g2_inv_1
xls_en    en_d en_db en_a en_ab dvdd avdd 0 apuchop_lshift

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut  clk_a en_a ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd 0 apuchop_clkgen

* ----------------------------------------------------------------------------
* CH1 gate load: four transmission gates
* ----------------------------------------------------------------------------
vsrc_p  src_p  0  0.6
vsrc_n  src_n  0  1.1
cgate_p gate_p 0  100f
cgate_n gate_n 0  100f

xch1_n1 src_p ph1  gate_p 0    sg13_hv_nmos w=2u l=0.45u ng=1
xch1_p1 src_p ph1b gate_p avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xch1_n2 src_n ph1  gate_n 0    sg13_hv_nmos w=2u l=0.45u ng=1
xch1_p2 src_n ph1b gate_n avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xch1_n3 src_p ph2  gate_n 0    sg13_hv_nmos w=2u l=0.45u ng=1
xch1_p3 src_p ph2b gate_n avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xch1_n4 src_n ph2  gate_p 0    sg13_hv_nmos w=2u l=0.45u ng=1
xch1_p4 src_n ph2b gate_p avdd sg13_hv_pmos w=2u l=0.4u  ng=1

* ----------------------------------------------------------------------------
* CH2 gate loads: nMOS and pMOS current choppers near 40 uA
* ----------------------------------------------------------------------------
* Resistors stand for the sinks, so a node cut off by both switches droops
* to ground instead of stopping the operating point.
vcas_n  cas_n  0  0.8
rfold_a fold_a 0  20k
rfold_b fold_b 0  20k
cfold_a fold_a 0  200f
cfold_b fold_b 0  200f

xch2_n1 cas_n c1  fold_a 0    sg13_hv_nmos w=8u  l=0.45u ng=2
xch2_n2 cas_n c1  fold_b 0    sg13_hv_nmos w=8u  l=0.45u ng=2
xch2_n3 cas_n c2  fold_b 0    sg13_hv_nmos w=8u  l=0.45u ng=2
xch2_n4 cas_n c2  fold_a 0    sg13_hv_nmos w=8u  l=0.45u ng=2

vcas_p  cas_p  0  pwl(0 0 200n {vdd-0.4})
rload_a load_a 0  70k
rload_b load_b 0  70k
cload_a load_a 0  200f
cload_b load_b 0  200f

xch2_p1 cas_p c1b load_a avdd sg13_hv_pmos w=16u l=0.4u  ng=4
xch2_p2 cas_p c1b load_b avdd sg13_hv_pmos w=16u l=0.4u  ng=4
xch2_p3 cas_p c2b load_b avdd sg13_hv_pmos w=16u l=0.4u  ng=4
xch2_p4 cas_p c2b load_a avdd sg13_hv_pmos w=16u l=0.4u  ng=4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xwire_ph1  ph1  0 cparasitic c=30f
xwire_ph1b ph1b 0 cparasitic c=30f
xwire_ph2  ph2  0 cparasitic c=30f
xwire_ph2b ph2b 0 cparasitic c=30f
xwire_c1   c1   0 cparasitic c=30f
xwire_c1b  c1b  0 cparasitic c=30f
xwire_c2   c2   0 cparasitic c=30f
xwire_c2b  c2b  0 cparasitic c=30f

* Gear integration stopped with a timestep error at clk edges at tt and
* ff_hot, so the default trapezoidal method is kept.
.options reltol=1e-4
.tran 1n 30u 0 2n

* ----------------------------------------------------------------------------
* Phase lengths
* ----------------------------------------------------------------------------
.meas tran ph1_high  trig v(ph1) val='vdd/2' td=6.9u rise=1 targ v(ph1) val='vdd/2' td=6.9u fall=1
.meas tran ph2_high  trig v(ph2) val='vdd/2' td=9.4u rise=1 targ v(ph2) val='vdd/2' td=9.4u fall=1
.meas tran ph1_ns        param='ph1_high*1e9'
.meas tran ph2_ns        param='ph2_high*1e9'
.meas tran phase_diff_ns param='(ph1_high - ph2_high)*1e9'

* ----------------------------------------------------------------------------
* Gap and overlap at three rising and three falling clk edges
* ----------------------------------------------------------------------------
* Every time is taken from a fixed instant just before its clk edge.

* clk rising near 7 us
.meas tran r1_open           trig at=6.9u   targ v(ph2)  val='vdd/2' td=6.9u   fall=1
.meas tran r1_close          trig at=6.9u   targ v(ph1)  val='vdd/2' td=6.9u   rise=1
.meas tran r1_make_n         trig at=6.9u   targ v(c1)   val='vdd/2' td=6.9u   rise=1
.meas tran r1_break_n        trig at=6.9u   targ v(c2)   val='vdd/2' td=6.9u   fall=1
.meas tran r1_make_p         trig at=6.9u   targ v(c1b)  val='vdd/2' td=6.9u   fall=1
.meas tran r1_break_p        trig at=6.9u   targ v(c2b)  val='vdd/2' td=6.9u   rise=1
.meas tran r1_gap            param='r1_close - r1_open'
.meas tran r1_ovn            param='r1_break_n - r1_make_n'
.meas tran r1_ovp            param='r1_break_p - r1_make_p'
.meas tran r1_first          param='min(min(r1_make_n, r1_break_n), min(r1_make_p, r1_break_p))'
.meas tran r1_last           param='max(max(r1_make_n, r1_break_n), max(r1_make_p, r1_break_p))'
.meas tran r1_margin         param='min(r1_first - r1_open, r1_close - r1_last)'

* clk falling near 9.5 us
.meas tran f1_open           trig at=9.4u   targ v(ph1)  val='vdd/2' td=9.4u   fall=1
.meas tran f1_close          trig at=9.4u   targ v(ph2)  val='vdd/2' td=9.4u   rise=1
.meas tran f1_make_n         trig at=9.4u   targ v(c2)   val='vdd/2' td=9.4u   rise=1
.meas tran f1_break_n        trig at=9.4u   targ v(c1)   val='vdd/2' td=9.4u   fall=1
.meas tran f1_make_p         trig at=9.4u   targ v(c2b)  val='vdd/2' td=9.4u   fall=1
.meas tran f1_break_p        trig at=9.4u   targ v(c1b)  val='vdd/2' td=9.4u   rise=1
.meas tran f1_gap            param='f1_close - f1_open'
.meas tran f1_ovn            param='f1_break_n - f1_make_n'
.meas tran f1_ovp            param='f1_break_p - f1_make_p'
.meas tran f1_first          param='min(min(f1_make_n, f1_break_n), min(f1_make_p, f1_break_p))'
.meas tran f1_last           param='max(max(f1_make_n, f1_break_n), max(f1_make_p, f1_break_p))'
.meas tran f1_margin         param='min(f1_first - f1_open, f1_close - f1_last)'

* clk rising near 12 us
.meas tran r2_open           trig at=11.9u  targ v(ph2)  val='vdd/2' td=11.9u  fall=1
.meas tran r2_close          trig at=11.9u  targ v(ph1)  val='vdd/2' td=11.9u  rise=1
.meas tran r2_make_n         trig at=11.9u  targ v(c1)   val='vdd/2' td=11.9u  rise=1
.meas tran r2_break_n        trig at=11.9u  targ v(c2)   val='vdd/2' td=11.9u  fall=1
.meas tran r2_make_p         trig at=11.9u  targ v(c1b)  val='vdd/2' td=11.9u  fall=1
.meas tran r2_break_p        trig at=11.9u  targ v(c2b)  val='vdd/2' td=11.9u  rise=1
.meas tran r2_gap            param='r2_close - r2_open'
.meas tran r2_ovn            param='r2_break_n - r2_make_n'
.meas tran r2_ovp            param='r2_break_p - r2_make_p'
.meas tran r2_first          param='min(min(r2_make_n, r2_break_n), min(r2_make_p, r2_break_p))'
.meas tran r2_last           param='max(max(r2_make_n, r2_break_n), max(r2_make_p, r2_break_p))'
.meas tran r2_margin         param='min(r2_first - r2_open, r2_close - r2_last)'

* clk falling near 14.5 us
.meas tran f2_open           trig at=14.4u  targ v(ph1)  val='vdd/2' td=14.4u  fall=1
.meas tran f2_close          trig at=14.4u  targ v(ph2)  val='vdd/2' td=14.4u  rise=1
.meas tran f2_make_n         trig at=14.4u  targ v(c2)   val='vdd/2' td=14.4u  rise=1
.meas tran f2_break_n        trig at=14.4u  targ v(c1)   val='vdd/2' td=14.4u  fall=1
.meas tran f2_make_p         trig at=14.4u  targ v(c2b)  val='vdd/2' td=14.4u  fall=1
.meas tran f2_break_p        trig at=14.4u  targ v(c1b)  val='vdd/2' td=14.4u  rise=1
.meas tran f2_gap            param='f2_close - f2_open'
.meas tran f2_ovn            param='f2_break_n - f2_make_n'
.meas tran f2_ovp            param='f2_break_p - f2_make_p'
.meas tran f2_first          param='min(min(f2_make_n, f2_break_n), min(f2_make_p, f2_break_p))'
.meas tran f2_last           param='max(max(f2_make_n, f2_break_n), max(f2_make_p, f2_break_p))'
.meas tran f2_margin         param='min(f2_first - f2_open, f2_close - f2_last)'

* clk rising near 17 us
.meas tran r3_open           trig at=16.9u  targ v(ph2)  val='vdd/2' td=16.9u  fall=1
.meas tran r3_close          trig at=16.9u  targ v(ph1)  val='vdd/2' td=16.9u  rise=1
.meas tran r3_make_n         trig at=16.9u  targ v(c1)   val='vdd/2' td=16.9u  rise=1
.meas tran r3_break_n        trig at=16.9u  targ v(c2)   val='vdd/2' td=16.9u  fall=1
.meas tran r3_make_p         trig at=16.9u  targ v(c1b)  val='vdd/2' td=16.9u  fall=1
.meas tran r3_break_p        trig at=16.9u  targ v(c2b)  val='vdd/2' td=16.9u  rise=1
.meas tran r3_gap            param='r3_close - r3_open'
.meas tran r3_ovn            param='r3_break_n - r3_make_n'
.meas tran r3_ovp            param='r3_break_p - r3_make_p'
.meas tran r3_first          param='min(min(r3_make_n, r3_break_n), min(r3_make_p, r3_break_p))'
.meas tran r3_last           param='max(max(r3_make_n, r3_break_n), max(r3_make_p, r3_break_p))'
.meas tran r3_margin         param='min(r3_first - r3_open, r3_close - r3_last)'

* clk falling near 19.5 us
.meas tran f3_open           trig at=19.4u  targ v(ph1)  val='vdd/2' td=19.4u  fall=1
.meas tran f3_close          trig at=19.4u  targ v(ph2)  val='vdd/2' td=19.4u  rise=1
.meas tran f3_make_n         trig at=19.4u  targ v(c2)   val='vdd/2' td=19.4u  rise=1
.meas tran f3_break_n        trig at=19.4u  targ v(c1)   val='vdd/2' td=19.4u  fall=1
.meas tran f3_make_p         trig at=19.4u  targ v(c2b)  val='vdd/2' td=19.4u  fall=1
.meas tran f3_break_p        trig at=19.4u  targ v(c1b)  val='vdd/2' td=19.4u  rise=1
.meas tran f3_gap            param='f3_close - f3_open'
.meas tran f3_ovn            param='f3_break_n - f3_make_n'
.meas tran f3_ovp            param='f3_break_p - f3_make_p'
.meas tran f3_first          param='min(min(f3_make_n, f3_break_n), min(f3_make_p, f3_break_p))'
.meas tran f3_last           param='max(max(f3_make_n, f3_break_n), max(f3_make_p, f3_break_p))'
.meas tran f3_margin         param='min(f3_first - f3_open, f3_close - f3_last)'
.meas tran gap_ns        param='min(min(min(r1_gap, f1_gap), min(r2_gap, f2_gap)), min(r3_gap, f3_gap))*1e9'
.meas tran overlap_n_ns  param='max(max(max(r1_ovn, f1_ovn), max(r2_ovn, f2_ovn)), max(r3_ovn, f3_ovn))*1e9'
.meas tran overlap_p_ns  param='max(max(max(r1_ovp, f1_ovp), max(r2_ovp, f2_ovp)), max(r3_ovp, f3_ovp))*1e9'
.meas tran overlap_min_ns param='min(min(min(min(r1_ovn, f1_ovn), min(r2_ovn, f2_ovn)), min(r3_ovn, f3_ovn)), min(min(min(r1_ovp, f1_ovp), min(r2_ovp, f2_ovp)), min(r3_ovp, f3_ovp)))*1e9'
.meas tran overlap_ns    param='max(overlap_n_ns, overlap_p_ns)'
.meas tran gap_margin_ns param='min(min(min(r1_margin, f1_margin), min(r2_margin, f2_margin)), min(r3_margin, f3_margin))*1e9'

* ----------------------------------------------------------------------------
* Edge rates, 10 to 90 percent, at the clk edge near 7 us
* ----------------------------------------------------------------------------
.meas tran ph1_tr  trig v(ph1)  val='0.1*vdd' td=6.9u rise=1 targ v(ph1)  val='0.9*vdd' td=6.9u rise=1
.meas tran ph1b_tf trig v(ph1b) val='0.9*vdd' td=6.9u fall=1 targ v(ph1b) val='0.1*vdd' td=6.9u fall=1
.meas tran ph2_tf  trig v(ph2)  val='0.9*vdd' td=6.9u fall=1 targ v(ph2)  val='0.1*vdd' td=6.9u fall=1
.meas tran ph2b_tr trig v(ph2b) val='0.1*vdd' td=6.9u rise=1 targ v(ph2b) val='0.9*vdd' td=6.9u rise=1
.meas tran c1_tr   trig v(c1)   val='0.1*vdd' td=6.9u rise=1 targ v(c1)   val='0.9*vdd' td=6.9u rise=1
.meas tran c2_tf   trig v(c2)   val='0.9*vdd' td=6.9u fall=1 targ v(c2)   val='0.1*vdd' td=6.9u fall=1
.meas tran c1b_tf  trig v(c1b)  val='0.9*vdd' td=6.9u fall=1 targ v(c1b)  val='0.1*vdd' td=6.9u fall=1
.meas tran c2b_tr  trig v(c2b)  val='0.1*vdd' td=6.9u rise=1 targ v(c2b)  val='0.9*vdd' td=6.9u rise=1
.meas tran edge_ch1_ns param='max(max(ph1_tr, ph1b_tf), max(ph2_tf, ph2b_tr))*1e9'
.meas tran edge_ch2_ns param='max(max(c1_tr, c2_tf), max(c1b_tf, c2b_tr))*1e9'

* ----------------------------------------------------------------------------
* Level shifter on clk
* ----------------------------------------------------------------------------
.meas tran ls_rise   trig v(clk_d) val='dvdd/2' td=6.9u rise=1 targ v(clk_a) val='vdd/2' td=6.9u rise=1
.meas tran ls_fall   trig v(clk_d) val='dvdd/2' td=9.4u fall=1 targ v(clk_a) val='vdd/2' td=9.4u fall=1
.meas tran ls_rise_ns param='ls_rise*1e9'
.meas tran ls_fall_ns param='ls_fall*1e9'
.meas tran ls_duty_ns param='(ls_fall - ls_rise)*1e9'

* ----------------------------------------------------------------------------
* Supply currents and the disabled state
* ----------------------------------------------------------------------------
.meas tran iavdd_run  avg i(vavdd) from=7u    to=12u
.meas tran idvdd_run  avg i(vdvdd) from=7u    to=12u
.meas tran iavdd_stop avg i(vavdd) from=25.2u to=25.9u
.meas tran idvdd_stop avg i(vdvdd) from=25.2u to=25.9u
.meas tran iavdd_off  avg i(vavdd) from=28u   to=30u
.meas tran idvdd_off  avg i(vdvdd) from=28u   to=30u
.meas tran iavdd_run_ua  param='-iavdd_run*1e6'
.meas tran idvdd_run_ua  param='-idvdd_run*1e6'
.meas tran iavdd_stop_na param='-iavdd_stop*1e9'
.meas tran idvdd_stop_na param='-idvdd_stop*1e9'
.meas tran iavdd_off_na  param='-iavdd_off*1e9'
.meas tran idvdd_off_na  param='-idvdd_off*1e9'

.meas tran ph1_off  max v(ph1)  from=27u to=30u
.meas tran ph2_off  max v(ph2)  from=27u to=30u
.meas tran c2_off   max v(c2)   from=27u to=30u
.meas tran c1b_off  max v(c1b)  from=27u to=30u
.meas tran ph1b_off min v(ph1b) from=27u to=30u
.meas tran ph2b_off min v(ph2b) from=27u to=30u
.meas tran c1_off   min v(c1)   from=27u to=30u
.meas tran c2b_off  min v(c2b)  from=27u to=30u
.meas tran hold_errors param='(ph1_off > 0.1*vdd) + (ph2_off > 0.1*vdd) + (c2_off > 0.1*vdd) + (c1b_off > 0.1*vdd) + (ph1b_off < 0.9*vdd) + (ph2b_off < 0.9*vdd) + (c1_off < 0.9*vdd) + (c2b_off < 0.9*vdd)'

* ----------------------------------------------------------------------------
* Edge count
* ----------------------------------------------------------------------------
* Three whole periods from 6.9 us hold six edges on every phase net. Each
* net is counted on its own so that extra edges on one cannot hide missing
* edges on another.
.control
run
let last = length(time) - 1
let prior = length(time) - 2
let stamp = time[1,$&last]
let window = (stamp ge 6.9u) and (stamp le 21.9u)
let half = v(avdd)/2
let missing = 0
foreach net ph1 ph1b ph2 ph2b c1 c1b c2 c2b
  let level = v($net) gt half
  let change = abs(level[1,$&last] - level[0,$&prior])
  let found = floor(mean(change*window)*length(change) + 0.5)
  if found < 6
    let missing = missing + 6 - found
  end
end
echo "edges = $&missing"
quit
.endc

.end
