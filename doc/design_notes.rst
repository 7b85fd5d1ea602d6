Design notes
============

Each note is a failure met while the converter was built, with its cause and
the fix that went in. Figures come from the schematic unless a note says
otherwise.

Converter
---------

Whole-converter run time
   The first ``converter_dc`` run at tt used ngspice's default sparse solver
   and had not finished after 13 minutes of CPU time. With ``.option klu`` in
   ``benches/converter_record.inc`` the same run took 559 s. The runs at
   ss_cold and ff_hot then took 518 s and 489 s, inside the budget of 12
   minutes on one core at ss_cold. Most of the time goes to the 85 drivers and
   48 bootstraps, which switch on every cycle. A further cut would come from
   simulating one driver for each pair of halves that toggle together, or from
   a shorter reset.

Whole-converter run still over 12 minutes
   On a 2.0 GHz core the same ``converter_dc`` run at ss_cold took 989 s of
   CPU, over the 720 s budget, and it timed out at 20 minutes of wall time with
   twelve other runs on the machine. A 300 ns run spent 118 s of its 155 s of
   analysis in device loads, with 2865 time points and 10773 iterations.
   ``.option bypass=1`` skips the load of a transistor whose terminals have
   not moved since the last iteration. It left the time points and iterations
   as they were, cut the load time to 71 s, and the whole run to 753 s, with
   the same codes and y, alpha 0.8217 against 0.8215 and power 69.81 uW
   against 69.78 uW. Dropping the unused complement inverter of 79 drivers
   saved another 3% only and was not done. In the CI run that followed, on the
   extracted array, the runs at ss_cold took 702 s (``converter_dc``) and
   719 s (``converter_tone``), inside the budget with little to spare. In the
   next CI run on the same machine they took 859 s and 859 s, because the CPU
   time of one run grows with the load beside it, so the budget is still
   missed (``converter_run_time`` in ``signoff/pending``).

Share ratio below 2/3
   H carried 94 fF of parasitics against 66 fF on a subbank's four tap nets,
   so the share ratio was 0.648 at tt, 0.650 at ss_cold and 0.645 at ff_hot
   (``share_ratio``), which lifts the 1.25 MHz gain by about 0.25 dB. H now
   carries eight tap routes of wire and a 1.26 um junction dummy, which gave
   0.6666, 0.6663 and 0.6672 on the schematic.

Alpha below its budget on the drawn array
   With the extracted array in place, ``converter_dc`` reads alpha 0.756 at
   tt, 0.772 at ss_cold and 0.730 at ff_hot against the 0.78 budget, because
   the drawn converting tops carry 136 fF of wiring where the estimate gave
   60 fF. The codes do not move, because the DAC steps are attenuated alike.
   The comparator benches now load the comparator with that wiring (226 fF
   a side) and the delay bench applies 3.4 mV, half an LSB at alpha 0.73, and
   the noise bench takes the top wiring from the extraction. With that load
   the trim step at ff_hot is 2.79 mV against its 2.9 mV budget, and the span
   41.8 mV still meets the 40 mV of ``trim_range``.

Tap 16 heavier than the other taps
   The first tap-16 pieces had a 1 um split switch and switches of half the
   tap width on the 2-unit piece. An AC run at tt gave 12.1 fF of switch
   capacitance on tap 16 against 4.8 fF on a plain tap, 7.3 fF apart, where the
   budget is 1 fF. The split and piece switches are now 0.84 um and 0.42 um,
   the unused reference switches of tap 16 are minimum width, and every other
   tap carries a 3.1 um junction dummy. ``tap_balance`` now reads a spread of
   0.001 fF at tt, 0.08 fF at ss_cold and 0.01 fF at ff_hot.

Trim range stopped at a wrong step
   The first ``trim_range`` searched each code only within 4 mV of the value
   that the previous code and one nominal step predict, and stopped with an
   error outside that window. A trim array with a wrong step then gave no
   figure at all instead of a failing span. A code that falls outside its
   window is now searched again over 100 mV either way.

Switches and bootstrap
----------------------

