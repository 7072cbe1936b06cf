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
       12.7 uV at tt (first cut). ``make
       static-cascode`` on the repaired design: 0.9 to 1.1 uV per mV on a
       folding cascode, and sigma 1.6 uV with only the cascodes mismatched
       (section 4).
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
       Both runs are the first cut's; section 3 and 4 give the repaired
       design's.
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
       0.0005 %) at the three corners. ``make slow-ramp`` runs the 1 ms ramp (section 4).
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

3. Review of the first cut
==========================

The landed schematic was reviewed by reading the netlists and by short runs:
operating points with device margins at the corners and at the supply
crossings, and apart from those a duty case and a drift case. Six cases were
found. The fixes below were made before the core was drawn, so the drawn core
carries them. Unless a row says otherwise, each result is from the
``signoff run`` whose figures stand in the README's results table, with the
core extracted from its layout and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - The first-stage pMOS cascodes leave saturation at ff_hot (Vsd 0.41 to
       0.43 V against a saturation voltage of 0.44 V), and the first stage
       loses about 30 dB of gain. o1 sits only the stage-2 Vsg below avdd.
     - serious
     - The stage-2 pMOS goes from W/L 48 to 30, which raises its Vsg to
       about 1.15 V at ff_hot and centres o1 between the pMOS stack and the
       folding cascodes. A larger nulling resistor (about 2 kOhm) keeps the
       phase margins (design notes 1.6 and 1.7).
     - Own row ``loop_gain_dc`` (loop gain at 0.01 Hz, at least 80 dB, every
       corner, both common modes): 90.9 dB at ff_hot, 109.1 dB at tt and 114.3 dB at ss_cold at the least. The landed circuit read
       73.0 dB at ff_hot on the same measure. Scratch operating points:
       0.12 V of margin on the pMOS cascodes at ff_hot, and 0.19 V on the
       folding and 0.13 V on the pMOS cascodes at ff, 125 C, 3.0 V.
       Row ``core_gain`` of signoff/apuchop_core.toml (first-stage gain of
       the extracted core at 0.01 Hz, at least 80 dB): 86.9 dB at ff_hot, 103.3 dB at tt and 107.9 dB at ss_cold.
   * - C2
     - At ff, 125 C, 3.0 V the CMFB tail cascodes are in triode, because the
       sense pairs with their wells at avdd need up to 1.38 V of Vsg, and the
       output common mode reaches 0.875 V in a mismatch sample.
     - serious
     - The sense pairs sit in wells tied to their sources, and the tails are
       not cascoded (a cascode's margin there is vbpc + Vth - sa, which no
       sizing improves). The CMFB mirror ratio is 0.977 (design notes 1.8).
     - Own rows ``vocm_cross_ff`` (ff_hot at 3.0 V) and ``vocm_cross_ss``
       (ss_cold at 3.6 V), both common modes, worst of the three segments:
       0.845 to 0.853 V at ff, 125 C, 3.0 V and 0.849 to 0.850 V at ss, -40 C, 3.6 V. ``make mismatch-corners`` runs 10 samples at both
       crossings: at vicm 1.1 V on the core's schematic, ff, 125 C, 3.0 V gives an output common mode of 0.845 to 0.861 V, offset -4.1 to 8.5 uV and gain 19.949 to 19.966, and ss, -40 C, 3.6 V gives 0.845 to 0.856 V, -3.1 to 6.6 uV and 19.956 to 19.974 (``runs/mismatch_crossings.log``).
   * - C3
     - The output common-mode figure averaged only the zero-input segment.
       At full scale the CMFB pairs were steered up to 87/13 and their
       transconductance fell about 9 %.
     - moderate
     - The chop bench's common-mode figure is the worst of its three
       segments (tested in tests/test_chop_meas.py). The pairs go from W/L 8
       to W/L 4 at the same current.
     - Rows ``vocm_chop`` and ``vocm_chop_mismatch`` with the new figure:
       0.845 to 0.852 V over the three corners without mismatch, and 0.838 to 0.855 V over the 10 samples at tt (sigma 4.8 mV over both common modes).
   * - C4
     - With clk at 49.7 % duty, the README's old limit, 10 samples at tt and
       vicm 0.6 V read -21.6 to 9.6 uV (sigma 11.5 uV), against about 7 uV
       at 50 %.
     - serious
     - The residual is about twice the duty error times the unchopped offset.
       The clk pin's duty limit is now 50 % within 0.15 %, which keeps the
       two phases equal within 15 ns, the plan's own figure, and adds about
       3 uV of sigma with the 1.0 mV unchopped offset of the repaired design
       (``make static-cascode``). The phases still follow the input duty.
     - Own row ``offset_duty`` (10 samples, tt, vicm 0.6 V, duty 49.85 %):
       -10.1 to 15.9 uV over the 10 samples, against -9.7 to 12.4 uV at 50 % duty (row ``offset_mismatch``). A two-sample check on the schematic showed the residual changing sign with the duty error (-6.6 and -5.7 uV at 49.85 %, +4.9 and +4.3 uV at 50.15 %) and keeping its size at vicm 1.1 V.
   * - C5
     - The drift figure of a symmetric circuit (1.7e-10 uV/C) shows nothing.
     - moderate
     - The locked drift row runs on 10 samples, and the drift bench keeps one
       draw across both temperatures.
     - Row ``drift`` (stretch): -0.020 to 0.011 uV/C over the 10 samples, against 0.2 uV/C, with the unchopped offsets of each sample (up to 1.35 mV) following one draw at both temperatures.
   * - C6
     - The output common mode spread with a sigma of about 8 mV over 10
       samples, 3.9 sigma from 0.82 V at the mean.
     - serious
     - The dominant contributors were found by gate-shift sensitivities
       (design notes 1.9) and made larger: the local sink reference, the
       sinks, the tail and every vbp consumer on long units, the CMFB diode
       and mirror at 72 um2.
     - Row ``vocm_chop_mismatch`` (10 samples at tt, both common modes,
       worst of the three segments): sigma 4.8 mV, and 4.9 mV with the
       7.5 us segments of the shorter deck, against the 4 mV goal,
       missed. The same samples' static operating points at zero input read
       3.5 mV, so the full-scale segments add the rest. ``make mismatch30``
       (30 samples, core schematic) reads 4.18 and 4.23 mV. Three attempts
       are recorded (design notes 1.9), and the miss is listed in
       signoff/pending with its best figure.
   * - C7
     - benches/seq.sp was run by no configuration.
     - minor
     - It is bench ``seq`` of signoff/apuchop.toml.
     - Own rows ``seq_sleep``, ``seq_e0`` and ``seq_steps`` at the three
       corners: asleep 0.016 to 0.42 uA (most at ff_hot), E0 7.49 us after pd falls, no step off its time.

