* ============================================================================
* rrl.spice -- ripple-reduction loop, sampling to held correction
* ============================================================================
* Each half period leaves its settled output level on a sampling pair (x in
* ph1, y in ph2). Gm3 compares the live output with the pair of the other
* half, so it sees the ph1 level minus the ph2 level in both halves, and its
* output is chopped inside the folded cascode like stage 1, so its own offset
* cancels over every period. A constant output is in both levels and drops
* out. The integrator (ip, in) is copied onto the hold (ia, ib) in the CH1 gap
* before ph1, so Gm4 sees a correction that is constant over every period.

.subckt apuchop_rrl outp outn ia ib ph1 ph2 c1 c1b c2 c2b clk_h clk_hb rst rstb
+ ben vbp vbpc vbn vbnc vbnf avdd vss

* ----------------------------------------------------------------------------
* Local cells
* ----------------------------------------------------------------------------
.subckt rrl_inv a y avdd vss
xn  y a vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xp  y a avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1
.ends rrl_inv

.subckt rrl_nand2 a b y avdd vss
xn_a y a s   vss  sg13_hv_nmos w=2u l=0.45u ng=1
xn_b s b vss vss  sg13_hv_nmos w=2u l=0.45u ng=1
xp_a y a avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xp_b y b avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1
.ends rrl_nand2

.subckt rrl_nor3 a b c y avdd vss
xn_a y  a vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_b y  b vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_c y  c vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xp_a s1 a avdd avdd sg13_hv_pmos w=6u l=0.4u  ng=1   $ tripled for the series stack
xp_b s2 b s1   avdd sg13_hv_pmos w=6u l=0.4u  ng=1
xp_c y  c s2   avdd sg13_hv_pmos w=6u l=0.4u  ng=1
.ends rrl_nor3

* ----------------------------------------------------------------------------
* Freeze and transfer
* ----------------------------------------------------------------------------
* rst is sampled in the CH1 gap before each ph1 (m) and passed on in the gap
* before ph2 (m2). Gm3 sees zero while rst or m is high, so after the output
* reset opens (at a ph2 start) the loop first integrates the whole next
* period, and the hold takes it in the gap before the ph1 after that, when m2
* has fallen too. m and m2 start high because their capacitors sit on avdd,
* and a stopped clock leaves the hold untouched.
xgap1  clk_hb ph1  ph2  gap1 avdd vss rrl_nor3
xgap1b gap1   gap1b          avdd vss rrl_inv
xgap2  clk_h  ph1  ph2  gap2 avdd vss rrl_nor3
xgap2b gap2   gap2b          avdd vss rrl_inv

xlmn   rst    gap1  m    vss  sg13_hv_nmos w=1u l=0.45u ng=1
xlmp   rst    gap1b m    avdd sg13_hv_pmos w=1u l=0.4u  ng=1
xcm    m      avdd  cap_cmim w=4u l=4u                    $ 24 fF, holds for a period
xmb    m      mb             avdd vss rrl_inv
xkmp   m      mb    avdd avdd sg13_hv_pmos w=1u l=4u  ng=1   $ weak keepers: a floating m leaks to mid-rail in power-down
xkmn   m      mb    vss  vss  sg13_hv_nmos w=1u l=4u  ng=1
xmq    mb     mq             avdd vss rrl_inv
xlm2n  mq     gap2  m2   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xlm2p  mq     gap2b m2   avdd sg13_hv_pmos w=1u l=0.4u  ng=1
xcm2   m2     avdd  cap_cmim w=4u l=4u
xm2b   m2     m2b            avdd vss rrl_inv
xkm2p  m2     m2b   avdd avdd sg13_hv_pmos w=1u l=4u  ng=1
xkm2n  m2     m2b   vss  vss  sg13_hv_nmos w=1u l=4u  ng=1

