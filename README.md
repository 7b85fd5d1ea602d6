# ALKIR

ALKIR is a 7-bit differential SAR ADC hard macro in SKY130 for the 2.4 GHz
receiver of a wearable patch chip. Its capacitor DAC is also the channel filter.
The input is sampled at 80 MHz onto groups of unit capacitors, each group is
charge-shared with a history capacitor, and every sixteenth filter output is
converted, at 5 MS/s:

    y(n) = (1/48) [x(n-1) + ... + x(n-16)] + (2/3) y(n-4)

The FIR part places a notch on every alias at multiples of 5 MHz, and the IIR
part gives a DC gain of exactly 1. The response is set by capacitor ratios, so
it does not drift with process the way a continuous-time filter ahead of a plain
SAR would. The technique is the interleaved embedded FIR/IIR filter of
"Flexible Digital-Intensive Wireless Receivers in Nanometer CMOS" (sections 2.2
to 2.8 and 4.1.2).

## Block diagram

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

`alkir_core` holds both halves, the comparator, the clock buffer and the
drivers. In the transistor benches the sequencer runs inside ngspice through
d_cosim (Icarus) with one input vector and one output vector, and every other
block is transistors and kit capacitors.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VINP, VINN | analog input | differential input at a common mode of 0.4 V (0.27 V to 0.53 V for the trimmed offset, see Calibration), full scale 1.2 Vpp differential |
| VREFP, VCM, VREFN | analog input | references of 0.7 V, 0.4 V and 0.1 V |
| CLK | input | sampling clock, 80 MHz, VDDA swing |
| RST_N | input | active-low reset, asserted asynchronously. It closes every share and VCM switch, which sets H to VCM and the filter state to zero |
| CAL | input | calibration request, sampled at the rising edge that starts the last cycle of a frame and acted on from the next frame boundary (see Calibration) |
| TRIM[4:0] | input | comparator trim, sign (TRIM[4]) and magnitude, taken into a register at every frame boundary. Codes 0 and 16 are zero, 15 and 31 the ends |
| DOUT[6:0] | output | code, floor(Vd / 9.375 mV) + 64 clamped to 0 to 127, DOUT[6] first |
| DVALID | output | low for the first four conversions after reset, in calibration frames and for four conversions after the last one |
| VDDA, VSSA | supply | 1.71 V to 1.89 V for the drivers, bootstraps, comparator and clock buffer |
| VDDD, VSSD | supply | the sequencer |

The sequencer starts counting at the third rising edge of CLK with RST_N high.
Taps are sampled at the falling edges of CLK, 16 to a frame, and frame k is
converted in the next frame. Its code is loaded into DOUT at the falling edge
of the eighth cycle of that frame, so DOUT changes every 16 clock cycles
(5 MS/s at 80 MHz), and the latency from the last tap of a frame to its code is
8 cycles. TRIM is taken into its register at each frame boundary (the rising
edges that start cycles 0 and 16), so a conversion always uses the code that
was present when it started.

## Calibration

The comparator's offset is trimmed from its own decisions, with the converter
in place and the inputs left as they are. In a calibration frame nothing is
sampled: the bottom plates of the subbanks that would convert stay at VCM
while their tops track VCM, then the tops float and join CMP exactly as in a
conversion, and the comparator fires at the seven decision instants with no
DAC move. Decisions 1 to 4 are taken with the trim as loaded, and decisions 5
to 7 with a further half step (CALH) in the direction of the sign bit. DOUT
carries the seven decisions, decision 1 on DOUT[6], and DVALID stays low.

You run a calibration as follows:

1. Load TRIM with 16 and hold CAL high from the rising edge that starts the
   last cycle of a frame. Each frame from the next boundary on is a
   calibration frame, and its decisions reach DOUT at the falling edge of the
   eighth cycle of the frame after it.
2. Take the sign from the majority of decisions 1 to 4 at code 16: three or
   four ones give sign 0, three or four zeros sign 1. A 2 to 2 tie takes sign
   0, which is harmless because the magnitude search then ends at 0.
3. Find the magnitude bit by bit, from 8 down to 1. For each bit, load the
   trial magnitude less one (with the sign found) and read decisions 5 to 7.
   Keep the bit when they still agree with the decision at code 16. Repeat a
   frame until one value leads by three votes. The first magnitude at which
   the CALH-high decision flips is the code nearest to zero offset.
4. Load the final code and release CAL. Conversions resume at the next frame
   boundary, and DVALID rises again after four conversions.

