* ALKIR converter core

.subckt alkir_core VINP VINN VREFP VCM VREFN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CLKB DEC CMP_EN
+ SAMP0 SAMP1 SAMP2 SAMP3 SAMP4 SAMP5 SAMP6 SAMP7 SAMP8 SAMP9 SAMP10 SAMP11
+ SAMP12 SAMP13 SAMP14 SAMP15 SAMP16 SAMP17 SAMP18 SAMP19 SAMP20 SAMP21 SAMP22 SAMP23
+ PARK0 PARK1 PARK2 PARK3 PARK4 PARK5 PARK6 PARK7 PARK8 PARK9 PARK10 PARK11
+ PARK12 PARK13 PARK14 PARK15 PARK16 PARK17 PARK18 PARK19 PARK20 PARK21 PARK22 PARK23
+ PARKS1 PARKS0 UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2
+ DN3 DN4 DN5 DN6
+ SHARE0 SHARE1 SHARE2 SHARE3 SHARE4 SHARE5 TRACK0 TRACK1 TRACK2 TRACK3 TRACK4 TRACK5
+ CONN0 CONN1 CONN2 CONN3 CONN4 CONN5 SPLIT CMPRST CALH
+ VDDA VSSA
+ cw_gate=30f cw_cmp=20f

* Each driver serves the same switch in both halves, so its wire runs across the
* pair of arrays (about 150 um at 0.2 fF/um).

* sampling gates
XDSMP0 SAMP0 GSMP0 GSMPB0 VDDA VSSA alkir_driver
XDSMP1 SAMP1 GSMP1 GSMPB1 VDDA VSSA alkir_driver
XDSMP2 SAMP2 GSMP2 GSMPB2 VDDA VSSA alkir_driver
XDSMP3 SAMP3 GSMP3 GSMPB3 VDDA VSSA alkir_driver
XDSMP4 SAMP4 GSMP4 GSMPB4 VDDA VSSA alkir_driver
XDSMP5 SAMP5 GSMP5 GSMPB5 VDDA VSSA alkir_driver
XDSMP6 SAMP6 GSMP6 GSMPB6 VDDA VSSA alkir_driver
XDSMP7 SAMP7 GSMP7 GSMPB7 VDDA VSSA alkir_driver
XDSMP8 SAMP8 GSMP8 GSMPB8 VDDA VSSA alkir_driver
XDSMP9 SAMP9 GSMP9 GSMPB9 VDDA VSSA alkir_driver
XDSMP10 SAMP10 GSMP10 GSMPB10 VDDA VSSA alkir_driver
XDSMP11 SAMP11 GSMP11 GSMPB11 VDDA VSSA alkir_driver
XDSMP12 SAMP12 GSMP12 GSMPB12 VDDA VSSA alkir_driver
XDSMP13 SAMP13 GSMP13 GSMPB13 VDDA VSSA alkir_driver
XDSMP14 SAMP14 GSMP14 GSMPB14 VDDA VSSA alkir_driver
XDSMP15 SAMP15 GSMP15 GSMPB15 VDDA VSSA alkir_driver
XDSMP16 SAMP16 GSMP16 GSMPB16 VDDA VSSA alkir_driver
XDSMP17 SAMP17 GSMP17 GSMPB17 VDDA VSSA alkir_driver
XDSMP18 SAMP18 GSMP18 GSMPB18 VDDA VSSA alkir_driver
XDSMP19 SAMP19 GSMP19 GSMPB19 VDDA VSSA alkir_driver
XDSMP20 SAMP20 GSMP20 GSMPB20 VDDA VSSA alkir_driver
XDSMP21 SAMP21 GSMP21 GSMPB21 VDDA VSSA alkir_driver
XDSMP22 SAMP22 GSMP22 GSMPB22 VDDA VSSA alkir_driver
XDSMP23 SAMP23 GSMP23 GSMPB23 VDDA VSSA alkir_driver

