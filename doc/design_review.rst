.. ============================================================================
.. design_review.rst -- plan review findings and the runs that cover them
.. ============================================================================

=====================
apuchop design review
=====================

1. Plan review
==============

The design review of the plan found eight faults, DR1 to DR8, before any
circuit was designed, and the plan carries their fixes. The table below names,
for each one, the failing case, its severity, the fix, and the test or run
that covers it in this project, with its result. All results are from the
schematic, in the ``signoff run signoff/apuchop.toml`` whose figures stand in
the results table of the README, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - R2 returned to the summing node of its own side makes the loop
       positive, and the outputs latch to a rail.
     - serious
     - R2 crosses (outn to sump, outp to sumn). The CMFB lowers cmc when the
       output common mode rises.
     - Bench ``polarity`` at tt holds both choppers straight, then crossed,
       with +20 mV in: 0.3992 V in both states. Bench ``loop`` shows positive
       loop gain at low frequency in both loops (79 dB and 94 dB at tt).
       Bench ``chop`` reads a gain of +19.96.
   * - DR2
     - CH2 on the CH1 phases overlaps for the whole CH1 gap, so the cascode
       mismatch reaches o1 unchopped.
     - serious
     - CH2 has its own phases, switching in the middle of the CH1 gap,
       make-before-break, with at most 2 ns of overlap.
     - Bench ``clkgen`` at every corner: CH2 overlap 0.29 to 0.38 ns, at least
       4.6 ns inside the CH1 gap, phases equal within 0.14 ns, no missing
       edge. Row ``offset_mismatch`` at tt.
   * - DR3
     - Identical resistor units sized for offset make R2 lag 90 degrees at
       1 MHz, or, sized for phase, make the resistors alone exceed the offset.
     - serious
     - 40 kOhm units of about 1400 um2, R1 four in parallel and R2 five in
       series, 18 units and two dummies.
     - Bench ``loop`` with R1 and R2 as their units at every corner, rows
       ``pm_dm`` (73.5 to 76.1 degrees) and ``pm_cm`` (50.9 to 59.6 degrees).
       Rows ``offset_mismatch`` and ``gain_mismatch`` (19.95 to 19.97) at both
       common modes.
   * - DR4
     - The folding cascodes sit outside the choppers, and their threshold
       mismatch becomes an unchopped offset through the fold-node conductance.
     - serious
     - Cascoded sinks below CH2n, input pair with gds below gm1/600, folding
       cascodes of 96 um2.
     - Operating point at tt: gm1 = 0.44 mS and gds of one input device
       0.37 uS (ratio 1190). A 1 mV shift on one folding-cascode gate moves the
       averaged static offset by 1.1 uV (scratch run of the polarity deck
       with a source in the cascode gate, tt). Row ``offset_mismatch``: -11.7 to
       12.7 uV at tt. The static-chopper
       mismatch run with only the cascodes mismatched is not built yet and is
       listed in signoff/pending.
   * - DR5
     - A stalled level shifter or skewed phases at ss_cold pass every nominal
       row, because nominal devices have no offset to show it.
     - serious
     - Bench ``clkgen`` through the real level shifters and gates at every
       corner. The 10-sample offset run is repeated at ss_cold and ff_hot.
     - Rows on ``clkgen`` at the three corners. ``make crossings`` ran the
       startup, clkgen and loop benches at ss, -40 C, 3.6 V and at ff, 125 C,
       3.0 V, and every row held (``runs/crossings.log``). ``make
       mismatch-corners`` ran the chop bench with 10 mismatch samples at
       ss_cold and ff_hot, both common modes (``runs/mismatch_corners.log``):
       offset -9.6 to 11.5 uV at ss_cold and -15.3 to 13.7 uV at ff_hot, gain
       19.94 to 19.97, output common mode 0.830 to 0.863 V; every row held.
   * - DR6
     - The wake row saw only a favourable pd phase, and no bench re-asserted
       pd during wake.
     - serious
     - ``chain`` releases pd 10 ns after a falling clk edge. ``rewake``
       pulses pd for 20 ns and for 1 us at E0 + 1 us.
     - Rows ``wake`` (chain) at the three corners: 15.2 us. ``rewake``: 10.7
       to 11.7 us.
   * - DR7
     - The start-up figure had no ramp, origin or reference, and a start-up
       branch left on at ff_hot would pass.
     - serious
     - avdd ramps in 1 us, time runs from 90 % of avdd to 2 % of the 40 us
       value, and a final current below half the design current reads as a
       failure. The start-up branch current is printed.
     - Rows ``startup`` (at most 0.25 us) and ``startup_branch`` (at most
       0.0005 %) at the three corners. The 1 ms ramp has not been run.
   * - DR8
     - The output reset fights stage 2 through vcm and pulls the ADC
       reference.
     - serious
     - The reset turns the stage-2 pMOS and sinks off while it holds the
       outputs at vcm.
     - Row ``ivcm_reset`` on ``chain`` at the three corners (largest 1 us
       average of the vcm current from 1 us after the reset closes): 2.6 to
       3.7 uA, which is the input network's own current.

2. Second review
================

A second reading of the plan and the specification found two more cases. Each
was run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run, result
   * - R2.1
     - The output common mode has no error budget. A few microamps of error
       between tail, sinks and loads move it by tens of millivolts, and the
       chain bench checks it only at 1.1 V without mismatch.
     - The sinks copy four P units through a local diode, so they track the
       tail. References, CMFB diodes, mirror and tails are cascoded, the CMFB
       mirror takes back the tail's channel-length excess, and larger Miller
       capacitors leave room for a stronger CMFB pair.
     - Rows ``vocm_chop`` (both common modes, every corner): 0.849 to 0.853 V.
       ``vocm_chop_mismatch`` (10 samples at tt, both common modes): 0.830 to
       0.861 V. ``make mismatch-corners`` (10 samples at ss_cold and ff_hot):
       0.830 to 0.863 V. The spread of the samples is 7.6 to 8.9 mV (one
       sigma), so a part at three sigma would sit near 0.82 V: ten samples
       hold the row, with little margin left for more.
   * - R2.2
     - out_rst ties the outputs to vcm through the whole sleep, so vcm carries
       about 2.4 uA through R1 and R2 while the macro sleeps.
     - out_rst is high only during wake. In power-down the vcm switches are
       open and stage 2 is off through its bias.
     - Rows ``ivcm_sleep`` and ``iin_sleep`` on ``sleep`` at ff_hot: -0.00005
       uA into vcm and -0.0012 uA into inp, leakage only. The 2.4 uA path
       during the wake reset is stated in the pin table of the README, and row
       ``ivcm_reset`` reads 2.6 to 3.7 uA.
