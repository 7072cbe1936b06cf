* ============================================================================
* clkgen_ideal.spice -- ideal phases with known timing for bench tests
* ============================================================================

* clk rises at 2 us and every 5 us after, and falls 2.5 us later. Edges are
* 0.2 ns, so every half-supply crossing sits 0.1 ns after its start.
*
*   event        ph2/ph1   c1/c2 (n)      c1b/c2b (p)
*   clk rising   0 / 12 ns make 5, break 6   make 5, break 5.5
*   clk falling  0 / 10 ns make 5, break 6.5 make 5, break 5.5
*
* Expected: ph1 2488 ns, ph2 2490 ns, gap 10 ns, overlap 1.5 ns (n) and
* 0.5 ns (p), gap margin 3.5 ns, no missing edge, no hold error.

.subckt apuchop_clkgen clk en ph1 ph1b ph2 ph2b c1 c1b c2 c2b avdd vss

* ----------------------------------------------------------------------------
* CH1
* ----------------------------------------------------------------------------
vph1   ph1  vss pulse(0      {vdd}  2.012u  0.2n 0.2n 2.4878u 5u 5)
vph1b  ph1b vss pulse({vdd}  0      2.012u  0.2n 0.2n 2.4878u 5u 5)
vph2   ph2  vss pulse(0      {vdd}  4.51u   0.2n 0.2n 2.4898u 5u 4)
vph2b  ph2b vss pulse({vdd}  0      4.51u   0.2n 0.2n 2.4898u 5u 4)

* ----------------------------------------------------------------------------
* CH2
* ----------------------------------------------------------------------------
vc1    c1   vss pulse({vdd}  0      4.5065u 0.2n 0.2n 2.4983u 5u 4)
vc2    c2   vss pulse(0      {vdd}  4.505u  0.2n 0.2n 2.5008u 5u 4)
vc1b   c1b  vss pulse(0      {vdd}  4.5055u 0.2n 0.2n 2.4993u 5u 4)
vc2b   c2b  vss pulse({vdd}  0      4.505u  0.2n 0.2n 2.5003u 5u 4)

.ends apuchop_clkgen
