apuchop chain -- whole circuit reads a 20 mV drop
* ============================================================================
* chain.sp -- whole circuit reads a 20 mV drop
* ============================================================================
* pd is released 10 ns after a falling clk edge, so the release edge comes as
* late as it can. The bias starts from zero.
.include spice/core.spice
.include spice/analog.spice
.include spice/apuchop.spice
.include benches/top_rig.inc

.param trel={tper/2+10n}
* pd is rounded like the clock, so the kit buffer sees no sharp corner
vpd pdg 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0)
rpd pdg pds 1k
cpd pds 0 1p

.control
optran 0 0 0 2n 10u 5u
save v(outp) v(outn) v(pd) v(xdut.out_rst) v(vcmr) v(vcm) i(vavdd) i(vdvdd) v(clk)
tran 2n 37.51u 0 10n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let ivcm = (v(vcmr) - v(vcm)) / 1k
let isupply = i(vavdd) + i(vdvdd)
wrdata chain.txt vout vocm v(pd) v(xdut.out_rst) ivcm isupply v(clk)
.endc
.end