A host that reads DOUT at the rising edge after each load and sets TRIM
before the next frame boundary runs one trial a frame (200 ns at 80 MHz), so
the five trials of a noise-free search take about 1 us, plus four invalid
conversions, and each repeated frame adds 200 ns. `make calibration-corners`
runs this procedure on the whole converter (see the design review, R7).

A noise-free search leaves at most half a step, and the step is 2.9 to 3.6 mV
at the comparator input. The trimmed offset holds at the supply and
temperature at which the calibration ran. A code found at 27 C and 1.8 V does
not hold 2 mV on every part at -20 C and 1.71 V or at 85 C and 1.89 V, so run
the calibration again after the temperature or the supply has changed. The
trimmed offset holds 2 mV over 20 draws at every corner for comparator common
modes of 0.3 V to 0.5 V (rows trim_common_mode_low and trim_common_mode_high).
The tops carry -alpha (Vin,cm - 0.4 V) of an input common-mode shift. Alpha is
at most 0.772 on the extracted array (`converter_dc` at ss_cold), so the
trimmed offset holds for input common modes within 0.1 V / 0.772 = 0.13 V of
0.4 V, that is 0.27 V to 0.53 V.

## Model

`model/alkir_adc.sv` is a real-number SystemVerilog model of one converter,
driven by the sequencer RTL itself. Each half is 34 nets (six subbank tops,
H, the 24 tap nets, tap 16's two pieces and CMP) with the capacitance matrix
that an AC run of `alkir_core` gives, extracted array included, and its 128
unit capacitors. Every switch event of the sequencer is applied as charge
conservation: driven nets take their source, joined nets share one voltage,
and every floating group keeps its charge. A share that opens leaves the
fraction `share_completion` of its transfer done and injects `q0 + q1 (v_H -
vcm)` into H. The comparator decides at the rising edge with the flip level of
its trim code, CALH's half step, the part's offset and, where enabled, its
noise.

`model/parameters.py` makes the parameter file at a corner from block
simulations on the netlists that signoff gives: the array's units and the
half's matrix by AC runs, share completion and injection from
`switch_share`, the comparator's flip levels from `trim_range`'s circuit, its
noise (an estimate from `.noise`, as `benches/noise.py` makes it) and the MIM
mismatch sigma, read from the kit's own model files. Every value in the file
names the run that made it.

The model bench (`model/model_bench.py`) compiles the model with Verilator
and runs the draw loop: the same model, with each voltage held as a vector of
weights over the 32 samples of one superframe, steps through the sequencer's
recorded switch events once for each of 1000 mismatch draws. It checks the
draw loop against the clocked model on the nominal part and two draws, then
prints the rejection yield, the worst and nominal rejection, the SNDR of a
full-scale coherent tone near 1 MHz, and the share of parts left above 2 mV
by a noisy trim search. `model/run_model.py` runs the clocked model in Icarus
on a tone or DC for the agreement bench, and `model/ideal_parameters.py`
writes the parameters of an ideal part for the logic bench.

## Results

The unit array of each half is drawn (`layout/alkir_cdac_array.py`), and
every converter, share and noise bench simulates its extraction, with the
other blocks of `spice/` as schematics with junction areas and estimated wire
loads from the array's edge to the switches. The comparator benches model the
top plates with the extracted wiring of the converting tops. Each figure
below names the bench whose run made it; they are single runs of `signoff sim
signoff/alkir.toml BENCH --corner CORNER` on the state described here, and
`make check` repeats them all (see CI below). The noise figure is an estimate
from `.noise` of the comparator in its integration state plus kT/C, because
ngspice has no periodic noise analysis.

| Row | Bench | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| dc_code_tt, dc_code: code error at +0.45 V, conversions 5 to 8 | converter_dc | at most 1 LSB | 0 | 0 | 0 | extracted array |
| tone_10mhz: distance from the ideal filter's codes | converter_tone | at most 2 LSB | 0 | 0 | 0 | extracted array |
| comparator_delay: decision with 3.4 mV of overdrive | comparator_delay | at most 2.5 ns at ss_cold | | 1.333 ns | | schematic, extracted top load |
| offset_after_trim: worst of 20 mismatch draws | trim_search | at most 2 mV | 1.398 mV | 1.633 mV | 1.180 mV | schematic, extracted top load |
| offset_before_trim: largest of 20 draws (reported) | trim_search | none | 21.2 mV | 21.6 mV | 20.7 mV | schematic, extracted top load |
| trim_common_mode_low, trim_common_mode_high: the same at 0.3 V and 0.5 V | trim_search | at most 2 mV | 1.764, 1.178 mV | 1.928, 1.857 mV | 1.588, 1.482 mV | schematic, extracted top load |
| trim_range: smaller span from code 16 | trim_range | at least 40 mV | 45.0 mV | 48.0 mV | 41.8 mV | schematic, extracted top load |
| input_noise at 85 C (estimate) | noise | at most 1.2 mV rms | 0.513 mV | 0.418 mV | 0.668 mV | extracted array |
| analog_power at 80 MHz | converter_dc | at most 600 uW at tt | 78.2 uW | | | extracted array |
| conversion_120mhz (stretch) | converter_dc | at most 1 LSB at tt | 0 | | | extracted array |
| share_ratio: worst subbank, 100 abs(r/(2/3) - 1) | share_ratio | at most 1% | 0.080% | 0.107% | 0.046% | extracted array |
| calibration_*: frames at codes 0, 16 and 3 | converter_calibration | see `signoff/alkir.toml` | all met | | | extracted array |
| array_rejection: worst band, array alone | array_taps | at least 30 dB | 35.79 dB | 35.80 dB | 35.79 dB | extracted array |
| logic_reset: unknown outputs after reset | logic_reset (Icarus) | 0 | 0 | | | RTL |
| flow_routing: violations after detailed routing | flow | 0 | 0 | | | stock flow |
| flow setup and hold slack, slow corner | flow | at least 0 | 0.674 ns, 0.613 ns | | | stock flow |
| flow setup and hold slack, fast corner | flow | at least 0 | 2.152 ns, 0.169 ns | | | stock flow |
| rejection_yield: share of 1000 mismatch draws with 30 dB in every band | model | at least 99% | 100% | 100% | 100% | model on the extracted array |
| model_agreement: gain difference at 1.25 MHz, transistors against the model | agreement | at most 1 dB | 0 dB | 0 dB | 0 dB | extracted array and model |
| model_sndr (stretch): full-scale coherent tone near 1 MHz | model | at least 38 dB | 41.16 dB | 41.26 dB | 40.91 dB | model on the extracted array |
| logic_bench: failed checks of the sequencer around the model | logic_bench (Icarus) | 0 | 0 | | | RTL and model of an ideal part |

The drawn array is clean in Magic's and KLayout's DRC, matches its netlist
in netgen's LVS and holds array_rejection on its extraction alone
(`signoff run signoff/alkir_array.toml`, which judges the passive array at
the capacitor and wiring corners). The same runs print these figures beside
the rows:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| top-plate attenuation alpha (converter_dc) | 0.756 | 0.772 | 0.730 |
| reference power (converter_dc) | 1.68 uW | 1.80 uW | 1.58 uW |
| analog power (converter_dc) | 78.2 uW | 69.5 uW | 105.3 uW |
| trim step, smallest to largest (trim_range) | 2.99 to 3.02 mV | 3.18 to 3.22 mV | 2.76 to 2.82 mV |
| DC gain of the array alone (array_taps) | 0.9970 | 0.9974 | 0.9964 |
| share ratio of the array alone (array_taps) | 0.6661 | 0.6661 | 0.6660 |
| 1.25 MHz gain of the array alone, -3.727 dB specified (array_taps) | -3.719 dB | -3.720 dB | -3.719 dB |
| tap-net spread and largest coupling between tap nets (array_taps) | 0.37 fF, 0.084 fF | 0.37 fF, 0.084 fF | 0.37 fF, 0.084 fF |
| worst rejection over 1000 draws, and the nominal part's (model) | 35.73 dB, 35.79 dB | 35.71 dB, 35.78 dB | 35.74 dB, 35.80 dB |
| tap-net spread of the whole half, tap 16 with its split switches closed (model) | 0.33 fF | 0.42 fF | 0.33 fF |
| 1.25 MHz gain against DC, -3.727 dB specified (model) | -3.702 dB | -3.704 dB | -3.702 dB |
| parts above 2 mV after a noisy trim search, worst residual (model, 1000 parts) | 0%, 1.82 mV | 0%, 1.84 mV | 0%, 1.91 mV |
| 1.25 MHz gain from the sine fit of conversions 5 to 8 (agreement, transistors and model alike) | -3.865 dB | -3.865 dB | -3.865 dB |
| process CPU of one converter_dc run, alone and in CI | 709 to 790 s, 814 s | 709 to 790 s, 820 s | 745 s, 799 s |
| process CPU of one converter_tone run in CI | 808 s | 817 s | 773 s |

Alpha sits below its 0.78 budget because the drawn tops carry 136 fF of
wiring. The codes do not move with alpha, and every row that it reaches
holds. The process CPU of a whole-converter run is that of its own ngspice
process, which every converter deck prints (`ngspice_cpu_s`). It grows with
the load beside it: `converter_dc` at ss_cold took 709 s with little else
running, 790 s beside two other converter runs and 820 s in CI with eight
runs on eight cores. Every run is above the 10-minute budget at ss_cold (see
`converter_run_time` in `signoff/pending` and the design notes under Run
time).

![Codes of converter_dc at tt and the SAR search of conversion 5](doc/converter_codes_tt.png)

`doc/converter_codes_tt.png` is drawn by `tools/plot_codes.py` from the
`converter_dc` run at tt on the extracted array (`signoff sim
signoff/alkir.toml converter_dc --corner tt`), the run that `make` repeats.

![The unit array of one half](doc/alkir_cdac_array_layout.png)

`doc/alkir_cdac_array_layout.png` is drawn by `layout/alkir_cdac_array.py`
from the layout it writes (`make layout`). The 128 units sit in 4 rows of 32
columns inside a ring of dummies, 256.9 um by 111.2 um. Every tap, subbank
and CH is placed in common centroid about the centre, and every tap has two
edge and two inner units. Bottom plates leave on met2 lanes toward the
switches (south), with VSSA shields between routes, and the tops join on met4
and met5 toward the comparator (north). H lies on CH's bottom plates, wired
like eight taps, so its parasitics are twice a subbank's by construction.

What is not met or not built yet is listed in `signoff/pending`, and each
design-review case with its covering run is in `doc/design_review.rst`.

## CI

`.ci/run` on a clean clone with an empty HOME, on 8 cores of a 2.0 GHz Xeon,
ended green in 46 minutes 43 seconds with 254 CPU-minutes (250.4 user, 4.0
system, the sum that it prints). Both configurations ended in `SIGNOFF PASS`:
`signoff/alkir.toml` passed its 27 spec items in 34 minutes and then caught
its 3 planted faults in 9 minutes, and `signoff/alkir_array.toml` passed DRC,
LVS, extraction, array_rejection and its planted fault. The run misses the
30-minute aim and the 200 CPU-minutes that CI must fit (`ci_time` in
`signoff/pending`). On 2 cores the same sum would take over 120 minutes.

`make cpu-table` prints the process CPU of every bench run of the last
sign-off runs. In that CI run it read as follows, in seconds (trim_search
adds 20 draws a corner). The tests, the Verilator build, DRC, LVS and
extraction make up the rest of the total.

| Bench | Runs | tt | ss_cold | ff_hot | Planted fault |
|---|---|---|---|---|---|
| converter_dc (and tt at 120 MHz) | 4 | 814 (812) | 820 | 799 | |
| converter_tone | 3 | 808 | 817 | 773 | |
| agreement (transistors and model) | 3 | 978 | 989 | 950 | |
| converter_calibration | 1 | 225 | | | |
| trim_search (20 draws a corner) | 60 | 773 | 833 | 903 | |
| trim_range | 3 | 106 | 103 | 119 | trim_bit3_sign_swapped: 144, 146, 156 |
| model | 3 | 272 | 270 | 279 | tap2_piece_on_tap1: 261, 273, 248 |
| flow | 1 | 787 | | | |
| share_ratio | 3 | 75 | 75 | 76 | |
| logic_bench | 1 | 63 | | | sar_decision2_moves_msb: 64 |
| noise, comparator_delay, logic_reset, array_taps | 8 | 8 | 30 | 8 | |
| sum of the bench runs | | | | | 14,855 s (247.6 min) |

Against the CI run before these changes (50 minutes, 280 CPU-minutes), the
cuts measured on their own were:

| Cut | Before | After |
|---|---|---|
| trim_search: narrow threshold windows first, KLU, only DEC and CMP saved | 39 to 60 s a draw | 26 to 42 s a draw |
| trim_range: narrow windows around the predicted offset, a fixed bisection count, KLU | 182 to 246 s a corner | 56 to 63 s a corner |
| the flow on one thread | 1,057 s | 665 s, same figures |
| KLU for every deck but the noise bench | Sparse 1.3 in the block decks | 19% off a calibration frame of trim_search |
| the model's Verilator build made once by `make` | 84 s in the first model bench of a run | 82 s before `signoff run` |

CPU of a run grows with the load beside it, so a figure taken alone reads
lower than the same run in CI (the model's parameter run took 96 s alone and
155 to 162 s in CI).

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim, checks the generated array netlist, simulates the converter at typical (`converter_dc`) and writes `build/converter_codes.png` |
| `make check` | builds everything, runs the tests in `tests/` and the sequencer testbench, runs `signoff run` on `signoff/alkir.toml` and `signoff/alkir_array.toml` side by side, prints `signoff/pending` and the process CPU of every bench run (`make cpu-table`) |
| `make setup` | installs the Python packages that the scripts import (numpy, pytest, matplotlib, gdstk) when they are missing; every other target calls it |
| `make model-build` | compiles the model bench (the clocked model and the draw loop) with Verilator into `build/model_bench/`, again whenever its sources, flags or Verilator version change. The model bench fails when the binary is missing |
| `make cpu-table` | prints the process CPU of every bench run under `build/signoff/`, by configuration, planted fault, bench and corner, and their sum |
| `make calibration-corners` | runs the trim search through calibration frames on the whole converter at ss_cold and ff_hot with mismatch seeds 1 and 2 (`converter_calibration_search`), outside CI, and prints every frame's code and decisions, the code found and the process CPU |
| `make layout` | draws the unit array of one half into `build/layout/alkir_cdac_array.gds` and its plot into `doc/alkir_cdac_array_layout.png` |
| `make array-taps` | extracts the drawn array and prints its filter figures (rejection, DC gain, share ratio, 1.25 MHz gain, tap spread and coupling) at every corner |
| `make datasheet` | reruns the model bench at tt, the agreement bench at every corner and `converter_dc` at tt into `build/datasheet/`, and `array_taps`, then draws the plots and writes the generated sections of `doc/datasheet.md` (`tools/datasheet.py`) |
| `make tables` | reruns the gm/ID, drive, switch and leakage sweeps into `tools/tables/` |
| `make blocks` | runs the block decks of the design review (share, bootstrap stress, tap balance, sequencer in d_cosim) at every corner, and the -0.45 V converter run at ff_hot |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed_corners.toml` (results in `doc/design_notes.rst`) |
| `make flow` | runs the stock OpenROAD flow of the sequencer and prints its violations and slacks |
| `make model` | runs the model bench at `CORNER` (default tt): the model's parameters from block simulations, the draw loop over 1000 mismatch draws, the full-scale tone and the noisy trim search |
| `make agreement` | runs the transistor converter and the model on one 1.25 MHz tone at `CORNER` and prints both gains |
| `make logic-bench` | runs the self-checking Icarus testbench of the sequencer around the model of an ideal part |
| `make top-plate` | compares the transistor converter's top plates at the first decision with the model's, on a 20.3 MHz tone at tt |
| `make datasheet` | repeats the runs that the datasheet's plots come from and redraws them with its table |

`make check` is the test command that CI (`.ci/run`) calls.

The project needs `signoff`, the sign-off tool installed on these machines, as
well as ngspice 45 with d_cosim, Icarus Verilog, Verilator 5, Yosys, Magic, Netgen,
KLayout, Python 3 with numpy, pytest, matplotlib and gdstk, and the SKY130 kit
under `$PDK_ROOT`. `signoff run` simulates every bench at the corners of
`signoff/alkir.limits.toml` and holds each figure to the specification. For
the drawn array, `signoff/alkir_array.toml` also requires zero DRC errors in
Magic and KLayout and an LVS match, and every converter bench of
`signoff/alkir.toml` simulates the array's extraction. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is an
item of `signoff/pending`, the list of what is not met or not built yet.

## Source tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE on kit devices (the array netlist is generated by `tools/gen_cdac_array.py`) |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus testbench |
| `benches/` | ngspice decks, post scripts and command benches |
| `tools/` | the gm/ID sweep and its tables, the array generator, the code plot |
| `layout/` | the gdstk script that draws the unit array of one half |
| `model/` | the real-number SystemVerilog model, its parameter run, its benches and the charge-conservation weights of the array bench |
| `flow/` | the stock OpenROAD flow settings, constraints and run script of the sequencer |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the sequencer |
| `doc/` | the design review, the design notes and the plots |
