ALKIR converter, calibration frames at trim codes 0, 16 and 3
.include $ROOT/spice/alkir_half.sp
.include $ROOT/spice/alkir_core.sp
.include $ROOT/benches/alkir_sequencer_cosim.sp
.include $ROOT/benches/converter_stimulus.inc

* full-scale 10 MHz tone, which no calibration frame may sample
VINP src_p 0 sin({vcm} 0.3 10e6 0 0 0)
VINN src_n 0 sin({vcm} 0.3 10e6 0 0 180)

* CAL high from reset, so frames 0, 1 and 2 calibrate. These sources override the
* stimulus defaults.
VCALBENCH cal 0 {vddd}

* Trim codes 0, 16 and 3 for the decisions of frames 0, 1 and 2
* Cycle c starts at (6 + c) / fclk. Codes 16 and 3 are set in mid-conversion of the
* frame before, ahead of its CALH-high decisions, and must reach the comparator only
* at the boundary that starts cycle 32 or 48.
VTRIMBENCH4 trim4 0 pwl(0 0 {25.75/fclk} 0 {25.75/fclk + 100p} {vddd}
+ {41.75/fclk} {vddd} {41.75/fclk + 100p} 0)
VTRIMBENCH3 trim3 0 0
VTRIMBENCH2 trim2 0 0
VTRIMBENCH1 trim1 0 pwl(0 0 {41.75/fclk} 0 {41.75/fclk + 100p} {vddd})
VTRIMBENCH0 trim0 0 pwl(0 0 {41.75/fclk} 0 {41.75/fclk + 100p} {vddd})

* reset and three calibration conversions, the last loaded into DOUT at 61.5 / fclk
* Device bypass skips the model load of a transistor whose terminals have not
* moved since the last iteration. At ss_cold it cut the run from 989 s to 753 s
* of CPU with the same codes, y and power, and alpha within 0.0002.
.option klu bypass=1
.tran 1n {62/fclk}

.control
save cmp_en calh dec dvalid dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcm
save xcore.cmp_p xcore.cmp_n
save xcore.xhp.a1 xcore.xhp.a2 xcore.xhp.a3 xcore.xhp.a4 xcore.xhp.a5 xcore.xhp.a6 xcore.xhp.a7
save xcore.xhp.a8 xcore.xhp.b1 xcore.xhp.b2 xcore.xhp.b3 xcore.xhp.b4 xcore.xhp.b5 xcore.xhp.b6
save xcore.xhp.b7 xcore.xhp.b8 xcore.xhp.l9 xcore.xhp.l10 xcore.xhp.l11 xcore.xhp.l12 xcore.xhp.l13
save xcore.xhp.l14 xcore.xhp.l15 xcore.xhp.l16 xcore.xhp.p2 xcore.xhp.p1
save xcore.xhn.a1 xcore.xhn.a2 xcore.xhn.a3 xcore.xhn.a4 xcore.xhn.a5 xcore.xhn.a6 xcore.xhn.a7
save xcore.xhn.a8 xcore.xhn.b1 xcore.xhn.b2 xcore.xhn.b3 xcore.xhn.b4 xcore.xhn.b5 xcore.xhn.b6
save xcore.xhn.b7 xcore.xhn.b8 xcore.xhn.l9 xcore.xhn.l10 xcore.xhn.l11 xcore.xhn.l12 xcore.xhn.l13
save xcore.xhn.l14 xcore.xhn.l15 xcore.xhn.l16 xcore.xhn.p2 xcore.xhn.p1
run

let cmp_p = v(xcore.cmp_p)
let cmp_n = v(xcore.cmp_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata calibration.dat cmp_en calh dec dvalid dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcm
+ cmp_p cmp_n
+ xcore.xhp.a1 xcore.xhp.a2 xcore.xhp.a3 xcore.xhp.a4 xcore.xhp.a5 xcore.xhp.a6 xcore.xhp.a7
+ xcore.xhp.a8 xcore.xhp.b1 xcore.xhp.b2 xcore.xhp.b3 xcore.xhp.b4 xcore.xhp.b5 xcore.xhp.b6
+ xcore.xhp.b7 xcore.xhp.b8 xcore.xhp.l9 xcore.xhp.l10 xcore.xhp.l11 xcore.xhp.l12 xcore.xhp.l13
+ xcore.xhp.l14 xcore.xhp.l15 xcore.xhp.l16 xcore.xhp.p2 xcore.xhp.p1 xcore.xhn.a1 xcore.xhn.a2
+ xcore.xhn.a3 xcore.xhn.a4 xcore.xhn.a5 xcore.xhn.a6 xcore.xhn.a7 xcore.xhn.a8 xcore.xhn.b1
+ xcore.xhn.b2 xcore.xhn.b3 xcore.xhn.b4 xcore.xhn.b5 xcore.xhn.b6 xcore.xhn.b7 xcore.xhn.b8
+ xcore.xhn.l9 xcore.xhn.l10 xcore.xhn.l11 xcore.xhn.l12 xcore.xhn.l13 xcore.xhn.l14 xcore.xhn.l15
+ xcore.xhn.l16 xcore.xhn.p2 xcore.xhn.p1
rusage traniter tranpoints accept rejected
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
