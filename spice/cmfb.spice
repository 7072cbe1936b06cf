* ============================================================================
* cmfb.spice -- output common-mode feedback, two pMOS pairs
* ============================================================================
* Each pair compares one output with vcm. The vcm-side currents meet in a
* diode and are mirrored into a pMOS diode that sets cmc, so a rise of the
* output common mode lowers cmc and raises the first-stage load current.
* The mirror is 4 % short because the first-stage tail runs about 1.2 %
* above its reference (its Vsd is 0.4 to 0.9 V larger), and that excess would
* otherwise pull the outputs 15 to 20 mV low.

.subckt apuchop_cmfb outp outn vcm cmc vbp vbpc vbnc avdd vss

* ----------------------------------------------------------------------------
* Sense pairs
* ----------------------------------------------------------------------------
xta   ta   vbp  avdd avdd sg13_hv_pmos w=8u l=2u ng=2    $ two P units, 20 uA
xtb   tb   vbp  avdd avdd sg13_hv_pmos w=8u l=2u ng=2
xtca  sa   vbpc ta   avdd sg13_hv_pmos w=8u l=1u ng=2    $ two PC units, tail at the reference's Vsd
xtcb  sb   vbpc tb   avdd sg13_hv_pmos w=8u l=1u ng=2
xa1   dout outp sa   avdd sg13_hv_pmos w=16u l=2u ng=4    $ Vov near 0.2 V, the two pairs' errors cancel
xa2   dref vcm  sa   avdd sg13_hv_pmos w=16u l=2u ng=4
xb1   dout outn sb   avdd sg13_hv_pmos w=16u l=2u ng=4
xb2   dref vcm  sb   avdd sg13_hv_pmos w=16u l=2u ng=4

* ----------------------------------------------------------------------------
* Diode loads and mirror to cmc
* ----------------------------------------------------------------------------
xdout dn   dout vss  vss  sg13_hv_nmos w=4u l=2u ng=2    $ two N units, balances the vcm side
xcout dout vbnc dn   vss  sg13_hv_nmos w=4u l=1u ng=2    $ two NC units
xdref rn   dref vss  vss  sg13_hv_nmos w=4u l=2u ng=2    $ two N units, 20 uA balanced
xcref dref vbnc rn   vss  sg13_hv_nmos w=4u l=1u ng=2    $ two NC units, cascoded diode
xmir  mn   dref vss  vss  sg13_hv_nmos w=3.85u l=2u ng=2 $ 0.96:1, takes back the tail excess
xcmir cmc  vbnc mn   vss  sg13_hv_nmos w=3.85u l=1u ng=2 $ same drain voltage as xdref
xdcmc cd   cmc  avdd avdd sg13_hv_pmos w=16u l=2u ng=4   $ half of one load, 20 uA
xdcas cmc  vbpc cd   avdd sg13_hv_pmos w=32u l=4u ng=8    $ half of one load cascode

* wire loads
xcw1 cmc vss cparasitic c=30f

.ends apuchop_cmfb
