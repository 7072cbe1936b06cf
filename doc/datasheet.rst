.. ============================================================================
.. datasheet.rst -- apuchop datasheet
.. ============================================================================

=================
apuchop datasheet
=================

1. Description
==============

apuchop is a chopper-stabilized, fully differential amplifier with a gain of
20, a hard macro on IHP SG13G2 with sg13_hv devices. It senses a drop of up to
20 mV across an on-die metal shunt for per-rail power telemetry and drives a
differential ADC input with an untrimmed offset below 50 uV. The analog part
runs from avdd and a small sequencer on the core supply dvdd wakes it from
power-down.

The gain is set by crossed rppd networks around a two-stage amplifier. The
input chopper CH1 is placed between the summing nodes and the gates of the
pMOS input pair, where it carries no DC current. The output chopper sits
inside both cascodes of the folded-cascode first stage (CH2n below the nMOS
folding cascodes, CH2p below the pMOS cascodes), so the first stage keeps its
bandwidth at the 200 kHz chopper frequency and the mismatch of the input
pair, sinks and loads is modulated away. A pMOS Miller common-source second
stage drives the 2 pF loads, two pMOS differential pairs hold the output
common mode at vcm, and a beta multiplier with start-up biases every block.
Because chopper ripple stays on the outputs, offset, gain and settled outputs
are averages over whole chopper periods.

The block diagram is shown below.

::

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

2. Pins
=======

The macro has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - vss
     - ground
     -
     - common ground and substrate
   * - inp, inn
     - input
     - analog
     - shunt sense, 0.6 to 1.1 V common mode, up to 20 mV of either sign
   * - outp, outn
     - output
     - analog
     - 20 times the input, common mode at vcm, 2 pF each
   * - vcm
     - input
     - analog
     - output common-mode reference, 0.85 V
   * - clk
     - input
     - dvdd
     - 200 kHz chopper clock, 50 % duty within 0.15 %
   * - pd
     - input
     - dvdd
     - power-down, active high, asynchronous, high while avdd and dvdd ramp
   * - ready
     - output
     - dvdd
     - high once the output is valid

3. Recommended operating conditions
===================================

The macro is specified over the conditions below. The testbenches drive inp
and inn through 20 Ohm each (shunt and Kelvin lines), vcm through 1 kOhm, and
clk and pd from a kit buffer cell on dvdd.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Core supply dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Input common mode
     - 0.6
     -
     - 1.1
     - V
   * - Differential input
     - -20
     -
     - 20
     - mV
   * - vcm reference
     -
     - 0.85
     -
     - V
   * - Chopper clock frequency
     -
     - 200
     -
     - kHz
   * - Chopper clock duty
     - 49.85
     - 50
     - 50.15
     - %
   * - Load on each output
     -
     - 2
     -
     - pF

The clk duty limit comes from the offset budget. A duty error d leaves about
2d times the unchopped offset as a residual. That offset has a sigma of
1.0 mV (``make static-cascode``, 10 samples at tt, schematic), so at 0.15 %
the two phases stay equal within 15 ns and the term adds about 3 uV of sigma.

Every figure is judged at the three corners below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 36

   * - Corner
     - Process
     - avdd (V)
     - dvdd (V)
     - Temp (C)
     - Passives (rppd, cmim)
   * - tt
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - ss_cold
     - ss
     - 3.0
     - 1.08
     - -40
     - worst case
   * - ff_hot
     - ff
     - 3.6
     - 1.32
     - 125
     - best case

4. Electrical characteristics
=============================

Every transistor figure is simulated in ngspice with the kit's models. In
``signoff/apuchop.toml`` the core (CH1 and stage 1) is simulated as extracted
from its layout, and every other block on its schematic. signoff's status
text reads "on the schematic" for such a mixed netlist. A cell with several
figures at a corner (two common modes, two temperatures, ten mismatch
samples) gives their range, and n/a marks a corner that the row does not
cover. The tables are written by ``make plots`` (``scripts/datasheet.py``)
from the folder of a ``signoff run signoff/apuchop.toml``. In this revision
they come from the sign-off run of CI on a clean clone of this revision,
which also made the plots below.

.. begin datasheet-source (generated by scripts/datasheet.py)

The figures in the tables below are generated by ``scripts/datasheet.py`` from the sign-off run in ``build/signoff/apuchop``.

.. end datasheet-source

4.1 Specification rows
----------------------

The rows of the specification, with their limits, are listed below.

