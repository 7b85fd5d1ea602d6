* ALKIR bootstrapped sampling gate

.subckt alkir_bootstrap VIN GATE TRACK VDDA VSSA

* track inverse
* Keep OFF high until PG has dropped, so XNB still holds BOT and XNG still
* holds GATE when XP3 opens. If BOT rises first, TOP climbs above VDDA
* while GATE is at ground and XPT and XP3 see more than 1.95 V at ff_hot.
XPI OFF TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, so the trip point is high and OFF falls late on the TRACK edge (108 uA at ss_cold, drive.csv)
XNI OFF TRACK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum (166 uA at ss_cold, drive.csv)

* boot capacitor, charged to VDDA while off
* Its size sets the boost against the gate-side parasitics (about 5 fF):
* 1.49 V least at ss_cold and 1.63 V most at ff_hot, both with little margin.
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XNB BOT OFF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x XN4 (switch_ron.csv), so BOT stays near ground while both conduct on the TRACK edge
XPT VDDA GATE TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge over 25 idle cycles (switch_ron.csv)

* boosted path to the gate while tracking
* XN4 and XN5 take TRACK, not the boosted gate, so BOT is released from VIN
* the moment TRACK falls and XNB never pulls on VIN at the sampling instant.
XP3 GATE PG TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps GATE parasitics low (switch_ron.csv)
XN4 VIN TRACK BOT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds BOT at VIN against the turn-on kick (switch_ron.csv)
XN5 PG TRACK BOT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum (166 uA at ss_cold, drive.csv)
XP8 PG TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum (45 uA at ss_cold, drive.csv)

* gate discharge, cascoded against the boosted level
XNC GATE VDDA MID VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum (166 uA at ss_cold, drive.csv)
XNG MID OFF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow enough that TOP falls with GATE (89 uA at ss_cold, drive.csv)
.ends alkir_bootstrap
