* ALKIR half circuit

.subckt alkir_half VIN CMP VREFP VCM VREFN VDDA VSSA
+ SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8 SMP9 SMP10 SMP11
+ SMP12 SMP13 SMP14 SMP15 SMP16 SMP17 SMP18 SMP19 SMP20 SMP21 SMP22 SMP23
+ PRK0 PRK1 PRK2 PRK3 PRK4 PRK5 PRK6 PRK7 PRK8 PRK9 PRK10 PRK11
+ PRK12 PRK13 PRK14 PRK15 PRK16 PRK17 PRK18 PRK19 PRK20 PRK21 PRK22 PRK23
+ PRKS1 PRKS0 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GN0 GN1 GN2
+ GN3 GN4 GN5 GN6 SH0 SH1 SH2 SH3 SH4 SH5 SHB0 SHB1
+ SHB2 SHB3 SHB4 SHB5 TK0 TK1 TK2 TK3 TK4 TK5 CN0 CN1
+ CN2 CN3 CN4 CN5 SPL
+ wdum=3.1 cw_tap=4f cw_top=5f cw_in=40f

* Tap nets are named by bank and tap (A = MSBa, B = MSBb, L = LSB). Pieces of one
* tap share a net here. Tap 16 keeps one unit on its own net, and its 2-unit and
* 1-unit pieces (P2, P1) join it through the split switches.
XARR TOP_A_A TOP_A_B TOP_B_A TOP_B_B TOP_L_C TOP_L_D H VCM
+ A1 A1 A2 A2 A3 A3 A4 A4
+ A5 A5 A6 A6 A7 A7 A8 A8
+ B1 B1 B2 B2 B3 B3 B4 B4
+ B5 B5 B6 B6 B7 B7 B8 B8
+ L9 L9 L10 L10 L11 L11 L12 L12
+ L13 L13 L14 L14 L15 L15 L16 P2 P1 VSSA
+ alkir_cdac_array

* top plates
XTOP0 TOP_A_A CMP VCM TK0 CN0 VSSA alkir_top_switches
XTOP1 TOP_A_B CMP VCM TK1 CN1 VSSA alkir_top_switches
XTOP2 TOP_B_A CMP VCM TK2 CN2 VSSA alkir_top_switches
XTOP3 TOP_B_B CMP VCM TK3 CN3 VSSA alkir_top_switches
XTOP4 TOP_L_C CMP VCM TK4 CN4 VSSA alkir_top_switches
XTOP5 TOP_L_D CMP VCM TK5 CN5 VSSA alkir_top_switches

* samplers and tap switches, t = 0 to 23
* Tap 16 never moves in the SAR, so its reference switches stay off and are
* minimum width.
XBA1 VIN GA1 SMP0 VDDA VSSA alkir_bootstrap
XTA1 A1 VIN GA1 H VREFP VCM VREFN SH0 SHB0 GP0 PRK0 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA2 VIN GA2 SMP1 VDDA VSSA alkir_bootstrap
XTA2 A2 VIN GA2 H VREFP VCM VREFN SH0 SHB0 GP0 PRK1 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA3 VIN GA3 SMP2 VDDA VSSA alkir_bootstrap
XTA3 A3 VIN GA3 H VREFP VCM VREFN SH0 SHB0 GP0 PRK2 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA4 VIN GA4 SMP3 VDDA VSSA alkir_bootstrap
XTA4 A4 VIN GA4 H VREFP VCM VREFN SH0 SHB0 GP0 PRK3 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA5 VIN GA5 SMP4 VDDA VSSA alkir_bootstrap
XTA5 A5 VIN GA5 H VREFP VCM VREFN SH1 SHB1 GP0 PRK4 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA6 VIN GA6 SMP5 VDDA VSSA alkir_bootstrap
XTA6 A6 VIN GA6 H VREFP VCM VREFN SH1 SHB1 GP0 PRK5 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA7 VIN GA7 SMP6 VDDA VSSA alkir_bootstrap
XTA7 A7 VIN GA7 H VREFP VCM VREFN SH1 SHB1 GP0 PRK6 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBA8 VIN GA8 SMP7 VDDA VSSA alkir_bootstrap
XTA8 A8 VIN GA8 H VREFP VCM VREFN SH1 SHB1 GP0 PRK7 GN0 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB1 VIN GB1 SMP8 VDDA VSSA alkir_bootstrap
XTB1 B1 VIN GB1 H VREFP VCM VREFN SH2 SHB2 GP1 PRK8 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB2 VIN GB2 SMP9 VDDA VSSA alkir_bootstrap
XTB2 B2 VIN GB2 H VREFP VCM VREFN SH2 SHB2 GP1 PRK9 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB3 VIN GB3 SMP10 VDDA VSSA alkir_bootstrap
XTB3 B3 VIN GB3 H VREFP VCM VREFN SH2 SHB2 GP1 PRK10 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB4 VIN GB4 SMP11 VDDA VSSA alkir_bootstrap
XTB4 B4 VIN GB4 H VREFP VCM VREFN SH2 SHB2 GP1 PRK11 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB5 VIN GB5 SMP12 VDDA VSSA alkir_bootstrap
XTB5 B5 VIN GB5 H VREFP VCM VREFN SH3 SHB3 GP1 PRK12 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB6 VIN GB6 SMP13 VDDA VSSA alkir_bootstrap
XTB6 B6 VIN GB6 H VREFP VCM VREFN SH3 SHB3 GP1 PRK13 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB7 VIN GB7 SMP14 VDDA VSSA alkir_bootstrap
XTB7 B7 VIN GB7 H VREFP VCM VREFN SH3 SHB3 GP1 PRK14 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBB8 VIN GB8 SMP15 VDDA VSSA alkir_bootstrap
XTB8 B8 VIN GB8 H VREFP VCM VREFN SH3 SHB3 GP1 PRK15 GN1 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL9 VIN GL9 SMP16 VDDA VSSA alkir_bootstrap
XTL9 L9 VIN GL9 H VREFP VCM VREFN SH4 SHB4 GP2 PRK16 GN2 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL10 VIN GL10 SMP17 VDDA VSSA alkir_bootstrap
XTL10 L10 VIN GL10 H VREFP VCM VREFN SH4 SHB4 GP2 PRK17 GN2 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL11 VIN GL11 SMP18 VDDA VSSA alkir_bootstrap
XTL11 L11 VIN GL11 H VREFP VCM VREFN SH4 SHB4 GP2 PRK18 GN2 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL12 VIN GL12 SMP19 VDDA VSSA alkir_bootstrap
XTL12 L12 VIN GL12 H VREFP VCM VREFN SH4 SHB4 GP2 PRK19 GN2 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL13 VIN GL13 SMP20 VDDA VSSA alkir_bootstrap
XTL13 L13 VIN GL13 H VREFP VCM VREFN SH5 SHB5 GP3 PRK20 GN3 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL14 VIN GL14 SMP21 VDDA VSSA alkir_bootstrap
XTL14 L14 VIN GL14 H VREFP VCM VREFN SH5 SHB5 GP3 PRK21 GN3 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL15 VIN GL15 SMP22 VDDA VSSA alkir_bootstrap
XTL15 L15 VIN GL15 H VREFP VCM VREFN SH5 SHB5 GP4 PRK22 GN4 VSSA alkir_tap_switches units=4 wdum={wdum}
XBL16 VIN GL16 SMP23 VDDA VSSA alkir_bootstrap
XTL16 L16 VIN GL16 H VREFP VCM VREFN SH5 SHB5 VSSA PRK23 VSSA VSSA alkir_tap_switches units=1 wdum=0.42