.. begin datasheet-characteristics (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 6 10 10 10 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``read_typ``
     - Reading error for a 20 mV drop, whole circuit, typical corner (gain 1% plus 50 uV of offset)
     - at least -1.25, at most 1.25
     - %
     - -0.1958
     - n/a
     - n/a
     - met on the schematic
   * - ``read``
     - Reading error for a 20 mV drop, whole circuit (gain 1% plus 50 uV of offset)
     - at least -1.25, at most 1.25
     - %
     - -0.1958
     - -0.1866
     - -0.2262
     - met on the schematic
   * - ``vocm``
     - Output common mode held at 0.85 V
     - at least 0.82, at most 0.88
     - V
     - 0.849
     - 0.852
     - 0.8461
     - met on the schematic
   * - ``wake``
     - pd release to output within 0.5% of final, bias from zero
     - at most 20
     - us
     - 15.2
     - 15.16
     - 15.16
     - met on the schematic
   * - ``iactive``
     - Active current, both supplies
     - at most 0.7
     - mA
     - 0.627
     - n/a
     - n/a
     - met on the schematic
   * - ``offset``
     - Input offset while chopping
     - at least -50, at most 50
     - uV
     - 0.2959 to 0.306
     - 0.2702 to 0.2817
     - 0.3162 to 0.3258
     - met on the schematic
   * - ``gain``
     - Differential gain
     - at least 19.8, at most 20.2
     -
     - 19.96
     - 19.96
     - 19.96
     - met on the schematic
   * - ``pm_dm``
     - Differential loop phase margin
     - at least 55
     - deg
     - 75.39 to 75.63
     - 76.28 to 76.58
     - 73.95 to 74.19
     - met on the schematic
   * - ``pm_cm``
     - Common-mode loop phase margin
     - at least 45
     - deg
     - 59.91 to 60.1
     - 62.56 to 62.8
     - 56.15 to 56.28
     - met on the schematic
   * - ``startup``
     - Bias start-up from zero to within 2% of final
     - at most 5
     - us
     - 0.1984
     - 0.2539
     - 0
     - met on the schematic
   * - ``noise``
     - Input noise at 200 kHz, .noise estimate of the unchopped amplifier
     - at most 40
     - nV/rtHz
     - 25.01 to 29.72
     - n/a
     - n/a
     - met on the schematic
   * - ``ipd``
     - Power-down current, both supplies
     - at most 2
     - uA
     - n/a
     - n/a
     - 0.4954
     - met on the schematic

.. end datasheet-characteristics

The input noise is a ``.noise`` estimate of the unchopped amplifier with
both choppers held in one state, because ngspice has no periodic noise
analysis. The phase margins are taken with the choppers held static and the
loop broken at the outputs by double injection.

.. figure:: loop.png

   Loop gain and phase of the differential and common-mode loops at the
   three corners and both input common modes, from the loop bench of the
   sign-off run (extracted core, other blocks on schematic).

.. figure:: noise.png

   Input noise density from 2 kHz to 20 MHz at tt, 27 C and 125 C, a
   ``.noise`` estimate read by the row at 200 kHz, from the noise bench of
   the sign-off run (extracted core, other blocks on schematic).

4.2 Design rows
---------------

The project holds the design to its own rows as well (clock phases, start-up
branch, reset and sleep currents, loop gain, polarity and the supply
crossings). They are listed below.

.. begin datasheet-design (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 6 10 10 10 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``phase_match``
     - ph1 and ph2 lengths differ by at most 15 ns
     - at least -15, at most 15
     - ns
     - -0.1127
     - -0.05334
     - -0.1322
     - met on the schematic
   * - ``ch2_overlap``
     - CH2 make-before-break overlap
     - at least 0, at most 2
     - ns
     - 0.337
     - 0.3795
     - 0.3294
     - met on the schematic
   * - ``ch2_overlap_min``
     - Shortest CH2 overlap over every edge, no break-before-make
     - at least 0
     - ns
     - 0.2882
     - 0.3169
     - 0.288
     - met on the schematic
   * - ``ch2_in_gap``
     - CH2 transition inside the CH1 gap
     - at least 0
     - ns
     - 4.883
     - 4.577
     - 5.755
     - met on the schematic
   * - ``phase_edges``
     - Missing edges on the eight phase nets
     - at most 0
     -
     - 0
     - 0
     - 0
     - met on the schematic
   * - ``startup_branch``
     - Start-up branch current at 40 us, share of the bias current
     - at most 1
     - %
     - 5.405e-07
     - 1.648e-10
     - 0.0004526
     - met on the schematic
   * - ``ivcm_reset``
     - vcm pin current while the output is held, after the load settles
     - at most 10
     - uA
     - 2.972
     - 2.252
     - 3.644
     - met on the schematic
   * - ``rewake``
     - Wake after a pd pulse of 20 ns or 1 us at E0 + 1 us
     - at most 20
     - us
     - 10.7 to 11.68
     - 10.66 to 11.63
     - 10.66 to 11.64
     - met on the schematic
   * - ``vocm_chop``
     - Output common mode while chopping
     - at least 0.82, at most 0.88
     - V
     - 0.8475 to 0.849
     - 0.8504 to 0.8521
     - 0.8442 to 0.8461
     - met on the schematic
   * - ``ivcm_sleep``
     - vcm pin current in power-down
     - at least -0.1, at most 0.1
     - uA
     - n/a
     - n/a
     - -0.0004965
     - met on the schematic
   * - ``iin_sleep``
     - inp pin current in power-down (the reset path to vcm is open)
     - at least -0.1, at most 0.1
     - uA
     - n/a
     - n/a
     - -0.0009605
     - met on the schematic
   * - ``loop_gain_dc``
     - Differential loop gain at 0.01 Hz, below the dominant pole; a first-stage cascode in triode brings it near 73 dB
     - at least 80
     - dB
     - 109 to 109.6
     - 114.5 to 115.3
     - 90.91 to 90.94
     - met on the schematic
   * - ``polarity_straight``
     - Output for +20 mV with both choppers held straight
     - at least 0.39, at most 0.41
     - V
     - 0.3992
     - n/a
     - n/a
     - met on the schematic
   * - ``polarity_crossed``
     - Output for +20 mV with both choppers held crossed
     - at least 0.39, at most 0.41
     - V
     - 0.3992
     - n/a
     - n/a
     - met on the schematic
   * - ``vocm_cross_ff``
     - Output common mode while chopping, worst segment, ff, 125 C, 3.0 V
     - at least 0.82, at most 0.88
     - V
     - n/a
     - n/a
     - 0.8449 to 0.8526
     - met on the schematic
   * - ``vocm_cross_ss``
     - Output common mode while chopping, worst segment, ss, -40 C, 3.6 V
     - at least 0.82, at most 0.88
     - V
     - n/a
     - 0.8494 to 0.8503
     - n/a
     - met on the schematic
   * - ``seq_sleep``
     - Sequencer dvdd current with pd high, clock running
     - at most 0.5
     - uA
     - 0.02049
     - 0.01588
     - 0.4189
     - met on the schematic
   * - ``seq_e0``
     - pd release 10 ns after a falling clk edge to the first chop_clk edge (E0)
     - at least 7.4, at most 7.6
     - us
     - 7.49
     - 7.49
     - 7.49
     - met on the schematic
   * - ``seq_steps``
     - Sequencer steps off their time by more than 20 ns, or outputs high while held low
     - at most 0
     -
     - 0
     - 0
     - 0
     - met on the schematic
   * - ``step_ripple``
     - Ripple as row ripple reads it over the period after each 20 mV step at a ph1 start, larger of the two, at the input
     - at most 50
     - uV
     - 15.42
     - 10.94
     - 27.16
     - met on the schematic
   * - ``ripple_hold``
     - Drift of the held correction in power-down, at the input, over 150 us of sleep from 65 us after the entry, with the hold set about 90 mV apart
     - at least -5, at most 5
     - uV/ms
     - n/a
     - n/a
     - 2.986
     - met on the schematic
   * - ``rrl_fast``
     - Share of a square wave at the sampling inputs that the second hold update after a power-up removes (fast gear), positive when it removes the offset
     - at least 0.5, at most 0.9
     -
     - 0.6508
     - 0.5458
     - 0.8265
     - met on the schematic
   * - ``rrl_slow``
     - Share that one hold update removes in the slow gear, three updates after the gear change (1/160 to 1/90), read on a square wave of five times the fast one
     - at least 0.00625, at most 0.0111
     -
     - 0.006915
     - 0.005435
     - 0.01054
     - missed on the schematic
   * - ``rrl_fast_updates``
     - Hold updates made in the fast gear after a power-up
     - at least 4, at most 6
     -
     - 6
     - 6
     - 6
     - met on the schematic

.. end datasheet-design

4.3 Sequencer logic and flow
----------------------------

The sequencer rows below come from logic simulation and from the kit's
OpenROAD flow, not from transistors.

.. begin datasheet-sequencer (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 6 10 10 10 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``logic_bench``
     - Sequencer self-checking bench, failed checks
     - at most 0
     -
     - 0
     - n/a
     - n/a
     - met
   * - ``logic_reset``
     - Sequencer reset test in Icarus, unknown outputs
     - at most 0
     -
     - 0
     - n/a
     - n/a
     - met
   * - ``flow_route``
     - Sequencer routed by the kit flow, router violations
     - at most 0
     -
     - 0
     - n/a
     - n/a
     - met
   * - ``flow_setup``
     - Sequencer setup slack, worst of slow and fast with 5% derate
     - at least 0
     - ns
     - 2498
     - n/a
     - n/a
     - met
   * - ``flow_hold``
     - Sequencer hold slack, worst of slow and fast with 5% derate
     - at least 0
     - ns
     - 0.3111
     - n/a
     - n/a
     - met

.. end datasheet-sequencer

5. Mismatch
===========

5.1 Ten-sample rows
-------------------

The rows below are judged on ten fixed-seed mismatch samples at tt, with the
resistors mismatched as well. Every sample must hold.

.. begin datasheet-mismatch (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 6 10 10 10 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``offset_mismatch``
     - Input offset while chopping, mismatch with resistors
     - at least -50, at most 50
     - uV
     - -5.854 to 11.29
     - n/a
     - n/a
     - met on the schematic
   * - ``gain_mismatch``
     - Differential gain under mismatch
     - at least 19.8, at most 20.2
     -
     - 19.95 to 19.97
     - n/a
     - n/a
     - met on the schematic
   * - ``drift``
     - Offset drift, -40 C to 125 C, mismatch with resistors
     - at least -0.2, at most 0.2
     - uV/C
     - -0.03971 to 0.07517
     - n/a
     - n/a
     - met on the schematic (stretch)
   * - ``vocm_chop_mismatch``
     - Output common mode while chopping, under mismatch
     - at least 0.82, at most 0.88
     - V
     - 0.8366 to 0.8595
     - n/a
     - n/a
     - met on the schematic
   * - ``offset_duty``
     - Input offset while chopping, mismatch, clk at the duty limit of 49.85 %
     - at least -50, at most 50
     - uV
     - -11.77 to 18.25
     - n/a
     - n/a
     - met on the schematic
   * - ``ripple``
     - Largest distance of the output from its one-period average over the last 1.5 us of each half period, at the input, ripple-reduction loop settled at zero input
     - at most 50
     - uV
     - 4.497 to 9.911
     - n/a
     - n/a
     - met on the schematic
   * - ``wake_mismatch``
     - pd release to the output within 0.5 % of final, bias and ripple-reduction integrator from zero, on mismatch samples, so the loop converges during the wake
     - at most 20
     - us
     - 15.21 to 26.98
     - n/a
     - n/a
     - missed on the schematic
   * - ``wake_aligned``
     - pd release to the output within 0.5 % of final, one-period averages aligned with the rising clk edges, bias and ripple-reduction integrator from zero, on mismatch samples
     - at most 20
     - us
     - 17.49 to 17.4901
     - n/a
     - n/a
     - met on the schematic
   * - ``ripple_settle``
     - E0 to the ripple within 50 uV for good, integrator from zero, zero input; the chop bench's loop starts one period after its clock, the macro's two periods after E0, and the figure counts from the macro's first update
     - at most 40
     - us
     - 10 to 15
     - n/a
     - n/a
     - met on the schematic

.. end datasheet-mismatch

.. figure:: offset_mismatch.png

   Chopped input offset of each mismatch sample against the 50 uV limits,
   from the chop bench's ten-sample rows at tt of the sign-off run
   (extracted core, other blocks on schematic).

5.2 Thirty-sample run
---------------------

``make mismatch30`` runs the chop bench with 30 samples at tt on the core's
schematic, at both common modes, and summarises mean, sigma and the worst
sample. Its summary is shown below.

.. begin datasheet-mismatch30 (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 10 30 5 10 10 10 6 6

   * - Figure
     - Condition
     - n
     - Mean
     - Sigma
     - Worst
     - Sample
     - Unit
   * - offset
     - tt duty=0.5 vdd=3.3 vicm=0.6
     - 30
     - -0.356614
     - 5.13955
     - 10.3628
     - 27
     - uV
   * - offset
     - tt duty=0.5 vdd=3.3 vicm=1.1
     - 30
     - 0.382429
     - 2.80406
     - 6.35487
     - 3
     - uV
   * - gain
     - tt duty=0.5 vdd=3.3 vicm=0.6
     - 30
     - 19.9616
     - 0.00452315
     - 19.9532
     - 6
     -
   * - gain
     - tt duty=0.5 vdd=3.3 vicm=1.1
     - 30
     - 19.9616
     - 0.00451579
     - 19.9532
     - 6
     -
   * - vocm
     - tt duty=0.5 vdd=3.3 vicm=0.6
     - 30
     - 0.847661
     - 0.00418428
     - 0.837941
     - 12
     - V
   * - vocm
     - tt duty=0.5 vdd=3.3 vicm=1.1
     - 30
     - 0.849243
     - 0.00423022
     - 0.839398
     - 12
     - V

- three-sigma offset at tt duty=0.5 vdd=3.3 vicm=0.6: 15.78 uV (|mean| + 3 sigma), limit 50 uV, met
- three-sigma offset at tt duty=0.5 vdd=3.3 vicm=1.1: 8.795 uV (|mean| + 3 sigma), limit 50 uV, met

.. end datasheet-mismatch30

5.3 Ripple-reduction loop
-------------------------

The first stage's offset before chopping, the raw offset, has a sigma of
about 1 mV (section 3). The output chopper turns it into a square wave of
about 21 times the raw offset on the outputs, which a whole-period average
does not hold but an ADC that samples at one instant does. The
ripple-reduction loop (``apuchop_rrl``) removes the raw offset where it
arises. Two pairs of 0.2 pF capacitors sample the settled differential
output at the end of each half period. A chopped transconductor Gm3 compares
the live output with the pair of the other half, so a constant output drops
out and the chopped offset remains, and its current is integrated. In the
CH1 gap before each ph1 the integrator is copied onto a hold. Gm4, a pMOS
pair in stage 1 with its gates on the hold and its drains on the input-pair
drains xa and xb, turns the held value into a correction current. The
correction therefore changes only at ph1 starts and is constant over every
chopper period that starts at ph1.

The loop's rows are listed below by ``make plots`` from the sign-off run
folder of the clean-clone CI run of commit 17dab17 (extracted core, other
blocks on schematic). A cell gives the range over
the runs at that corner: both common modes and ten samples for ``ripple``,
three samples for ``ripple_settle``, ``wake_aligned`` and ``wake_mismatch``.
The last line is the hold's common mode that the loop's block bench prints.

.. begin datasheet-loop (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 18 20 8 14 14 14 12

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``rrl_fast``
     - at least 0.5, at most 0.9
     -
     - 0.6508
     - 0.5458
     - 0.8265
     - met on the schematic
   * - ``rrl_slow``
     - at least 0.00625, at most 0.0111
     -
     - 0.006915
     - 0.005435
     - 0.01054
     - missed on the schematic
   * - ``rrl_fast_updates``
     - at least 4, at most 6
     -
     - 6
     - 6
     - 6
     - met on the schematic
   * - ``ripple_settle``
     - at most 40
     - us
     - 10 to 15
     - n/a
     - n/a
     - met on the schematic
   * - ``step_ripple``
     - at most 50
     - uV
     - 15.42
     - 10.94
     - 27.16
     - met on the schematic
   * - ``ripple_hold``
     - at least -5, at most 5
     - uV/ms
     - n/a
     - n/a
     - 2.986
     - met on the schematic
   * - ``ripple``
     - at most 50
     - uV
     - 4.497 to 9.911
     - n/a
     - n/a
     - met on the schematic
   * - ``wake``
     - at most 20
     - us
     - 15.2
     - 15.16
     - 15.16
     - met on the schematic
   * - ``wake_aligned``
     - at most 20
     - us
     - 17.49 to 17.4901
     - n/a
     - n/a
     - met on the schematic
   * - ``wake_mismatch``
     - at most 20
     - us
     - 15.21 to 26.98
     - n/a
     - n/a
     - missed on the schematic
   * - ``rrl.hold_cm_v``
     -
     - V
     - 1.660
     - 1.436
     - 1.730
     - printed

.. end datasheet-loop

5.3.1 Reading the output
~~~~~~~~~~~~~~~~~~~~~~~~

The ADC must read the output as averages over whole chopper periods that
start at the rising clk edge that starts ph1. Such a window holds one
correction, and its average moves only with the settling of the window's
first edge. A one-period window that trails the conversion instant can
straddle a hold update, and it then reads up to 10.5 times the update,
referred to the input, away from the settled value (by calculation). The
system can align its windows because it supplies clk. The chop bench reads
offset, gain and ripple over aligned windows, and the chain bench reads the
wake on both kinds of window (section 5.3.4).

5.3.2 Gears
~~~~~~~~~~~

The loop runs in two gears, listed below. A power-on flag falls at the first
update after the first power-up, and a chain of latches clocked in the CH1
gaps passes it on, so the first six updates run in the fast gear. The slow
gear then scales every current of Gm3 by 1/69 for good. The flag and the
latches keep their state through power-down, so later wakes run in the slow
gear.

.. list-table::
   :header-rows: 1
   :widths: 10 34 18 16 22

   * - Gear
     - Updates
     - Fraction per period
     - Rows
     - Row limit of the step ripple
   * - Fast
     - the first six after a power-up with the integrator at zero
     - 0.5 to 0.9
     - ``rrl_fast``, ``rrl_fast_updates``
     - none. A full-scale step before E0 + 7T, which is after ready, moves
       the correction by 2.3 to 4.1 mV at the input (by calculation)
   * - Slow
     - every later update
     - 1/160 to 1/90
     - ``rrl_slow``
     - 50 uV at the input (``step_ripple``)

The loop's block bench (``rrl``) opens the loop at the sampling inputs,
applies a square wave there and reads the share of it that one update
removes. A signal step is taken in by Gm3 for the rest of its half period,
and the next half does not take it back. A full-scale output step of 400 mV
at a ph1 start so reaches the integrator as about 189 mV of half-period
difference, as 4.5 mV of raw offset would, and the next update moves the
correction by the gear's fraction of that, by calculation 2.3 to 4.1 mV at
the input in the fast gear and 28 to 50 uV in the slow gear. The measured
step ripple in the slow gear, listed in the table of section 5.3, is about
half of that estimate. The chop bench
places its steps at a ph1 start, where the correction moves most, and only
after its fast gear has ended, so it never steps the input in the fast gear.
Row ``step_ripple`` reads the ripple over the period after each step on the
nominal part at every corner, and the gain row is read at the same placing.
``make step-placing`` runs the steps 1.5 us and 3.5 us after a ph1 start at
tt on the nominal part (``runs/step_placing.log``, core extracted with
merged fingers): a gain of 19.960 to 19.961 against 19.96 at the ph1 start,
a step ripple of 3.5 to 12.6 uV against 15.4 uV, and the same offset within
0.01 uV, so the ph1 start is the worst of the three placings.

.. figure:: step.png

   Differential output of the chop bench's nominal run at tt and vicm 1.1 V
   around the +20 mV step at 37.5 us and the -20 mV step at 47.5 us, from
   the run folder of the clean-clone CI run of commit 17dab17 (extracted
   core, other blocks on schematic). Top, the output and its averages over the periods that start
   at ph1. Bottom, each period's distance from its average referred to the
   input, with the 50 uV limit and the ripple of each period above it. The
   shaded windows are the last 1.5 us of each half, which the ripple rows
   read, darker in the two periods that row ``step_ripple`` reads.

5.3.3 Ripple after a power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a power-up with the integrator at zero, each fast update leaves 1 - k
of the ripple of the update before. Row ``ripple_settle`` reads the time
from E0 to the ripple within 50 uV for good on three mismatch samples at
every corner, at zero input (limit 40 us). The chop bench's loop starts one
period after its clock and the macro's two periods after E0, so the row
counts from the macro's first update. Row ``model_settle`` runs the model
from 3 mV of raw offset, about three sigma, with the corner's fractions from
the loop's block bench, and row ``model_ripple`` runs it over the chop
bench's zero segment with the raw offset of three samples. Both are listed
in section 8. ``make model-ripple`` runs ``model_ripple`` at every corner
(``runs/model_ripple.log``, core extracted with merged fingers): 0.55 to
1.57 uV at tt, 0.002 to 0.014 uV at ff_hot, and 3.59 and 8.33 uV on samples
2 and 3 at ss_cold. Sample 1 at ss_cold gave no value: its loop deck stopped
on 'timestep too small' at node vcm at 17.5 us, a miss kept as it came.

Row ``ripple`` reads the ripple of the settled loop at tt, on ten samples at
both common modes. ``make ripple-corners`` runs the same ten samples at
ss_cold (3.0 V) and ff_hot (3.6 V) (``runs/ripple_corners.log``, core
extracted with merged fingers): a ripple of 1.1 to 10.3 uV at ss_cold and
5.5 to 13.9 uV at ff_hot, and a ripple settling of 10 to 25 us and 0 to 25 us
from E0 on the ten samples at vicm 1.1 V.

5.3.4 Wake
~~~~~~~~~~

On the first wake the integrator starts at zero and the hold is tied to
vbpc, and the loop's first update comes at E0 + 2T, in the fast gear. Row
``wake`` reads the nominal part, which gives the loop nothing to correct.
On mismatch samples the first updates fall inside the wake. Row
``wake_aligned`` reads the wake of three samples at tt on aligned windows,
and row ``wake_mismatch`` reads the same runs on trailing windows. A
trailing window that straddles one of the first updates in the fast gear is
far from final, so ``wake_mismatch`` is expected to exceed 20 us for most
parts, and it is listed with its figure.

A later wake starts from the correction held through power-down, in the
slow gear, so its updates are small. ``make wake-kept`` runs a first wake,
10 us of power-down and a second wake on three samples at tt, and reads the
second on trailing and on aligned windows (``runs/wake_kept.log``, core
extracted with merged fingers): 15.18 to 15.20 us on trailing windows and
17.49 us on aligned ones, where the first wake of the same samples reads
15.21 to 26.98 us on trailing windows (row ``wake_mismatch``).

5.3.5 Hold in power-down
~~~~~~~~~~~~~~~~~~~~~~~~

In power-down the integrator is tied to the hold, and both keep their
charge. Their nodes carry nMOS diffusion alone and sit at vbpc, where the
nMOS transfer switches conduct at every corner (line ``rrl.hold_cm_v`` of
the table above). Junction leakage moves the hold most at ff_hot. Row
``ripple_hold`` reads the drift there, referred to the input. Its bench sets
the hold about 90 mV apart with four fast updates, stops the clock, turns
the bias off with the output reset low, as in power-down, and reads the
drift from 65 to 215 us into power-down, after a one-time step of about
0.8 uV while the Gm4 pair's floating source settles. The limit is 5 uV/ms
at the input.

6. Wake sequence and power-down
===============================

The sequencer synchronizes the release of pd on a falling and then a rising
clk edge, so the release edge E0 comes 2.5 to 7.5 us after pd falls (clock
period T of 5 us). Its steps are listed below, timed from the fall of pd.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Event
     - Time after pd falls
     - Action
   * - pd falls
     - 0
     - bias_en rises at once, so the bias starts from zero. out_rst rises and
       holds outp and outn at vcm with the second stage off.
   * - E0
     - 2.5 to 7.5 us
     - chop_en rises, and chop_clk starts with a whole high phase.
   * - E0 + T/2
     - 5 to 10 us
     - out_rst falls and the loop closes.
   * - E0 + 2T
     - 12.5 to 17.5 us
     - ready rises.

The wake time is the earliest time after pd falls from which every
one-period average of the differential output lies within 0.5 % of its final
value (row ``wake``, limit 20 us). With pd released 10 ns after a falling clk
edge, E0 comes at 7.49 us (row ``seq_e0``), the latest case, and the output
is valid before ready rises at 17.49 us.

.. figure:: chain_tt.png

   Wake from power-down and a 20 mV reading at tt, from the chain bench of
   the sign-off run (extracted core, other blocks on schematic). pd falls
   at 2.5 us, the chopper starts at E0 (10 us) and the reset opens half a
   period later.

pd clears every register asynchronously. The registers have no other reset,
so pd must be high until both supplies are up, and ready is valid only after
a release of pd. When pd rises, bias_en, chop_en,
chop_clk, out_rst and ready fall at once, CH1 opens, every current-source
gate is taken to its rail and the summed current of both supplies falls to
the ``ipd`` figure (limit 2 uA at ff, 3.6 V, 125 C). A pd pulse of 20 ns or
1 us at E0 + 1 us restarts the sequence, and the wake is then timed from the
last release (row ``rewake``). vcm carries the input
network's current only while out_rst holds the outputs, up to 2.4 uA by
calculation, plus the charge of the 2 pF loads (row ``ivcm_reset``).

7. Layout of the drawn core
===========================

The core (CH1 and stage 1, ``apuchop_core``) is drawn by ``layout/core.py``
from the kit's nmosHV and pmosHV cells and measures 215.5 x 140.5 um. Every
device sits in its own tap ring, the input pair is a cross-quad with dummies
at the row ends, and the sinks, loads, cascodes and both current choppers are
mirrored about the vertical axis. ``signoff/apuchop_core.toml`` holds the
core to zero DRC errors in the kit's two KLayout decks, an LVS match and its
first-stage gain on the extracted netlist. Because the kit's LVS folds
fingers into width, ``make layout-checks`` compares every drawn finger with
the schematic's w and ng and measures the LU.b tie distance and the
wide-metal spacing rules with the project's own scripts.

.. figure:: core_layout.png

   The drawn core, plotted by ``layout/plot.py`` from the layout that
   ``layout/core.py`` writes.

8. Model
========

The timed real-number model (``model/apuchop_model.sv``) runs the RTL
sequencer with a real-number analog part. Its closed-loop gain is R2 / (R1 +
Rs) scaled by T0 / (1 + T0), with the resistor ratio and R1 from the gain
network's operating point, Rs the 20 Ohm source resistance and T0 the DC
loop gain. The offset is added at the input. The loop's crossover and phase
margin give a closed-loop pole pair, which sets the settling and the
bandwidth. The supply current takes its awake, reset and sleep values from
the block runs, the bias settles a start time after bias_en, and the outputs
are held at vcm while out_rst is high. The equations are written out in the
model's comments. The model bench takes every parameter from block
simulations at the same corner, and its settled output for a 20 mV step is
compared with the transistors on the same step in a separate deck (row
``model``). The rows of the model's own figures and the parameters at each
corner are listed below.

.. begin datasheet-model (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 6 10 10 10 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``model``
     - Model against transistors, settled output for a 20 mV step
     - at least -0.5, at most 0.5
     - %
     - -0.0002123
     - -0.0005536
     - -0.0002424
     - met on the schematic
   * - ``model_gain``
     - Model figure: closed-loop gain from the corner's ratio, loop gain and source resistance
     - at least 19.8, at most 20.2
     -
     - 19.96
     - 19.96
     - 19.96
     - met on the schematic
   * - ``model_offset``
     - Model figure: input offset from the corner's chopping run at zero input
     - at least -50, at most 50
     - uV
     - 0.2053
     - 0.1885
     - 0.2119
     - met on the schematic
   * - ``model_ipd``
     - Model figure: summed supply current with pd high
     - at most 2
     - uA
     - 0.02192
     - 0.01698
     - 0.4967
     - met on the schematic
   * - ``model_wake``
     - Model figure: pd release to the output within 0.5 % of final, trailing one-period average
     - at most 20
     - us
     - 15.24
     - 15.3
     - 15.19
     - met on the schematic
   * - ``model_bandwidth``
     - Model figure: closed-loop -3 dB frequency of the pole pair from the loop's crossover and phase margin
     - at least 0.113
     - MHz
     - 1.178
     - 1.004
     - 1.439
     - met on the schematic
   * - ``model_ripple``
     - Model figure: ripple at the input after seven periods of chopping at zero input, as row ripple reads it, from the sample's raw offset and the loop's fast and slow fractions
     - at most 50
     - uV
     - 0.5547 to 1.57
     - n/a
     - n/a
     - met on the schematic
   * - ``model_settle``
     - Model figure: E0 to the ripple within 50 uV for good, as row ripple reads it over each whole period from E0, integrator from zero, 3 mV of raw offset, the corner's fast and slow fractions
     - at most 40
     - us
     - 25
     - 35
     - 20
     - met on the schematic

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - ``model.agreement_pct``
     - %
     - -0.0002123
     - -0.0005536
     - -0.0002424
   * - ``model.step_model_v``
     - V
     - 0.3992
     - 0.3993
     - 0.3991
   * - ``model.step_spice_v``
     - V
     - 0.3992
     - 0.3993
     - 0.3991
   * - ``model.gain``
     -
     - 19.96
     - 19.96
     - 19.96
   * - ``model.offset_uv``
     - uV
     - 0.2053
     - 0.1885
     - 0.2119
   * - ``model.bandwidth_mhz``
     - MHz
     - 1.178
     - 1.004
     - 1.439
   * - ``model.ipd_ua``
     - uA
     - 0.02192
     - 0.01698
     - 0.4967
   * - ``model.iactive_ua``
     - uA
     - 627.3
     - 465.4
     - 959.3
   * - ``model.wake_us``
     - us
     - 15.24
     - 15.3
     - 15.19
   * - ``model.param_gain_ratio``
     -
     - 20
     - 20
     - 20
   * - ``model.param_r1_ohm``
     -
     - 9976
     - 1.087e+04
     - 9162
   * - ``model.param_rs_ohm``
     -
     - 20
     - 20
     - 20
   * - ``model.param_loop_gain_db``
     - dB
     - 109.6
     - 114.9
     - 90.94
   * - ``model.param_fc_mhz``
     - MHz
     - 0.8745
     - 0.7596
     - 1.039
   * - ``model.param_pm_deg``
     - deg
     - 75.55
     - 76.45
     - 74.11
   * - ``model.param_offset_uv``
     - uV
     - 0.2053
     - 0.1885
     - 0.2119
   * - ``model.param_iactive_ua``
     - uA
     - 627.3
     - 465.4
     - 959.3
   * - ``model.param_ireset_ua``
     - uA
     - 423.2
     - 312.8
     - 650
   * - ``model.param_ipd_ua``
     - uA
     - 0.02192
     - 0.01698
     - 0.4967
   * - ``model.param_tstart_us``
     - us
     - 0.5385
     - 0.5376
     - 0.5375
   * - ``model.param_vout_min_v``
     - V
     - 0.01013
     - 0.009683
     - 0.01129
   * - ``model.param_vout_max_v``
     - V
     - 3.249
     - 2.961
     - 3.516
   * - ``model.param_raw_offset_uv``
     - uV
     - 2.125e-07
     - -1.009e-05
     - -2.665e-07
   * - ``model.param_rrl_fast``
     -
     - 0.6508
     - 0.5458
     - 0.8265
   * - ``model.param_rrl_slow``
     -
     - 0.006915
     - 0.005435
     - 0.01054
   * - ``model.param_fast_updates``
     -
     - 6
     - 6
     - 6
   * - ``model.model_settle_us``
     - us
     - 25
     - 35
     - 20

.. end datasheet-model

.. figure:: model_step.png

   The model and the transistors on the 20 mV step at the three corners, from
   the model bench of the sign-off run (transistors: extracted core, other
   blocks on schematic; model: Icarus with the corner's parameters).

The model starts slower than the transistors in the first 200 ns after the
step, because the pole pair has no feed-forward zero, and the two agree from
about 0.5 us after the step. The sweep of the input from -25 to +25 mV
(``make model-sweep``) and a burst of pd pulses (``make model-burst``) run
on the model alone, and their logs are in ``runs/``.

9. Not yet verified
===================

The items below stand in ``signoff/pending``. Each is still run and printed
where a bench exists, and no release is cut while one stands.

.. begin datasheet-pending (generated by scripts/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - ``vocm_sigma_goal``
     - output common-mode sigma 6.7 mV at both common modes (10 samples at tt, worst segment, core extracted with merged fingers, clean-clone CI of 17dab17), against the 4 mV goal of the first-cut review; the merged netlist draws new mismatch samples, and the same rows read 4.4 mV on the draws of the unmerged netlist (clean-clone CI of cf905a6), 4.9 mV before the ripple-reduction loop and 7.5 mV with its first version; three attempts recorded in doc/design_notes.rst 1.9, best figure 4.4 mV; a 10-sample sigma is itself uncertain by about a quarter, and the 30-sample run outside CI was not repeated for this design
   * - ``mismatch_corners_timestep``
     - make mismatch-corners (outside CI, core schematic, 12.5 us chop segments): sample 3 at ss_cold, 3.0 V, vicm 0.6 V stopped on 'timestep too small' at the clock generator's c2 node, 12.8 ns after a clk edge; the same sample completed with the 7.5 us segments (-8.79 uV), cause of the stop not traced
   * - ``apuchop:spec:wake_mismatch``
     - first wake of three mismatch samples at tt on trailing one-period windows against 20 us (bench chain, core extracted with merged fingers, clean-clone CI of 17dab17): 26.98, 21.39 and 15.21 us on samples 1 to 3; a trailing window that straddles one of the first, fast-gear updates reads up to 10.5 times the update away from final (design review sections 4 and 5, L2 and F2); attempts: single-fraction loop 21.0 to 25.5 us (clean-clone CI of f7bb460), first two-gear build (scratch runs, not completed), this design (15.20 and 21.27 us on the unmerged netlist's draws, clean-clone CI of cf905a6); out of reach on a first wake by the analysis of the plan, section 10; the same runs read 17.49 us on all three samples on windows aligned with ph1 (row wake_aligned, met)
   * - ``apuchop:spec:rrl_slow``
     - slow-gear fraction 1/184 (0.00544) at ss_cold against at least 1/160 (block bench rrl, core extracted with merged fingers, clean-clone CI of 17dab17, as in that of cf905a6); met at tt (1/145) and ff_hot (1/95); the fast-to-slow ratio reads 100 at ss_cold and 78 at ff_hot for a unit count of 69, on top of the fast gear's spread of 1.51, so the slow fraction spreads by 1.94 against the 1.78 the row allows; attempts recorded in doc/design_notes.rst 6.10 (pair sizes, bias currents, wells), best ss_cold figure with ff_hot met 1/184
   * - ``gm4_noise``
     - Gm4 adds 2.32 nV/rtHz at the input at 200 kHz at 27 C and 2.70 at 125 C against the loop's 2 nV/rtHz budget (.noise on the schematic); three variants recorded in doc/design_notes.rst 6.13 and 6.15 (nMOS returns 2.52, returns through rppd 2.39, common-mode current taken by the sinks 2.32); row noise holds at 25.0 and 29.7 nV/rtHz (clean-clone CI of 17dab17)
   * - ``ci_time``
     - a clean-clone .ci/run of 17dab17, alone on 8 cores with an empty HOME, took 55 minutes and 355 CPU-minutes (user time) in all (spec group of signoff/apuchop.toml 45 minutes, its planted faults 6.5, signoff/apuchop_core.toml 2), against the 30-minute aim, 40-minute bound and 300 CPU-minute budget; the chop bench's 40 runs take 143 of the 325 CPU-minutes of the spec group, the drift bench 45; attempts: shorter decks (doc/design_notes.rst 3.9), the extracted core with merged fingers, the model settling taken from the model bench and the drift deck at the rig's reltol (6.18 to 6.20, from 634 CPU-minutes and about 100 minutes in the run of cf905a6), and 10 ns or shorter supply ramps for the operating points, tried and dropped (6.19)
   * - ``ripple_settle_corners``
     - signoff runs a row's mismatch samples at the typical corner only, so row ripple_settle reads its three samples at tt (10 to 15 us in the clean-clone CI run of 17dab17); the ten samples at ss_cold and ff_hot run in make ripple-corners, outside CI (runs/ripple_corners.log: 10 to 25 us at ss_cold, 0 to 25 us at ff_hot, all within 40 us); row model_settle covers every corner in CI with 3 mV of raw offset (35 us at ss_cold)
   * - ``clock_loss_monitor``
     - apuchop_clkmon (clock-loss monitor on dvdd), the sequencer's clk_ok input, row clock_loss and its planted fault are not built yet (plan section 12)
   * - ``edge_glitch``
     - the printed edge_glitch figure of the chop bench (common-mode step at each chopper edge) is not built yet (plan section 13)
   * - ``kick_settle``
     - the bench and row kick_settle (settling after 1 pF of the ADC's sampling capacitor is switched onto each output) are not built yet (plan section 13)
   * - ``gain_range_100``
     - gsel, apuchop_rnet100, the second input chopper, the rows gain100, offset100, pm100_dm, pm100_cm, noise100, wake100, ripple100, gsel_hold and their planted fault are not built yet (plan sections 11 and 13)

.. end datasheet-pending

The runs outside CI are listed in the design review, section 6. Of these,
one sample of the ten-sample run at ss_cold (``make mismatch-corners``)
stopped on a simulator time-step error, and its cause was not traced. The
noise row is an estimate from ``.noise`` and not a measurement of the
chopped amplifier. Offset drift is a stretch row, printed only.
