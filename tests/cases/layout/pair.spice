* ============================================================================
* pair.spice -- small schematic for the layout check tests
* ============================================================================

.subckt pair_top a b y en vdd vss
xsw  a en y vss  sg13_hv_nmos w=8u l=0.45u ng=2   $ two 4 um fingers
xh1  a b y vdd vss pair_half
xh2  b a y vdd vss pair_half
xcw  y vss cparasitic c=10f
.ends pair_top

.subckt pair_half in out y vdd vss
xn1  out in vss vss  sg13_hv_nmos w=6u l=1u ng=3
xp1  out in vdd vdd  sg13_hv_pmos
+ w=4u l=0.4u ng=1
.ends pair_half