Sweep device names collided
   The gm/ID sweep deck gave "device already exists". Each sweep group now has
   its own name prefix.

gm/ID not monotonic in weak inversion
   gm/ID falls again in deep weak inversion, and the ff_hot PMOS at L = 0.15 um
   never reached 14 per volt at VGS of 0 or more. The sweep now starts at
   -0.3 V and finds each target from the strong-inversion end.

On-resistance per width depends on width
   Ron times W at 0.7 V and ss_cold is 4.1, 6.4 and 14.7 kOhm um at W of 5, 1
   and 0.42 um. The table is taken at the widths that the switches use.

Share dummy below the minimum width
   A half-size dummy for a 0.5 um share switch is below the kit's minimum
   width. The share switch became 0.84 um.

Share injection with a half-size dummy
   A half-size dummy left 0.42 to 0.53 LSB of charge in H, against 0.3 LSB.
   The top plate floats when the share switch opens, so nearly all of its
   channel charge goes to H. A full-size dummy on H brings it to 0.017 to
   0.055 LSB.

Boost falls with the input
   The boosted gate-source falls by about (1 - r) times VIN because of the
   gate-side parasitics, which leaves a narrow window for the boot capacitor.
   4.4 um was chosen by sweeping it.

Input pulled at the sampling instant
   With XN4 gated by the boosted gate, XNB grounded the bottom of the boot
   capacitor while XN4 still conducted, which pulled on VIN as the tap
   sampled. XN4 and XN5 are gated by TRACK. ``bootstrap_stress`` now prints
   the spread of the held value against the tone (``sample_spread_lsb``),
   which catches this and reads 1.21 LSB for that variant against 0.04 to
   0.06 LSB now.

Negative swing at turn-on
   The bottom of the boot capacitor and PG dipped to -0.45 V at turn-on and
   put 2.3 V across XP8. Gating XN4 by TRACK and widening it to 1 um fixed it.

Boot capacitor top left high at turn-off
   TOP stayed 2.02 V above GATE after the gate discharged. XNB was widened
   and XNG lengthened to 0.5 um (0.8 um gave 2.16 V on XNG).

Device stress at ff_hot
   At turn-on, TRACK turned XN4 on while OFF was still falling, so XN4 and XNB
   fought and BOT rose to 72 mV before PG dropped, taking TOP to 1.945 V,
   while GATE dipped to -0.03 V through XNG. XPT and XP3 saw 1.974 V against
   1.95 V. Driving XN4 from GATE instead gave 2.17 V on XP8 and a 1.21 LSB
   signal-dependent sampling error. Lengthening XNI or XP8 gave 1.95 to 2.19 V
   elsewhere. Widening XPI to 1 um (OFF falls later) and XNB to 3 um (BOT
   held at 24 mV) brings the worst device to 1.925 V at ff_hot.

Comparator
----------

Latch memory offset
   The first SR latch, made of NOR gates, loaded OUTP and OUTN with a
   capacitance that depended on its state. That gave 0.25 mV of offset that
   depended on the previous decision. Output inverters now isolate a NAND
   latch, and codes 0 and 16 read the same offset.

Simulator error in single decisions
   With default tolerances and a 50 ps step, the decision threshold moved by
   0.1 to 0.5 mV, and by up to 8 mV at ff_hot in an earlier, faster design.
   ``.option reltol=1e-4 trtol=1`` brings it within 0.08 mV of runs with a
   2 to 5 ps step.

Comparator noise over budget
   Integration lasted only 60 ps and the noise was 0.88 mV at tt. 20 fF on
   each integration node and an input pair widened from 4 to 8 um bring it
   to 0.41 mV, and the ss_cold decision time rose from 0.73 to 0.96 ns.

