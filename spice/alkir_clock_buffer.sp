* ALKIR clock buffer and gated comparator clock

.subckt alkir_clock_buffer CLK CMP_EN CLKB CLKC VDDA VSSA

* sequencer clock
XP1 CLKI CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the 50 ohm line (108 uA at ss_cold, drive.csv)
XN1 CLKI CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XP1 (197 uA at ss_cold, drive.csv)
XP2 CLKB CLKI VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bridge plus 10 fF wire plus NAND input (215 uA at ss_cold, drive.csv)
XN2 CLKB CLKI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XP2 (394 uA at ss_cold, drive.csv)

* gated comparator clock; CMP_EN moves only while CLK is low, so no glitch
XP3 GATED CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up (108 uA at ss_cold, drive.csv)
XP4 GATED CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up (108 uA at ss_cold, drive.csv)
XN3 GATED CLKB STACK VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, twice the inverter (394 uA at ss_cold, drive.csv)
XN4 STACK CMP_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, twice the inverter (394 uA at ss_cold, drive.csv)
XP5 CLKC GATED VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 40 fF comparator clock, 100 ps rise (323 uA at ss_cold, drive.csv)
XN5 CLKC GATED VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XP5 (591 uA at ss_cold, drive.csv)
.ends alkir_clock_buffer
