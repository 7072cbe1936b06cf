* ============================================================================
* stage1.spice -- folded-cascode first stage with current choppers
* ============================================================================
* Stack from vss: sink, sink cascode, fold node x (input pair drain), CH2n,
* folding-cascode source f, folding cascode, o1. From avdd: load (gate cmc),
* node l, CH2p, pMOS cascode source k, pMOS cascode, o1. Side a leads to o1p
* in the straight state.

.subckt apuchop_stage1 gp gn o1p o1n c1 c1b c2 c2b cmc vbp vbpc vbnc vbnf avdd
+ vss

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
xtail  s   vbp  avdd avdd sg13_hv_pmos w=64u l=2u ng=16   $ 16 P units, 160 uA
xina   xa  gp   s    avdd sg13_hv_pmos w=96u l=2u ng=16   $ 192 um2, low 1/f, gds < gm/600
xinb   xb  gn   s    avdd sg13_hv_pmos w=96u l=2u ng=16

* ----------------------------------------------------------------------------
* Cascoded sinks, below CH2n
* ----------------------------------------------------------------------------
xsnka  ya  vbs  vss  vss  sg13_hv_nmos w=48u l=4u ng=12   $ 12 local units, 120 uA, 192 um2
xsnkb  yb  vbs  vss  vss  sg13_hv_nmos w=48u l=4u ng=12
xscsa  xa  vbnc ya   vss  sg13_hv_nmos w=24u l=1u ng=12   $ 12 NC units, keeps g_fold small
xscsb  xb  vbnc yb   vss  sg13_hv_nmos w=24u l=1u ng=12

* ----------------------------------------------------------------------------
* Local sink reference
* ----------------------------------------------------------------------------
* The sinks copy four P units through a local diode, so their current tracks
* the tail's P units instead of the bias block's single N unit.
xrefp  rp  vbp  avdd avdd sg13_hv_pmos w=16u l=2u ng=4    $ 4 P units, 40 uA
xrefpc vbs vbpc rp   avdd sg13_hv_pmos w=16u l=1u ng=4    $ 4 PC units
xrefc  vbs vbnc rn   vss  sg13_hv_nmos w=8u  l=1u ng=4    $ 4 NC units, diode drain as at the sinks
xrefn  rn  vbs  vss  vss  sg13_hv_nmos w=16u l=4u ng=4    $ 4 local units, 64 um2

* ----------------------------------------------------------------------------
* CH2n, make-before-break
* ----------------------------------------------------------------------------
xc2n1  xa  c1   fa   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ 40 uA at ~2 V drive, few mV drop
xc2n2  xb  c1   fb   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xc2n3  xa  c2   fb   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xc2n4  xb  c2   fa   vss  sg13_hv_nmos w=8u  l=0.45u ng=2

* ----------------------------------------------------------------------------
* Folding cascodes, not chopped
* ----------------------------------------------------------------------------
xfca   o1p vbnf fa   vss  sg13_hv_nmos w=24u l=4u ng=4    $ 4 NF units, 96 um2 for Vth match
xfcb   o1n vbnf fb   vss  sg13_hv_nmos w=24u l=4u ng=4

* ----------------------------------------------------------------------------
* pMOS loads, CH2p and cascodes
* ----------------------------------------------------------------------------
xlda   la  cmc  avdd avdd sg13_hv_pmos w=32u l=2u ng=8    $ 40 uA, W/L 16 keeps Vdsat near 0.25 V
xldb   lb  cmc  avdd avdd sg13_hv_pmos w=32u l=2u ng=8
xc2p1  la  c1b  ka   avdd sg13_hv_pmos w=16u l=0.4u ng=4  $ low drop near avdd - 0.4 V
xc2p2  lb  c1b  kb   avdd sg13_hv_pmos w=16u l=0.4u ng=4
xc2p3  la  c2b  kb   avdd sg13_hv_pmos w=16u l=0.4u ng=4
xc2p4  lb  c2b  ka   avdd sg13_hv_pmos w=16u l=0.4u ng=4
xpca   o1p vbpc ka   avdd sg13_hv_pmos w=64u l=4u ng=16   $ PC density, 256 um2: not chopped
xpcb   o1n vbpc kb   avdd sg13_hv_pmos w=64u l=4u ng=16

* wire loads
xcw1 o1p vss cparasitic c=20f
xcw2 o1n vss cparasitic c=20f
xcw3 s   vss cparasitic c=20f

.ends apuchop_stage1
