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

2. Bias
=======

2.1 Bias stalled at 1.5 nA
--------------------------

The first start-up circuit pulled only vbp low. The wide-swing cascoded core
then settled with vbpc one threshold below avdd, the PC cascodes off and
1.5 nA of bias current, and the startup bench read 1000 us. A second kick
device on vbpc fixed it. The bias has started at every corner since.

3. Simulation
=============

3.1 Operating point fails with every node at NaN
------------------------------------------------

With all four level shifters in place, the operating point at ss_cold (and of
the whole macro in power-down at tt) failed with every node at NaN. Gmin and
source stepping and the transient operating point all failed. The same
circuit with the level shifters replaced by ideal levels converged. Gear
integration with maxord=2 and reltol=5e-4 lets the transient operating point
converge where nodesets on the level-shifter latches are given.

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
