* ALKIR tap net switches

.subckt alkir_tap_switches NET VIN GATE H VREFP VCM VREFN GSH GSHB GP GM GN VSSA
+ units=4 wdum=0.42
.param wref={max(0.42, 0.25*units)}

* sampling switch, gate from alkir_bootstrap
XSAMP NET GATE VIN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3 kohm at 1.45 V boost, tap tau 0.3 ns (switch_ron.csv)

* share switch and its dummy on H
* The top plate floats when the share opens, so nearly all channel charge
* goes to H. The dummy is therefore full size and absorbs all of it.
XSH NET GSH H VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 11 kohm at 0.7 V, ss_cold (switch_ron.csv), twice the minimum dummy
XSHD H GSHB H VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same channel charge as XSH (331 uA at ss_cold, drive.csv)

* reference and common-mode switches
XP NET GP VREFP VSSA sky130_fd_pr__nfet_01v8 w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ 6.4 kohm um at 0.7 V, ss_cold (switch_ron.csv)
XM NET GM VCM VSSA sky130_fd_pr__nfet_01v8 w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ same width as XP (switch_ron.csv)
XN NET GN VREFN VSSA sky130_fd_pr__nfet_01v8 w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ same width as XP (switch_ron.csv)

* junction dummy that balances net capacitance
XDUM NET VSSA NET VSSA sky130_fd_pr__nfet_01v8 w={wdum} l=0.15 ad={0.29*wdum} as={0.29*wdum} pd={2*wdum+0.58} ps={2*wdum+0.58} $ width set per tap in alkir_half
.ends alkir_tap_switches