Trimmed offset moved with common mode
   The trim code is found at the comparator's 0.4 V common mode. Measured
   again at 0.3 V and 0.5 V (``trim_search``, 20 draws), the residual reached
   2.97 mV and 2.16 mV at ff_hot against 2 mV, because the offset of each draw
   moves with common mode by -0.79 to +1.52 mV at 0.3 V and -1.16 to +0.64 mV
   at 0.5 V. Three attempts were recorded, each over the same 20 draws at
   ff_hot.

   1. The first comparator (tail 4 um, pair 8/0.15 um, latch 2/0.15 and
      1/0.15 um): 2.97 mV at 0.3 V and 2.16 mV at 0.5 V.
   2. Latch devices of four times the area (4/0.3 and 2/0.3 um), to shrink
      the latch mismatch that the pair's gain refers to the input: worse, with
      shifts of -2.04 to +3.97 mV and residuals of 4.62 mV and 3.53 mV.
   3. Tail halved to 2 um, so the pair runs at a higher gm/ID and its gain
      depends less on common mode: shifts of -0.66 to +1.10 mV and -0.75 to
      +0.54 mV, and residuals of 1.83 mV and 1.83 mV at ff_hot, 1.96 mV and
      1.85 mV at ss_cold, 1.71 mV and 1.92 mV at tt. A pair of 8/0.3 um in
      its place gave 1.53 mV and 1.83 mV at ff_hot but left DEC undecided
      near zero input at ss_cold, so the halved tail went in. Its decision at
      ss_cold takes 1.33 ns against 0.96 ns, and its noise at 85 C is 0.48 mV
      at tt (schematic, 20 fixed-seed draws per corner, before the drawn
      array went in).

Offset check tripped within one draw
   ``trim_search`` ends by checking that the offset at code 16 still sits
   within 0.03 mV of where it was found, to catch a mismatch drawn again.
   With the 226 fF top load and the halved tail, one draw at ff_hot (seed 16)
   failed that check. Single decisions repeat only to about 0.08 mV (see
   "Simulator error in single decisions"), while a new draw moves the offset
   by millivolts, so the check now allows 0.1 mV.

Metastable operating point
   The DC operating point leaves the SR latch metastable (24 uA through it at
   time zero). It resolves at the first clock, so idle current is taken from a
   transient.

Stray simulator file
   libngspice wrote ``bsim4v5.out`` into the project root. The command benches
   run ngspice in ``$SIGNOFF_DIR``.

Crossed corners
---------------

The locked corners pair slow with cold and fast with hot. Each block's
shortest bench was also run once at the crossings that the supply,
temperature and passive ranges allow (``make crossed``, corners in
``benches/crossed_corners.toml``), on the schematic before the drawn array
went in and before the comparator's tail was halved. The noise row forces
85 C. No row was missed. The budgets of the bootstrapped gate were missed at
three crossings, while the figures those budgets protect held.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Trim span (mV)
     - Trim step (mV)
     - Share (%)
     - Injection (LSB)
     - Boost (V)
     - Stress (V)
     - Tap settling (LSB)
     - Tap spread (fF)
     - Noise (mV)
   * - Limit or budget
     - 2.5
     - 40
     - 2.9 to 3.6
     - 99
     - 0.3
     - 1.45 to 1.65
     - 1.95
     - 0.1
     - 1
     - 1.2
   * - ss, 1.71 V, 85 C
     - 0.762
     - 48.96
     - 3.25 to 3.28
     - 99.996
     - 0.031
     - 1.456 to 1.511
     - 1.749
     - 0.051
     - 0.34
     - 0.464
   * - ff, 1.89 V, -20 C
     - 0.460
     - 48.88
     - 3.25 to 3.27
     - 99.999
     - 0.058
     - 1.614 to 1.667
     - 1.926
     - 0.028
     - 0.16
     - 0.699
   * - fs, 1.71 V, -20 C
     - 0.666
     - 48.94
     - 3.22 to 3.30
     - 99.998
     - 0.043
     - 1.462 to 1.513
     - 1.755
     - 0.039
     - 0.18
     - 0.558
   * - fs, 1.71 V, 85 C
     - 0.610
     - 48.98
     - 3.26 to 3.27
     - 99.997
     - 0.046
     - 1.456 to 1.507
     - 1.748
     - 0.049
     - 0.45
     - 0.558
   * - sf, 1.71 V, -20 C
     - 0.847
     - 48.88
     - 3.25 to 3.27
     - 99.999
     - 0.054
     - 1.458 to 1.518
     - 1.767
     - 0.030
     - 0.27
     - 0.490
   * - sf, 1.71 V, 85 C
     - 0.667
     - 48.89
     - 3.24 to 3.28
     - 99.998
     - 0.042
     - 1.456 to 1.511
     - 1.744
     - 0.038
     - 0.04
     - 0.490
   * - ss, 1.71 V, -20 C, res and cap low
     - 0.851
     - 46.11
     - 3.06 to 3.08
     - 99.999
     - 0.036
     - 1.422 to 1.490
     - 1.772
     - 0.035
     - 0.08
     - 0.499
   * - ff, 1.89 V, 85 C, res and cap high
     - 0.454
     - 51.50
     - 3.43 to 3.45
     - 99.998
     - 0.048
     - 1.644 to 1.690
     - 1.925
     - 0.039
     - 0.01
     - 0.657