* tap VCM gates
XDPRK0 PARK0 GPRK0 GPRKB0 VDDA VSSA alkir_driver
XDPRK1 PARK1 GPRK1 GPRKB1 VDDA VSSA alkir_driver
XDPRK2 PARK2 GPRK2 GPRKB2 VDDA VSSA alkir_driver
XDPRK3 PARK3 GPRK3 GPRKB3 VDDA VSSA alkir_driver
XDPRK4 PARK4 GPRK4 GPRKB4 VDDA VSSA alkir_driver
XDPRK5 PARK5 GPRK5 GPRKB5 VDDA VSSA alkir_driver
XDPRK6 PARK6 GPRK6 GPRKB6 VDDA VSSA alkir_driver
XDPRK7 PARK7 GPRK7 GPRKB7 VDDA VSSA alkir_driver
XDPRK8 PARK8 GPRK8 GPRKB8 VDDA VSSA alkir_driver
XDPRK9 PARK9 GPRK9 GPRKB9 VDDA VSSA alkir_driver
XDPRK10 PARK10 GPRK10 GPRKB10 VDDA VSSA alkir_driver
XDPRK11 PARK11 GPRK11 GPRKB11 VDDA VSSA alkir_driver
XDPRK12 PARK12 GPRK12 GPRKB12 VDDA VSSA alkir_driver
XDPRK13 PARK13 GPRK13 GPRKB13 VDDA VSSA alkir_driver
XDPRK14 PARK14 GPRK14 GPRKB14 VDDA VSSA alkir_driver
XDPRK15 PARK15 GPRK15 GPRKB15 VDDA VSSA alkir_driver
XDPRK16 PARK16 GPRK16 GPRKB16 VDDA VSSA alkir_driver
XDPRK17 PARK17 GPRK17 GPRKB17 VDDA VSSA alkir_driver
XDPRK18 PARK18 GPRK18 GPRKB18 VDDA VSSA alkir_driver
XDPRK19 PARK19 GPRK19 GPRKB19 VDDA VSSA alkir_driver
XDPRK20 PARK20 GPRK20 GPRKB20 VDDA VSSA alkir_driver
XDPRK21 PARK21 GPRK21 GPRKB21 VDDA VSSA alkir_driver
XDPRK22 PARK22 GPRK22 GPRKB22 VDDA VSSA alkir_driver
XDPRK23 PARK23 GPRK23 GPRKB23 VDDA VSSA alkir_driver
XDPRKS1 PARKS1 GPRKS1 GPRKSB1 VDDA VSSA alkir_driver
XDPRKS0 PARKS0 GPRKS0 GPRKSB0 VDDA VSSA alkir_driver

* reference gates
XDUP0 UP0 GUP0 GUPB0 VDDA VSSA alkir_driver
XDUP1 UP1 GUP1 GUPB1 VDDA VSSA alkir_driver
XDUP2 UP2 GUP2 GUPB2 VDDA VSSA alkir_driver
XDUP3 UP3 GUP3 GUPB3 VDDA VSSA alkir_driver
XDUP4 UP4 GUP4 GUPB4 VDDA VSSA alkir_driver
XDUP5 UP5 GUP5 GUPB5 VDDA VSSA alkir_driver
XDUP6 UP6 GUP6 GUPB6 VDDA VSSA alkir_driver
XDDN0 DN0 GDN0 GDNB0 VDDA VSSA alkir_driver
XDDN1 DN1 GDN1 GDNB1 VDDA VSSA alkir_driver
XDDN2 DN2 GDN2 GDNB2 VDDA VSSA alkir_driver
XDDN3 DN3 GDN3 GDNB3 VDDA VSSA alkir_driver
XDDN4 DN4 GDN4 GDNB4 VDDA VSSA alkir_driver
XDDN5 DN5 GDN5 GDNB5 VDDA VSSA alkir_driver
XDDN6 DN6 GDN6 GDNB6 VDDA VSSA alkir_driver

* share, track, connect and split gates
XDSH0 SHARE0 GSH0 GSHB0 VDDA VSSA alkir_driver
XDSH1 SHARE1 GSH1 GSHB1 VDDA VSSA alkir_driver
XDSH2 SHARE2 GSH2 GSHB2 VDDA VSSA alkir_driver
XDSH3 SHARE3 GSH3 GSHB3 VDDA VSSA alkir_driver
XDSH4 SHARE4 GSH4 GSHB4 VDDA VSSA alkir_driver
XDSH5 SHARE5 GSH5 GSHB5 VDDA VSSA alkir_driver
XDTK0 TRACK0 GTK0 GTKB0 VDDA VSSA alkir_driver
XDTK1 TRACK1 GTK1 GTKB1 VDDA VSSA alkir_driver
XDTK2 TRACK2 GTK2 GTKB2 VDDA VSSA alkir_driver
XDTK3 TRACK3 GTK3 GTKB3 VDDA VSSA alkir_driver
XDTK4 TRACK4 GTK4 GTKB4 VDDA VSSA alkir_driver
XDTK5 TRACK5 GTK5 GTKB5 VDDA VSSA alkir_driver
XDCN0 CONN0 GCN0 GCNB0 VDDA VSSA alkir_driver
XDCN1 CONN1 GCN1 GCNB1 VDDA VSSA alkir_driver
XDCN2 CONN2 GCN2 GCNB2 VDDA VSSA alkir_driver
XDCN3 CONN3 GCN3 GCNB3 VDDA VSSA alkir_driver
XDCN4 CONN4 GCN4 GCNB4 VDDA VSSA alkir_driver
XDCN5 CONN5 GCN5 GCNB5 VDDA VSSA alkir_driver
XDSPL SPLIT GSPL GSPLB VDDA VSSA alkir_driver
XDRST CMPRST GRST GRSTB VDDA VSSA alkir_driver
XDCALH CALH GCALH GCALHB VDDA VSSA alkir_driver

