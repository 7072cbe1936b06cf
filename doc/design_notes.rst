.. ============================================================================
.. design_notes.rst -- design failures met and their fixes
.. ============================================================================

====================
apuchop design notes
====================

Each note gives a failure met while the circuits were designed, its cause and
its fix. Figures are from the schematic at the corner named, in scratch runs
of the benches under ``signoff sim``.

1. Signal path
==============

1.1 Output common mode 120 mV low
---------------------------------

The first closed-loop operating point at tt put the outputs at 0.73 V. The
N-unit reference was a plain diode at 1.05 V, while the cascoded sinks sit
near 0.4 V, so the sinks ran 4 % below their ratio. The CMFB, with a gain of
about 45 uS from the output common mode into each load, needed 116 mV to make
up 5 uA. The N and P references were made cascoded at the consumers' drain
voltage, and the CMFB diodes, its mirror and its tails were cascoded too. The
outputs then sat at 0.835 V at tt. The remaining 15 mV comes from the channel
length modulation of the first-stage tail, whose Vsd (0.9 to 1.4 V) differs
from the reference's.

1.2 Common-mode phase margin of 40 degrees
------------------------------------------

Raising the CMFB gain to four (one P-unit diode setting cmc for four-unit
loads) moved the common-mode crossover to 7.4 MHz at tt, with 41 degrees of
margin, 36 at ff_hot. The cmc node then carried eight load gates on a 10 uA
diode, and its pole fell near 30 MHz. The cmc diode was made two units at
20 uA and the gain set back to two.

1.3 Unchopped offset from the pMOS cascodes
-------------------------------------------

The first mismatch run at tt gave a chopped offset of sigma 23.7 uV, up to
-45.8 uV. A static run (offset with the choppers held straight and crossed,
averaged) gave the same sigma, so the residual was a DC term. A 1 mV shift
on one pMOS cascode gate moved the averaged offset by 11.2 uV. The loads, at
W/L 2, sat 0.05 V above saturation, so their output conductance turned the
cascode mismatch into an error current behind CH2p, which the chopper does not
modulate. The loads were widened to W/L 16 (Vdsat near 0.25 V) and the pMOS
cascodes made 256 um2. The sensitivity fell to 3.4 uV per mV and the static
offset to sigma 5.5 uV.

1.4 Output common mode under mismatch
-------------------------------------

After the fixes above the output common mode held 0.84 to 0.85 V at every
corner without mismatch, but the 10-sample run at tt spread it from 0.783 to
0.917 V (sigma 34 mV). An operating-point run of the same samples showed the
first-stage sinks moving by +-5 % while the tail moved by +-3 %. The sinks
mirrored the bias block's single N unit, whose mismatch against the P units is
about 2 % at one sigma, and the CMFB turned each microamp of error into about
18 mV. Two changes were made. The sinks now copy four P units through a local
cascoded diode of 64 um2 (sinks of 192 um2 each), so they track the tail's P
units, which cut the spread to sigma 15 mV. The Miller capacitors were raised
from 2.4 to 3.6 pF, which moved the differential crossover from 1.3 to
0.9 MHz and left room for a CMFB pair of W/L 8 instead of 2. The operating-point
run then gave 0.832 to 0.861 V (sigma 8 mV), with a common-mode phase margin
of 51 degrees at ff_hot, the lowest of the three corners.

1.5 Output common mode 15 to 20 mV low
--------------------------------------

With the cascoded references in place the outputs still sat 15 to 20 mV
below vcm at every corner. The first-stage tail runs at a Vsd 0.4 to 0.9 V
above its reference and carries about 1.2 % more than its ratio, so the loads
must carry about 1 uA less than the CMFB's balanced share. The CMFB mirror into
the cmc diode was made 4 % short (3.85 um against 4 um), which put the common
mode at 0.84 to 0.85 V at all three corners.

