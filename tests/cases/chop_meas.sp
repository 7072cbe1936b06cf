chop_meas case -- ideal outputs with known segment levels
* ============================================================================
* chop_meas.sp -- ideal outputs with known segment levels
* ============================================================================
* Run from the project root. Each output steps to its level at the start of
* a segment and carries a 1 mV square ripple at the chopper period, so every
* whole-period average is exactly the level.

.param tseg=4u
.param tper=1u

* ----------------------------------------------------------------------------
* Segment levels: common mode and difference
* ----------------------------------------------------------------------------
.param cm0=0.851  cmp=0.862  cmm=0.843
.param dz=0.0002  dp=0.4     dm=-0.398

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
vlevp levp 0 pwl(0 {cm0+dz/2} {tseg} {cm0+dz/2} {tseg+10n} {cmp+dp/2}
+ {2*tseg} {cmp+dp/2} {2*tseg+10n} {cmm+dm/2})
vlevn levn 0 pwl(0 {cm0-dz/2} {tseg} {cm0-dz/2} {tseg+10n} {cmp-dp/2}
+ {2*tseg} {cmp-dp/2} {2*tseg+10n} {cmm-dm/2})
vrip  rip  0 pulse(-0.5m 0.5m 0 1n 1n {tper/2-1n} {tper})
eoutp outp levp rip 0 1
eoutn outn levn rip 0 -1

.include benches/chop_meas.inc

.tran 5n {3*tseg}
.end
