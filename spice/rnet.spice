* ============================================================================
* rnet.spice -- gain network, 18 matched rppd units and dummies
* ============================================================================
* One 40 kOhm unit: w = 3 um over about 155 squares (1400 um2), so the R1/R2
* ratio mismatch stays near 0.13 % at 3 sigma. R1 is four units in parallel
* and R2 five in series. R2 crosses: outn returns to sump, outp to sumn.

.subckt apuchop_rnet inp inn sump sumn outp outn vss

* R1, inp to sump
xr1a1 inp  sump vss rppd w=3u l=462u
xr1a2 inp  sump vss rppd w=3u l=462u
xr1a3 inp  sump vss rppd w=3u l=462u
xr1a4 inp  sump vss rppd w=3u l=462u

* R1, inn to sumn
xr1b1 inn  sumn vss rppd w=3u l=462u
xr1b2 inn  sumn vss rppd w=3u l=462u
xr1b3 inn  sumn vss rppd w=3u l=462u
xr1b4 inn  sumn vss rppd w=3u l=462u

* R2, outn to sump
xr2a1 outn na1  vss rppd w=3u l=462u
xr2a2 na1  na2  vss rppd w=3u l=462u
xr2a3 na2  na3  vss rppd w=3u l=462u
xr2a4 na3  na4  vss rppd w=3u l=462u
xr2a5 na4  sump vss rppd w=3u l=462u

* R2, outp to sumn
xr2b1 outp nb1  vss rppd w=3u l=462u
xr2b2 nb1  nb2  vss rppd w=3u l=462u
xr2b3 nb2  nb3  vss rppd w=3u l=462u
xr2b4 nb3  nb4  vss rppd w=3u l=462u
xr2b5 nb4  sumn vss rppd w=3u l=462u

* dummies at the array ends
xrd1  vss  vss  vss rppd w=3u l=462u
xrd2  vss  vss  vss rppd w=3u l=462u

.ends apuchop_rnet
