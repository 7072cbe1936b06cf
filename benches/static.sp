apuchop static -- offset with both choppers held, straight and crossed
* ============================================================================
* static.sp -- offset with both choppers held, straight and crossed
* ============================================================================
* The mean of the two states is the part of the offset that chopping does
* not modulate, such as the folding-cascode mismatch.
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

.param vicm=1.1

vclk clks 0 dc {dvdd}
vip  ip0  0 {vicm}
vin  in0  0 {vicm}

.control
optran 0 0 0 2n 10u 5u

* ----------------------------------------------------------------------------
* Straight (clk high), then crossed (clk low)
* ----------------------------------------------------------------------------
op
let offset_straight_uv = 1e6 * (v(outp) - v(outn)) / 19.96
echo "offset_straight_uv = $&offset_straight_uv"
set straight = $&offset_straight_uv
let vocm_straight_v = (v(outp) + v(outn)) / 2
set vocm_straight = $&vocm_straight_v

alter vclk 0
op
let offset_crossed_uv = 1e6 * (v(outp) - v(outn)) / 19.96
echo "offset_crossed_uv = $&offset_crossed_uv"
let vocm_crossed_v = (v(outp) + v(outn)) / 2

* ----------------------------------------------------------------------------
* Mean of the two states
* ----------------------------------------------------------------------------
let offset_avg_uv = ($straight + offset_crossed_uv) / 2
echo "offset_avg_uv = $&offset_avg_uv"
let vocm_avg_v = ($vocm_straight + vocm_crossed_v) / 2
echo "vocm_avg_v = $&vocm_avg_v"
.endc
.end