* estimated gate wires
CWGSMP0 GSMP0 VSSA {cw_gate}
CWGSMP1 GSMP1 VSSA {cw_gate}
CWGSMP2 GSMP2 VSSA {cw_gate}
CWGSMP3 GSMP3 VSSA {cw_gate}
CWGSMP4 GSMP4 VSSA {cw_gate}
CWGSMP5 GSMP5 VSSA {cw_gate}
CWGSMP6 GSMP6 VSSA {cw_gate}
CWGSMP7 GSMP7 VSSA {cw_gate}
CWGSMP8 GSMP8 VSSA {cw_gate}
CWGSMP9 GSMP9 VSSA {cw_gate}
CWGSMP10 GSMP10 VSSA {cw_gate}
CWGSMP11 GSMP11 VSSA {cw_gate}
CWGSMP12 GSMP12 VSSA {cw_gate}
CWGSMP13 GSMP13 VSSA {cw_gate}
CWGSMP14 GSMP14 VSSA {cw_gate}
CWGSMP15 GSMP15 VSSA {cw_gate}
CWGSMP16 GSMP16 VSSA {cw_gate}
CWGSMP17 GSMP17 VSSA {cw_gate}
CWGSMP18 GSMP18 VSSA {cw_gate}
CWGSMP19 GSMP19 VSSA {cw_gate}
CWGSMP20 GSMP20 VSSA {cw_gate}
CWGSMP21 GSMP21 VSSA {cw_gate}
CWGSMP22 GSMP22 VSSA {cw_gate}
CWGSMP23 GSMP23 VSSA {cw_gate}
CWGPRK0 GPRK0 VSSA {cw_gate}
CWGPRK1 GPRK1 VSSA {cw_gate}
CWGPRK2 GPRK2 VSSA {cw_gate}
CWGPRK3 GPRK3 VSSA {cw_gate}
CWGPRK4 GPRK4 VSSA {cw_gate}
CWGPRK5 GPRK5 VSSA {cw_gate}
CWGPRK6 GPRK6 VSSA {cw_gate}
CWGPRK7 GPRK7 VSSA {cw_gate}
CWGPRK8 GPRK8 VSSA {cw_gate}
CWGPRK9 GPRK9 VSSA {cw_gate}
CWGPRK10 GPRK10 VSSA {cw_gate}
CWGPRK11 GPRK11 VSSA {cw_gate}
CWGPRK12 GPRK12 VSSA {cw_gate}
CWGPRK13 GPRK13 VSSA {cw_gate}
CWGPRK14 GPRK14 VSSA {cw_gate}
CWGPRK15 GPRK15 VSSA {cw_gate}
CWGPRK16 GPRK16 VSSA {cw_gate}
CWGPRK17 GPRK17 VSSA {cw_gate}
CWGPRK18 GPRK18 VSSA {cw_gate}
CWGPRK19 GPRK19 VSSA {cw_gate}
CWGPRK20 GPRK20 VSSA {cw_gate}
CWGPRK21 GPRK21 VSSA {cw_gate}
CWGPRK22 GPRK22 VSSA {cw_gate}
CWGPRK23 GPRK23 VSSA {cw_gate}
CWGPRKS1 GPRKS1 VSSA {cw_gate}
CWGPRKS0 GPRKS0 VSSA {cw_gate}
CWGUP0 GUP0 VSSA {cw_gate}
CWGUP1 GUP1 VSSA {cw_gate}
CWGUP2 GUP2 VSSA {cw_gate}
CWGUP3 GUP3 VSSA {cw_gate}
CWGUP4 GUP4 VSSA {cw_gate}
CWGUP5 GUP5 VSSA {cw_gate}
CWGUP6 GUP6 VSSA {cw_gate}
CWGDN0 GDN0 VSSA {cw_gate}
CWGDN1 GDN1 VSSA {cw_gate}
CWGDN2 GDN2 VSSA {cw_gate}
CWGDN3 GDN3 VSSA {cw_gate}
CWGDN4 GDN4 VSSA {cw_gate}
CWGDN5 GDN5 VSSA {cw_gate}
CWGDN6 GDN6 VSSA {cw_gate}
CWGSH0 GSH0 VSSA {cw_gate}
CWGSH1 GSH1 VSSA {cw_gate}
CWGSH2 GSH2 VSSA {cw_gate}
CWGSH3 GSH3 VSSA {cw_gate}
CWGSH4 GSH4 VSSA {cw_gate}
CWGSH5 GSH5 VSSA {cw_gate}
CWGSHB0 GSHB0 VSSA {cw_gate}
CWGSHB1 GSHB1 VSSA {cw_gate}
CWGSHB2 GSHB2 VSSA {cw_gate}
CWGSHB3 GSHB3 VSSA {cw_gate}
CWGSHB4 GSHB4 VSSA {cw_gate}
CWGSHB5 GSHB5 VSSA {cw_gate}
CWGTK0 GTK0 VSSA {cw_gate}
CWGTK1 GTK1 VSSA {cw_gate}
CWGTK2 GTK2 VSSA {cw_gate}
CWGTK3 GTK3 VSSA {cw_gate}
CWGTK4 GTK4 VSSA {cw_gate}
CWGTK5 GTK5 VSSA {cw_gate}
CWGCN0 GCN0 VSSA {cw_gate}
CWGCN1 GCN1 VSSA {cw_gate}
CWGCN2 GCN2 VSSA {cw_gate}
CWGCN3 GCN3 VSSA {cw_gate}
CWGCN4 GCN4 VSSA {cw_gate}
CWGCN5 GCN5 VSSA {cw_gate}
CWGSPL GSPL VSSA {cw_gate}

