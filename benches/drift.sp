apuchop drift -- offset drift from -40 C to 125 C
* ============================================================================
* drift.sp -- offset drift from -40 C to 125 C
* ============================================================================
* Both temperatures run in one deck, so a mismatch sample keeps its draw. The
* offset is the average of the period from 7.5 to 12.5 us, which starts 5 us
* after the clock on a ph1 start, where the ripple-reduction hold changes. The unchopped offset, from the ripple of that period, is printed
* as well and follows the same draw at both ends. An average over a window
* past the end of a run cut short reads zero, so each offset also takes the
* last value, which fails there.
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

vclk clks 0 pulse(0 {dvdd} 2.5u 1n 1n 2.499u 5u)

.param vicm=1.1

vip ip0 0 {vicm}
vin in0 0 {vicm}

.control
optran 0 0 0 2n 10u 5u
save v(outp) v(outn)

* The rig's reltol of 5e-4. With the core as Magic writes it, one sample
* stopped at the first clock edge at 125 C with it and ran with 1e-4, which
* took the deck twice as long; the merged core runs with 5e-4 (design notes
* 6.19).

* ----------------------------------------------------------------------------
* Cold
* ----------------------------------------------------------------------------
option temp=-40
tran 2n 12.5u 0 10n
let vdiff = v(outp) - v(outn)
meas tran vcold avg vdiff from=7.5u to=12.5u
meas tran low  avg vdiff from=7.5u to=10u
meas tran high avg vdiff from=10u  to=12.5u
meas tran endcold find vdiff at=12.49u
let offset_cold_uv = 1e6 * vcold / 19.96 + 0 * endcold
let raw_cold_uv    = 1e6 * (high - low) / 2 / 21
echo "offset_cold_uv = $&offset_cold_uv"
echo "raw_cold_uv = $&raw_cold_uv"
set cold = $&offset_cold_uv

* ----------------------------------------------------------------------------
* Hot
* ----------------------------------------------------------------------------
option temp=125
tran 2n 12.5u 0 10n
let vdiff = v(outp) - v(outn)
meas tran vhot  avg vdiff from=7.5u to=12.5u
meas tran low  avg vdiff from=7.5u to=10u
meas tran high avg vdiff from=10u  to=12.5u
meas tran endhot find vdiff at=12.49u
let offset_hot_uv = 1e6 * vhot / 19.96 + 0 * endhot
let raw_hot_uv    = 1e6 * (high - low) / 2 / 21
echo "offset_hot_uv = $&offset_hot_uv"
echo "raw_hot_uv = $&raw_hot_uv"

let drift_uv_per_c = (offset_hot_uv - $cold) / 165
echo "drift_uv_per_c = $&drift_uv_per_c"
.endc
.end