4. Review of the drawn core and of the ripple-reduction loop
==========================================================

A second review took the design with every locked row met on the extracted
core (R1 to R4) and the plan for the ripple-reduction loop, the second gain
range and the clock-loss monitor before any of it was designed (P1 to P7).
The table below covers R1 and the plan findings that bear on the loop, and
the cases found while the loop was built (L1 and L2). R2 to R4, P1, P4 and
P7 belong to the clock-loss monitor, the edge glitch, the sampling settle and
the gain-100 range, which are not built yet and are listed in
signoff/pending. Figures name their run, core extracted and the other blocks
on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The chopped raw offset leaves a square wave of 21 times it on the
       outputs: 40.5 mV between the half-period levels at tt, vicm 1.1 V, for
       a sample with 0.96 mV of raw offset. An ADC sampling at any instant
       sees about 1 mV at the input.
     - serious
     - Ripple-reduction loop (``spice/rrl.spice``, Gm4 in stage 1): two
       sampling pairs, Gm3 chopped inside its folded cascode, an integrator
       and a hold copied in the CH1 gap before each ph1.
     - Row ``ripple`` (10 samples at tt, both common modes, loop settled
       at zero input): 0.5 to 19.8 uV at the input against 50 uV over the 20
       runs, in the clean-clone CI run of commit b513233 (read from its run
       folders before it ended). Row ``ripple_settle`` there: 20 to 30 us at
       tt. Before and
       after on the same seeds at tt, vicm 0.6 V
       (``runs/ripple_before_after.log``): the landed design read 140 to
       1531 uV of ripple. Rows ``ripple_settle`` (3 samples, every corner)
       and ``rrl_fraction`` (0.43 to 0.58); row ``ripple_hold`` is missed and
       listed in signoff/pending (L3).
   * - P2
     - A continuous-time loop takes in every step of the signal and pushes
       the wake past 20 us.
     - serious
     - Discrete-time loop: Gm3 compares the live output with the level held
       from the other half period, so a constant output cancels. The loop is
       frozen from power-up until one whole period after the output reset
       opens, so the reset release does not reach it.
     - Rows ``wake`` and ``read`` on the nominal part hold (15.2 us at tt).
       Row ``wake_mismatch`` misses, for the reason of case L2.
   * - P3
     - A converging loop moves the one-period average of the output.
     - serious
     - The hold changes only in the gap before ph1, so the correction is
       constant over every period that starts on a ph1 start. The chop,
       drift and model decks read their averages over such periods.
     - Rows ``offset_mismatch``, ``gain_mismatch`` and ``offset_duty`` with
       the loop acting, in the same CI run at tt: offset -7.6 to 7.4 uV, gain
       19.96 to 19.98; offset_duty -9.8 to 4.8 uV in a scratch run with the
       hold of 5.8 pF. Rows ``read`` and ``wake`` at the three corners in the
       CI run: -0.18 to -0.22 % and 15.15 to 15.21 us. ``drift`` reads its
       offsets over the period from 7.5 to 12.5 us.
   * - P5
     - Gm3's offset, demodulated by a chopper after it, leaves a triangle
       that a half-period difference cannot see.
     - serious
     - Gm3's output is chopped at the low-impedance nodes of its folded
       cascode at each half period, so its offset cancels within every
       period and the hold sees none of it. Its sinks are cascoded and its
       loads long, so the cascodes' mismatch does not come back unchopped
       (design notes 6.4). The ripple row takes the largest distance from the
       one-period average.
     - Row ``ripple``. Before the sinks were cascoded, three samples at
       tt settled at 186 to 242 uV, and after it at 2 to 40 uV.
   * - P6
     - 1 ms of simulated sleep and 40 corner mismatch runs would take CI to
       about 90 minutes.
     - moderate
     - The hold's drift is read from 15 us of power-down with the hold set
       80 mV apart, and converted by the correction that hold makes after
       the wake, in one short deck. The corner ripple runs are the make
       target ``ripple-corners``.
     - Row ``ripple_hold`` (bench ``hold``, ff_hot): missed at 44 uV/ms,
       listed in signoff/pending with three attempts (design notes 6.7).
       ``make ripple-corners`` was not run in this work. Three samples at
       ss_cold settled to 46 and 49 uV after seven periods in a scratch run
       (row ``ripple_settle``, 35 us).
   * - L1
     - The loop compares levels on both sides of a signal step. A full-scale
       step at a half-period start moves the correction by about 2 mV at the
       input, and the ripple after it decays with the per-period fraction.
     - moderate
     - Not mended. The chop bench steps 1 us before a ph2 start, the
       placing of the three tried that moves the correction least, and reads
       its windows one period after each step (design notes 6.5).
     - Chop bench at tt, nominal part: a step at a ph1 start read the gain
       19.86, a step inside ph2 20.036, the bench's placing 19.965 (design
       notes 6.5). Listed in signoff/pending as ``rrl_step_response``.
   * - L2
     - The wake is read from sliding one-period averages. A hold update
       inside such a window moves it by up to half of 21 times the update,
       so a sample whose loop still converges after ready can read a late
       wake.
     - moderate
     - The loop's first update comes at E0 + 2T, with ready.
     - Row ``wake_mismatch`` (3 samples at tt): 20.6 to 25.4 us against 20 us
       (scratch run, ``signoff sim signoff/apuchop.toml chain --corner tt
       --samples 3``),
       listed in signoff/pending. The model shows the same: its wake search
       with 1 mV of raw offset finds no settled output.
   * - L3
     - The hold drifts in power-down at ff_hot: about 1 nA leaves each hold
       node, and the difference moves 0.49 mV/ms, 44 uV/ms at the input.
     - moderate
     - Not mended in three attempts (design notes 6.7).
     - Row ``ripple_hold``, listed in signoff/pending.

