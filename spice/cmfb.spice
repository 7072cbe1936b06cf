* ============================================================================
* cmfb.spice -- output common-mode feedback, two pMOS pairs
* ============================================================================
* Each pair compares one output with vcm. The vcm-side currents meet in a
* diode and are mirrored into a pMOS diode that sets cmc, so a rise of the
* output common mode lowers cmc and raises the first-stage load current.
* The pairs sit in their own wells, tied to their sources, because with the
* wells at avdd their Vsg (up to 1.38 V at ff, 125 C) left the tails no room
* on a 3.0 V supply. For the same reason the tails are not cascoded. The
* mirror ratio (0.977) centres the output common mode against the systematic
* current errors of the first stage and of the uncascoded tails.

.subckt apuchop_cmfb outp outn vcm cmc vbp vbpc vbnc avdd vss

* ----------------------------------------------------------------------------
* Sense pairs
* ----------------------------------------------------------------------------
xta   sa   vbp  avdd avdd sg13_hv_pmos w=16u l=4u ng=4   $ two long P units, 20 uA, no cascode room at ff, 3.0 V
xtb   sb   vbp  avdd avdd sg13_hv_pmos w=16u l=4u ng=4
xa1   dout outp sa   sa   sg13_hv_pmos w=16u l=4u ng=4    $ W/L 4, linear over the 0.26 V swing
xa2   dref vcm  sa   sa   sg13_hv_pmos w=16u l=4u ng=4
xb1   dout outn sb   sb   sg13_hv_pmos w=16u l=4u ng=4
xb2   dref vcm  sb   sb   sg13_hv_pmos w=16u l=4u ng=4

* ----------------------------------------------------------------------------
* Diode loads and mirror to cmc
* ----------------------------------------------------------------------------
xdout dn   dout vss  vss  sg13_hv_nmos w=12u l=6u ng=3   $ balances the vcm side
xcout dout vbnc dn   vss  sg13_hv_nmos w=4u l=1u ng=2    $ two NC units
xdref rn   dref vss  vss  sg13_hv_nmos w=12u l=6u ng=3   $ 20 uA balanced, 72 um2 against the mirror
xcref dref vbnc rn   vss  sg13_hv_nmos w=4u l=1u ng=2    $ two NC units, cascoded diode
xmir  mn   dref vss  vss  sg13_hv_nmos w=11.72u l=6u ng=3 $ 0.977:1, takes back the tail excess
xcmir cmc  vbnc mn   vss  sg13_hv_nmos w=3.85u l=1u ng=2 $ same drain voltage as xdref
xdcmc cd   cmc  avdd avdd sg13_hv_pmos w=16u l=2u ng=4   $ half of one load, 20 uA
xdcas cmc  vbpc cd   avdd sg13_hv_pmos w=32u l=4u ng=8    $ half of one load cascode

* wire loads
xcw1 cmc vss cparasitic c=30f

.ends apuchop_cmfb
