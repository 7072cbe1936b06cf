apuchop rewake -- wake after a short pd pulse during wake
* ============================================================================
* rewake.sp -- wake after a short pd pulse during wake
* ============================================================================
* pd is released 10 ns after a falling clk edge (E0 about 7.5 us later), then
* pulsed high for tpulse at E0 + 1 us. Wake counts from the last release.
* The output settles about 22.7 us into the run for either pulse, and the
* final value is the average of the last period, so the run ends at 30 us.
.include spice/core.spice
.include spice/analog.spice
.include spice/apuchop.spice
.include benches/top_rig.inc

.param tpulse=20n
.param trel={tper/2+10n}
.param tpulse_at={trel+8.5u}
* pd is rounded like the clock, so the kit buffer sees no sharp corner
vpd pdg 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0 {tpulse_at} 0 {tpulse_at+1n} {dvdd}
+ {tpulse_at+tpulse} {dvdd} {tpulse_at+tpulse+1n} 0)
rpd pdg pds 1k
cpd pds 0 1p

.control
optran 0 0 0 2n 10u 5u
save v(outp) v(outn) v(pd) v(xdut.out_rst) v(vcmr) v(vcm) i(vavdd) i(vdvdd) v(clk)
tran 2n 30u 0 10n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let ivcm = (v(vcmr) - v(vcm)) / 1k
let isupply = i(vavdd) + i(vdvdd)
wrdata chain.txt vout vocm v(pd) v(xdut.out_rst) ivcm isupply v(clk)
.endc
.end
