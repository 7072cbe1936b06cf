apuchop wake_kept -- second wake with the loop's hold kept
* ============================================================================
* wake_kept.sp -- second wake with the loop's hold kept
* ============================================================================
* The first wake starts with the bias and the loop's integrator at zero, as
* in the chain deck. pd goes high again 42.5 us after E0, when the loop has
* settled, and is released 10 us later, 10 ns after a falling clk edge as the
* first time. Wake counts from that last release, and the run ends 35 us
* after it, as the chain deck's does.
.include spice/core.spice
.include spice/analog.spice
.include spice/apuchop.spice
.include benches/top_rig.inc

.param trel={tper/2+10n}
.param tsleep={trel+10*tper}
.param tlength=10u
* pd is rounded like the clock, so the kit buffer sees no sharp corner
vpd pdg 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0 {tsleep} 0 {tsleep+1n} {dvdd}
+ {tsleep+tlength} {dvdd} {tsleep+tlength+1n} 0)
rpd pdg pds 1k
cpd pds 0 1p

* The stop time is the second release (62.51 us) plus 35 us.
.control
optran 0 0 0 2n 10u 5u
save v(outp) v(outn) v(pd) v(xdut.out_rst) v(vcmr) v(vcm) i(vavdd) i(vdvdd) v(clk)
tran 2n 97.51u 0 10n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let ivcm = (v(vcmr) - v(vcm)) / 1k
let isupply = i(vavdd) + i(vdvdd)
wrdata chain.txt vout vocm v(pd) v(xdut.out_rst) ivcm isupply v(clk)
.endc
.end
