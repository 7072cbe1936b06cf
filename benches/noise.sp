apuchop noise -- input noise estimate at 200 kHz
* ============================================================================
* noise.sp -- input noise estimate at 200 kHz
* ============================================================================
* ngspice has no periodic noise analysis, so this is a .noise estimate of the
* unchopped amplifier, with both choppers held in the state of the clock at
* time zero.
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

vclk clks 0 pulse(0 {dvdd} 2.5u 1n 1n 2.499u 5u)

.param vicm=1.1

vcmi in0 0 {vicm}
vid  ip0 in0 dc 0 ac 1

.control
optran 0 0 0 2n 10u 5u
* Ten points a decade from 2 kHz, so that point 20 falls on 200 kHz
noise v(outp,outn) vid dec 10 2k 20meg
setplot noise1
let at200k = 20
let f200k_hz = frequency[at200k]
let vn_nv = inoise_spectrum[at200k] * 1e9
let vout_nv = onoise_spectrum[at200k] * 1e9
echo "f200k_hz = $&f200k_hz"
echo "vn_nv = $&vn_nv"
echo "vout_nv = $&vout_nv"
let vn_density_nv = inoise_spectrum * 1e9
wrdata noise.txt vn_density_nv
.endc
.end
