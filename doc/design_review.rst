Design review
=============

The plan of the converter was reviewed before any circuit was drawn, by working
concrete cases through it: headroom, range and timing at the worst corner, the
sequencer's order of events, and the run time of the longest bench. Every fault
that could be shown with a failing case was accepted and the plan was changed
before design work started. A second reading of the plan later added R11, a
review of the additions for calibration, the drawn array and the model added
R12 to R16, a review of the first converter added R17, and a review of the
signed-off converter added R23. The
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
       ``converter_dc_negative`` at -0.45 V at ff_hot, both 0 LSB. Run:
       ``agreement`` at tt, ss_cold and ff_hot on the extracted array: the
       transistor converter and the model give the same codes on the
       1.25 MHz tone (-3.865 dB from the sine fit of conversions 5 to 8), so
       gain_error_db is 0 at every corner.
   * - R2
     - A trim capacitor on an integration node steps by an amount that follows
       the input pair's ID/gm, which changes by 1.4 to 2.3 times over corners.
       One corner then misses the 40 mV range or the 2 mV residual.
     - major
     - Ratio-defined trim: identical sign and magnitude arrays on CMP_P and
       CMP_N, stepping from VCM to VREFP or VREFN at the start of each
       conversion.
     - Run: ``trim_range`` at every corner prints the span and the smallest
       and largest step. Run: ``trim_search`` over 20 draws at every corner
       (row offset_after_trim). Run: the residual at comparator common modes
       of 0.3 V and 0.5 V, first 2.97 mV and 2.16 mV at ff_hot, at most
       1.96 mV after the third attempt halved the comparator's tail (rows
       trim_common_mode_low and trim_common_mode_high).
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
       0.08 fF apart at most (ss_cold). Run: ``array_taps`` reads the
       extracted array's tap nets 0.37 fF apart and its rejection at 35.79 dB
       at worst. Run: ``model`` takes the matrix of the whole half (extracted
       array, switches and wires) and prints the tap nets 0.332, 0.422 and
       0.327 fF apart, tap 16 with its closed split switches, and a nominal
       rejection of 35.79, 35.78 and 35.80 dB at tt, ss_cold and ff_hot.
       Run: ``top_plate`` (``make top-plate``, outside CI) puts a 20.3 MHz
       tone of 0.3 V peak on the transistor converter and on the model. At the
       first decisions of conversions 5 to 8 their top plates differ by
       0.197 mV at most at tt and 0.257 mV at ss_cold (5.4% and 7.0% of the
       largest transistor value, 3.66 mV), while both depart from the ideal
       filter's -alpha y by up to 0.43 mV. Not run at ff_hot.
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
       Run: ``logic_bench`` holds the same case with the sequencer around the
       model (code 111 at 47.971 to 48.000 LSB, groups in order, 961 checks),
       and the planted fault ``sar_decision2_moves_msb`` (this literal
       reading) fails it with code 119.
   * - R7
     - Calibration had no pin, and as described the DAC kept moving while the
       comparator was being trimmed, so the product's calibration path was
       never exercised.
     - major
     - CAL pin, taken at a frame boundary. Bottom plates held at VCM, the
       comparator fires seven times with no DAC move, and DVALID stays low for
       four conversions afterwards.
     - Run: the Icarus testbench of the sequencer raises CAL in mid-frame and
       checks that it takes effect at the next frame boundary, the DVALID
       sequence, DOUT against the decisions and no group move.
       Run: ``converter_calibration`` at tt on transistors (see R13).
       Run: ``converter_calibration_search`` (``make calibration-corners``)
       on the whole converter with the extracted array and a full-scale
       10 MHz tone, at ss_cold and ff_hot with mismatch seeds 1 and 2 (signoff
       sim draws at least two samples), with the tolerances and slicing delay
       of the sign-off benches. A host procedure beside the unchanged
       sequencer in d_cosim reads DOUT at each load and sets TRIM for the next
       frame as the README's procedure does. Every search ended in 5 frames
       with the CALH-high decisions flipping between the final magnitude and
       the one below it, DOUT equal to the decisions, DVALID low, CALH low for
       decisions 1 to 4 and high for 5 to 7, and no bottom plate moving more
       than 0.027 mV. The codes were 1 and 18 at ss_cold and 2 and 18 at
       ff_hot, for 319 to 343 s of process CPU a run. The block-level
       ``trim_search`` of the same seeds gave 2 and 0 at ss_cold and 2 and 1
       at ff_hot, but a seed does not give the comparator the same device
       draws in the two netlists, so the codes are not compared draw by draw.
       The converter's CALH decisions bracket its comparator's offset at 0.5
       to 1.5 and 1.5 to 2.5 trim steps at ss_cold and 1.5 to 2.5 steps for
       both seeds at ff_hot. Open (``calibration_stray_decision``): at
       ss_cold with seed 2, decision 7 of the first frame (code 16) read 1
       while decisions 5 and 6 of the same frame, at the same CALH-high input,
       read 0, so the seven equal decisions that this case asks for do not
       hold in that frame. The sign vote uses only decisions 1 to 4 of that
       frame, so the code found is not affected. An earlier run of the same
       deck with ``xtrtol=2`` showed a different stray decision (decision 1
       after the trim fell from magnitude 7 to 3, at ss_cold in both seeds),
       which did not recur with the sign-off tolerances.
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
     - Run: every whole-converter bench prints its CPU time. Device bypass
       took a ``converter_dc`` run at ss_cold from 989 s to 753 s of CPU on a
       2.0 GHz core. In CI on the extracted array the runs at ss_cold took
       702 s and 719 s against 720 s, and 859 s in the next CI run on the
       same machine. CI took 32 min 22 s and 37 min 56 s against 30 minutes.
       With the model, agreement and logic benches it took 44 min 31 s and
       48 min 55 s, with 265 and 292 CPU-minutes, and the whole-converter
       runs at ss_cold read 741 s and 859 s (``converter_dc``) of ngspice
       analysis time, and 745 s and 808 s of process CPU (``agreement``). The misses are in
       ``signoff/pending`` (``converter_run_time``, ``ci_time``). The README
       records the CI run, its wall time and its CPU time.
   * - R10
     - The attenuation budget (alpha at least 0.85) contradicted its own
       parasitic bound, which gives 0.82 at cap low.
     - minor
     - Alpha at least 0.78 with the trim arrays. The comparator bench applies
       3.6 mV and the noise bench refers the comparator with the corner's
       alpha.
     - Run: ``converter_dc`` on the extracted array prints alpha, 0.756 at tt,
       0.772 at ss_cold and 0.730 at ff_hot, below the 0.78 budget because the
       drawn tops carry 136 fF of wiring (see the design notes). Every row
       that alpha reaches still holds: the noise bench refers the comparator
       with an alpha from the extracted wiring, and the comparator benches
       load the comparator with that wiring and apply 3.4 mV, half an LSB at
       alpha 0.73.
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
   * - R12
     - A coupling c between two tap nets of one subbank credits the later tap,
       so the DC gain becomes about 1 + 6c/(4C). At 1 fF the +0.45 V input
       reads 113 against 111 while a formula that gives every tap its whole
       net capacitance still prints a DC gain of 1.
     - major
     - Weights from charge conservation stepped through the real switch
       schedule with the whole capacitance matrix, in one routine for the
       array bench and the model. VSSA shields between tap routes. At most
       0.2 fF between tap nets and a DC gain within 0.5% of 1.
     - Run: ``tests/test_charge_share.py`` (a three-node matrix that catches
       an exchange of the earlier and later tap). Run: ``array_taps`` on the
       extracted array at every corner, largest coupling 0.084 fF and DC
       gain 0.9964 to 0.9974. Run: ``converter_dc`` on the extracted array at
       every corner, 0 LSB. The charge equations exist twice: the array bench
       steps ``model/charge_share.py`` (Python) through a copy of the
       sequencer's schedule, and the model steps its own equations
       (``model/alkir_adc.sv``) through the sequencer's recorded events. Not
       one routine, as the fix asked, so ``model`` runs both on the same
       half matrix and prints both nominal rejections: 35.789 and 35.790 dB at
       tt, 35.779 and 35.780 dB at ss_cold, 35.803 and 35.803 dB at ff_hot.
   * - R13
     - A calibration frame with the trim off zero gives seven equal decisions
       whatever CALH does, so a stuck, late or reversed half step passes.
     - major
     - Calibration frames at codes 0 and 16, where decisions 5 to 7 must
       follow the half step one way and then the other, and one frame off
       zero that shows the trim acts and no group moves.
     - Run: ``converter_calibration`` at tt on transistors: decisions 5 to 7
       follow the half step at codes 0 and 16, all seven follow the trim at
       code 3, the largest bottom-plate move is 0.009 mV, DOUT equals the
       decisions and DVALID stays low (rows calibration_*). Run: the Icarus
       testbench checks CALH at every half cycle. Run: ``logic_bench`` raises
       CAL in mid-frame with the model in place and checks the frame
       boundary, CALH for decisions 5 to 7 only, DOUT against the decisions,
       no group move and DVALID (1510 checks, none failed).
   * - R14
     - 1000 draws clocked through the model would take hours in Icarus.
     - major
     - The model's own charge equations applied to the recorded switch events
       with weight vectors as state, one set of equations for both.
     - Run: ``model`` at every corner. One set of equations
       (``model/alkir_adc.sv``) serves the clocked model and the draw loop,
       which holds each voltage as 32 weight columns and replays the events
       recorded from the sequencer RTL. The draw loop agrees with the clocked
       model within 0.33 uV on the nominal part and two draws (the bench
       fails above 10 uV), and 1000 draws take 96 to 101 s of CPU on a
       2.0 GHz core, compiled by Verilator. The whole bench takes 226 to
       317 s with its block simulations.
   * - R15
     - signoff simulates without mismatch, so a sigma taken from an ngspice
       run of MIM units is zero.
     - minor
     - The model bench reads the MIM mismatch parameter from the kit's files.
     - Run: ``tests/test_model_parameters.py``: a 2.5 um unit gives 0.177%,
       and a kit folder without the parameter fails. ``model`` reads 0.1774%,
       0.1712% and 0.1840% at tt, ss_cold and ff_hot (the area law uses the
       drawn size plus the corner's dimension offset).
   * - R16
     - Comparator noise tips parts near a half-step boundary, and four sign
       votes can tie 2 to 2.
     - minor
     - Tie rule (sign 0), magnitude frames repeated until one value leads by
       three votes, and the model's share of parts above 2 mV after a noisy
       search.
     - Run: ``tests/test_trim_search.py`` covers the vote, the tie rule and
       the repeat rule in both orders. Run: ``model`` searches 1000 parts
       spread evenly over the trim span with the comparator's noise (0.30,
       0.20 and 0.47 mV at its input, estimates from ``.noise``): no part is
       left above 2 mV at any corner, the worst is 1.82, 1.84 and 1.91 mV,
       and a search takes 5.2 to 5.6 frames on average. Run:
       ``logic_bench`` runs the same search through the sequencer's
       calibration frames for six parts and every code lands within one step
       of the nearest.
   * - R17
     - A subbank's tap nets carried 66 fF of parasitics against 94 fF on H, so
       the converter realised 0.651 y(n-4) and an in-band tone missed the
       specified filter's code by 1 LSB while no row saw it.
     - major
     - H carries parasitics like for like with twice a subbank's: inside the
       drawn array H lies on CH's bottom plates wired as eight taps, and
       outside it H carries eight tap routes and a junction dummy.
     - Run: ``share_ratio`` on ``alkir_half`` with the extracted array, r
       within 0.11% of 2/3 at every corner (row share_ratio). Run:
       ``array_taps`` on the extracted array alone, r 0.6660 to 0.6661 and the
       1.25 MHz gain -3.719 dB against -3.727 dB. Run: ``model`` on the
       matrix of the whole half, switches and wires included, gives -3.702,
       -3.704 and -3.702 dB at tt, ss_cold and ff_hot.
   * - R23
     - CI spent 280 CPU-minutes and 50 minutes on 8 cores, about 150 minutes
       on 2 cores, past CI's 120. ngspice forces trtol to 1 when XSPICE
       devices are present, so the earlier trtol trials did nothing.
     - major
     - Budgets of 10 CPU-minutes a whole-converter run at ss_cold, 20 s a
       trim_search draw, 200 CPU-minutes and 30 minutes for CI. KLU for every
       deck but the noise bench, the flow on one thread, the model's
       Verilator build made once by ``make``, narrow threshold windows in
       ``trim_search`` and ``trim_range``, and the process CPU of every bench
       run printed by the bench and tabled by ``make cpu-table``.
     - Run: ``.ci/run`` on a clean clone with an empty HOME, 46 min 43 s and
       254 CPU-minutes on 8 cores, both configurations ``SIGNOFF PASS``,
       with the CPU table in the README. ``trim_range`` takes 103 to 119 s a
       corner in CI (56 to 63 s alone, from 182 to 246 s) and
       ``trim_search`` 28.5 to 48.6 s a draw (26 to 42 s alone, from 39 to
       60 s), with every code, figure and frame decision of 30 draws and
       every trim_range figure within its 1/64 mV cell unchanged. The
       whole-converter run at ss_cold takes 709 to 820 s: ``xtrtol=2``
       flipped a decision and brought time-reversal errors, and was not
       kept. Open: ``ci_time``, ``converter_run_time`` and
       ``trim_search_run_time`` (``signoff/pending``).
