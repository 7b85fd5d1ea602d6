# ALKIR datasheet

ALKIR is a 7-bit differential SAR ADC hard macro in SKY130 for the 2.4 GHz
receiver of a wearable patch chip. Its capacitor DAC is also the channel
filter. The macro samples the input at 80 MHz onto groups of unit capacitors,
shares each group with a history capacitor and converts every sixteenth
filter output, so you get one code every 200 ns (5 MS/s). The array realises

    y(n) = (1/48) [x(n-1) + ... + x(n-16)] + (2/3) y(n-4)

where n counts 80 MHz samples. The FIR part places a notch on every alias at a
multiple of 5 MHz, and the IIR part gives a DC gain of exactly 1. Because the
response is set by capacitor ratios, it does not drift with process as a
continuous-time filter would. The technique is the interleaved embedded
FIR/IIR filter of "Flexible Digital-Intensive Wireless Receivers in Nanometer
CMOS" (sections 2.2 to 2.8 and 4.1.2).

Each half holds 96 unit capacitors in an LSB bank and two duplicate MSB banks
(MSBa and MSBb), plus a history capacitor CH of 32 units. One MSB bank converts
while the other samples, so the two output phases come from different banks.
The comparator is a PMOS-input StrongARM with a 5-bit capacitive offset trim,
and a SystemVerilog sequencer drives every switch.