The whole converter was also run at the crossings, on the extracted array
with the halved tail: ``converter_dc`` at sf, 1.71 V, -20 C read 0 LSB at
80 MHz and at 120 MHz (alpha 0.758, 696 s of CPU). Before the array was
drawn, the same bench read 0 LSB at fs, 1.71 V, 85 C and at ss, 1.71 V,
85 C with res and cap high, at 80 and 120 MHz.

Boost below its budget with small capacitors
   At ss, 1.71 V, -20 C with cap low, the boosted gate falls to 1.422 V
   against 1.45 V, because the boot capacitor shrinks while the gate's
   junctions do not. The tap still settles to 0.035 LSB against 0.1 LSB, the
   figure the budget protects, so the boot capacitor was left at 4.4 um.

Boost above its budget at high supply
   At ff with 1.89 V, the boost reaches 1.667 V at -20 C and 1.690 V at 85 C
   with cap high, against 1.65 V. The worst device still sees 1.926 V against
   the 1.95 V stress rule that the budget protects, so nothing was changed.

Drawn array
-----------

Tap routes crossing under tracks
   Met2 lanes running under met3 tracks of other taps coupled 0.036 fF per
   crossing, 0.21 fF between every pair of taps, over the 0.2 fF budget. The
   tracks moved to met4 over a VSSA met3 plane, and those couplings vanished.

Taps of one column coupled through their lanes
   Lanes passing the plates of the other tap in a column gave 2.1 fF between
   taps 1 and 4 of a subbank. Met2 shields under the plate edges brought it to
   0.85 fF, and the rest was thick met3 edge to edge, about 0.2 fF for each
   facing pair of plates. A VSSA met3 mesh between plates and lanes set back
   0.9 um behind the shields brought it to 0.084 fF.

Top buses coupled
   Unshielded neighbouring met5 buses, up to 13.5 fF between tops, read a DC
   gain of 0.980 from the array. Nested buses with met5 and met4 shields
   between tops that hold charge brought it to 0.998. Shielding every pair
   added 236 fF to the converting tops, so only the pairs that move a held
   charge are shielded.

H far lighter than the subbanks
   With H on CH's top plates, a tap net carried 66 fF of wiring (lanes,
   shields and mesh) and H only 111 fF, so the array alone gave a share ratio
   of 0.535 at tt, 0.549 at ss_cold and 0.518 at ff_hot, out of reach of any
   dummy. H now lies on CH's bottom plates, and each CH column is wired as one
   tap. H then carries 543.3 fF of wiring against eight taps' 545.5 fF, and the
   array alone gives 0.6661, 0.6661 and 0.6660 (``array_taps``).

Top plates heavier than the estimate
   The four converting tops carry 136 fF (MSBa set) and 119 fF (MSBb set) of
   wiring inside the array, against 60 fF that the estimate gave them. Buses
   over the array for A_A and L_D and fewer shields took 30 fF off. Moving B_A
   or B_B over the array as well read DC gains of 0.9899 and 0.9928, out of
   the 0.5% budget, and minimum-width met5 buses at a tighter pitch coupled
   more than they saved. Alpha therefore falls below its 0.78 budget (see
   the converter notes).

