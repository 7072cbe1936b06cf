* ============================================================================
* clkgen.spice -- CH1 non-overlap and CH2 make-before-break phases
* ============================================================================

.subckt apuchop_clkgen clk en ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd vss

* ----------------------------------------------------------------------------
* Local cells
* ----------------------------------------------------------------------------
.subckt inv a y avdd vss wn=1u wp=2u ng=1
xn  y a vss  vss  sg13_hv_nmos w={wn} l=0.45u ng={ng}
xp  y a avdd avdd sg13_hv_pmos w={wp} l=0.4u  ng={ng}   $ twice the nMOS for equal edges
.ends inv

.subckt nand2 a b y avdd vss
xn_a y   a s   vss  sg13_hv_nmos w=2u l=0.45u ng=1   $ doubled for the series stack
xn_b s   b vss vss  sg13_hv_nmos w=2u l=0.45u ng=1
xp_a y   a avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1
xp_b y   b avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1
.ends nand2

.subckt nor2 a b y avdd vss
xn_a y   a vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xn_b y   b vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xp_a s   a avdd avdd sg13_hv_pmos w=4u l=0.4u  ng=1   $ doubled for the series stack
xp_b y   b s    avdd sg13_hv_pmos w=4u l=0.4u  ng=1
.ends nor2

* Half of the CH1 gap. Long-L inverters set the delay, and a minimum pair
* squares the slow edge so that the gates after it switch at a clean point.
.subckt half a y avdd vss
xn1 d1 a  vss  vss  sg13_hv_nmos w=1u l=2.8u  ng=1   $ long L sets the delay
xp1 d1 a  avdd avdd sg13_hv_pmos w=2u l=2.8u  ng=1
xn2 d2 d1 vss  vss  sg13_hv_nmos w=1u l=2.8u  ng=1
xp2 d2 d1 avdd avdd sg13_hv_pmos w=2u l=2.8u  ng=1
xn3 d3 d2 vss  vss  sg13_hv_nmos w=1u l=2.8u  ng=1
xp3 d3 d2 avdd avdd sg13_hv_pmos w=2u l=2.8u  ng=1
xn4 d4 d3 vss  vss  sg13_hv_nmos w=1u l=2.8u  ng=1
xp4 d4 d3 avdd avdd sg13_hv_pmos w=2u l=2.8u  ng=1
xsq1 d4 d5 avdd vss inv
xsq2 d5 y  avdd vss inv
.ends half

* ----------------------------------------------------------------------------
* Input gating
* ----------------------------------------------------------------------------
* s is clk and t is its complement, and en low forces both high. Both delay
* lines see the same falling edge before a phase rises, so the two phases
* keep equal lengths whatever the rise and fall delays of the lines. Holding
* both lines high while disabled keeps each phase low without a third gate
* input, which gave a runt on ph1 when en rose with clk low.
xin_clk   clk    clkb   avdd vss inv
xin_buf   clkb   clkt   avdd vss inv
xin_s     clkb   en     s    avdd vss nand2
xin_t     clkt   en     t    avdd vss nand2

* ----------------------------------------------------------------------------
* Delay lines
* ----------------------------------------------------------------------------
xline_a1  s      mid_a  avdd vss half
xline_a2  mid_a  late_a avdd vss half
xline_b1  t      mid_b  avdd vss half
xline_b2  mid_b  late_b avdd vss half

* ----------------------------------------------------------------------------
* CH1 phases
* ----------------------------------------------------------------------------
xgate_1   t      late_b n1   avdd vss nor2
xgate_2   s      late_a n2   avdd vss nor2

xdrv_1a   n1     p1a    avdd vss inv
xdrv_1    p1a    ph1    avdd vss inv wn=2u wp=4u
xdrv_1b   n1     ph1b   avdd vss inv wn=2u wp=4u
xdrv_2a   n2     p2a    avdd vss inv
xdrv_2    p2a    ph2    avdd vss inv wn=2u wp=4u
xdrv_2b   n2     ph2b   avdd vss inv wn=2u wp=4u

* ----------------------------------------------------------------------------
* CH2 phases
* ----------------------------------------------------------------------------
* mid_a switches halfway through the CH1 gap. Each latch takes its feedback
* from the loaded output, so the outgoing phase breaks only after the
* incoming one has reached it.
xmid_inv  mid_a  mid_n  avdd vss inv

xlatch_1  mid_n  c2     k1   avdd vss nand2
xlatch_2  mid_a  c1     k2   avdd vss nand2
xdrv_c1a  k1     q1     avdd vss inv
xdrv_c1   q1     c1     avdd vss inv wn=4u wp=8u ng=2
xdrv_c2a  k2     q2     avdd vss inv
xdrv_c2   q2     c2     avdd vss inv wn=4u wp=8u ng=2

xlatch_1b mid_a  c2b    j1   avdd vss nor2
xlatch_2b mid_n  c1b    j2   avdd vss nor2
xdrv_c1ba j1     r1     avdd vss inv
xdrv_c1b  r1     c1b    avdd vss inv wn=4u wp=8u ng=2
xdrv_c2ba j2     r2     avdd vss inv
xdrv_c2b  r2     c2b    avdd vss inv wn=4u wp=8u ng=2

.ends apuchop_clkgen