5. Review of the landed ripple-reduction loop
============================================

A third review took the loop as first landed (one per-period fraction of
0.43 to 0.58, hold on pMOS switches near vbp, Gm4 an nMOS pair) with the plan
and the requirements, worked the cases from the netlist values and ran three
chop decks and four short operating-point and noise decks. The loop was then
built again with two gears and a hold on nMOS diffusion alone. Figures name
their run, core extracted (with its parallel fingers merged, design notes
6.18, from commit 309096a on) and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - F1
     - A full-scale step at a ph1 start moves the correction by 1.6 to
       2.1 mV at the input, and the ripple stays above 50 uV for 35 us after
       it. The chop bench stepped where the loop moves least.
     - serious
     - Slow gear: six updates after a power-up, every current of Gm3 drops
       by 1/69, so each update takes a fraction near 1/120 of the remaining
       difference. The chop bench steps at a ph1 start.
     - Row ``step_ripple`` (chop bench, steps at a ph1 start, nominal part,
       vicm 1.1 V): 10.9, 15.4 and 27.2 uV at ss_cold, tt and ff_hot. Row
       ``gain`` at that placing: 19.955 to 19.963 at the corners and 19.953
       to 19.970 on the ten samples at tt. Row ``rrl_slow``: 1/184, 1/145
       and 1/95, missed at ss_cold and listed in signoff/pending. All from
       the clean-clone CI run of commit 17dab17 (chop and rrl run folders).
       ``make step-placing`` (``runs/step_placing.log``), steps 1.5 and
       3.5 us into the period at tt: gain 19.960 to 19.961, step ripple 3.5
       to 12.6 uV.
   * - F2
     - A trailing one-period window that straddles a fast-gear update reads
       up to 10.5 times the update away from final, so most parts read a
       first wake above 20 us on such windows.
     - serious
     - The output is read over whole periods aligned with the clk edge that
       starts ph1, as the datasheet tells the ADC. Later wakes start in the
       slow gear from the kept hold.
     - Row ``wake_aligned`` (chain, three samples at tt, windows aligned
       with the rising clk edges): 17.49 us on all three samples. Row
       ``wake_mismatch`` on the same runs, trailing windows: 26.98, 21.39
       and 15.21 us, listed in signoff/pending (clean-clone CI run of
       commit 17dab17).
       The nominal part reads 15.16 to 15.20 us on trailing windows and
       17.49 us on aligned ones at every corner (row ``wake``). A later wake
       with the hold kept, same three samples: 15.18 to 15.20 us on trailing
       windows and 17.49 us on aligned ones (``make wake-kept``,
       ``runs/wake_kept.log``).
   * - F3
     - With 0.43 per update at ss_cold a part with 3 mV of raw offset
       settles its ripple 45 us after E0.
     - serious
     - Fast gear of 0.5 to 0.9 for six updates, counted by a shift register
       of five stages clocked in the CH1 gaps.
     - Rows ``rrl_fast`` (0.546, 0.651 and 0.827 at ss_cold, tt and ff_hot)
       and ``rrl_fast_updates`` (6 at every corner). Row ``ripple_settle``
       (three samples): 10 to 15 us from E0 at tt. Row ``model_settle``
       (the model from 3 mV of raw offset): 35, 25 and 20 us at ss_cold, tt
       and ff_hot. Row ``ripple`` after the settling: 4.5 to 9.9 uV on the
       20 runs at tt. All from the clean-clone CI run of commit 17dab17.
       ``make ripple-corners`` (``runs/ripple_corners.log``), ten samples
       at both common modes: ripple 1.1 to 10.3 uV at ss_cold and
       5.5 to 13.9 uV at ff_hot; ripple settling 10 to 25 us at ss_cold and
       0 to 25 us at ff_hot.
   * - F4
     - The p+ drains of the transfer and preset pMOS put about 40 pA into
       each hold node at ff_hot, and the held correction drifts 44 uV/ms.
     - serious
     - Hold and integrator on nMOS diffusion alone at vbpc, Gm3 reaching
       the integrator through nMOS switches that open in power-down, the
       integrator tied to the hold in power-down, Gm4 a pMOS pair.
     - Row ``ripple_hold`` (bench ``hold``, ff_hot, drift from 100 to 250 us
       into the run): 3.0 uV/ms at the input after a step of 0.8 uV, in the
       clean-clone CI run of commit 17dab17. Read from 70 to 100 us as the
       first loop's bench did, the same circuit drifts 9.9 uV/ms while the
       Gm4 pair's floating source settles (design notes 6.12).
   * - F5
     - Gm4 and its returns add 3.1 nV/rtHz at the input at 200 kHz against
       the loop's 2 nV/rtHz budget.
     - minor
     - Gm4 of about 18 uA/V with long returns.
     - Gm4 (pMOS pair of 3.3 um by 4 um, its common-mode current taken by
       the sinks) adds 2.32 nV/rtHz at 27 C and 2.70 at 125 C (``.noise`` on
       the schematic, design notes 6.13 and 6.15), against 2 nV/rtHz, after
       three variants. Row ``noise`` on the extracted core: 25.0 and 29.7
       nV/rtHz (clean-clone CI run of commit 17dab17). Listed in
       signoff/pending.
   * - F6
     - A fast-gear step, up to five periods after ready, moves the correction
       2.3 to 4.1 mV, not microvolts as documented. pd during the supply
       ramp was unstated.
     - minor
     - README and datasheet narrowed.
     - Calculation, datasheet section 5.3.2; no run.

