# apuchop

apuchop is a chopper-stabilized, fully differential amplifier with a gain of 20,
built as a hard macro on the IHP SG13G2 process with its sg13_hv devices. It
senses the drop of up to 20 mV across an on-die metal shunt for per-rail power
telemetry, with an untrimmed offset below 50 uV, and drives a differential ADC
input. The analog part runs from avdd (3.0 to 3.6 V), a small sequencer runs
from the 1.08 to 1.32 V core supply dvdd, and the macro sleeps between bursts.
The input chopper sits ahead of a folded-cascode first stage whose output
chopper is placed inside both cascodes, so the first stage keeps its bandwidth
at the 200 kHz chopper frequency and the mismatch of the input pair, sinks and
loads is modulated away. A ripple-reduction loop removes the chopped offset
at its source, so once it has settled the square wave of 21 times the raw
offset that chopping leaves on the outputs falls below 50 uV at the input
(row ripple below). The loop updates its correction once a chopper period,
at the clk edge that starts ph1, so the output must be read as averages
over whole periods aligned with that edge. A full-scale signal step in the
slow gear moves the correction by tens of microvolts for about a hundred
periods. A step in the fast gear, which runs until five periods after ready
on the first wake after a power-up, moves it by 2.3 to 4.1 mV at the input
(by calculation), and the slow gear takes several hundred periods to remove
that. The averages over whole aligned periods stay right, by the reasoning
of datasheet section 5.3.1.

## 1. Block diagram

```
             +------------------------ R2 (5 x 40k) <------------------- outn
             |                                                            |
inp -R1(4||40k)- sump --[CH1]-- gp --+  stage 1: pMOS pair,  +-- o1p --[stage 2]-- outp (2 pF)
                         TG          |  folded cascode,      |      pMOS Miller CS
inn -R1(4||40k)- sumn --[CH1]-- gn --+  CH2n, CH2p inside    +-- o1n --[stage 2]-- outn (2 pF)
             |                          the cascodes  ^ cmc                        |
             +------------------------ R2 <------------|------------------------ outp
                                                       +--- [CMFB: two pMOS pairs] <-- outp, outn, vcm
   clk, pd --> [sequencer, dvdd] --> [level shifters] --> [clkgen] --> ph1 ph1b ph2 ph2b (CH1)
                                                                   --> c1 c1b c2 c2b (CH2)
                                                      --> bias_en --> [bias: beta multiplier, start-up]
                                                      --> out_rst --> stage 2 reset to vcm
   outp, outn --> [ripple-reduction loop: sampling pairs, Gm3, integrator, hold] --> ia, ib --> Gm4 in stage 1
```

The ripple-reduction loop (`spice/rrl.spice`) holds the settled output of
each half period on a pair of cmim capacitors (0.2 pF, one pair for ph1 and
one for ph2). Its transconductor Gm3 compares the live output with the pair
of the other half, so it sees the ph1 level minus the ph2 level in both
halves, while a constant output drops out, and its output is chopped inside
its folded cascode so that its own offset cancels over each period. The
integrator is copied onto the hold in the CH1 gap before each ph1, so the
correction is constant over every period that starts on a ph1 start and no
aligned one-period average moves while the loop converges. Gm4, a pMOS pair
in stage 1, turns the hold into a differential current at xa and xb, the
input-pair drains below CH2n, where the raw offset is a DC current.

