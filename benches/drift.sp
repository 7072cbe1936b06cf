apuchop drift -- offset drift from -40 C to 125 C
* ============================================================================
* drift.sp -- offset drift from -40 C to 125 C
* ============================================================================
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

vclk clks 0 pulse(0 {dvdd} 2.5u 1n 1n 2.499u 5u)

.param vicm=1.1

vip ip0 0 {vicm}
vin in0 0 {vicm}

.control
optran 0 0 0 2n 20u 5u
save v(outp) v(outn)
option temp=-40
tran 2n 30u
let vdiff = v(outp) - v(outn)
meas tran vcold avg vdiff from=20u to=30u
let offset_cold_uv = 1e6 * vcold / 19.96
echo "offset_cold_uv = $&offset_cold_uv"
set cold = $&offset_cold_uv

option temp=125
tran 2n 30u
let vdiff = v(outp) - v(outn)
meas tran vhot avg vdiff from=20u to=30u
let offset_hot_uv = 1e6 * vhot / 19.96
echo "offset_hot_uv = $&offset_hot_uv"
let drift_uv_per_c = (offset_hot_uv - $cold) / 165
echo "drift_uv_per_c = $&drift_uv_per_c"
.endc
.end
