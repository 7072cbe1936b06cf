* ============================================================================
* garbled_line.spice -- element line outside the parsed subset
* ============================================================================

.subckt pair_top a b vss
xn1  a b vss vss  sg13_hv_nmos w=6u l=1u ng=3
r1   a b 1k
.ends pair_top