Notch at a neck
   A 0.03 um met4 notch between a neck and its pad failed m4.2 in both DRC
   decks. The neck now runs up to the pad.

Model
-----

Text between conversions in a parameter name
   ``$sscanf`` with literal text between two ``%d`` (``c_%d_%d_ff``) returned
   127 and 0 in Icarus for every name. The model builds each expected name with
   ``$sformatf`` and compares the whole name it reads.

Loops unrolled into hundreds of megabytes
   Verilator unrolled the loops over nets and weight columns of the charge
   step into 230 MB source files that the compiler could not finish. The model
   bench compiles with ``--unroll-count 1 --unroll-stmts 1``, and the whole
   build is 4.4 MB of C++.

Waits on hierarchical expressions
   Verilator 5.046 wrote C++ that did not compile for ``wait`` on an
   expression of the sequencer's registers. The testbenches step clock edges
   in a loop until the condition holds.

Input gate one cycle late
   The check of the draw loop against the clocked model opened its gated tone
   at the rising edge after the first cycle of the superframe, so the clocked
   model took one sample that the draw loop did not. The IIR outputs differed
   by 10%. The gate now opens at the rising edge that starts the superframe,
   and with an ideal array the two agree to 1e-16 V.

Tracking group moved by the input
   On the extracted matrix the two still differed by 10 to 40 uV. Tap 16 and
   its two pieces track the input as one group through the split switches,
   and the charge of each member was taken with the other members at the
   input of the last event. Every member of the tracking group now takes the
   input of the instant, which leaves 0.3 uV of second-order coupling between
   the continuously tracking input of the clocked model and the held samples
   of the draw loop. The bench fails above 10 uV.

Tap 16 light with the split switches open
   The matrix of the half, taken with every switch open, gave tap 16 135.2 fF
   against 136.7 to 137.0 fF for the other taps at tt, a spread of 1.78 fF.
   The closed split switches add 1.45 fF of channel to tap 16 while it samples
   and shares. The parameter run measures tap 16 with its pieces with the
   split switches open and closed, and the model adds the difference while
   SPLIT is high.

Trim search in the parameter run
   Reusing ``trim_range``'s sweep of all 32 codes took 250 s of the 314 s of
   CPU of the parameter run. The model takes the trim as ratio-defined, so the
   parameter run searches only codes 0, 15, 16 and 31 and the two CALH-high
   cases on the same circuit, and ``trim_range`` still holds every code to its
   span and steps.

Analysis time read as CPU time
   The whole-converter benches report ngspice's "Total analysis time". The
   agreement bench also reads its ngspice process's own CPU time from the
   operating system, and at ss_cold in CI the two read 779 s and 745 s (821 s
   and 759 s on a more loaded machine). The analysis time follows the
   elapsed time, which is why it grew with the load in every CI run. Every
   deck now ends its control section with ``tools/process_cpu.py``, which
   prints the CPU time of its own ngspice process (``ngspice_cpu_s``), and
   the post scripts read that line and fail when it is missing or garbled.

Sequencer calibration
---------------------

Conditional include
   Default CAL and TRIM sources switched by ``.if`` on a parameter made
   ngspice report the kit's parameters as undefined once the SKY130 library
   was loaded, and every converter deck stopped at parse. The defaults are now
   sources behind 10 kOhm, which a deck overrides with its own.

Bottom-plate move read as a unit error
   The calibration deck's largest group move, 0.010 mV, was refused as a
   figure that seems to lack its unit's prefix. The bench lists it in
   ``as_printed``.

Sequencer
---------

Named-field struct constants
   Icarus rejected the named-field struct constants of the first sequencer.
   The control word is now built as a concatenation.

Indexed writes inside a function
   Icarus crashed on writes to one bit of a struct field inside a function.
   The schedule function builds plain vectors and packs them at the end.