```
            +------------------------ alkir_half P (alkir_half N is its mirror) ------------------------+
 VINP -200->| 24 x alkir_bootstrap + alkir_tap_switches --> alkir_cdac_array: MSBa 32 | MSBb 32 | LSB 32 |
            |   tap net: sampler, share switch to H, VREFP / VCM / VREFN switches     CH 32 units, H-VCM |
            |   6 x alkir_top_switches: subbank top plate to VCM (track) or to CMP (connect)             |
            +-------------------------------------------------+-----------------------------------------+
                                                              | CMP_P, CMP_N
 TRIM register --> alkir_strongarm: PMOS StrongARM, SR latch, input reset, sign/magnitude trim + half unit --> DEC
 CLK -50-> alkir_clock_buffer --> CLKB (sequencer clock), CLKC (gated comparator clock)
 DEC, CAL, TRIM[4:0] --> alkir_sequencer (SystemVerilog) --> 85 x alkir_driver --> switch gates of both halves
                                                        \--> DOUT[6:0], DVALID, TRIM register
 VREFP, VCM, VREFN -50-> reference, track and trim switches
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog input | Differential input, full scale 1.2 Vpp differential around a common mode of 0.4 V |
| VREFP, VCM, VREFN | analog input | References of 0.7 V, 0.4 V and 0.1 V |
| CLK | input | Sampling clock, 80 MHz, VDDA swing |
| RST_N | input | Active-low reset, asserted asynchronously. It closes every share and VCM switch, which sets H to VCM and the filter state to zero |
| CAL | input | Calibration request, sampled at the rising edge that starts the last cycle of a frame |
| TRIM[4:0] | input | Comparator trim in sign (TRIM[4]) and magnitude, taken into a register at every frame boundary |
| DOUT[6:0] | output | Code, most significant bit on DOUT[6] |
| DVALID | output | High when DOUT holds a valid conversion |
| VDDA, VSSA | supply | Drivers, bootstraps, comparator and clock buffer |
| VDDD, VSSD | supply | Sequencer |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDDA and VDDD | 1.71 V to 1.89 V |
| Temperature | -20 C to 85 C |
| References VREFP, VCM, VREFN | 0.7 V, 0.4 V, 0.1 V, each driven from 50 ohm in the testbenches |
| Clock | 80 MHz with 100 ps edges from 50 ohm (120 MHz is a stretch figure at tt) |
| Input full scale | 1.2 Vpp differential, driven from 200 ohm per side in the testbenches |
| Input common mode | 0.4 V, and 0.27 V to 0.53 V for the trimmed offset to hold |
| Output rate | 5 MS/s at 80 MHz |
| LSB | 9.375 mV differential |

The code of a conversion is clamp(floor(y / 9.375 mV) + 64, 0, 127), where y
is the differential input after the filter above. A step at the input reaches
its final code within about four conversions, because of the IIR part, so the
testbenches score conversions 5 to 8 after reset.

The trimmed offset is measured at comparator common modes of 0.3 V to 0.5 V
(rows trim_common_mode_low and trim_common_mode_high). The top plates carry
-alpha (Vin,cm - 0.4 V) of an input common-mode shift, and alpha is at most
0.772 on the extracted array (`converter_dc` at ss_cold). The trimmed offset
therefore holds for input common modes within 0.1 V / 0.772 = 0.13 V of 0.4 V,
that is 0.27 V to 0.53 V.

## Timing of a frame

A frame is 16 cycles of CLK. The sequencer starts counting at the third rising
edge of CLK with RST_N high. The taps of a frame are sampled at the falling
edges of its 16 cycles, 12.5 ns apart, and the frame is converted during the
next one. Two frames make a superframe, in which the two MSB banks swap roles.

| Cycles (frame f even) | MSBa | MSBb | LSB | Comparator |
|---|---|---|---|---|
| 0 to 7 | samples taps 1 to 8 of f | converts f-1 | converts f-1 | decisions in cycles 1 to 7 |
| 8 to 15 | holds | at VCM | samples taps 9 to 16 of f | idle |
| 16 to 23 | converts f | samples taps 1 to 8 of f+1 | converts f | decisions in cycles 17 to 23 |
| 24 to 31 | at VCM | holds | samples taps 9 to 16 of f+1 | idle |

Each subbank of 16 units is shared with CH from the falling edge after its
fourth tap to the next rising edge. Decision k (k = 1 to 7) is taken at the
rising edge of cycle k of the converting frame and sets bit 7-k. The code is
loaded into DOUT at the falling edge of cycle 7 of that frame (its eighth
cycle), so DOUT changes every 16 cycles and the latency from the last tap of a
frame to its code is 8 cycles. DOUT and DVALID change together at that
falling edge and then hold for 16 cycles, so you can take them on any rising
edge of CLK before the next load.

DVALID is low for the first four conversions after reset, in calibration
frames and for four conversions after the last calibration frame. TRIM is
taken into its register at each frame boundary (the rising edges that start
cycles 0 and 16), so a conversion always uses the trim code that was present
when it started.

## Calibration

The comparator's offset is trimmed from its own decisions, with the macro in
place and the inputs left as they are. In a calibration frame nothing is
sampled. The converting subbanks keep their bottom plates at VCM while their
tops track VCM, then the tops float and join the comparator as in a
conversion, and the comparator fires at the seven decision instants with no
DAC move. Decisions 1 to 4 are taken with the trim as loaded, and decisions 5
to 7 with a further half step (CALH) in the direction of the sign bit. DOUT
carries the seven decisions, decision 1 on DOUT[6], and DVALID stays low.

The trim code is sign and magnitude. Codes 0 and 16 are zero, and codes 15
and 31 are the two ends. You run a calibration as follows:

1. Load TRIM with 16 and hold CAL high from the rising edge that starts the
   last cycle of a frame. Every frame from the next boundary on is a
   calibration frame, and its decisions reach DOUT at the falling edge of the
   eighth cycle of the frame after it.
2. Take the sign from the majority of decisions 1 to 4 at code 16. Three or
   four ones give sign 0, and three or four zeros give sign 1. A 2 to 2 tie
   takes sign 0, which is harmless because the magnitude search then ends at 0.
3. Find the magnitude bit by bit, from 8 down to 1. For each bit, load the
   trial magnitude less one with the sign found, and read decisions 5 to 7.
   Keep the bit when they still agree with the decision at code 16. Repeat a
   frame until one value leads by three votes.
4. Load the final code and release CAL. Conversions resume at the next frame
   boundary, and DVALID rises again after four conversions.

A host that reads DOUT at the rising edge after each load and sets TRIM
before the next frame boundary runs one trial a frame (200 ns at 80 MHz). The
five trials of a noise-free search take about 1 us, plus four invalid
conversions, and each repeated frame adds 200 ns. A noise-free search leaves
at most half a trim step, and the step is 2.9 mV to 3.6 mV at the comparator
input. The trimmed offset holds at the supply and temperature at which the
calibration ran. A code found at 27 C and 1.8 V does not hold 2 mV on every
part at -20 C and 1.71 V or at 85 C and 1.89 V, so run the calibration again
after the temperature or the supply has changed. Comparator noise can tip a
part that sits near a half-step boundary, which the model bench counts over
its draws (parts_above_2mv_pct).

## Specification

The table gives every row of the specification and of the project's own
sign-off configurations at each corner, with the worst figure of the runs
named above it. A row that a corner does not require reads n/a, and a row
that none of the runs reached reads not run. The From column says whether the
figure comes from the model, the schematic or the extracted array (the other
blocks of a run with the extracted array are schematics with junction areas
and estimated wire loads). The noise row is an estimate from `.noise` of the
comparator plus kT/C, because ngspice has no periodic noise analysis. The
table was generated from the sign-off run folders of the CI run that the
README records.

<!-- begin rows, generated by tools/datasheet.py -->
Written by tools/datasheet.py from `build/signoff/alkir`, `build/signoff/alkir_array`, `build/array_taps_tt`, `build/array_taps_ss_cold`, `build/array_taps_ff_hot`.

| Row | Measures | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| dc_code_tt | Transistors, typical: DC input at three quarters of full scale, worst code error over conversions 5 to 8, no mismatch, trim at mid-code | at most 1 LSB | 0 LSB | n/a | n/a | extracted array |
| dc_code | Transistors, every corner: DC input at three quarters of full scale, worst code error over conversions 5 to 8, no mismatch, trim at mid-code | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted array |
| tone_10mhz | Transistors, every corner: half-scale 10 MHz tone, worst distance from the ideal filter's codes over conversions 5 to 8 | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted array |
| comparator_delay | Transistors, schematic: comparator decision time with half an LSB of overdrive | at most 2.5 ns | n/a | 1.333 ns | n/a | schematic |
| offset_after_trim | Transistors, every corner, 20 mismatch draws: comparator offset after the trim search | at most 2 mV | 1.398 mV, worst of 20 | 1.633 mV, worst of 20 | 1.180 mV, worst of 20 | schematic |
| offset_before_trim | Transistors, every corner, 20 mismatch draws: comparator offset at mid-code, reported and not bound | reported (stretch) | 21.19 mV, worst of 20 | 21.64 mV, worst of 20 | 20.72 mV, worst of 20 | schematic |
| trim_range | Transistors, every corner: the smaller of the two offset spans from mid-code to either end of the 5-bit trim | at least 40 mV | 45.05 mV | 48.02 mV | 41.81 mV | schematic |
| input_noise | Estimate, every corner at 85 C: input-referred noise from .noise of the comparator and kT/C of the sampled capacitance | at most 1.2 mV | 0.5125 mV | 0.4176 mV | 0.6677 mV | extracted array |
| analog_power | Transistors, typical, 80 MHz: analog supply power | at most 600 uW | 78.23 uW | n/a | n/a | extracted array |
| rejection_yield | Model, every corner: share of 1000 draws (extracted unit capacitance, kit mismatch) that reject by 30 dB or more in the 0.6 MHz bands at every multiple of 5 MHz from 10 to 70 MHz | at least 99 % | 100 % | 100 % | 100 % | model |
| model_agreement | Model against transistors, every corner: difference of the gains for a 1.25 MHz tone | at most 1 dB | 0 dB | 0 dB | 0 dB | model and extracted array |
| model_sndr | Model, every corner: SNDR for a full-scale tone near 1 MHz | at least 38 dB (stretch) | 41.16 dB | 41.26 dB | 40.91 dB | model |
| conversion_120mhz | Transistors, typical, 120 MHz clock: DC input at three quarters of full scale, worst code error over conversions 5 to 8 | at most 1 LSB (stretch) | 0 LSB | n/a | n/a | extracted array |
| logic_bench | Logic: self-checking bench of the sequencer around the model, failed checks | at most 0 | 0 | n/a | n/a | RTL and model |
| logic_reset | Logic: outputs that are unknown after reset in Icarus | at most 0 | 0 | n/a | n/a | RTL |
| flow_routing | Logic: violations left after detailed routing in the stock OpenROAD flow | at most 0 | 0 | n/a | n/a | stock flow |
| flow_setup_slow | Logic: worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.6739 ns | n/a | n/a | stock flow |
| flow_hold_slow | Logic: worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.6133 ns | n/a | n/a | stock flow |
| flow_setup_fast | Logic: worst setup slack at the fast corner with a 5% derate | at least 0 ns | 2.152 ns | n/a | n/a | stock flow |
| flow_hold_fast | Logic: worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.1688 ns | n/a | n/a | stock flow |
| trim_common_mode_low | Transistors, every corner, 20 mismatch draws: comparator offset at 0.3 V common mode with the trim code found at 0.4 V | at most 2 mV | 1.764 mV, worst of 20 | 1.928 mV, worst of 20 | 1.588 mV, worst of 20 | schematic |
| trim_common_mode_high | Transistors, every corner, 20 mismatch draws: comparator offset at 0.5 V common mode with the trim code found at 0.4 V | at most 2 mV | 1.178 mV, worst of 20 | 1.857 mV, worst of 20 | 1.482 mV, worst of 20 | schematic |
| share_ratio | worst of the six subbanks: 100 \|r / (2/3) - 1\|, r = C_H / (C_H + C_subbank) with every parasitic, tops at VCM and share switches closed, every corner | at most 1 % | 0.08004 % | 0.1073 % | 0.04648 % | extracted array |
| calibration_halfstep_code0 | Transistors, typical: decisions 5 to 7 of the calibration frame at trim code 0 that follow CALH's half step (sign 0) | at least 3 | 3 | n/a | n/a | extracted array |
| calibration_halfstep_code16 | Transistors, typical: decisions 5 to 7 of the calibration frame at trim code 16 that follow CALH's half step (sign 1) | at least 3 | 3 | n/a | n/a | extracted array |
| calibration_trim_code3 | Transistors, typical: decisions of the calibration frame at trim code 3 that follow the trim | at least 7 | 7 | n/a | n/a | extracted array |
| calibration_group_move | Transistors, typical: largest move of the converting groups' bottom plates over the seven decisions of a calibration frame (a group move is 300 mV) | at most 10 mV | 0.003000 mV | n/a | n/a | extracted array |
| calibration_dout | Transistors, typical: bits of DOUT that differ from the seven decisions of their calibration frame | at most 0 | 0 | n/a | n/a | extracted array |
| calibration_dvalid | Transistors, typical: calibration frames loaded with DVALID high | at most 0 | 0 | n/a | n/a | extracted array |
| calibration_calh | Transistors, typical: decision instants of the calibration frames at which CALH is not low for decisions 1 to 4 and high for 5 to 7 | at most 0 | 0 | n/a | n/a | extracted array |
| array_rejection (alkir_array) | Extracted array alone, every corner, no mismatch: worst rejection relative to DC, in 0.6 MHz bands centred on every multiple of 5 MHz from 10 to 70 MHz, of the filter that the array's own extracted tap, history and parasitic capacitances realise | at least 30 dB | 35.79 dB | 35.80 dB | 35.79 dB | extracted |
<!-- end rows -->

## Power

The analog power is drawn from VDDA by the drivers, bootstraps, comparator and
clock buffer at 80 MHz, and the reference power is drawn from VREFP, VCM and
VREFN. Both come from the +0.45 V `converter_dc` run on the extracted array,
over its 8 conversions. The sequencer's VDDD power is not included.

<!-- begin power, generated by tools/datasheet.py -->
Written by tools/datasheet.py from converter_dc in `build/signoff/alkir`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Analog power (VDDA) at 80 MHz | 78.23 uW | 69.46 uW | 105.3 uW |
| Reference power | 1.680 uW | 1.800 uW | 1.580 uW |
| Top-plate attenuation alpha | 0.7561 | 0.7724 | 0.7298 |
<!-- end power -->

## Filter response

![Filter response of the model and transistor gains at 1.25 MHz](filter_response.png)

The curves are |H(f)|/|H(0)| of the nominal part for both output phases,
computed from the weights that the model bench finds by charge conservation on
the array's capacitance matrix. The grey curve is the specified filter, which
loses 2.58 dB at 1 MHz and 3.73 dB at 1.25 MHz and rejects the 0.6 MHz bands
at 10 MHz to 70 MHz by at least 35.7 dB (at the band edges next to 20 MHz and
60 MHz). The shaded bands are those of the rejection_yield row. The points are
the gains of the transistor converter for a 0.3 V peak tone at 1.25 MHz,
fitted to its four codes of one period, so they carry the quantisation of the
codes. The open diamond is the gain of the specified filter's own codes on the
same tone, which the agreement bench prints as ideal_code_gain_db. The points
of the corners are set 0.1 MHz apart about 1.25 MHz, so that equal gains stay
visible. The table below gives them with the model's gain on the same tone.

<!-- begin filter, generated by tools/datasheet.py -->
Written by tools/datasheet.py. The curves are the nominal weights of the model bench at tt, parameters from block simulations with the extracted array (build/signoff/alkir). The points are the 1.25 MHz gain of the agreement bench on the transistors at tt, ss_cold, ff_hot (build/signoff/alkir, build/signoff/alkir, build/signoff/alkir), fitted to their codes.

| Corner | Transistors | Model, same tone | Difference | Specified filter's codes |
|---|---|---|---|---|
| tt | -3.865 dB | -3.865 dB | 0.000 dB | -3.865 dB |
| ss_cold | -3.865 dB | -3.865 dB | 0.000 dB | -3.865 dB |
| ff_hot | -3.865 dB | -3.865 dB | 0.000 dB | -3.865 dB |
<!-- end filter -->

## Codes

![Codes of converter_dc at tt and the SAR search of conversion 5](converter_codes_tt.png)

The left panel shows the codes of the `converter_dc` run at tt (+0.45 V
differential, conversions 1 to 8 after reset) against the specified filter's
codes, and the right panel shows the comparator input through the SAR search
of conversion 5. `tools/plot_codes.py` draws it, called by
`tools/datasheet.py`, and its title names the run.

## Layout

![The unit array of one half](alkir_cdac_array_layout.png)

The drawn core is the unit array of one half, placed twice. The 128 units sit
in 4 rows of 32 columns inside a ring of dummies, 256.9 um by 111.2 um. Every
tap, subbank and CH is placed in common centroid about the centre, and every
tap has two edge and two inner units. Bottom plates leave on met2 toward the
switches (south) with VSSA shields between routes, and the tops join on met4
and met5 toward the comparator (north). `make layout` draws the GDS into
`build/layout/` and this plot from it (`layout/alkir_cdac_array.py`).

## Model

The real-number model (`model/alkir_adc.sv`) describes one converter with each
half's 128 unit capacitances and the parasitics of the extracted array, the
sampling and sharing of each tap, the top-plate attenuation, the comparator's
offset, noise and trim, and the seven SAR steps. It has no sequencer of its
own. You drive it with the product's sequencer (`rtl/alkir_sequencer.sv`), as
`model/alkir_run_tb.sv` does.

The model reads its parameters from a file. You get the file of a corner from
the model bench, which simulates the blocks at that corner and writes
`spec/model/CORNER/parameters/model_parameters.txt` in its run folder:

    signoff sim signoff/alkir.toml model --corner ss_cold --out build/model_ss_cold

For an ideal part (exact units, no parasitics, no offset, a trim step of
3.2 mV and 0.5 mV of comparator noise), write the file with
`model/ideal_parameters.py`:

    python3 model/ideal_parameters.py build/ideal_parameters.txt

`model/run_model.py` compiles the model with the sequencer in Icarus and runs
it on a DC level or a tone, with CLK and RST_N timed as in the converter
testbenches. It returns the code of every conversion after reset, the first
one first:

    python3 -c "from model import run_model; print(run_model.model_run('build/ideal_parameters.txt', 'build/model_dc', dc_v=0.45)[0])"

With the ideal file this prints 92, 108, 111, 111, 111, 111, 111, 111, the
codes of the specified filter settling on +0.45 V. For a tone, pass
`amplitude_v` and `frequency_hz`, and `conversions` for a longer record.

## Regenerating this datasheet

`make datasheet` repeats the runs behind the plots and the power table into
`build/datasheet/`: the model bench at tt, the agreement bench at tt, ss_cold
and ff_hot (two at a time), and `converter_dc` at tt, which simulates 80 MHz
and 120 MHz side by side. It also runs `make array-taps` for the array's own
row. That is about 65 minutes of CPU. It then calls `tools/datasheet.py`,
which draws `filter_response.png` and `converter_codes_tt.png` and rewrites
the generated sections above. You can add the run folders of a sign-off run to
the table with `make datasheet DATASHEET_VALUES=build/signoff/alkir`, or call
the script on runs that you already have:

    python3 tools/datasheet.py --model build/datasheet/model_tt \
        --agreement build/datasheet/agreement_tt build/datasheet/agreement_ss_cold build/datasheet/agreement_ff_hot \
        --converter build/datasheet/converter_dc_tt --values build/signoff/alkir build/array_taps_tt

Each argument is a run folder of `signoff sim` or `signoff run`, or a
`spec/values.csv`. Where several runs give a row at one corner, the table
keeps the worst. A generated section is rewritten only when the script is
given its runs, so a table regenerated from `--values` alone leaves the plots
and the power table as they were.
