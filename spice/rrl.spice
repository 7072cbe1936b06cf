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
*
* The loop runs a fast gear for six updates after a power-up and a
* slow gear after that, by scaling every current of Gm3 by 1/69 in weak
* inversion. The integrator and hold nodes carry nMOS diffusion alone, and
* Gm3 reaches the integrator through nMOS switches that open in power-down.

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

.subckt rrl_nor2 a b y avdd vss
xn_a y  a vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_b y  b vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xp_a s1 a avdd avdd sg13_hv_pmos w=4u l=0.4u  ng=1   $ doubled for the series pair
xp_b y  b s1   avdd sg13_hv_pmos w=4u l=0.4u  ng=1
.ends rrl_nor2

.subckt rrl_nor3 a b c y avdd vss
xn_a y  a vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_b y  b vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_c y  c vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xp_a s1 a avdd avdd sg13_hv_pmos w=6u l=0.4u  ng=1   $ tripled for the series stack
xp_b s2 b s1   avdd sg13_hv_pmos w=6u l=0.4u  ng=1
xp_c y  c s2   avdd sg13_hv_pmos w=6u l=0.4u  ng=1
.ends rrl_nor3

.subckt rrl_latch d g gb q avdd vss
xln    d      g     n    vss  sg13_hv_nmos w=1u l=0.45u ng=1
xlp    d      gb    n    avdd sg13_hv_pmos w=1u l=0.4u  ng=1
xc     n      avdd  cap_cmim w=4u l=4u                    $ starts high at power-up
xi     n      nb             avdd vss rrl_inv
xkp    n      nb    avdd avdd sg13_hv_pmos w=1u l=4u  ng=1   $ weak keepers, static through power-down
xkn    n      nb    vss  vss  sg13_hv_nmos w=1u l=4u  ng=1
xo     nb     q              avdd vss rrl_inv
.ends rrl_latch

.subckt rrl_stage d gap1 gap1b gap2 gap2b q avdd vss
xa     d      gap2  gap2b s  avdd vss rrl_latch
xb     s      gap1  gap1b q  avdd vss rrl_latch
.ends rrl_stage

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
* at the first update. Until then, with the bias on, the hold is tied to
* vbpc, so it starts with no difference at the integrator's common mode.
* Later wakes keep the hold's charge.
xpq    avdd   pqb   pq       avdd vss rrl_nand2
xpqb   trb    pq    pqb      avdd vss rrl_nand2
xcpq   pq     avdd  cap_cmim w=4u l=4u
xcpqb  pqb    vss   cap_cmim w=4u l=4u
xpre   pq     ben   preb     avdd vss rrl_nand2
xpreq  preb   pre            avdd vss rrl_inv

* The integrator is tied to the hold while frozen and in power-down, so it
* holds the correction with the hold and the first update after a wake adds
* to it.
xbenb  ben    benb           avdd vss rrl_inv
xtie   frz    benb  tieb     avdd vss rrl_nor2
xtg    trb    tieb  tg       avdd vss rrl_nand2

* read switch gates
xrdx1  ph2    frzb  rdxb     avdd vss rrl_nand2
xrdx2  rdxb   rdx            avdd vss rrl_inv
xrdy1  ph1    frzb  rdyb     avdd vss rrl_nand2
xrdy2  rdyb   rdy            avdd vss rrl_inv

* ----------------------------------------------------------------------------
* Gear
* ----------------------------------------------------------------------------
* The power-on flag's fall, at the first update, is shifted one stage a
* period, each stage taking it in the gap before ph2 and passing it on in the
* gap before ph1. The fifth stage falls in the gap of the sixth update, so the
* first six updates run in the fast gear. Every latch starts high and keeps
* its state through power-down, and pq never rises again, so later wakes run
* in the slow gear.
xst1   pq     gap1  gap1b gap2 gap2b g1 avdd vss rrl_stage
xst2   g1     gap1  gap1b gap2 gap2b g2 avdd vss rrl_stage
xst3   g2     gap1  gap1b gap2 gap2b g3 avdd vss rrl_stage
xst4   g3     gap1  gap1b gap2 gap2b g4 avdd vss rrl_stage
xst5   g4     gap1  gap1b gap2 gap2b g5 avdd vss rrl_stage
xslow  g5     slow           avdd vss rrl_inv