* tap 16 pieces
* The split switches and piece switches are kept small because every femtofarad
* on tap 16 must be matched by the junction dummy (wdum) of the other 23 taps.
* With these sizes wdum = 3.1 um matches tap 16 within 0.1 fF at 0.4 V (AC run
* at tt, 4.77 fF of switches on a plain tap before the dummy is widened).
XSPL2 L16 SPL P2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 28 fF piece, 0.25 ns at 0.7 V and ss_cold (switch_ron.csv)
XSPL1 L16 SPL P1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 14 fF piece, minimum width (switch_ron.csv)
XP2P P2 GP5 VREFP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 28 fF at 15 kohm, 0.4 ns (switch_ron.csv)
XP2M P2 PRKS1 VCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP2P (switch_ron.csv)
XP2N P2 GN5 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP2P (switch_ron.csv)
XP1P P1 GP6 VREFP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width (switch_ron.csv)
XP1M P1 PRKS0 VCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width (switch_ron.csv)
XP1N P1 GN6 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width (switch_ron.csv)

* estimated wires at 0.2 fF/um from the array's edge to the switches, whose
* routes inside the array come from its extraction
CWA1 A1 VSSA {cw_tap}
CWA2 A2 VSSA {cw_tap}
CWA3 A3 VSSA {cw_tap}
CWA4 A4 VSSA {cw_tap}
CWA5 A5 VSSA {cw_tap}
CWA6 A6 VSSA {cw_tap}
CWA7 A7 VSSA {cw_tap}
CWA8 A8 VSSA {cw_tap}
CWB1 B1 VSSA {cw_tap}
CWB2 B2 VSSA {cw_tap}
CWB3 B3 VSSA {cw_tap}
CWB4 B4 VSSA {cw_tap}
CWB5 B5 VSSA {cw_tap}
CWB6 B6 VSSA {cw_tap}
CWB7 B7 VSSA {cw_tap}
CWB8 B8 VSSA {cw_tap}
CWL9 L9 VSSA {cw_tap}
CWL10 L10 VSSA {cw_tap}
CWL11 L11 VSSA {cw_tap}
CWL12 L12 VSSA {cw_tap}
CWL13 L13 VSSA {cw_tap}
CWL14 L14 VSSA {cw_tap}
CWL15 L15 VSSA {cw_tap}
CWL16 L16 VSSA {cw_tap}
CWTOP0 TOP_A_A VSSA {cw_top}
CWTOP1 TOP_A_B VSSA {cw_top}
CWTOP2 TOP_B_A VSSA {cw_top}
CWTOP3 TOP_B_B VSSA {cw_top}
CWTOP4 TOP_L_C VSSA {cw_top}
CWTOP5 TOP_L_D VSSA {cw_top}

* H balance
* The share ratio is C_H over C_H plus a subbank, parasitics included. Inside
* the drawn array H lies on CH's bottom plates, wired like eight tap nets, so
* outside it H carries eight tap routes of wire and one junction dummy for the
* part of its switches that the taps lack.
CWH H VSSA {8*cw_tap} $ rail joining the 16 H pins to the share switches, laid to eight tap routes
XHBAL H VSSA H VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ junction dummy as XDUM, 2.0 fF at tt (share_ratio AC run)
CWIN VIN VSSA {cw_in}
.ends alkir_half
