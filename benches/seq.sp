apuchop seq -- sequencer on transistors, wake steps and sleep current
* ============================================================================
* seq.sp -- sequencer gate netlist on dvdd at transistor level
* ============================================================================

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The sequencer has its own source so that its current excludes the drivers
* and loads of the bench.
vdut    dvdd      0  {dvdd}
vdrive  dvdd_tb   0  {dvdd}

* ----------------------------------------------------------------------------
* Clock and pd through kit buffers
* ----------------------------------------------------------------------------
* clk rises at 0, 5, 10 us and falls at 2.5, 7.5 us. pd is released 10 ns
* after the falling edge at 22.5 us, the latest phase, so E0 is the rising
* edge at 30 us. pd is asserted again 1 us into the high phase from 45 us.
vclk    clk_src   0  pulse(0 {dvdd} 0 1n 1n 2.499u 5u)
vpd     pd_src    0  pwl(0 {dvdd} 22.51u {dvdd} 22.511u 0 46u 0 46.001u {dvdd})
rclk    clk_src   clk_in  1k
rpd     pd_src    pd_in   1k
xbclk   clk  clk_in  dvdd_tb 0  sg13g2_buf_1
xbpd    pd   pd_in   dvdd_tb 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer and loads
* ----------------------------------------------------------------------------
xdut    clk pd bias_en chop_en chop_clk out_rst ready dvdd 0  apuchop_seq

xl1     l_bias_en   bias_en   dvdd_tb 0  sg13g2_inv_2
xl2     l_chop_en   chop_en   dvdd_tb 0  sg13g2_inv_2
xl3     l_chop_clk  chop_clk  dvdd_tb 0  sg13g2_inv_2
xl4     l_out_rst   out_rst   dvdd_tb 0  sg13g2_inv_2
xl5     l_ready     ready     dvdd_tb 0  sg13g2_inv_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(clk) v(pd) v(bias_en) v(chop_en) v(chop_clk) v(out_rst) v(ready) v(dvdd) i(vdut)
tran 1n 48u

meas tran dvdd_level  avg v(dvdd) from=0 to=1u
let vth = dvdd_level / 2
let low = dvdd_level / 10

* Sleep current over two whole clock periods with pd high
meas tran isleep_avg  avg i(vdut) from=10u to=20u

* Wake
meas tran pd_fall       when v(pd)=$&vth        fall=1
meas tran bias_rise     when v(bias_en)=$&vth   rise=1
meas tran rst_rise      when v(out_rst)=$&vth   rise=1
meas tran clk_e0        when v(clk)=$&vth       rise=1  td=29u
meas tran chop_en_rise  when v(chop_en)=$&vth   rise=1
meas tran gclk_rise     when v(chop_clk)=$&vth  rise=1
meas tran gclk_fall     when v(chop_clk)=$&vth  fall=1
meas tran gclk_rise2    when v(chop_clk)=$&vth  rise=2
meas tran rst_fall      when v(out_rst)=$&vth   fall=1
meas tran ready_rise    when v(ready)=$&vth     rise=1

* Return to power-down
meas tran pd_rise       when v(pd)=$&vth        rise=1  td=30u
meas tran bias_fall     when v(bias_en)=$&vth   fall=1  td=30u
meas tran chop_en_fall  when v(chop_en)=$&vth   fall=1
meas tran gclk_last     when v(chop_clk)=$&vth  fall=1  td=45.5u
meas tran ready_fall    when v(ready)=$&vth     fall=1

* Levels that must stay low before their edge and after pd rises
meas tran pd_bias_max      max v(bias_en)   from=1u      to=22.5u
meas tran pd_chop_en_max   max v(chop_en)   from=1u      to=29.99u
meas tran pd_gclk_max      max v(chop_clk)  from=1u      to=29.99u
meas tran pd_rst_max       max v(out_rst)   from=1u      to=22.5u
meas tran pd_ready_max     max v(ready)     from=1u      to=39.99u
meas tran off_bias_max     max v(bias_en)   from=46.02u  to=48u
meas tran off_chop_en_max  max v(chop_en)   from=46.02u  to=48u
meas tran off_gclk_max     max v(chop_clk)  from=46.02u  to=48u
meas tran off_rst_max      max v(out_rst)   from=46.02u  to=48u
meas tran off_ready_max    max v(ready)     from=46.02u  to=48u

let isleep_ua       = -isleep_avg * 1e6
let bias_delay_ns   = (bias_rise - pd_fall) * 1e9
let rst_delay_ns    = (rst_rise - pd_fall) * 1e9
let e0_us           = (gclk_rise - pd_fall) * 1e6
let chop_en_ns      = (chop_en_rise - clk_e0) * 1e9
let chop_clk_ns     = (gclk_rise - clk_e0) * 1e9
let first_high_us   = (gclk_fall - gclk_rise) * 1e6
let period_us       = (gclk_rise2 - gclk_rise) * 1e6
let rst_fall_us     = (rst_fall - clk_e0) * 1e6
let ready_us        = (ready_rise - clk_e0) * 1e6
let off_bias_ns     = (bias_fall - pd_rise) * 1e9
let off_chop_en_ns  = (chop_en_fall - pd_rise) * 1e9
let off_chop_clk_ns = (gclk_last - pd_rise) * 1e9
let off_ready_ns    = (ready_fall - pd_rise) * 1e9

* Steps more than 20 ns off their time, outputs slower than 20 ns, and
* levels above 10% of dvdd while they must be low
let errors = (abs(first_high_us - 2.5) gt 0.02)
let errors = errors + (abs(period_us - 5) gt 0.02) + (abs(rst_fall_us - 2.5) gt 0.02)
let errors = errors + (abs(ready_us - 10) gt 0.02)
let errors = errors + (bias_delay_ns gt 20) + (rst_delay_ns gt 20) + (chop_en_ns gt 20)
let errors = errors + (chop_clk_ns gt 20) + (off_bias_ns gt 20) + (off_chop_en_ns gt 20)
let errors = errors + (off_chop_clk_ns gt 20) + (off_ready_ns gt 20)
let errors = errors + (pd_bias_max gt low) + (pd_chop_en_max gt low) + (pd_gclk_max gt low)
let errors = errors + (pd_rst_max gt low) + (pd_ready_max gt low)
let errors = errors + (off_bias_max gt low) + (off_chop_en_max gt low) + (off_gclk_max gt low)
let errors = errors + (off_rst_max gt low) + (off_ready_max gt low)

echo "isleep_ua = $&isleep_ua"
echo "e0_us = $&e0_us"
echo "bias_delay_ns = $&bias_delay_ns"
echo "rst_delay_ns = $&rst_delay_ns"
echo "chop_en_ns = $&chop_en_ns"
echo "chop_clk_ns = $&chop_clk_ns"
echo "first_high_us = $&first_high_us"
echo "period_us = $&period_us"
echo "rst_fall_us = $&rst_fall_us"
echo "ready_us = $&ready_us"
echo "off_bias_ns = $&off_bias_ns"
echo "off_chop_en_ns = $&off_chop_en_ns"
echo "off_chop_clk_ns = $&off_chop_clk_ns"
echo "off_ready_ns = $&off_ready_ns"
echo "errors = $&errors"
.endc

.end