Unknown-value check on wide vectors
   ``$isunknown`` in Icarus 13 returned 1 on a fully known vector wider than
   32 bits, so the testbenches count X and Z bits in a loop.

Held value changed inside a conversion
   The first d_cosim deck changed its held test value at cycle 28, inside
   conversion 1, and read codes 108, 31, 124 and 3. The changes now fall at
   16m + 18 cycles, between conversions.

Missing sequencer image
   A missing ``.vvp`` is only a warning in ngspice, and every output of the
   sequencer stays low. The converter post script fails when DVALID does not
   follow the expected pattern, so such a run cannot pass.

Flow
----

No slack for each corner
   The stock reports give the worst slack over all corners only. A hook after
   the final report writes the worst setup and hold path of each corner.

Corner commands renamed
   The hook first failed with ``invalid command name "sta::corners"``, because
   this OpenROAD calls corners scenes. It loops over the flow's corner list and
   calls ``report_checks -corner``.

Time unit
   ``report_units`` cannot write to a file (STA-0564), so the hook writes the
   unit with ``sta::unit_scale_abbrev_suffix``, an internal OpenSTA function.

Empty route report
   The detailed-route report is empty when nothing is violated, which alone
   cannot show a clean route. The script also needs the route log's final
   violation count, and the two must agree.

Run time
--------

Each note below comes from the work that brought the CPU time of CI down.
Process CPU was read with ``/usr/bin/time`` or from the benches' own
``ngspice_cpu_s`` and ``bench_cpu_s`` lines, on the 2.0 GHz Xeon with other
runs beside it. The same ``converter_dc`` run at ss_cold took 709 s to 790 s
depending on that load, so single CPU figures carry about 10% of noise.

Trim range searched every code twelve times
   ``trim_range`` set its bisection count with ``repeat $&iterations`` inside
   the sweep of the 32 codes. ngspice expands a repeat count when it reads the
   outer loop, so every code ran the 12 iterations set before the loop (384
   decisions a corner, cells of 2 uV over 4 mV), not the 9 that the comments
   gave. The bisection now counts down inside a fixed ``repeat 14``, and each
   code is searched first over 0.25 mV around the offset that the previous
   step predicts. The deck takes 56 s to 63 s of CPU a corner against 182 s
   to 246 s before, with span and steps within one 1/64 mV cell.

Window check missed an offset outside a short window
   A bisection that never leaves its window ends in the end cell, whose
   centre lies at 0.94 of the half window, inside the old limit of 0.95. With
   trim bit 3 reversed the narrow search took an offset 45 mV away as found
   and printed a span of 40.8 mV, which passes the row. The deck now searches
   again over the wide window whenever the result lies within one cell of a
   window end. ``tests/test_trim_range.py`` runs the deck on a behavioural
   comparator with the reversed bit among its cases, and the planted fault
   ``trim_bit3_sign_swapped`` reads a span of 2.79 mV at ff_hot.

Behavioural comparator stopped the transient
   A DEC that jumps from 0 to 1.8 V where the input crosses its flip stopped
   the test transient with "timestep too small" at the input step, and the
   measure of DEC failed. DEC now follows a tanh of 1 uV. The deck printed the
   failed measure as an error, so such a run is void.

Device bypass moved a common-mode threshold
   ``.option bypass=1`` left the comparator's thresholds at 0.4 V common mode
   within 0.002 mV at ss_cold and ff_hot, but moved the threshold at 0.3 V
   common mode by 0.128 mV (ff_hot, seed 3, code 18: 0.2241 mV against
   0.3521 mV) and flipped decision 3 of the calibration frame at code 2 of
   seed 5 at ff_hot, which sits 0.05 mV from its threshold. KLU and saving
   only DEC, CMP_P and CMP_N left every threshold unchanged to the last bit,
   so the comparator benches take those two and no bypass.