* half P takes UP to VREFP, half N takes UP to VREFN
XHP VINP CMP_P VREFP VCM VREFN VDDA VSSA
+ GSMP0 GSMP1 GSMP2 GSMP3 GSMP4 GSMP5 GSMP6 GSMP7 GSMP8 GSMP9 GSMP10 GSMP11
+ GSMP12 GSMP13 GSMP14 GSMP15 GSMP16 GSMP17 GSMP18 GSMP19 GSMP20 GSMP21 GSMP22 GSMP23
+ GPRK0 GPRK1 GPRK2 GPRK3 GPRK4 GPRK5 GPRK6 GPRK7 GPRK8 GPRK9 GPRK10 GPRK11
+ GPRK12 GPRK13 GPRK14 GPRK15 GPRK16 GPRK17 GPRK18 GPRK19 GPRK20 GPRK21 GPRK22 GPRK23
+ GPRKS1 GPRKS0 GUP0 GUP1 GUP2 GUP3 GUP4 GUP5 GUP6 GDN0 GDN1 GDN2
+ GDN3 GDN4 GDN5 GDN6 GSH0 GSH1 GSH2 GSH3 GSH4 GSH5 GSHB0 GSHB1
+ GSHB2 GSHB3 GSHB4 GSHB5 GTK0 GTK1 GTK2 GTK3 GTK4 GTK5 GCN0 GCN1
+ GCN2 GCN3 GCN4 GCN5 GSPL
+ alkir_half
XHN VINN CMP_N VREFP VCM VREFN VDDA VSSA
+ GSMP0 GSMP1 GSMP2 GSMP3 GSMP4 GSMP5 GSMP6 GSMP7 GSMP8 GSMP9 GSMP10 GSMP11
+ GSMP12 GSMP13 GSMP14 GSMP15 GSMP16 GSMP17 GSMP18 GSMP19 GSMP20 GSMP21 GSMP22 GSMP23
+ GPRK0 GPRK1 GPRK2 GPRK3 GPRK4 GPRK5 GPRK6 GPRK7 GPRK8 GPRK9 GPRK10 GPRK11
+ GPRK12 GPRK13 GPRK14 GPRK15 GPRK16 GPRK17 GPRK18 GPRK19 GPRK20 GPRK21 GPRK22 GPRK23
+ GPRKS1 GPRKS0 GDN0 GDN1 GDN2 GDN3 GDN4 GDN5 GDN6 GUP0 GUP1 GUP2
+ GUP3 GUP4 GUP5 GUP6 GSH0 GSH1 GSH2 GSH3 GSH4 GSH5 GSHB0 GSHB1
+ GSHB2 GSHB3 GSHB4 GSHB5 GTK0 GTK1 GTK2 GTK3 GTK4 GTK5 GCN0 GCN1
+ GCN2 GCN3 GCN4 GCN5 GSPL
+ alkir_half

* comparator inputs
CWCMPP CMP_P VSSA {cw_cmp}
CWCMPN CMP_N VSSA {cw_cmp}
XCMP CMP_P CMP_N CLKC GRST GCALH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VREFP VCM VREFN VDDA VSSA
+ alkir_strongarm

* clocks
XCLK CLK CMP_EN CLKB CLKC VDDA VSSA alkir_clock_buffer
.ends alkir_core