* ----------------------------------------------------------------------------
* Gm3 bias, scaled by the gear
* ----------------------------------------------------------------------------
* One diode unit sets the Gm3 currents in the fast gear. The slow gear adds
* 68 units to the diode, so every mirror below runs 69 times lower. Gm3 is in
* weak inversion in both gears, where gm follows the current, so the ratio of
* the two fractions follows the unit count. Fingers of 2 um on both sides keep
* the narrow-width shift of the threshold out of the ratio.
xbn3f  vcf    vbp   avdd avdd sg13_hv_pmos w=1u l=25u   ng=1   $ 0.2 uA at tt, sets both fractions
xbn3c  vcf    vcf   vbn3 vss  sg13_hv_nmos w=1u l=8u   ng=1   $ fold-cascode unit, sets the fold one sink Vgs above vss
xbn3d  vbn3   vbn3  vss  vss  sg13_hv_nmos w=2u l=8u   ng=1
xbn3x  dx     vbn3  vss  vss  sg13_hv_nmos w=136u l=8u ng=68
xbn3s  vbn3   slow  dx   vss  sg13_hv_nmos w=2u l=0.45u ng=1
xbp3f  vbp3   vbn3  vss  vss  sg13_hv_nmos w=2u l=8u   ng=1
xbp3d  vbp3   vbp3  avdd avdd sg13_hv_pmos w=8u l=8u   ng=4    $ four tail units, a quarter of the sink current a tail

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
* Wells on the sources, which sit near 1.7 V above outputs of up to 1.1 V.
xtp    sp     vbp3 avdd avdd sg13_hv_pmos w=2u l=8u ng=1    $ 50 nA fast, 0.7 nA slow
xtn    sn     vbp3 avdd avdd sg13_hv_pmos w=2u l=8u ng=1
xia1   a      outp sp   avdd sg13_hv_pmos w=8u l=1u ng=1   $ W/L 8: weak inversion at 25 nA, so gm follows the current
xib1   b      hp   sp   avdd sg13_hv_pmos w=8u l=1u ng=1
xia2   b      outn sn   avdd sg13_hv_pmos w=8u l=1u ng=1
xib2   a      hn   sn   avdd sg13_hv_pmos w=8u l=1u ng=1

* ----------------------------------------------------------------------------
* Folded cascode, chopped at its low-impedance nodes
* ----------------------------------------------------------------------------
* The cascodes sit outside the choppers, so their threshold mismatch moves a
* chopped node and comes back through that node's conductance unchopped. The
* sinks and loads are long, and every current scales with the gear, so that
* conductance stays near 1 % of Gm3 in both gears.
xska   a      vbn3 vss  vss  sg13_hv_nmos w=2u l=8u ng=1    $ 0.2 uA fast, unit of the gear diode
xskb   b      vbn3 vss  vss  sg13_hv_nmos w=2u l=8u ng=1
xcn1   a      c1   fa   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn2   b      c1   fb   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn3   a      c2   fb   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xcn4   b      c2   fa   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xfca   gp3    vcf  fa   vss  sg13_hv_nmos w=1u l=8u ng=1    $ fold a sink Vgs above vss in both gears
xfcb   gn3    vcf  fb   vss  sg13_hv_nmos w=1u l=8u ng=1

xlda   la     cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1   $ about 0.17 uA fast
xldb   lb     cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1
xcp1   la     c1b  ka   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp2   lb     c1b  kb   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp3   la     c2b  kb   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xcp4   lb     c2b  ka   avdd sg13_hv_pmos w=1u l=0.4u ng=1
xpca   gp3    vbpc ka   avdd sg13_hv_pmos w=1u l=5u  ng=1   $ PC-unit density
xpcb   gn3    vbpc kb   avdd sg13_hv_pmos w=1u l=5u  ng=1

* Gm3 reaches the integrator only while the bias is on, so the p+ drains of
* its pMOS cascodes, which leak tens of pA into their node at 125 C, stay
* off the integrator and hold in power-down.
xisp   gp3    ben  ip   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xisn   gn3    ben  in   vss  sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Integrator common mode, held at vbpc
* ----------------------------------------------------------------------------
* vbpc leaves the Gm4 tail in saturation at every corner and lets the nMOS
* transfer switches conduct. The vbpc-side currents set cmc3, so a rise of
* the integrator common mode lowers the load current.
xct1   sc1    vbn3 vss  vss  sg13_hv_nmos w=2u l=8u  ng=1   $ 0.2 uA fast
xct2   sc2    vbn3 vss  vss  sg13_hv_nmos w=2u l=8u  ng=1
xcs1   dsig   ip   sc1  vss  sg13_hv_nmos w=1u l=4u  ng=1   $ linear over the +/-0.2 V of the integrator
xcr1   cmc3   vbpc sc1  vss  sg13_hv_nmos w=1u l=4u  ng=1
xcs2   dsig   in   sc2  vss  sg13_hv_nmos w=1u l=4u  ng=1
xcr2   cmc3   vbpc sc2  vss  sg13_hv_nmos w=1u l=4u  ng=1
xdsig  dsig   dsig avdd avdd sg13_hv_pmos w=4u l=10u ng=1
xdref  cmc3   cmc3 avdd avdd sg13_hv_pmos w=4u l=10u ng=1   $ mirrored 1:1 by the loads

* ----------------------------------------------------------------------------
* Integrator and hold
* ----------------------------------------------------------------------------
xcip   ip     vss  cap_cmim w=36.5u l=36.5u                   $ 2 pF
xcin   in     vss  cap_cmim w=36.5u l=36.5u
xtrpn  ip     tg   ia   vss  sg13_hv_nmos w=8u l=0.45u ng=1   $ settles in the 10 ns gap at ss_cold, 3.0 V
xtrnn  in     tg   ib   vss  sg13_hv_nmos w=8u l=0.45u ng=1
xcha   ia     vss  cap_cmim w=58.5u l=58.5u                   $ 5.1 pF, sets the loop gain with Gm3 and Gm4
xchb   ib     vss  cap_cmim w=58.5u l=58.5u
xprea  ia     pre  vbpc vss  sg13_hv_nmos w=1u l=0.45u ng=1
xpreb  ib     pre  vbpc vss  sg13_hv_nmos w=1u l=0.45u ng=1

.ends apuchop_rrl
