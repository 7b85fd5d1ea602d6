Design review
=============

The plan of the converter was reviewed before any circuit was drawn, by working
concrete cases through it: headroom, range and timing at the worst corner, the
sequencer's order of events, and the run time of the longest bench. Every fault
that could be shown with a failing case was accepted and the plan was changed
before design work started. A second reading of the plan later added R11. The
table keeps, for each fault, the case that failed, the fix, and the test or run
that covers it. A covering run is marked *run* with its result, or *pending*
with the part of the project that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A signal at mid-supply puts every switch near 1 V of gate drive at
       ss_cold. A minimum share switch then completes about 20% of a share,
       which moves the 1.25 MHz gain by 1.6 dB and the worst rejection below
       32 dB. Widening it injects enough charge into CH at ff_hot to move the
       +0.45 V code by 2.
     - major
     - Common mode 0.4 V, references 0.1, 0.4 and 0.7 V, NMOS switches only,
       PMOS-input comparator, small share switches with half-size dummies.
     - Run: the on-resistance sweep at ss_cold (``tools/tables/switch_ron.csv``,
       6.41 kOhm um for a 1 um NMOS at 0.7 V). Run: ``switch_share`` at
       ss_cold and ff_hot, at least 99.996% complete and at most 0.055 LSB
       injected. Run: ``converter_dc`` at +0.45 V and
       ``converter_dc_negative`` at -0.45 V at ff_hot, both 0 LSB. Pending
       with the model: the agreement bench at ss_cold.
   * - R2
     - A trim capacitor on an integration node steps by an amount that follows
       the input pair's ID/gm, which changes by 1.4 to 2.3 times over corners.
       One corner then misses the 40 mV range or the 2 mV residual.
     - major
     - Ratio-defined trim: identical sign and magnitude arrays on CMP_P and
       CMP_N, stepping from VCM to VREFP or VREFN at the start of each
       conversion.
     - Run: ``trim_range`` at every corner, span 46.1 to 51.5 mV, steps 3.07
       to 3.45 mV. Run: ``trim_search`` over 20 draws at every corner,
       residual at most 1.60 mV. Run, open: the residual at input common
       modes of 0.3 V and 0.5 V reaches 2.97 mV and 2.16 mV at ff_hot
       (``trim_common_mode`` in ``signoff/pending``).
   * - R3
     - A fixed capacitor on one side against a switched bank on the other is
       unbalanced at mid-code by the bank's junctions and series resistance,
       0.75 to 3.8 LSB of offset. The +0.45 V input sits 0.03 LSB below a code
       edge, so dc_code_tt fails.
     - major
     - Identical trim arrays. Code 16 leaves both at VCM, so mid-code is
       balanced by construction. Budget of 1 mV of systematic offset.
     - Run: ``trim_range`` prints the offset at code 16 with no mismatch, at
       most 0.034 mV. Run: ``converter_dc`` at every corner, 0 LSB.
   * - R4
     - Tap 16 built as three nets with three switch sets carries about 13 fF
       more than the other taps. The worst rejection falls from 35.7 dB to
       31.8 dB while the 1.25 MHz gain and the 10 MHz tone barely move, so no
       transistor bench would see it.
     - major
     - Tap 16 is one net with one sampler and one share switch. Split switches
       join its 2-unit and 1-unit pieces and open after the top plate floats.
       Every other tap carries a junction dummy. Tap nets within 1 fF.
     - Run: ``tap_balance`` reads the 24 tap nets of one half on transistors,
       0.08 fF apart at most (ss_cold). Pending with the model: the spread
       and nominal rejection from the netlist's capacitances, and the
       20.3 MHz transistor run against the model's y.
   * - R5
     - +0.45 V is exactly 48 LSB and the ideal filter from reset gives 47.97 to
       47.9998 LSB, so a perfect converter reads 111 against 112 from a naive
       formula, and the verdict near 1 LSB depended on the post script.
     - minor
     - The ideal code is floor(y/LSB) + 64 of the ideal filter run on the same
       input from the same zero state. Reset sets H to VCM. The bench prints y.
     - Run: ``tests/test_converter_post.py`` (111 four times gives 0, 110 and
       113 give 1 and 2 in both orders). Run: ``converter_dc`` at tt reads 111
       over conversions 5 to 8 with y from 47.971 to 47.9998 LSB.
   * - R6
     - A literal reading had decision 2 move the 32-unit group, which packs
       47.97 LSB to code 119, and a logic bench written from the same text
       would agree.
     - minor
     - Decision k (1 to 6) sets bit 7-k and moves group k at the falling edge
       of its cycle. Decision 7 sets bit 0 and moves nothing.
     - Run: the Icarus testbench of the sequencer holds 47.97 LSB and reads
       code 111 with groups 1 to 6 moving in order. Run: ``converter_dc``.
       Pending with the model: the same case in the logic bench around the
       model.
   * - R7
     - Calibration had no pin, and as described the DAC kept moving while the
       comparator was being trimmed, so the product's calibration path was
       never exercised.
     - major
     - CAL pin, taken at a frame boundary. Bottom plates held at VCM, the
       comparator fires seven times with no DAC move, and DVALID stays low for
       four conversions afterwards.
     - Pending with the calibration mode: the converter-level calibration deck
       and the Icarus test of CAL raised in mid-frame. The CAL pin exists and
       the comparator has its half-unit step (CALH).
   * - R8
     - Every bootstrapped switch sees 2.8 V gate to bulk in tracking, and a tap
       left at VREFN sees 2.3 V gate to source at turn-on at ff_hot.
     - minor
     - Stress rule on gate-source, gate-drain and drain-source only. Idle banks
       park at VCM, so no tap starts more than 0.3 V from the input. Boosted
       gate-source between 1.45 V and 1.65 V.
     - Run: ``bootstrap_stress`` at every corner, boost 1.491 V at least
       (ss_cold) and 1.631 V at most (ff_hot), worst device 1.925 V at
       ff_hot. Run: ``converter_dc`` at ss_cold, 0 LSB.
   * - R9
     - The CI budget had drifted to 45 minutes and still did not fit the
       whole-converter runs that planted faults would repeat at every corner.
     - major
     - CI within 30 minutes, a whole-converter run within 12 minutes on one
       core at ss_cold, and planted faults only on short benches.
     - Run: every whole-converter bench prints its CPU time, 407 s to 483 s
       for one run (483 s at ss_cold). Run: ``.ci/run`` with ``make check``
       took 17 minutes 17 seconds on 8 cores.
   * - R10
     - The attenuation budget (alpha at least 0.85) contradicted its own
       parasitic bound, which gives 0.82 at cap low.
     - minor
     - Alpha at least 0.78 with the trim arrays. The comparator bench applies
       3.6 mV and the noise bench refers the comparator with the corner's
       alpha.
     - Run: ``converter_dc`` prints alpha, 0.811 at tt, 0.822 at ss_cold and
       0.789 at ff_hot. Run: the noise bench computes
       alpha from the netlist with a 130 fF wiring estimate and refers the
       comparator with it.
   * - R11
     - Calibration sees only comparator decisions. With a 3.3 mV step, chips
       at 12.8 mV and 10.3 mV of offset read the same decisions at magnitudes
       3 and 4, so any fixed rule leaves one of them 2.9 mV off, while a bench
       that picks the nearer code from the analog residual reports 0.4 mV.
     - major
     - A half-unit trim capacitor on each input steps only in calibration
       (CALH), so the first magnitude at which the decision flips is the
       nearest code. The trim search chooses its code from decisions alone and
       only then measures the residual.
     - Run: ``trim_search`` chooses its code from decisions alone with CALH
       high and then measures the residual, at most 1.60 mV over 20 draws
       at each corner. Run: ``tests/test_trim_search.py`` includes the two
       chips at 12.8 mV and 10.3 mV.
