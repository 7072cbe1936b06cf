* Small extracted netlist for the finger merge: a pair of two fingers, one
* of them written with drain and source swapped, a finger of other length on
* the same nets, a shorted dummy, a dummy on a signal net and a capacitor
.subckt pair d1 g1 s1 b1 vdd
X0 d1 g1 s1 b1 sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 s1 g1 d1 b1 sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 d1 g1 s1 b1 sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1n ps=6m w=6u l=2u pre_layout=0
X4 d1 vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=2u pre_layout=0
C0 d1 b1 1.5f
.ends pair
