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

Metastable operating point
   The DC operating point leaves the SR latch metastable (24 uA through it at
   time zero). It resolves at the first clock, so idle current is taken from a
   transient.

Stray simulator file
   libngspice wrote ``bsim4v5.out`` into the project root. The command benches
   run ngspice in ``$SIGNOFF_DIR``.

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
