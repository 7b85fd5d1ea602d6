* ALKIR switch gate driver

.subckt alkir_driver IN OUT OUTB VDDA VSSA

* input stage
* The long pull-down makes SLOW fall slowly, so OUT rises late (make delay)
* while a falling IN still reaches OUT through the fast pull-up.
XP1 SLOW IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast break path (108 uA at ss_cold, drive.csv)
XN1 SLOW IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets 180 ps make margin at ff_hot (drive.csv l 1.0 row scaled to l 1.5, about 36 uA at ss_cold)

* gate output
XP2 OUT SLOW VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF rises within 0.8 ns at ss_cold (215 uA at ss_cold, drive.csv)
XN2 OUT SLOW VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF falls in about 100 ps (788 uA at ss_cold, drive.csv)

* complement for dummy switches
XP3 OUTB OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy gates are half size (108 uA at ss_cold, drive.csv)
XN3 OUTB OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
.ends alkir_driver
