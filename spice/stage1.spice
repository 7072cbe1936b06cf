* ============================================================================
* stage1.spice -- folded-cascode first stage with current choppers
* ============================================================================
* Stack from vss: sink, sink cascode, fold node x (input pair drain), CH2n,
* folding-cascode source f, folding cascode, o1. From avdd: load (gate cmc),
* node l, CH2p, pMOS cascode source k, pMOS cascode, o1. Side a leads to o1p
* in the straight state.

.subckt apuchop_stage1 gp gn o1p o1n c1 c1b c2 c2b cmc vbp vbpc vbnc vbnf ia ib
+ avdd vss

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* Every vbp consumer here and in the CMFB is built from a long P unit (8u/4u,
* four times the bias block's unit area), so the current ratios between them
* hold while their mismatch halves.
xtail  s   vbp  avdd avdd sg13_hv_pmos w=128u l=4u ng=32 $ 16 long P units, 160 uA, 512 um2
xina1  xa  gp   s    avdd sg13_hv_pmos w=48u l=2u ng=8    $ half of 192 um2, low 1/f, gds < gm/600
xinb1  xb  gn   s    avdd sg13_hv_pmos w=48u l=2u ng=8    $ halves drawn as a cross-quad
xinb2  xb  gn   s    avdd sg13_hv_pmos w=48u l=2u ng=8
xina2  xa  gp   s    avdd sg13_hv_pmos w=48u l=2u ng=8

* ----------------------------------------------------------------------------
* Cascoded sinks, below CH2n
* ----------------------------------------------------------------------------
xsnka  ya  vbs  vss  vss  sg13_hv_nmos w=96u l=8u ng=24   $ 12 local units, 120 uA and Gm4's half tail, 768 um2
xsnkb  yb  vbs  vss  vss  sg13_hv_nmos w=96u l=8u ng=24
xscsa  xa  vbnc ya   vss  sg13_hv_nmos w=24u l=1u ng=12   $ 12 NC units, keeps g_fold small
xscsb  xb  vbnc yb   vss  sg13_hv_nmos w=24u l=1u ng=12

* ----------------------------------------------------------------------------
* Local sink reference
* ----------------------------------------------------------------------------
* The sinks copy eight P units through a local diode, so their current tracks
* the tail's P units instead of the bias block's single N unit. The reference
* error reaches the load current three times over and the output common mode
* through the CMFB, so both halves are large.
xrefp  rp  vbp  avdd avdd sg13_hv_pmos w=64u l=4u ng=16   $ 8 long P units, 80 uA, 256 um2
xrefpc vbs vbpc rp   avdd sg13_hv_pmos w=32u l=1u ng=8    $ 8 PC units
xrefc  vbs vbnc rn   vss  sg13_hv_nmos w=16u l=1u ng=8    $ 8 NC units, diode drain as at the sinks
xrefn  rn  vbs  vss  vss  sg13_hv_nmos w=62.24u l=8u ng=16 $ 8 local units 2.8 % narrow, 498 um2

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

* ----------------------------------------------------------------------------
* Gm4, ripple-reduction correction
* ----------------------------------------------------------------------------
* The held correction (ia, ib) sits near vbpc, low enough for a pMOS pair
* into the input-pair drains xa and xb, where the raw offset is a DC current.
* Each half sits in a well of its own on s4, so body effect does not take
* the tail's headroom. The pair's common-mode current leaves through the
* sinks, which the narrow xrefn fingers raise by the same 0.35 P unit. That
* adds less noise than returns of their own, because the sinks' gm rises only
* with the square root of their current.
xg4ta  s4  vbp  avdd avdd sg13_hv_pmos w=2.8u l=4u ng=1   $ 0.35 long P unit; 0.43 V across it at ss_cold, 0.30 V needed
xg4tb  s4  vbp  avdd avdd sg13_hv_pmos w=2.8u l=4u ng=1
xg4a1  xa  ia   s4   s4   sg13_hv_pmos w=3.3u l=4u ng=1   $ +/-3 uA within 0.2 V at ss_cold, where the tail falls to 5 uA
xg4b1  xb  ib   s4   s4   sg13_hv_pmos w=3.3u l=4u ng=1   $ halves drawn ABBA
xg4b2  xb  ib   s4   s4   sg13_hv_pmos w=3.3u l=4u ng=1
xg4a2  xa  ia   s4   s4   sg13_hv_pmos w=3.3u l=4u ng=1

.ends apuchop_stage1