After a power-up the loop makes six updates in a fast gear, then runs a slow
gear for good, in which every current of Gm3 is 69 times lower (rows
rrl_fast and rrl_slow, read by the loop's block bench `rrl`). A five-stage
shift register clocked in the CH1 gaps counts the fast updates. The
integrator and the hold sit at vbpc on nMOS diffusion alone, Gm3 reaches the
integrator through nMOS switches that open in power-down, and the integrator
stays tied to the hold there, so the hold keeps its correction through
power-down and a later wake starts from it in the slow gear. The loop is
frozen from the output reset until one whole period after it opens, and
after power-up the hold is tied to vbpc until the first update.

Each block is one hand-written subcircuit under `spice/`. The sequencer is
`rtl/apuchop_seq.sv`, synthesised onto the kit's sg13g2 cells by
`scripts/seq/netlist.sh`, and simulated at transistor level in every bench
that uses the top. The core (CH1 and stage 1, `apuchop_core`) is drawn by
`layout/core.py` from the kit's nmosHV and pmosHV cells, and every bench
simulates it as extracted from that layout: the netlist that Magic writes
under `signoff extract`, with the parallel fingers of each device merged
into one device by `scripts/layout/merge_fingers.py` (`make build`), which
the core's `extracted` key in `signoff/apuchop.toml` names.

## 2. Pins

The macro has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vss | ground | | common ground and substrate |
| inp, inn | input | analog | shunt sense, 0.6 to 1.1 V common mode, up to 20 mV of either sign |
| outp, outn | output | analog | 20 times the input, common mode at vcm, 2 pF each |
| vcm | input | analog | output common-mode reference, 0.85 V |
| clk | input | dvdd | 200 kHz chopper clock, 50 % duty within 0.15 % |
| pd | input | dvdd | power-down, active high, asynchronous, high while avdd and dvdd ramp |
| ready | output | dvdd | high once the output is valid |

The clk duty limit comes from the offset budget. The chopper phases follow
the two halves of clk, so a duty error d leaves about 2d times the unchopped
offset as a residual. The unchopped offset has a sigma of 1.0 mV (`make
static-cascode`, 10 samples at tt, schematic), so at 0.15 % the two phases
stay equal within 15 ns and the term adds about 3 uV of sigma. Row
offset_duty holds the offset with clk at 49.85 % on 10 mismatch samples.

vcm draws no current in power-down and while the loop runs (rows
ivcm_sleep and iin_sleep below: leakage only). During the wake reset (from pd
falling to half a chopper period after the chopper starts, about 10 us) it
holds both outputs, so it carries the current of the input network, by
calculation (vicm - 0.85 V) x 2 / 210 kOhm, up to 2.4 uA, and the charge of
the 2 pF loads when the reset closes. Row ivcm_reset below measures the
largest 1 us average of that current in the chain bench.

## 3. Results

The table below is generated by `scripts/results_table.py` from the
`signoff run signoff/apuchop.toml` of `.ci/run` on a clean clone of commit
17dab17, run alone on the 8-core machine with an empty HOME. That run took
55 minutes and 355 CPU-minutes (user time) in all, over the 30-minute
aim, the 40-minute bound and the 300 CPU-minute budget (signoff/pending,
ci_time): the chop bench's 40 runs alone take about 143 CPU-minutes. It
ends SIGNOFF OPEN on `signoff/apuchop.toml`, with rows wake_mismatch and
rrl_slow missed and listed, and SIGNOFF PASS on `signoff/apuchop_core.toml`.
CI repeats the run on every landing. Every transistor figure is
simulated in ngspice with the kit's models, with the core (CH1 and stage 1)
extracted from its layout (the netlist that Magic writes under signoff,
with its parallel fingers merged) and every other block on its schematic. That holds for every transistor row
below, although signoff's Status text reads "on the schematic" for such a
mixed netlist. The core's own row, its first-stage gain, is judged by
`signoff/apuchop_core.toml` on the extracted core alone. A row with several values at a corner (two common modes,
two temperatures, ten mismatch samples) shows their range, and n/a marks a
corner that the row does not cover. The sequencer rows (logic and flow) are
logic simulation and OpenROAD results, not transistor figures. The rows
model_gain, model_offset, model_ipd, model_wake and model_bandwidth are
figures of the real-number model (below), and the locked row model compares
the model's settled output with the transistors'.

<!-- results: generated by scripts/results_table.py -->

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| read_typ | at least -1.25, at most 1.25 | % | -0.1958 | n/a | n/a | met on the schematic |
| read | at least -1.25, at most 1.25 | % | -0.1958 | -0.1866 | -0.2262 | met on the schematic |
| vocm | at least 0.82, at most 0.88 | V | 0.849 | 0.852 | 0.8461 | met on the schematic |
| wake | at most 20 | us | 15.2 | 15.16 | 15.16 | met on the schematic |
| iactive | at most 0.7 | mA | 0.627 | n/a | n/a | met on the schematic |
| offset | at least -50, at most 50 | uV | 0.2959 to 0.306 | 0.2702 to 0.2817 | 0.3162 to 0.3258 | met on the schematic |
| offset_mismatch | at least -50, at most 50 | uV | -5.854 to 11.29 | n/a | n/a | met on the schematic |
| gain | at least 19.8, at most 20.2 |  | 19.96 | 19.96 | 19.96 | met on the schematic |
| gain_mismatch | at least 19.8, at most 20.2 |  | 19.95 to 19.97 | n/a | n/a | met on the schematic |
| pm_dm | at least 55 | deg | 75.39 to 75.63 | 76.28 to 76.58 | 73.95 to 74.19 | met on the schematic |
| pm_cm | at least 45 | deg | 59.91 to 60.1 | 62.56 to 62.8 | 56.15 to 56.28 | met on the schematic |
| startup | at most 5 | us | 0.1984 | 0.2539 | 0 | met on the schematic |
| noise | at most 40 | nV/rtHz | 25.01 to 29.72 | n/a | n/a | met on the schematic |
| ipd | at most 2 | uA | n/a | n/a | 0.4954 | met on the schematic |
| model | at least -0.5, at most 0.5 | % | -0.0002123 | -0.0005536 | -0.0002424 | met on the schematic |
| logic_bench | at most 0 |  | 0 | n/a | n/a | met |
| logic_reset | at most 0 |  | 0 | n/a | n/a | met |
| flow_route | at most 0 |  | 0 | n/a | n/a | met |
| flow_setup | at least 0 | ns | 2498 | n/a | n/a | met |
| flow_hold | at least 0 | ns | 0.3111 | n/a | n/a | met |
| drift | at least -0.2, at most 0.2 | uV/C | -0.03971 to 0.07517 | n/a | n/a | met on the schematic (stretch) |
| phase_match | at least -15, at most 15 | ns | -0.1127 | -0.05334 | -0.1322 | met on the schematic |
| ch2_overlap | at least 0, at most 2 | ns | 0.337 | 0.3795 | 0.3294 | met on the schematic |
| ch2_overlap_min | at least 0 | ns | 0.2882 | 0.3169 | 0.288 | met on the schematic |
| ch2_in_gap | at least 0 | ns | 4.883 | 4.577 | 5.755 | met on the schematic |
| phase_edges | at most 0 |  | 0 | 0 | 0 | met on the schematic |
| startup_branch | at most 1 | % | 5.405e-07 | 1.648e-10 | 0.0004526 | met on the schematic |
| ivcm_reset | at most 10 | uA | 2.972 | 2.252 | 3.644 | met on the schematic |
| rewake | at most 20 | us | 10.7 to 11.68 | 10.66 to 11.63 | 10.66 to 11.64 | met on the schematic |
| vocm_chop | at least 0.82, at most 0.88 | V | 0.8475 to 0.849 | 0.8504 to 0.8521 | 0.8442 to 0.8461 | met on the schematic |
| vocm_chop_mismatch | at least 0.82, at most 0.88 | V | 0.8366 to 0.8595 | n/a | n/a | met on the schematic |
| ivcm_sleep | at least -0.1, at most 0.1 | uA | n/a | n/a | -0.0004965 | met on the schematic |
| iin_sleep | at least -0.1, at most 0.1 | uA | n/a | n/a | -0.0009605 | met on the schematic |
| loop_gain_dc | at least 80 | dB | 109 to 109.6 | 114.5 to 115.3 | 90.91 to 90.94 | met on the schematic |
| polarity_straight | at least 0.39, at most 0.41 | V | 0.3992 | n/a | n/a | met on the schematic |
| polarity_crossed | at least 0.39, at most 0.41 | V | 0.3992 | n/a | n/a | met on the schematic |
| offset_duty | at least -50, at most 50 | uV | -11.77 to 18.25 | n/a | n/a | met on the schematic |
| vocm_cross_ff | at least 0.82, at most 0.88 | V | n/a | n/a | 0.8449 to 0.8526 | met on the schematic |
| vocm_cross_ss | at least 0.82, at most 0.88 | V | n/a | 0.8494 to 0.8503 | n/a | met on the schematic |
| seq_sleep | at most 0.5 | uA | 0.02049 | 0.01588 | 0.4189 | met on the schematic |
| seq_e0 | at least 7.4, at most 7.6 | us | 7.49 | 7.49 | 7.49 | met on the schematic |
| seq_steps | at most 0 |  | 0 | 0 | 0 | met on the schematic |
| model_gain | at least 19.8, at most 20.2 |  | 19.96 | 19.96 | 19.96 | met on the schematic |
| model_offset | at least -50, at most 50 | uV | 0.2053 | 0.1885 | 0.2119 | met on the schematic |
| model_ipd | at most 2 | uA | 0.02192 | 0.01698 | 0.4967 | met on the schematic |
| model_wake | at most 20 | us | 15.24 | 15.3 | 15.19 | met on the schematic |
| model_bandwidth | at least 0.113 | MHz | 1.178 | 1.004 | 1.439 | met on the schematic |
| model_ripple | at most 50 | uV | 0.5547 to 1.57 | n/a | n/a | met on the schematic |
| model_settle | at most 40 | us | 25 | 35 | 20 | met on the schematic |
| ripple | at most 50 | uV | 4.497 to 9.911 | n/a | n/a | met on the schematic |
| wake_mismatch | at most 20 | us | 15.21 to 26.98 | n/a | n/a | missed on the schematic |
| step_ripple | at most 50 | uV | 15.42 | 10.94 | 27.16 | met on the schematic |
| wake_aligned | at most 20 | us | 17.49 to 17.4901 | n/a | n/a | met on the schematic |
| ripple_hold | at least -5, at most 5 | uV/ms | n/a | n/a | 2.986 | met on the schematic |
| ripple_settle | at most 40 | us | 10 to 15 | n/a | n/a | met on the schematic |
| rrl_fast | at least 0.5, at most 0.9 |  | 0.6508 | 0.5458 | 0.8265 | met on the schematic |
| rrl_slow | at least 0.00625, at most 0.0111 |  | 0.006915 | 0.005435 | 0.01054 | missed on the schematic |
| rrl_fast_updates | at least 4, at most 6 |  | 6 | 6 | 6 | met on the schematic |

<!-- end of results -->

Rows not met yet, and parts not built yet, are listed in `signoff/pending`,
which CI prints.

The wake from power-down at tt is plotted below from the chain bench of the
same run (core extracted): pd falls at 2.5 us, the chopper starts at E0 (10 us), the reset
opens half a period later and the trailing one-period average of the output
stays within 0.5 % of its final value from 15.2 us after pd falls.

![Wake and 20 mV reading at tt](doc/chain_tt.png)

Every deck takes its operating point from a short transient with the supplies
ramped from zero (`optran`), because the latches of the level shifters and the
clock generator defeat gmin and source stepping. signoff notes this on each
such bench. The clkgen bench loads the phases with copies of the chopper gate
devices at their sizes and bias, while the chop, chain, rewake and sleep
benches drive the real choppers.

The core is drawn by `layout/core.py` from the kit's nmosHV and pmosHV cells
(215.5 x 140.5 um, plotted below). Every device sits in its own tap ring, the
input pair is a cross-quad with dummies at the row ends, and the sinks, loads,
cascodes and both current choppers are mirrored about the vertical axis.
`signoff/apuchop_core.toml` holds the core to zero DRC errors in the kit's two
KLayout decks, an LVS match and its first-stage gain on the extracted netlist.
The kit's LVS folds fingers into width, so `make layout-checks` compares every
drawn finger with the schematic's w and ng, and measures the LU.b tie distance
and the wide-metal spacing rules with the project's own scripts.

![Drawn core](doc/core_layout.png)

The timed real-number model `model/apuchop_model.sv` runs the RTL sequencer
with a real-number analog part in Icarus: the closed-loop gain from the
resistor ratio, the source resistance and the DC loop gain, the input offset,
the closed-loop pole pair implied by the loop's crossover and phase margin,
the supply current awake, in reset and asleep, and the wake sequence with
the bias start time. Its equations are written once, in its comments. The
command bench `model` (`scripts/model/bench.py`) takes the parameters at each
corner from short block simulations of its own (the resistor network's
operating point, the loop's AC run with the choppers held, a chopping run at
zero input, the sleep current and the bias start), runs the model on a 20 mV
step, runs the transistors on the same step in a separate deck, and prints
the model's figures and their agreement. The model also carries the
chopper ripple, the sample's raw offset as a square wave, and the loop as an
update at each ph1 start. The first fast_updates updates after a power-on
of the model remove the fraction rrl_fast of the remaining offset and every
later one rrl_slow, also after a later wake, as the loop's block bench
prints them at that corner. The row model_ripple reads the command bench
`model_ripple` (`scripts/model/ripple.py`), which takes a mismatch sample's
raw offset from a static-chopper deck and the gears from the loop's block
bench, and prints the model's ripple at the end of the chop bench's zero
segment. The row model_settle reads the model bench, which also runs the
model from a first power-up with 3 mV of raw offset and the corner's gears,
pd released as in the chain bench (`scripts/model/settle.py`), and prints
the time from E0 until the ripple of every later whole period stays within
50 uV. The row model_gain reads a shorter
command bench of its own, `model_gain` (`scripts/model/gain.py`), which runs
only the resistor network's operating point and the loop's AC run at each
corner, then the model with its other parameters from `model/tt.args`. The
offset cancels between the +20 mV and -20 mV readings, and the other
parameters only shape the wake. The sequencer's self-checking
testbench `tb/apuchop_wake_tb.sv` runs the sequencer with the model, on the
RTL and on the synthesised gates, beside the sequencer's own testbench and
reset test.

## 4. Use

The project needs the sign-off command `signoff`, installed on the machine. Its
last line is its verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh clone:

| Command | Does |
|---|---|
| `make chain` | builds the sequencer netlist and runs the chain bench at tt on the nominal part, printing the reading error, output common mode, wake time on trailing and on aligned windows, and active current |
| `make check` | builds from source, runs the project's tests and the core's own layout checks, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the core into `build/layout/apuchop_core.gds` |
| `make layout-checks` | compares the drawn fingers with the schematic and measures the LU.b tie distance and the wide-metal spacing on the drawn core |

These longer runs stay outside CI, and each writes its log into `runs/`.

| Command | Does |
|---|---|
| `make mismatch30` | the chop bench with 30 mismatch samples at tt, both common modes, with mean, sigma and worst sample (`runs/mismatch30.log`) |
| `make mismatch-corners` | the 10-sample chop run at ss_cold and ff_hot (`runs/mismatch_corners.log`) |
| `make mismatch-crossings` | the 10-sample chop run at ff, 125 C, 3.0 V and ss, -40 C, 3.6 V (`runs/mismatch_crossings.log`) |
| `make static-cascode` | the static-chopper offset with every device, then only the folding and pMOS cascodes, mismatched, and the offset per mV of cascode threshold (`runs/static_cascode.log`) |
| `make crossings` | the shortest bench of each block at the supply crossings and with the passives at the corner opposite to the transistors (`runs/crossings.log`) |
| `make slow-ramp` | the bias start-up on a 1 ms avdd ramp at the three corners (`runs/startup_slow_ramp.log`) |
| `make model-params` | runs the model bench at tt and writes the typical parameter set `model/tt.args` |
| `make model-sweep` | the model with the input swept from -25 to +25 mV (`runs/model_sweep.log`) |
| `make model-burst` | the model through a burst of pd pulses (`runs/model_burst.log`) |
| `make model-ripple` | the model's settled ripple on three mismatch samples at the three corners (`runs/model_ripple.log`) |
| `make ripple-corners` | the chop bench with the loop settled, 10 samples at ss_cold and ff_hot, both common modes (`runs/ripple_corners.log`) |
| `make step-placing` | the chop bench at tt, nominal part, both common modes, with the signal steps 1.5 us and 3.5 us after a ph1 start, for the gain, offset and step ripple at other placings (`runs/step_placing.log`) |
| `make wake-kept` | a second wake after 10 us of power-down with the loop's hold kept, on trailing and on aligned windows, three mismatch samples at tt (`runs/wake_kept.log`) |
| `make ripple-plot` | the output of one mismatch sample at tt over the start of chopping and the end of the zero segment (`doc/ripple.png`); needs matplotlib |
| `make plots` | rewrites the tables of `doc/datasheet.rst` and its plots in `doc/` from a sign-off run folder (`SIGNOFF_RUN`, default `build/signoff/apuchop`); needs matplotlib, which CI does not install |

`.ci/run` installs what CI needs (pytest and the klayout Python module with
pip, make and patch from Debian when missing) and runs `make check`.

## 5. Documents

- `doc/datasheet.rst`: the datasheet, with the figures of a sign-off run at
  every corner, the mismatch runs, the wake sequence, the drawn core and the
  model.
- `doc/design_review.rst`: the plan review's cases, the review of the first
  cut, and the runs that cover them.
- `doc/design_notes.rst`: design failures met and their fixes.
- `doc/core_layout.png`: the drawn core, written by `layout/plot.py`.
