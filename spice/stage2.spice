* ============================================================================
* stage2.spice -- pMOS common-source output stage with reset
* ============================================================================
* o1p drives outp: a fall at o1p raises outp. Reset holds the outputs at vcm
* and turns both devices of the stage off, so vcm carries no DC current.

.subckt apuchop_stage2 o1p o1n outp outn vcm rst rstb en vbn avdd vss

* ----------------------------------------------------------------------------
* Common source and sink load
* ----------------------------------------------------------------------------
xcsa   outp o1p  avdd avdd sg13_hv_pmos w=30u l=1u ng=6   $ Vsg ~1.15 at ff_hot, o1 centred between the stacks
xcsb   outn o1n  avdd avdd sg13_hv_pmos w=30u l=1u ng=6
xsnka  outp vbns vss  vss  sg13_hv_nmos w=20u l=2u ng=10  $ 10 N units, 100 uA
xsnkb  outn vbns vss  vss  sg13_hv_nmos w=20u l=2u ng=10

* ----------------------------------------------------------------------------
* Miller compensation with nulling resistor
* ----------------------------------------------------------------------------
xcca   o1p  za   cap_cmim w=49u l=49u                      $ ~3.6 pF, 0.9 MHz loop crossover
xrza   za   outp vss rppd w=1u l=8u                         $ ~2 kOhm, zero on the output pole
xccb   o1n  zb   cap_cmim w=49u l=49u
xrzb   zb   outn vss rppd w=1u l=8u

* ----------------------------------------------------------------------------
* Reset and power-down
* ----------------------------------------------------------------------------
xrsa   outp rst  vcm  vss  sg13_hv_nmos w=2u l=0.45u ng=1  $ ties output to vcm during wake
xrsb   outn rst  vcm  vss  sg13_hv_nmos w=2u l=0.45u ng=1
xpua   o1p  rstb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1   $ stage off during wake
xpub   o1n  rstb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xpda   o1p  en   avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1   $ stage off in power-down
xpdb   o1n  en   avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsw    vbns rstb vbn  vss  sg13_hv_nmos w=2u l=0.45u ng=1  $ sink gate from the bias
xsoff  vbns rst  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1  $ sink gate to vss during wake

* wire loads
xcw1 outp vss cparasitic c=30f
xcw2 outn vss cparasitic c=30f

.ends apuchop_stage2
