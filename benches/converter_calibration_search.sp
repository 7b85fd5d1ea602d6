ALKIR converter, trim search through calibration frames
.include $ROOT/spice/alkir_half.sp
.include $ROOT/spice/alkir_core.sp
.include $ROOT/benches/calibration_host_cosim.sp
.include $ROOT/benches/converter_stimulus.inc

* full-scale 10 MHz tone, which no calibration frame may sample
VINP src_p 0 sin({vcm} 0.3 10e6 0 0 0)
VINN src_n 0 sin({vcm} 0.3 10e6 0 0 180)

* CAL high from reset starts the host, which then drives the sequencer's CAL
* and TRIM itself. This source overrides the stimulus default.
VCALBENCH cal 0 {vddd}

* The host ends the run one cycle after the final code reaches the trim
* register. The stop time only bounds a search that never ends: the sign frame
* and eight frames for each of four bits, the last read at cycle 536 and cycle 0
* starting at 6 / fclk.
.option klu bypass=1
.tran 1n {556/fclk}

.control
save cmp_en calh dec dvalid dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcm
save trimreg4 trimreg3 trimreg2 trimreg1 trimreg0
save xseq.host_cal xseq.host_done xseq.host_failed
save xcore.cmp_p xcore.cmp_n
save xcore.xhp.a1 xcore.xhp.a2 xcore.xhp.a3 xcore.xhp.a4 xcore.xhp.a5 xcore.xhp.a6 xcore.xhp.a7
save xcore.xhp.a8 xcore.xhp.b1 xcore.xhp.b2 xcore.xhp.b3 xcore.xhp.b4 xcore.xhp.b5 xcore.xhp.b6
save xcore.xhp.b7 xcore.xhp.b8 xcore.xhp.l9 xcore.xhp.l10 xcore.xhp.l11 xcore.xhp.l12 xcore.xhp.l13
save xcore.xhp.l14 xcore.xhp.l15 xcore.xhp.l16 xcore.xhp.p2 xcore.xhp.p1
save xcore.xhn.a1 xcore.xhn.a2 xcore.xhn.a3 xcore.xhn.a4 xcore.xhn.a5 xcore.xhn.a6 xcore.xhn.a7
save xcore.xhn.a8 xcore.xhn.b1 xcore.xhn.b2 xcore.xhn.b3 xcore.xhn.b4 xcore.xhn.b5 xcore.xhn.b6
save xcore.xhn.b7 xcore.xhn.b8 xcore.xhn.l9 xcore.xhn.l10 xcore.xhn.l11 xcore.xhn.l12 xcore.xhn.l13
save xcore.xhn.l14 xcore.xhn.l15 xcore.xhn.l16 xcore.xhn.p2 xcore.xhn.p1

* stop where HOST_DONE rises through 0.8 V, below VDDD / 2 at every corner
stop when v(xseq.host_done) > 0.8
run

let cmp_p = v(xcore.cmp_p)
let cmp_n = v(xcore.cmp_n)
let host_cal = v(xseq.host_cal)
let host_done = v(xseq.host_done)
let host_failed = v(xseq.host_failed)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata calibration_search.dat cmp_en calh dec dvalid dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcm
+ cmp_p cmp_n trimreg4 trimreg3 trimreg2 trimreg1 trimreg0 host_cal host_done host_failed
+ xcore.xhp.a1 xcore.xhp.a2 xcore.xhp.a3 xcore.xhp.a4 xcore.xhp.a5 xcore.xhp.a6 xcore.xhp.a7
+ xcore.xhp.a8 xcore.xhp.b1 xcore.xhp.b2 xcore.xhp.b3 xcore.xhp.b4 xcore.xhp.b5 xcore.xhp.b6
+ xcore.xhp.b7 xcore.xhp.b8 xcore.xhp.l9 xcore.xhp.l10 xcore.xhp.l11 xcore.xhp.l12 xcore.xhp.l13
+ xcore.xhp.l14 xcore.xhp.l15 xcore.xhp.l16 xcore.xhp.p2 xcore.xhp.p1 xcore.xhn.a1 xcore.xhn.a2
+ xcore.xhn.a3 xcore.xhn.a4 xcore.xhn.a5 xcore.xhn.a6 xcore.xhn.a7 xcore.xhn.a8 xcore.xhn.b1
+ xcore.xhn.b2 xcore.xhn.b3 xcore.xhn.b4 xcore.xhn.b5 xcore.xhn.b6 xcore.xhn.b7 xcore.xhn.b8
+ xcore.xhn.l9 xcore.xhn.l10 xcore.xhn.l11 xcore.xhn.l12 xcore.xhn.l13 xcore.xhn.l14 xcore.xhn.l15
+ xcore.xhn.l16 xcore.xhn.p2 xcore.xhn.p1
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