6. Runs outside CI
==================

The runs below are make targets whose logs are committed in runs/. Misses are
listed as they came.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Result
   * - ``make static-cascode``, DR4
     - Averaged static offset of the two chopper states, 10 samples at tt on the schematic. With every device mismatched: sigma 5.2 uV at vicm 0.6 V and 3.3 uV at 1.1 V, -9.0 to 6.5 uV over both, which holds the resistors' ratio error and the other terms that chopping does not remove. With only xfca, xfcb, xpca and xpcb mismatched: sigma 1.6 uV, -1.6 to 3.6 uV. Sensitivity: 1.1 uV (vicm 0.6 V) and 0.9 uV (1.1 V) of averaged offset per mV on one folding cascode's gate, 3.0 uV per mV on one pMOS cascode's gate; the plan's estimate with plain sinks was 8.6 uV per mV. The scratch row of that configuration (three sigma within 10 uV) misses with every device mismatched (17.1 uV) and holds with the cascodes alone (5.0 uV).
   * - ``make crossings``
     - With the passives at the corner opposite to the transistors (ss, -40 C, 3.0 and 3.6 V with best-case rppd and cmim; ff, 125 C, 3.0 and 3.6 V with worst-case), core extracted: the bias starts in 0.17 and 0.19 us with at most 0.0008 % in its start-up branch; the clkgen phases are equal within 0.13 ns, with 0.34 to 0.37 ns of CH2 overlap at least 4.6 ns inside the CH1 gap and no missing edge; the loop keeps 74.0 to 76.8 degrees (differential) and 55.5 to 59.3 degrees (common mode) with 98.9 to 111.7 dB of loop gain at 0.01 Hz; the sequencer draws 0.016 and 0.42 uA asleep with E0 at 7.49 us and no step error; the chop bench at vicm 1.1 V reads a gain of 19.955 to 19.964, an offset within 0.03 uV and an output common mode of 0.848 to 0.852 V. At the supply crossings, core extracted: at ss, -40 C, 3.6 V the bias starts in 0.24 us, the clkgen phases are equal within 0.05 ns and the loop keeps 76.6 to 76.9 degrees (differential) and 61.7 to 62.0 degrees (common mode) with 114.6 to 115.0 dB at 0.01 Hz; at ff, 125 C, 3.0 V the bias starts in 0.08 us, the phases are equal within 0.20 ns and the loop keeps 74.0 to 74.2 and 51.7 to 51.9 degrees with 87.7 to 88.9 dB. Every row held (``runs/crossings.log``, run on the repaired design with the 12.5 us chop segments).
   * - ``make slow-ramp``
     - With avdd ramped over 1 ms the bias current stays within 2 % of its value 40 us after the ramp from before avdd reaches 90 %, at tt, ss_cold and ff_hot, and the start-up branch carries at most 0.00045 % of the bias current (``runs/startup_slow_ramp.log``).
   * - ``make mismatch30``
     - 30 samples at tt, both common modes, core schematic, with the chop bench of 12.5 us segments (``runs/mismatch30.log``). Offset: mean -0.36 uV, sigma 5.14 uV, worst 10.36 uV at vicm 0.6 V; mean 0.38 uV, sigma 2.80 uV, worst 6.35 uV at 1.1 V; three sigma about the mean 15.8 and 8.8 uV against the 50 uV limit. Gain: mean 19.962, sigma 0.0045, worst 19.953. Output common mode (worst segment): mean 0.8477 and 0.8492 V, sigma 4.18 and 4.23 mV, worst 0.8379 V. An earlier attempt with a 10 ns step bound lost sample 5 to 'timestep too small', and the deck keeps 2 ns.
   * - ``make mismatch-crossings``
     - See C2 above.
   * - ``make mismatch-corners``
     - 10 samples at ss_cold (3.0 V) and ff_hot (3.6 V), both common modes, core schematic, 12.5 us chop segments (``runs/mismatch_corners.log``). ff_hot: offset -13.3 to 12.4 uV (sigma 7.7 uV at vicm 0.6 V, 3.6 uV at 1.1 V), gain 19.949 to 19.967, output common mode 0.838 to 0.854 V (sigma 4.3 mV). ss_cold at vicm 1.1 V: offset -3.0 to 6.4 uV, gain 19.956 to 19.974, output common mode 0.847 to 0.858 V (sigma 3.7 mV). Missed: sample 3 at ss_cold, vicm 0.6 V stopped on 'timestep too small' at node c2 of the clock generator 12.8 ns after a clk edge, so that common mode has 9 samples and no summary line. Samples 1 to 3 at that point, run again with the 7.5 us chop segments of the shorter deck (``signoff sim signoff/apuchop.toml chop --corner ss_cold --samples 3 --at vdd=3.0 --at vicm=0.6 --at duty=0.5 --schematic``), completed, with sample 3 at -8.79 uV, a gain of 19.960 and 0.851 V, so the stop depends on the run's step history. Its cause was not traced in this work. The CI rows do not run samples at ss_cold.
