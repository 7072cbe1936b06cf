* ============================================================================
* garbled_value.spice -- MOS width that cannot be read
* ============================================================================

.subckt pair_top a b vss
xn1  a b vss vss  sg13_hv_nmos w=six l=1u ng=3
.ends pair_top
