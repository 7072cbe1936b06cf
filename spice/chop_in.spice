* ============================================================================
* chop_in.spice -- input chopper CH1, four transmission gates
* ============================================================================
* The pMOS half hardly conducts at 0.6 to 1.1 V with its well at avdd, so the
* nMOS sets the on-resistance. The pMOS stays, sized like the nMOS, to cancel
* the nMOS clock feedthrough onto the input gates.

.subckt apuchop_chop_in sump sumn gp gn ph1 ph1b ph2 ph2b avdd vss

* straight on ph1
xn1 sump ph1  gp vss  sg13_hv_nmos w=2u l=0.45u ng=1   $ Ron few kOhm, small charge
xp1 sump ph1b gp avdd sg13_hv_pmos w=2u l=0.4u  ng=1   $ feedthrough twin of xn1
xn2 sumn ph1  gn vss  sg13_hv_nmos w=2u l=0.45u ng=1
xp2 sumn ph1b gn avdd sg13_hv_pmos w=2u l=0.4u  ng=1

* crossed on ph2
xn3 sump ph2  gn vss  sg13_hv_nmos w=2u l=0.45u ng=1
xp3 sump ph2b gn avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xn4 sumn ph2  gp vss  sg13_hv_nmos w=2u l=0.45u ng=1
xp4 sumn ph2b gp avdd sg13_hv_pmos w=2u l=0.4u  ng=1

.ends apuchop_chop_in