A cascode on the tail would remove the cause rather than trim it, and was
weighed first. An operating point at ss_cold, 3.0 V, vicm = 1.1 V (scratch
run of the polarity deck with the choppers held straight) puts the tail's
source node at 2.39 V, 0.61 V below avdd, while the reference P unit's Vsd
is 0.36 V (its saturation voltage 0.30 V). A PC cascode in that 0.61 V would
keep 0.25 V of Vsd against a saturation voltage of 0.23 V (the local
reference's PC device at that corner), 20 mV before it leaves saturation at
the common mode and supply where the headroom is least. The same run shows
the tail at 119.6 uA against 4 x 29.6 uA in the reference, 1.2 % above. The tail stays a single P-unit
array, and the trimmed mirror centres the common mode; its dependence on vicm
is 1.6 mV between 0.6 and 1.1 V (rows ``vocm_chop``).

1.6 First-stage pMOS cascodes at the edge of saturation
-------------------------------------------------------

An operating point at ff_hot (scratch run, choppers held straight, +20 mV)
left the pMOS cascodes xpca and xpcb 15 to 25 mV below their saturation
voltage, with 20 to 24 uS of output conductance, and the first stage's gain
fell by about 30 dB. o1 sat one stage-2 Vsg (1.0 V) below avdd, while the
load and cascode need IR + Vov_pc + Vdsat_c. For a cascode biased from a
diode at the same density the margin is Vsg2 - IR - Vov_pc, whatever its own
width, so widening the cascode gains nothing. The stage-2 pMOS was narrowed
from W/L 48 to 20, which raised Vsg2 to 1.3 V but pulled o1 to 1.70 V at ff,
125 C, 3.0 V, where the folding cascode then kept 0.04 V. W/L 30 centres o1
between the two stacks. The scratch runs then gave, at the worst common mode
and sign, 0.12 V of margin on the pMOS cascodes at ff_hot, and 0.19 V on the
folding cascodes and 0.13 V on the pMOS cascodes at ff, 125 C, 3.0 V. The
loop gain at 0.01 Hz (bench ``loop``) rose at ff_hot from 73 to 91 dB.

1.7 Common-mode phase margin of 44 degrees at ff_hot
----------------------------------------------------

With the narrower stage-2 pMOS the common-mode margin fell to 43.9 degrees at
ff_hot and 49.5 at tt (bench ``loop``). The lower gm2 had moved 1/gm2 above
the 1 kOhm nulling resistor, which turned its zero into a right-half-plane
zero. The nulling resistor was doubled to about 2 kOhm, which puts a
left-half-plane zero near the output pole and gave 51.5 degrees at ff_hot.

1.8 CMFB tail cascodes in triode at ff, 125 C, 3.0 V
----------------------------------------------------

The sense pairs were moved into their own wells, tied to their sources, to
take the body effect out of their Vsg. Once the pairs were also lengthened
to W/L 4 for linear range (1.9), a scratch operating point at ff, 125 C,
3.0 V with +20 mV put the tail cascode on the vcm side 38 mV into triode
again, because the pair's source sat at 2.03 V. The margin of that cascode
is vbpc + Vth - sa, so its size does not help either. The tail cascodes were
removed. The uncascoded tails move the output common mode by about 6 mV
between 3.0 and 3.6 V at ff_hot, and the CMFB mirror ratio was set to 0.977
to centre it.

1.9 Output common-mode spread under mismatch
--------------------------------------------

The output common mode of the landed design spread with a sigma of 7.8 mV
over 10 samples (scratch static operating point at tt, same seeds as the chop
bench, which read 8.1 mV). Runs with only the CMFB or only stage 1 in the
mismatch draw gave 4.8 and 5.2 mV. A scratch deck with a 1 mV source in
series with one gate at a time gave the sensitivity of the output common
mode, in mV per mV: 4.2 for the local sink reference nMOS (xrefn), 3.0 for
its pMOS (xrefp), 2.2 for the tail, 2.1 for each sink, 1.4 for the CMFB diode
and for its mirror, 1.5 for the cmc diode, 0.7 for each load and 0.5 for each
CMFB pair device. With the kit's threshold mismatch this adds to 7 mV, led
by xrefn (3.7 mV), the CMFB diode and mirror (3.4 mV each) and xrefp
(2.4 mV). Each of these is a current error that the CMFB must take back
through its gain, and the reference error reaches the load three times over
(the sink carries 120 uA for a 40 uA load). The reference was doubled to
eight units, every vbp consumer of stage 1 and the CMFB was built from a long
P unit (8u/4u) so that its ratios hold, the sinks and their reference from
8u/8u units, and the CMFB diode and mirror from 72 um2 devices. The pairs
went from W/L 8 to 4 for linear range (review case C3), which costs about a
third of the CMFB gain. The same 10 samples then read a sigma of 3.5 mV.
The chop bench's figure, the worst of its three segments, reads 4.8 mV over
the 10 samples of CI at both common modes, because the full-scale segments
add their own spread, so the goal of 4 mV is not met yet.

Two more attempts were simulated on the schematic with the static bench
(choppers held straight and crossed, output common mode of the two states
averaged, 10 samples at tt, vicm 0.6 V, ``sweeps/static.toml``), against
3.42 mV for the landed sizes. Doubling every CMFB device in width and current
read 3.71 mV. It changed nothing because the gain from the output common mode
to cmc is the pair transconductance over that of the cmc diode, which
doubling both leaves as it was. The output error is about the fractional
current error at the loads times half the pair overdrive (0.1 V), so 3.5 mV
means a 3.5 % error, which the reference and the sinks, carrying three times
the load current, easily make. Drawing the local reference four times larger
(xrefp 128u/8u, xrefn 128u/16u, same W/L) read 2.73 mV, but the nominal output
common mode fell to 0.813 V, below the 0.82 V limit, because the longer units
no longer match the tail and sink units, and xrefn alone would need a row of
550 um in a core that is 215 um wide. Neither was kept. The landed design
reads 4.9 mV in the chop bench with its 7.5 us segments (CI run of this
revision, 10 samples, extracted core). The next step is a first stage whose
loads carry a larger share of the sink current, or a CMFB pair with more
transconductance per unit of current at the same linear range.

2. Bias
=======

2.1 Bias stalled at 1.5 nA
--------------------------

The first start-up circuit pulled only vbp low. The wide-swing cascoded core
then settled with vbpc one threshold below avdd, the PC cascodes off and
1.5 nA of bias current, and the startup bench read 1000 us. A second kick
device on vbpc fixed it. The bias has started at every corner since.

3. Clocks and simulation
========================

3.1 Operating point fails with every node at NaN
------------------------------------------------

With the level shifters and the clock generator in place, the operating point
of the analog top failed at every corner with every node at NaN. Gmin
stepping, source stepping and the default transient operating point all
failed, while the same circuit with the latches replaced by fixed levels
converged. Every deck now takes its operating point from
``optran 0 0 0 2n 20u 5u``, a transient of 20 us with the supplies ramped from
zero over 5 us, with gear integration (maxord=2, reltol=5e-4). All three
corners then converge. The clkgen bench ramps its supplies in 200 ns for the
same reason.

3.2 Level-shifter duty error
----------------------------

The plain cross-coupled level shifter distorted the clock duty by 0.39 to
0.48 ns, because the input pull-down was fast and the weak pMOS pull-up slow.
A pull-up assist (a set pMOS gated by the opposite node, in series with a cut
pMOS gated by the node's own delayed copy) with a 3 um keeper brought it to
0.03 to 0.16 ns.

3.3 CH1 gap and runt
--------------------

With 4 um delay-line inverters the CH1 gap was 21 ns at tt, and 2.8 um brought
it to 10.75 ns. Gating en through a third NOR input gave a runt on ph1 when en
rose with clk low. Both delay lines are now held high while en is low, which
also removed a gate.

3.4 vcm kick when the chopper starts
------------------------------------

With the real clock generator the chain bench read 19.6 uA out of vcm during
the wake reset, against 2.4 uA before. The peak was a few nanoseconds long, at
E0, when CH1 first closes and charge crosses R2 into the held outputs. The
standing current through the input network stayed at 2.35 uA. The reset
current is now taken as the largest 1 us average from 1 us after the reset
closes, which keeps a standing fight of stage 2 (hundreds of microamps) and
lets such charge kicks average away.

3.5 Extracted core and the 2 ns operating-point step
----------------------------------------------------

The core's own bench stopped with 'timestep too small' on the extracted core
at tt under ``optran 0 0 0 2n 20u 5u``, while the schematic converged. The
extracted netlist gives explicit junction areas and pre_layout=0. That bench
takes 1 ns steps and converges at the three corners. The decks of the whole
amplifier converge with the extracted core at 2 ns.

3.6 Layout build that failed quietly
------------------------------------

``klayout -b -r layout/core.py`` returned 0 and wrote nothing when the
script stopped on its own wiring check (seen while a finger-count change was
tried on a copy). The make target runs the script with python3 instead, which
returns the script's status.

3.7 Larger transient step bound
-------------------------------

With the core extracted, the chop, chain and rewake decks took about twice as
long. A 10 ns step bound in place of 2 ns moved the chop bench's offset by
under 0.03 uV on two samples, but the chain bench then stopped on 'timestep
too small' at E0 (node vcm), and one chop sample stopped at 20 us, where an
input step meets a clock edge (node xbclk.net1). Every deck keeps the 2 ns
bound. The chop deck's clock source is also rounded by 1 kOhm and 1 pF ahead
of the kit buffer that drives it, as in the clkgen bench, which let that
sample complete on a copy of its run. One drift sample stopped
at 125 C at node vcm, and the drift deck runs with reltol=1e-4. An average
window that runs past the end of a run returns 0 without an error in ngspice,
so the chop and drift decks also take a value at the last instant, which
fails on a run cut short.

3.8 Layout checks as a sign-off bench
-------------------------------------

The finger, latch-up and wide-metal checks were first entered as a command
bench of the core's configuration, and signoff refused their figures because
the command never reads the netlist it is given ($SIGNOFF_NETLIST). The checks
compare the schematic with the GDS and have no use for that netlist, so they
run as ``make layout-checks`` inside ``make check``, and the planted
finger-count fault is a [[fault]] whose command is that target.

3.9 Sign-off run of 86 minutes
------------------------------

With the core extracted, the whole sign-off run took 86 minutes on 8 cores
(470 CPU-minutes), of which 40 chop runs took two thirds. Every deck spent
20 us on its transient operating point, and the loop bench repeated it before
each of its four AC sweeps, so the loop bench simulated 80 us of transient for
an AC result. A chop run at tt saved as a waveform showed every one-period
average settled to within 3 nV of output 2.5 us after the clock starts or the
input steps. The chop segments were cut from 20 to 7.5 us, each averaged over
its last whole period, which starts 2.5 us after the step. The drift runs
went from 30 to 17.5 us, the chain and rewake runs were shortened by 10 and
15 us (their wake ends at 18 and 24 us into the run), and every
operating-point transient went from 20 to 10 us. Two mismatch samples at tt on
the schematic read the same gain and output common mode as the longer deck,
and offsets within 0.005 uV of it, and the loop bench at tt read the same
phase margins within 0.01 degree. The whole CI on a clean clone then took
36 minutes on 8 cores, 26 of them for the rows and 8 for the planted faults.

The loop bench was first tried with plain Newton iteration for the operating
points of its second to fourth AC sweeps, started from the first. Newton
settled on a different state of the latches, and the loop read -112 dB, so
every sweep keeps its own transient operating point of 10 us.

3.10 Time-step stop in a ss_cold mismatch sample
------------------------------------------------

``make mismatch-corners``, run with the 12.5 us chop segments on the core's
schematic, lost sample 3 at ss_cold, 3.0 V and vicm 0.6 V to 'timestep too
small' at the clock generator's c2 node, 12.8 ns after a clk edge. The same
sample completed with the 7.5 us segments (-8.79 uV), so the stop follows the
run's step history and not a circuit state. Its cause was not traced, and it
stays listed in signoff/pending.

3.11 Shorter model gain, drift and rewake runs
----------------------------------------------

In the clean-clone CI run the planted faults took about 13 minutes, most of
them for the R2 fault, which reran the whole model bench at the three corners
for a row that needs only the model's gain. The block decks of the model bench
were timed at tt with the core extracted, from the decks that ``signoff sim
signoff/apuchop.toml model --corner tt`` wrote, as listed below.

=================  ==========================================  ============
Deck               Simulates                                   CPU time (s)
=================  ==========================================  ============
ratio              gain network operating point                0.15
loop_static        loop AC runs, output swing, reset current   9.3
offset             chopping run at zero input                  89.8
sleep              supply current with pd high                 61.3
start              bias start                                  1.8
step               transistor step                             84.8
whole bench        decks, Icarus runs, extraction of the core  248
=================  ==========================================  ============

The model's gain is R2 / (R1 + Rs) times T0 / (1 + T0), so it needs the ratio
deck and the DC loop gain T0 of loop_static. The loop term lowers the gain by
0.003 % at ff_hot (91.0 dB), far inside the 1 % limit, but loop_static costs
only 9 s, so it stays and the row keeps the corner's own loop gain. Row
model_gain now reads the bench ``model_gain`` (``scripts/model/gain.py``),
which runs these two decks and then the model's wake testbench in Icarus with
the other parameters taken from ``model/tt.args``. The offset cancels between
the +20 mV and -20 mV readings, and the remaining parameters only shape the
wake. The full model bench still runs for the other model rows and prints the
same gain. The two benches compare as follows (extracted core, other blocks on
schematic).

=====================================  =========  =========  =========
Run                                    tt         ss_cold    ff_hot
=====================================  =========  =========  =========
model bench, gain                      19.9599    19.9631    19.9559
model_gain bench, gain                 19.9599    19.9631    19.9559
model_gain bench, R2 fault planted     20.7371    20.7405    20.7329
=====================================  =========  =========  =========

The whole model bench took 744 s of CPU time for the three corners, and the
model_gain bench 36.6 s. In the fault check (``signoff run
signoff/apuchop.toml --only faults``) the R2 fault's run of the row took 39 s
of wall time and failed at every corner.

The drift deck ran 17.5 us at each temperature and averaged the output from
7.5 to 17.5 us. (With the ripple-reduction loop the window later moved to
7.5 to 12.5 us, a period between two hold updates, section 6.5.) The chop waveform of section 3.9 shows every one-period
average settled 2.5 us after the clock starts, and the drift clock starts at
2.5 us, so each temperature now runs 10 us and the offset is the average from
5 to 10 us. The unchopped offset comes from the two halves of that period. Two
mismatch samples at tt (``--samples 2``, extracted core) read as follows.

======  =======  ================  ===============  ================
Sample  Run      Offset cold (uV)  Offset hot (uV)  Drift (uV/C)
======  =======  ================  ===============  ================
1       17.5 us  7.50994           9.34744          0.0111364
1       10 us    7.50994           9.34764          0.0111376
2       17.5 us  6.49101           3.16233          -0.0201738
2       10 us    6.49101           3.16233          -0.0201738
======  =======  ================  ===============  ================

The unchopped offsets (-989.22 and -908.016 uV for sample 1, -809.51 and
-720.142 uV for sample 2) were the same in both decks. Each offset still takes
the value at the last instant, so a run cut short fails.

In the rewake deck the output settles 22.71 us into the run at tt for either
pulse (the last release at 11.03 or 12.01 us, plus 11.68 or 10.70 us), and
22.67 us at ss_cold. The post script takes the final value from the last
period and needs one whole period after the settling, so the 40 us waveforms
of tt and ss_cold were cut at earlier ends and measured again. Every cut down
to 28 us gave the same wake, reading and reset current in the four cases, and
27.5 us failed with 'output never settles'. The deck now ends at 30 us. Both
decks read the same wake at tt and ss_cold (extracted core), as listed below.

========  ======  ==============  ==============
Corner    tpulse  40 us run (us)  30 us run (us)
========  ======  ==============  ==============
tt        20 ns   11.68           11.68
tt        1 us    10.70           10.70
ss_cold   20 ns   11.64           11.64
ss_cold   1 us    10.66           10.66
========  ======  ==============  ==============

The drift deck saves only outp and outn, and the rewake deck saves the eight
vectors that ``scripts/chain_post.py`` reads. The CPU time of one run, listed
below, is the user time of each ``signoff sim`` command above divided by its
runs (extracted core, on the shared 8-core machine). The row model_gain was
read from the whole model bench before. That bench still runs for the other
model rows, so the row's own bench adds about 12 s a corner to the sign-off
run and takes the whole model bench out of the fault check.

======================  ==============  =============
Bench                   Before (s/run)  After (s/run)
======================  ==============  =============
model_gain row, tt      248             11.3
drift                   266             179
rewake                  276             205
======================  ==============  =============

3.12 Shorter operating point of the loop bench
----------------------------------------------

Each AC sweep of the loop bench computes its own operating point, so one run
takes four transient operating points. At tt one of them took 82 s of CPU
time and the sweep of 441 points that follows it 0.9 s, so fewer points a
decade would save nothing and the cut is in the transient.

A 10 ns step in place of 2 ns took 20 s for each operating point, but the DC
loop gain then read 0.13 dB lower and the common-mode phase margin 0.08
degree higher at tt (vicm 0.6 V). With the clock held, the freeze latch m of
the ripple-reduction loop is never sampled and keeps the state that the
supply ramp leaves. It powered up low with 2 ns steps and high with 10 ns
steps. With m high the integrator is tied to the hold, the pair is still
charging towards vbpc after 10 us, and the 4.5 mV that the hold then differs
by reaches the stage-1 tail through Gm4. A 50 ns step stalled in the first
operating point and was stopped after 230 s. The 2 ns step is kept, and the
transient now stops 2 us after the end of the 5 us ramp. The DC loop gain is
read to 0.1 dB, since it follows the hold, which still moves after 7 us, and each
phase margin to 0.05 degree. The runs at vicm 0.6 V compare as follows (CPU
time of one run on the shared machine).

========  ==========  ===========  ==========  ===========  ==========  ========
Corner    Transient   pm_dm (deg)  loop_dm_db  pm_cm (deg)  loop_cm_db  CPU (s)
========  ==========  ===========  ==========  ===========  ==========  ========
tt        10 us       75.6168      108.858     60.0537      125.305     264
tt        7 us        75.6179      108.875     60.0638      125.330     205
tt        6 us        75.6243      108.924     60.0739      125.404     192
ss_cold   10 us       76.5785      114.163     62.7917      131.897     565
ss_cold   7 us        76.5771      114.221     62.7974      131.997     400
========  ==========  ===========  ==========  ===========  ==========  ========

4. Sequencer
============

4.1 Flow and leakage
--------------------

The power grid of the first floorplan failed PDN-0185 because the core was
too narrow for the TopMetal1 straps, so the core was made 80 um on a 150 um
die. One nanosecond of clock uncertainty on hold made the flow insert four
delay cells, so hold uses 0.05 ns and setup keeps 1 ns. Port buffers and a
buf_4 clock tree gave 0.90 uA of leakage at ff_hot, and DONT_BUFFER_PORTS=1
with a buf_1 tree brought it to 0.63 uA. Yosys made an inverter of pd for
every register, and merging them leaves one, which also drives bias_en.

4.2 Testbench unknown at start
------------------------------

pd set high by a variable initialiser gives no edge, so the registers stayed
unknown. The testbench now raises pd from unknown at 1 ns.

5. Project scripts
==================

5.1 Results table read its inputs loosely
-----------------------------------------

The first script that writes the README's results table skipped table lines
of the wrong shape and figures that were not numbers, put figures with no
corner under tt, and fell back to a row's title where no configuration named
it, so a garbled run could have printed a short or mislabelled table without
an error. It now stops on each of these, puts a figure that has no corner in
a cell marked 'no corner' (the sign-off run records the logic and flow
figures at tt, and the table shows them there), and has tests with a known
run and with garbled ones.

5.2 Wake time of a waveform that starts after zero
--------------------------------------------------

The model writes its first sample at 5 ns. The first trailing period of the
wake search then began at time[0] + T - T, which rounds below time[0], and
the search stopped on a point outside the waveform. The model bench first
worked round it by starting the search a little later. The window start is
now held at time[0] in the shared wake search itself, with a test on a
waveform that starts at 5 ns, and the model bench calls it directly.

6. Ripple-reduction loop
========================

The loop (``spice/rrl.spice``, Gm4 in ``spice/stage1.spice``) was brought up
with its block bench ``rrl`` and the chop bench at tt. Figures are scratch
runs of ``signoff sim``, with the core extracted from its layout unless the
note says schematic.

6.1 Local cell and node names
-----------------------------

The first netlist defined local inverter and NAND cells under the clock
generator's names, and ngspice kept one definition of each, so the loop's
gates took the generator's parameters and the run stopped. They are now
rrl_inv, rrl_nand2 and rrl_nor3. A second run held Gm3's folding node fb at
avdd, because the same name also served a NAND output of the control logic.
That output was renamed.

6.2 Loop twice as fast as planned
---------------------------------

With Gm3 at 0.8 uA/V and 8 pF of integrator and hold, the block bench read a
per-period fraction of 0.97 at tt (schematic). Longer input devices (1 um by
40 um at 0.1 uA) and a 5.8 pF hold brought it to 0.46 at tt, 0.39 at ss_cold
and 0.53 at ff_hot. At ss_cold two of three mismatch samples then still had
56 and 71 uV of ripple after seven periods, so the hold is now 5.1 pF, for
0.50, 0.43 and 0.58 (core extracted).

6.3 Hold common mode after power-up
-----------------------------------

With the hold capacitors on vss, the hold started at 0 V after power-up, and
the integrator's common-mode loop, whose branches carried 0.4 uA, needed
about 25 us to bring 8 pF to vbp. Until then the Gm4 tail sat in triode. The
hold capacitors were then returned to avdd, which starts the hold at no
difference and leaves the tail saturated. The transfers then merged a hold
1.2 V above the integrator, and that common-mode step came back as a
difference: mismatch sample 1 at tt settled with 11 mV between its
half-period levels, where it had started with 11 mV. With the capacitors on
vbp instead, the hold started at the integrator's common mode, but in
power-down vbp and the hold went to avdd, which left the transfer pMOS at
zero bias (next note). The hold capacitors are now on vss again, and a
power-on flag (pq, which starts high because its capacitor sits on avdd and
falls at the first update) ties the hold to vbp through two long pMOS while
the bias is on. The first wake so starts the hold at vbp with no difference,
and later wakes keep its charge.

6.4 Gm3 offset through its folding branch
-----------------------------------------

With plain sinks and short loads, three mismatch samples at tt settled with
186 to 242 uV of ripple at the input. Gm3's own offset is chopped inside its
folded cascode, but the threshold mismatch of its folding and pMOS cascodes,
which sit outside the choppers, moves a chopped node and comes back through
that node's conductance unchopped. Gm3 has only 0.45 uA/V, so the sinks' and
loads' conductance (about 0.2 uA/V) passed most of a cascode's mismatch to
the integrator, the case that section 1 of the plan works out for stage 1.
The sinks are now cascoded and the loads 10 um long, and the same samples
settle at 2 to 40 uV.

6.5 Signal steps reach the loop
-------------------------------

The loop compares the live output with the level held from the other half,
so a step of the input is taken in for the rest of its half period. The chop
bench's first layout stepped the input at half-period starts and averaged the
+20 mV segment over a period that held a hold update, and the gain read
19.63 at tt. Its windows now start on ph1 starts, one period after each step,
so each holds one correction. A step at a half-period start still moved the
correction by about 2 mV, and the settling of the first edge in the window
read the gain 0.5 % low (19.86). The steps now come 1 us before a ph2 start,
and the gain reads 19.96 to 19.98 over the ten samples at tt, as without the
loop. A step inside ph2 read it 0.36 % high (20.036, nominal part, short zero
segment). So the correction a step leaves depends on where in the period it
falls, and the bench holds one placing. The step response itself is not
changed by this, and it is a finding of the review of the loop (case L1 of
the design review).

6.6 Step bound of the long decks
--------------------------------

The chop deck runs 57.5 us with the loop settling in its zero segment. With a
10 ns step bound in place of 2 ns, one run at tt took 95 s in place of 161 s
and read the same figures within 4 nV (offset -0.0102 against -0.0116 uV,
gain and output common mode to five digits). A 25 ns bound saved only 11 s
more. The clock generator of the deck is rounded by 1 kOhm and 1 pF, which
cured the step stop of section 3.7. The chain, rewake and drift decks now
take the same bound, and the chain and rewake decks round their clock and pd
sources the same way: with the bound alone the chain run at tt stopped on
'timestep too small' at node vcm just after the pd release, as in section
3.7, and with the rounded pd it read the same figures as with 2 ns (wake
15.22 us, reading -0.200 %). The hold bench takes the bound too, with its
bias and reset stepped over 100 ns at the power-down entry, after one run
with 20 ns steps stopped there at node vcm.

6.7 Hold drift in power-down
----------------------------

The bench ``hold`` sets the hold about 75 mV apart with the loop's own
updates, stops the clock, turns the bias off with the output reset on, and
reads the drift over 15 us at ff_hot. With the hold capacitors on vbp, the
hold followed vbp to avdd in power-down, where the transfer pMOS were barely
off (gate at avdd, source a few tens of mV below) and their subthreshold
current depended exponentially on the hold's difference: 58 mV/ms of hold,
5.2 mV/ms at the input. With the capacitors on vss the hold stays near 2.2 V,
about 1.4 V below the transfer pMOS gates, and the drift fell to 0.9 to
1.5 mV/ms of hold, 82 to 138 uV/ms at the input, against 5 uV/ms. Both hold
nodes then fall by about 0.2 mV/us, and the difference follows from the
voltage dependence of that leakage. About 1 nA leaves each hold node towards
the Gm4 gates of the extracted core while the Gm4 pair's floating source
settles after the entry. The bench now reads a one-time step (1.9 uV at the
input) over the first 37 us and the drift from 37 to 67 us into power-down,
with the integrator tied to the hold while frozen: 0.49 mV/ms of hold,
44 uV/ms at the input. The limit needs 0.3 pA of difference between two
nodes that each leak about 1 nA, which these three attempts do not reach, and
the row is listed in signoff/pending with its best figure.

6.8 Power-down current of the freeze latches
--------------------------------------------

The sleep bench read 3.84 uA at ff_hot (limit 2 uA, 0.48 uA before the
loop). The freeze latch m held only on its capacitor, and in power-down it
leaked from avdd to 2.99 V, where the inverter after it conducted. Weak
keepers (1 um by 4 um) on m and m2 make both latches static, and the bench
reads 0.49 uA (``signoff sim signoff/apuchop.toml sleep --corner ff_hot``,
core extracted).

6.9 Signal steps and the first wake
-----------------------------------

With the signal steps moved to a ph1 start, the single-fraction loop read a
step ripple of 1994 uV after the +20 mV step and 3072 uV after the step to
-20 mV at tt (nominal part, ``signoff sim signoff/apuchop.toml chop --corner
tt --samples 0 --at vicm=1.1``), and the gain 19.855. The loop integrates what
a step leaves in the rest of its half period, and the next half does not take
it back. The loop now runs two gears (6.10).

6.10 Two gears
--------------

The slow gear scales every current of Gm3 by the unit count of its bias
diode, with Gm3 in weak inversion, where its transconductance follows the
current. The first gear control was a charge count: a 114 fF node shared at
every update with a 24 fF capacitor emptied in the gap before ph2, and a NAND
threshold near avdd/2. Its threshold moved by more than one pump step over
the corners, so the fast gear made four full updates at ff_hot and five at
tt and ss_cold, and the chop bench needs the gear to change before its first
step. A shift register of five static latch pairs, clocked in the CH1 gaps
and fed by the power-on flag, now gives six fast updates at every corner.

Three effects moved the slow fraction against the fast one, read with the
loop's block bench on the core's schematic.

- Gm3's folding cascodes took their gate from vbnc, which is 1.81 V at
  ff_hot. The fold then sat at 1.15 V, level with the pair's sources, and the
  slow fraction fell to 1/2600 of the fast one. The cascode gate now comes
  from a local stack of one cascode and one sink unit, which sets the fold
  one sink gate voltage above vss in both gears.
- With the pair's wells on its sources, the well capacitance loaded the
  common source, which the slow gear's tails of about 1 nA move slowly, and
  the fast-to-slow ratio read 124 at tt and 137 at ss_cold against 89 at
  ff_hot (unit count 66). The wells are now on avdd: 91, 93 and 76.
- A pair of W/L 64 in place of 32 raised the ratio to 119 at tt and 103 at
  ff_hot, so the pair stays small.

The first block bench read the slow fraction from a change of about 70 uV
in an output some 40 mV from zero, within the transient's tolerance at a
reltol of 5e-4, and its slow figures moved by up to 30 % between neighbouring
sizes. The square wave at the sampling inputs now turns to -5 times its
amplitude for the slow updates, which move the output by about 0.4 mV each
back towards zero, and the fast fraction is read from the second update,
because the first takes in the period that starts with the clock and read
10 % low at ss_cold.

With the final sizes (pair 8 um by 1 um with its wells on avdd, bias feed
25 um long, Gm4 without returns) the block bench reads 0.546, 0.651 and
0.827 in the fast gear and 1/184, 1/145 and 1/95 in the slow gear at
ss_cold, tt and ff_hot (``signoff sim signoff/apuchop.toml rrl --corner
tt,ss_cold,ff_hot``, core extracted). The fast fraction spreads by 1.51 over
the corners, because Gm3 is in weak inversion, where its gm follows the
bias current over the absolute temperature, and that current follows the
beta multiplier's rppd. The ratio of the two gears reads 100 at ss_cold, 94
at tt and 78 at ff_hot for a unit count of 69, so the slow fraction spreads
by 1.94 against the 1.78 that row ``rrl_slow`` allows. Of the configurations
tried (pair 16 um by 0.5 um, 32 um by 0.5 um, 4 um by 0.5 um, 16 um by 2 um,
8 um by 1 um, and half the integrator and hold at half the current), none
brought the ratio's spread down, and the smaller currents raised the ratio
at tt to 132. The row misses at ss_cold and is listed in signoff/pending.
The step ripple, which the slow fraction's upper limit protects, reads 10
to 25 uV (6.16).

6.11 Output reset in the loop's benches
---------------------------------------

With the 10 ns step bound, the loop's block bench stopped on 'timestep too
small' at tt at node clks when the output reset was released 10 ns after a
clock edge, at node vcm when the 20 ns release was moved 200 ns later, and
at node xlclk.ma with a 100 ns ramp. The hold bench stopped at ff_hot at
node vcm when it raised the reset as it entered power-down, also with the
bias ramped off 1 us later. Both benches now keep the reset low, as the chop
bench does. The block bench then takes its first update one period after
the clock starts, and the hold bench enters power-down with the reset low,
as the macro does.

6.12 Hold on nMOS diffusion
---------------------------

An operating point at ff_hot gives 18.4 pA of junction leakage into a node
at 1.1 V from the drain of a 1 um HV pMOS whose well is on avdd, and 0.07 pA
from a 1 um HV nMOS drain (scratch decks, no mismatch). The hold and the
integrator now carry nMOS diffusion alone and sit at vbpc, where the nMOS
transfer switches conduct at ss_cold and 3.0 V. Gm3's pMOS cascodes reach
the integrator through nMOS switches that open in power-down, and the
integrator stays tied to the hold there. The hold bench at ff_hot then read
0.255 mV/ms of hold, 9.9 uV/ms at the input, from 70 to 100 us, against
44 uV/ms before. Run on to 300 us, the drift fell to 4.8 uV/ms from 100 to
200 us and -1.8 uV/ms from 200 to 300 us, so most of it was the Gm4 pair's
floating source settling after the entry, not leakage. A run at a reltol of
1e-5 read the same 9.8 uV/ms from 70 to 100 us. The bench now reads the
drift from 100 to 250 us, about 2.6 uV/ms in that run (``signoff sim
signoff/apuchop.toml hold --corner ff_hot`` with the deck run on to 300 us,
core extracted) and 3.1 uV/ms in the clean-clone CI run of cf905a6.

6.13 Gm4 range and noise
------------------------

Gm4 is a pMOS pair into xa and xb with nMOS returns from vbs. A first tail of
6 uA gave only 2.96 uA of correction at 0.2 V of hold difference at ss_cold,
where the tail, which copies vbp, falls to 0.73 of its tt current. Two units
of 2.8 um (6.8 uA at tt) give 3.30 uA there. Gm4 then adds 2.52 nV/rtHz at
the input at 200 kHz at 27 C and 2.98 at 125 C (``.noise`` of a closed-loop
deck on the schematic with the hold at vbpc + 0.1 V, each device's
contribution read at the input), the pair 1.93 and the returns 1.63 at 27 C,
against the 2 nV/rtHz budget. The returns' gm/I of 4.4/V is set by vbs and
does not change with their length (2 to 64 um tried). One return split to xa
and xb through two 100 kOhm rppd read 2.39 nV/rtHz, because each resistor
adds 1.0 nV/rtHz. The returns were then dropped (6.15).

6.14 Model decks with the 10 ns step bound
------------------------------------------

With 10 ns steps in the supply ramp that finds the operating point, the
model bench's sleep deck stopped on 'timestep too small' at ff_hot (node vcm)
and with 5 ns steps at ss_cold (node benb). It keeps 2 ns ramp steps and
takes only the 10 ns step bound and the rounded clock. The offset and step
decks take 10 ns ramp steps and complete at the three corners.

6.15 Gm4 without returns
------------------------

Gm4's added noise is read from ``.noise`` of the closed amplifier at tt with
the hold tied to vbpc + 0.1 V, as the root-sum-square difference of the input
noise at 200 kHz with and without Gm4. With its own nMOS returns (2.8 um by
8 um from vbs) the pair and returns added 2.52 nV/rtHz at 27 C and 2.98 at
125 C, against 2 nV/rtHz. A return carries the pair's common-mode current at
the sinks' gm/I, so it adds the noise of that much more sink. Widening the
sinks by the same current would add the same noise. The returns were
therefore dropped and the xrefn fingers narrowed from 4 um to 3.89 um, so
the sinks carry the extra 0.35 P unit at their own width and their gm rises
by half as much. The pair went from 4 um to 3.3 um wide, which leaves the
range just above 3 uA at ss_cold. Fingers of 3.885 um put the PCell's
contacts off the 5 nm grid, so 3.89 um is drawn.

The figures below compare the two versions (schematic core, sweep of the
hold difference at the hold common mode vbpc + 0.1 V). The common-mode
current is the net current into xa and xb together, read as the change of
the fold current against the core without Gm4.

======================================  ==============  ==============
Figure                                  Returns         Sinks
======================================  ==============  ==============
gm at tt (uA/V)                         18.4            16.9
Difference at 0.2 V, ss_cold (uA)       3.30            3.07
Difference at 0.2 V, tt (uA)            3.55            3.28
Difference at 0.2 V, ff_hot (uA)        3.87            3.56
Added noise, 27 C (nV/rtHz)             2.52            2.32
Added noise, 125 C (nV/rtHz)            2.98            2.70
Common-mode current, tt (uA)            0.18            0.01
======================================  ==============  ==============

On the extracted core, row noise reads 24.79 and 29.47 nV/rtHz at 27 and
125 C, against 24.97 and 29.63 with the returns. In the schematic figures the
pair alone gives 1.86 and 2.18 nV/rtHz, and the sink increase 1.39 and 1.59.
Channel noise of the pair dominates, and it scales with gm, so a pair that
still gives 3 uA at 0.2 V at ss_cold cannot reach 2 nV/rtHz at 125 C. The
fold current moves by 0.01 uA at ss_cold and by at most 0.21 uA at ff_hot
(read with 3.885 um fingers, which carry 0.13 % more sink current).

6.16 Figures that moved with the first loop
-------------------------------------------

Three margins of the locked rows shrank when the single-fraction loop landed
(clean-clone CI of f7bb460 against that of 0830b2a), and the two-gear loop
gives them back, as read in the run folders of the clean-clone CI run of
cf905a6.

- Output common mode under mismatch: the first loop's Gm4 pulled its
  differential current from la and lb and returned its common-mode pull at
  xa and xb, about 2 uA apart, and the output common mode spread with a sigma
  of 7.5 mV (worst 0.830 V). Gm4 now drives xa and xb alone and the sinks
  take its common-mode current from the same P units, within 0.01 uA at tt
  (6.15). Row ``vocm_chop_mismatch`` reads 0.844 to 0.861 V with a sigma of
  4.4 mV over the 20 runs at tt.
- Common-mode phase margin at ff_hot: 50.8 degrees with the first loop,
  56.1 degrees now (row ``pm_cm``). The sampling capacitors on the outputs
  are unchanged, so the change follows the new Gm4, which no longer touches
  la and lb. This was not traced further.
- Offset at the duty limit: the first loop read -31.9 to 5.5 uV (sample 3 at
  vicm 0.6 V). Row ``offset_duty`` reads the period from 2.5 to 7.5 us,
  which ends at the loop's first update, and it now reads -8.9 to 7.1 uV.

6.17 Chain sample stopped at E0
-------------------------------

In the clean-clone CI run of cf905a6, mismatch sample 2 of the chain bench at
tt stopped on 'timestep too small' at node vcm at 10.0 us, where the
sequencer starts the chopper, with the 10 ns step bound and the rounded clk
and pd sources of 6.6. Samples 1 and 3 ran to the end. The cause was not
traced, and rows wake_aligned and wake_mismatch were listed in
signoff/pending for that sample. Section 6.19 follows it up.

6.18 Parallel fingers of the extracted core
-------------------------------------------

Magic writes every gate finger of the drawn core as a device of its own: the
extracted core holds 312 MOS devices, in 36 groups that share drain, gate,
source, bulk, width and length, plus shorted dummies. One chop run (57.5 us,
tt, vicm 1.1 V, nominal part, alone on the machine) took 437 s of CPU time,
of which 261 s went to evaluating devices (13491 timepoints, 41960
iterations). ``scripts/layout/merge_fingers.py`` now writes the same netlist
with each group merged into one device (w summed, ng the finger count, the
junction areas and perimeters summed on the nets they lie on, shorted
dummies left out, every capacitor kept), and the core's ``extracted`` key
hands it to signoff. The same run then took 196 s and read an offset of
0.306 against 0.304 uV, a gain of 19.9594 in both, a ripple of 0.753 against
0.738 uV and a step ripple of 15.42 against 15.41 uV. At ss_cold and ff_hot
the nominal runs read as in the clean-clone CI run of cf905a6 within 0.004 uV
of offset, 0.06 uV of step ripple and 1 uV of output common mode.

The kit draws each device's threshold and mobility mismatch with a sigma
over the root of its total w times l, so a merged device has the spread of
its fingers' mean. It also draws an absolute error of 3 nm in width and in
length for each device. A merged device takes one length error on all its
fingers, where the fingers' own errors would average, so its length part is
larger by the root of the finger count: for the 16 fingers of 2 um of the
input pair, 0.15 % of current against 0.04 %, beside a threshold sigma of
0.32 mV (about 0.6 % of current at a gm/Id near 20 /V, by calculation). The width part shrinks in the same ratio. The draws
themselves are new, so a mismatch sample of a given number is another part
than before: chain sample 1, for example, reads a wake of 26.98 us on
trailing windows, where the unmerged sample read 15.20 us, and the output
common-mode sigma of the ten chop samples reads 6.7 mV against 4.4 mV
(worst 0.8366 V against 0.8438 V), offset_duty -11.8 to 18.3 uV against
-8.9 to 7.1 uV, offset_mismatch -5.9 to 11.3 uV against -13.0 to 11.5 uV and
drift -0.040 to 0.075 uV/C against -0.022 to 0.035 uV/C (clean-clone CI runs
of 17dab17 and cf905a6). With ten samples a sigma is uncertain by about a
quarter; the 30-sample run was not repeated on the merged netlist.

6.19 Operating point and step size
----------------------------------

The chain stop of 6.17 repeats on its own: the deck of sample 2, run alone,
stops at 10.0129 us on node vcm. The same deck ran past that point with
reltol 1e-4, with a 2 ns step bound, with the trapezoidal method, or with a
1 pF capacitor on vcm (to the end of the run with the capacitor). With the
merged core of 6.18 the three samples ran to the end with the deck
unchanged. The cause was not traced.

The supply ramp that finds each deck's operating point took about a quarter
of a chop run with 2 ns steps. With 10 ns ramp steps one chop run at tt read
the same offset within 0.00001 uV and took 145 s in place of 196 s, and the
six corner runs and the supply-crossing runs found their operating points.
Of the 30 mismatch runs at tt, sample 2 at vicm 1.1 V stopped in its
operating point on 'timestep too small' at node vcm at the initial
timepoint. In the other decks the 10 ns ramp stopped in the same way in a
drift sample at -40 C, and, while a 0.2 pF cmim capacitor on vcm was tried
as local decoupling in the analog top, in the chain, rewake and drift decks,
the loop's block deck at ff_hot and chop sample 2 at vicm 0.6 V. That chop
sample finds its operating point with 10 ns steps without the capacitor and
with 2 ns steps with it. The kit's cap_cmim puts 55 mOhm in series with the
capacitor. The capacitor was taken out again, and every deck keeps its 2 ns
ramp steps. A shorter ramp with 2 ns steps (5 us in all, supplies up in 3
us) took 171 s in place of 196 s in the chop run and read the same figures
within 0.005 uV, but moved the drift deck's cold offset, read in the first
period of chopping, from 19.33 to 15.95 uV on sample 1 (drift 0.0093 to
0.0229 uV/C), so the period read first still carries the state that the
ramp leaves; the ramps were kept.

The drift deck had run with reltol 1e-4 since an early stop at 125 C, which
took each run about 40 % longer. With the merged core and the rig's reltol
of 5e-4 sample 1 read 0.009344 against 0.009346 uV/C, in 268 s against 375 s
of CPU time, and the deck now takes 5e-4.

6.20 Model settling from the model bench
----------------------------------------

Row model_settle had a command bench of its own, which ran the ratio deck
and the loop's block deck again at each corner, about 8 minutes of CPU time
for each corner, to take the same figures that the model bench takes at that
corner. The model bench now prints model_settle_us from those figures, and
the row reads it there.

6.21 Loop deck stop in make model-ripple
----------------------------------------

In ``make model-ripple`` (``runs/model_ripple.log``, core extracted with
merged fingers) the loop's block deck of mismatch sample 1 at ss_cold
stopped on 'timestep too small' at node vcm at 17.5 us, inside the fast
gear, so that sample has no model ripple. The other eight runs completed.
The cause was not traced and the miss stays in the log; the deck is the one
that row rrl runs at the three corners in CI on the nominal part, where it
completes. Node vcm is the node of the other stops of sections 6.17 and
6.19.

6.22 Pending row left after its row was met
-------------------------------------------

The clean-clone CI run of 6dc8cdc ended SIGNOFF FAIL because row
wake_aligned, met on all three samples once the core's fingers were merged,
still had its row in signoff/pending, and signoff fails a pending row under
which nothing fails. The row was removed, and the run of 17dab17 ended
SIGNOFF OPEN.