xfrz   rstb   mb    frz      avdd vss rrl_nand2              $ rst or m
xfrzb  frz    frzb           avdd vss rrl_inv
xfrz2  rstb   m2b   frz2     avdd vss rrl_nand2              $ rst or m2
xfrz2b frz2   frz2b          avdd vss rrl_inv
xtrn   gap1   frz2b trb      avdd vss rrl_nand2

* Power-on flag: pq starts high, as its capacitor sits on avdd, and falls
* at the first update. Until then, with the bias on, the hold is tied to vbp,
* so it starts with no difference at the integrator's common mode. Later
* wakes keep the hold's charge.
xpq    avdd   pqb   pq       avdd vss rrl_nand2
xpqb   trb    pq    pqb      avdd vss rrl_nand2
xcpq   pq     avdd  cap_cmim w=4u l=4u
xcpqb  pqb    vss   cap_cmim w=4u l=4u
xpre   pq     ben   preb     avdd vss rrl_nand2

* While frozen with the bias on, the integrator is tied to the hold, so it
* takes the held correction and the first update after a wake adds to it.
xfzb   frz    ben   fzb      avdd vss rrl_nand2
xtg    trb    fzb   tg       avdd vss rrl_nand2
xtgb   tg     tgb            avdd vss rrl_inv

* read switch gates
xrdx1  ph2    frzb  rdxb     avdd vss rrl_nand2
xrdx2  rdxb   rdx            avdd vss rrl_inv
xrdy1  ph1    frzb  rdyb     avdd vss rrl_nand2
xrdy2  rdyb   rdy            avdd vss rrl_inv

* ----------------------------------------------------------------------------
* Sampling pairs and read switches
* ----------------------------------------------------------------------------
xsxp   outp   ph1  xp   vss  sg13_hv_nmos w=1u l=0.45u ng=1   $ output at 0.6 to 1.1 V, nMOS alone conducts
xsxn   outn   ph1  xn   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xsyp   outp   ph2  yp   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xsyn   outn   ph2  yn   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcxp   xp     vss  cap_cmim w=11.5u l=11.5u                   $ 0.2 pF, within the 0.3 pF output budget
xcxn   xn     vss  cap_cmim w=11.5u l=11.5u
xcyp   yp     vss  cap_cmim w=11.5u l=11.5u
xcyn   yn     vss  cap_cmim w=11.5u l=11.5u

xrxp   xp     rdx  hp   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xrxn   xn     rdx  hn   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xryp   yp     rdy  hp   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xryn   yn     rdy  hn   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xrop   outp   frz  hp   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xron   outn   frz  hn   vss  sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Gm3 input pairs
* ----------------------------------------------------------------------------
* Node a takes the live outp device and the held outn device, so a and b
* differ by the live-minus-held difference of outp minus that of outn.
* Wells on the sources, which sit 1.3 V above outputs of up to 1.1 V.
xtp    sp     vbp  avdd avdd sg13_hv_pmos w=1u l=25u ng=1   $ 0.2 uA, 1/50 of a long P unit
xtn    sn     vbp  avdd avdd sg13_hv_pmos w=1u l=25u ng=1
xia1   a      outp sp   sp   sg13_hv_pmos w=1u l=40u ng=1   $ gm near 0.45 uA/V at 0.1 uA sets the loop gain
xib1   b      hp   sp   sp   sg13_hv_pmos w=1u l=40u ng=1
xia2   b      outn sn   sn   sg13_hv_pmos w=1u l=40u ng=1
xib2   a      hn   sn   sn   sg13_hv_pmos w=1u l=40u ng=1

