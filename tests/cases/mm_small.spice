* ============================================================================
* mm_small.spice -- small netlist for the variant script tests
* ============================================================================

.subckt pair inp inn outp outn tail vdd vss
xma outp inp tail vss sg13_hv_nmos w=4u l=1u ng=2   $ kept in the tests
xmb outn inn tail vss sg13_hv_nmos w=4u
+ l=1u ng=2
xld outp outp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 mm_ok=1
xr  outn vdd vss rppd w=1u l=10u b=0
xc  outp vss cap_cmim w=5u l=5u
xw  outn vss cparasitic c=10f
xbuf outp outn vss vdd helper
.ends pair

.subckt helper a b vss vdd
xma a b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends helper
