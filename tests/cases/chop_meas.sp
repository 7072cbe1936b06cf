chop_meas case -- ideal outputs with known segment levels
* ============================================================================
* chop_meas.sp -- ideal outputs with known segment levels
* ============================================================================
* Run from the project root. Each output steps to its level early in a
* segment and carries a 1 mV square ripple at the chopper period, so every
* whole-period average is exactly the level. A narrow spike can be added to
* each output for the ripple figures.

.param tz=4u
.param tper=1u
.param tlast=0.3u

* ----------------------------------------------------------------------------
* Segment levels: common mode and difference
* ----------------------------------------------------------------------------
.param cm0=0.851  cmp=0.862  cmm=0.843
.param dz=0.0002  dp=0.4     dm=-0.398
.param spike_at=0.5u  spike_v=0
.param spiken_at=0.5u  spiken_v=0

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
vlevp levp 0 pwl(0 {cm0+dz/2} {tz+0.3u} {cm0+dz/2} {tz+0.31u} {cmp+dp/2}
+ {tz+2*tper+0.3u} {cmp+dp/2} {tz+2*tper+0.31u} {cmm+dm/2})
vlevn levn 0 pwl(0 {cm0-dz/2} {tz+0.3u} {cm0-dz/2} {tz+0.31u} {cmp-dp/2}
+ {tz+2*tper+0.3u} {cmp-dp/2} {tz+2*tper+0.31u} {cmm-dm/2})
vspk  spkp levp pwl(0 0 {spike_at} 0 {spike_at+1n} {spike_v} {spike_at+11n} {spike_v}
+ {spike_at+12n} 0)
vspkn spkn levn pwl(0 0 {spiken_at} 0 {spiken_at+1n} {spiken_v} {spiken_at+11n} {spiken_v}
+ {spiken_at+12n} 0)
vrip  rip  0 pulse(-0.5m 0.5m 0 1n 1n {tper/2-1n} {tper})
eoutp outp spkp rip 0 1
eoutn outn spkn rip 0 -1

.include benches/chop_meas.inc

.tran 5n {tz+4*tper}
.end