* ----------------------------------------------------------------------------
* Folded cascode, chopped at its low-impedance nodes
* ----------------------------------------------------------------------------
* The cascodes sit outside the choppers, so their threshold mismatch moves a
* chopped node and comes back through that node's conductance unchopped. Gm3
* is only 0.45 uA/V, so the sinks are cascoded and the loads long, which keeps
* that conductance near 1 % of Gm3.
xska   as     vbn  vss  vss  sg13_hv_nmos w=1u l=14u ng=1   $ 0.7 uA, N-unit density
xskb   bs     vbn  vss  vss  sg13_hv_nmos w=1u l=14u ng=1
xsca   a      vbnc as   vss  sg13_hv_nmos w=1u l=7u  ng=1   $ NC-unit density
xscb   b      vbnc bs   vss  sg13_hv_nmos w=1u l=7u  ng=1
xcn1   a      c1   fa   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn2   b      c1   fb   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn3   a      c2   fb   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn4   b      c2   fa   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xfca   ip     vbnf fa   vss  sg13_hv_nmos w=1u l=13u ng=1   $ 0.5 uA, NF-unit density, fold near 0.9 V
xfcb   in     vbnf fb   vss  sg13_hv_nmos w=1u l=13u ng=1

xlda   la     cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1   $ 0.5 uA, Vdsat below the 0.4 V the cascode leaves
xldb   lb     cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1
xcp1   la     c1b  ka   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp2   lb     c1b  kb   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp3   la     c2b  kb   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp4   lb     c2b  ka   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xpca   ip     vbpc ka   avdd sg13_hv_pmos w=1u l=5u  ng=1   $ PC-unit density
xpcb   in     vbpc kb   avdd sg13_hv_pmos w=1u l=5u  ng=1

* ----------------------------------------------------------------------------
* Integrator common mode, held near vbp
* ----------------------------------------------------------------------------
* vbp keeps the Gm4 tail out of triode at every corner. The vbp-side
* currents set cmc3, so a rise of the integrator common mode lowers the load
* current.
xct1   sc1    vbn  vss  vss  sg13_hv_nmos w=1u l=20u ng=1   $ 0.5 uA
xct2   sc2    vbn  vss  vss  sg13_hv_nmos w=1u l=20u ng=1
xcs1   dsig   ip   sc1  vss  sg13_hv_nmos w=1u l=4u  ng=1   $ linear over the +/-0.15 V of the integrator
xcr1   cmc3   vbp  sc1  vss  sg13_hv_nmos w=1u l=4u  ng=1
xcs2   dsig   in   sc2  vss  sg13_hv_nmos w=1u l=4u  ng=1
xcr2   cmc3   vbp  sc2  vss  sg13_hv_nmos w=1u l=4u  ng=1
xdsig  dsig   dsig avdd avdd sg13_hv_pmos w=4u l=10u ng=1
xdref  cmc3   cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1   $ mirrored 1:1 by the loads

* ----------------------------------------------------------------------------
* Integrator and hold
* ----------------------------------------------------------------------------
xcip   ip     vss  cap_cmim w=36.5u l=36.5u                   $ 2 pF
xcin   in     vss  cap_cmim w=36.5u l=36.5u
xtrpn  ip     tg   ia   vss  sg13_hv_nmos w=4u l=0.45u ng=1   $ settles in the 10 ns gap
xtrpp  ip     tgb  ia   avdd sg13_hv_pmos w=8u l=0.4u  ng=1
xtrnn  in     tg   ib   vss  sg13_hv_nmos w=4u l=0.45u ng=1
xtrnp  in     tgb  ib   avdd sg13_hv_pmos w=8u l=0.4u  ng=1
* The hold keeps its level in power-down, so the transfer pMOS stay more
* than 1 V off there. After power-up it is held at vbp until the first
* update (power-on flag above).
xcha   ia     vss  cap_cmim w=58.5u l=58.5u                   $ 5.1 pF, sets the loop gain with Gm3 and Gm4
xchb   ib     vss  cap_cmim w=58.5u l=58.5u
xprea  ia     preb vbp  avdd sg13_hv_pmos w=1u l=4u  ng=1    $ long: off at Vgs = 0 in power-down, where vbp is at avdd
xpreb  ib     preb vbp  avdd sg13_hv_pmos w=1u l=4u  ng=1

.ends apuchop_rrl