Step limit and integration method in comparator decisions
   Against a run with a 5 ps step limit (ff_hot, seed 3: -4.7500 mV at code
   16 and 0.8169 mV at code 18), the 50 ps step reads -4.8193 mV and
   0.7476 mV, 0.07 mV off, as "Simulator error in single decisions" found. A
   step limit of 100 ps to 500 ps moved a threshold by up to 0.17 mV against
   the 50 ps run, and Gear integration at 50 ps by 0.16 mV. At ss_cold the
   same limits moved thresholds by 0.003 to 0.026 mV only, and trtol=2 by
   0.05 mV. None was taken, so ``trim_search`` keeps the 50 ps step and takes
   26 s to 42 s of CPU a draw against its 20 s budget (it took 39 s to 60 s
   before its narrow windows). Its five calibration frames alone take 14 s to
   17 s of that.

Script edited under a running bench
   signoff reads a command bench's script again for every sample, so an edit
   made while ``signoff sim`` runs reaches the later samples of that run.
   Compare runs of a command bench from a saved copy of the script. Note also
   that ``signoff sim --samples N`` runs the samples in parallel on every core
   unless ``-j`` limits it, and that it takes no fewer than two samples.

Where a whole-converter run spends its time
   ``converter_dc`` at ss_cold with ``rusage all`` took 709 s of process CPU:
   about 23 s of parsing and expansion, then 21,133 time points (22%
   rejected) with 3.8 Newton iterations each. Device load took 491 s (70%),
   factoring 78 s, solving 23 s and truncation 35 s. 58% of the points lie
   within 0.5 ns after a clock edge and 76% within 1 ns, where the step is 10
   to 20 ps, set by the truncation error. Only 3% of the steps reach the 1 ns
   limit, so a larger limit (2.5 ns) removed 1% of the points.

Truncation tolerance in the whole-converter decks
   ``set xtrtol=2`` before ``run`` cut the time points at ss_cold by 13% and
   the run to 571 s, but flipped conversion 2 from 108 to 107 and logged 205
   "XSPICE time is behind vtime" and 317 "time reversal" errors from the
   Icarus shim. With the input slicing delay cut from 10 ps to 1 ps the
   errors went, but conversion 2 read 107 at ff_hot and alpha moved by
   -0.0055 at tt (0.7506 against 0.7561). A 10 ps tick of the sequencer left
   the "behind vtime" messages. Conversion 2 is not scored, and its fifth
   decision sees only 0.13 to 0.35 mV at the comparator, but a setting that
   moves a decision and alpha is not taken on the sign-off benches, so they
   keep trtol at 1 and the 10 ps slicing, and the run at ss_cold stays above
   its 600 s budget (``converter_run_time`` in ``signoff/pending``).

Flow routing time
   On one thread the flow took 665 s of CPU, 574 s of it in routing: two
   passes of pin access of about 2 minutes each and detailed routing from
   527 violations down to none. A floorplan at 30% utilization and a
   placement density of 0.45 (against 40% and 0.65) cut the flow to 594 s
   only, and the hold slack at the slow corner fell from 0.613 ns to
   0.175 ns, so the floorplan was kept.

Dot measures ran a deck twice
   A control section with ``run`` in a deck that also has dot ``.meas`` lines
   made batch ngspice run the transient twice, and the second run of the
   d_cosim sequencer found no image state and failed every measure. The
   sequencer deck's control section now ends with ``quit``.

Bench decks read without signoff
   The parameter run of the model bench reads ``array_taps.sp`` and
   ``trim_range.sp`` itself. Once their control sections called
   ``$ROOT/tools/process_cpu.py``, ngspice read ``$ROOT`` as one of its own
   variables and the array matrix run failed. The parameter run now replaces
   ``$ROOT`` with the project's root as signoff does.

Calibration search with a loose truncation tolerance
   The first calibration-search deck ran with ``set xtrtol=2``. With the
   10 ps slicing delay both ss_cold draws logged 58 and 60 "time reversal"
   errors, which void a run. With a 1 ps delay the errors went, but in both
   ss_cold draws decision 1 of the frame after the trim fell from magnitude 7
   to 3 disagreed with decisions 2 to 7 of the same frame. The deck now runs
   with the tolerances and the slicing delay of the sign-off benches, and
   that decision agrees with the rest of its frame in both draws.
