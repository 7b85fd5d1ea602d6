* ALKIR StrongARM comparator with offset trim

.subckt alkir_strongarm CMP_P CMP_N CLKC CMPRST CALH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC
+ VREFP VCM VREFN VDDA VSSA

* clock inverter
MCKP CLKB CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates, about 15 fF (215 uA at ss_cold, drive.csv)
MCKN CLKB CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width for a balanced edge (394 uA at ss_cold, drive.csv)

* tail and input pair
MTAIL TAIL CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch in triode, half the first width: the pair runs at higher gm/ID, so latch offset referred to the input moves less with common mode (trim_search at 0.3 and 0.5 V)
MINP XP CMP_P TAIL VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ width set by offset; a longer pair gave less common-mode shift but an undecided DEC at ss_cold
MINN XN CMP_N TAIL VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as MINP (862 uA at ss_cold, drive.csv)

* integration capacitors
* About 20 fF on each integration node stretches the integration to a few hundred ps,
* which sets the input-referred noise.
XCXP XP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCXN XN VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* regenerative latch
MLPP OUTP OUTN XP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the input width, turns on once X passes one threshold (215 uA at ss_cold, drive.csv)
MLPN OUTN OUTP XN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as MLPP (215 uA at ss_cold, drive.csv)
MLNP OUTP OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS latch width, NMOS carries about twice the current per um (394 uA at ss_cold, drive.csv)
MLNN OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MLNP (394 uA at ss_cold, drive.csv)

* reset to ground while the clock is low
MRXP XP CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, a 6 ns reset window (166 uA at ss_cold, drive.csv)
MRXN XN CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MROP OUTP CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MRON OUTN CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* output inverters
* They keep the SR latch state off OUTP and OUTN, because a state-dependent load there is a
* decision-dependent offset.
MOPP SETB OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter, one NAND input of load (90 uA at ss_cold, drive.csv)
MOPN SETB OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MONP RSTB OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of MOPP (90 uA at ss_cold, drive.csv)
MONN RSTB OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* SR latch, holds DEC while the outputs sit low in reset
MSPA DEC SETB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up, drives the sequencer input (90 uA at ss_cold, drive.csv)
MSPB DEC DECB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up (90 uA at ss_cold, drive.csv)
MSNA DEC SETB DEC_1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum width (331 uA at ss_cold, drive.csv)
MSNB DEC_1 DECB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair (331 uA at ss_cold, drive.csv)
MRPA DECB RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of MSPA (90 uA at ss_cold, drive.csv)
MRPB DECB DEC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of MSPB (90 uA at ss_cold, drive.csv)
MRNA DECB RSTB DECB_1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of MSNA (331 uA at ss_cold, drive.csv)
MRNB DECB_1 DEC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of MSNB (331 uA at ss_cold, drive.csv)

* input reset to VCM
MCRP CMP_P CMPRST VCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width for low injection, 3 kOhm at ss_cold (switch_ron.csv) gives 4 ns into 1.3 pF
MCRN CMP_N CMPRST VCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as MCRP (switch_ron.csv)

* trim enable and sign
MENP ENA CMPRST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter, fan-out of five NAND inputs (90 uA at ss_cold, drive.csv)
MENN ENA CMPRST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MSGP SIGNB TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter (90 uA at ss_cold, drive.csv)
MSGN SIGNB TRIM4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* trim bits: one decoder and one switch set per bit and side
XBH CALH ENA TRIM4 SIGNB TPH TNH VREFP VCM VREFN VDDA VSSA alkir_strongarm_trim_bit wsw=0.42
XB0 TRIM0 ENA TRIM4 SIGNB TP0 TN0 VREFP VCM VREFN VDDA VSSA alkir_strongarm_trim_bit wsw=0.42
XB1 TRIM1 ENA TRIM4 SIGNB TP1 TN1 VREFP VCM VREFN VDDA VSSA alkir_strongarm_trim_bit wsw=0.42
XB2 TRIM2 ENA TRIM4 SIGNB TP2 TN2 VREFP VCM VREFN VDDA VSSA alkir_strongarm_trim_bit wsw=0.42
XB3 TRIM3 ENA TRIM4 SIGNB TP3 TN3 VREFP VCM VREFN VDDA VSSA alkir_strongarm_trim_bit wsw=0.84

* trim units on CMP_P
* A unit of 1.6 um square gives k of 3.1 to 3.4 mV over the corners with 130 fF of top-plate wiring.
XCPH CMP_P TPH sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ half unit for CALH, 0.49 of a unit at tt
XCP0_0 CMP_P TP0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP1_0 CMP_P TP1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP1_1 CMP_P TP1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP2_0 CMP_P TP2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP2_1 CMP_P TP2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP2_2 CMP_P TP2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP2_3 CMP_P TP2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_0 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_1 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_2 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_3 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_4 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_5 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_6 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3_7 CMP_P TP3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* trim units on CMP_N
XCNH CMP_N TNH sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08
XCN0_0 CMP_N TN0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN1_0 CMP_N TN1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN1_1 CMP_N TN1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN2_0 CMP_N TN2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN2_1 CMP_N TN2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN2_2 CMP_N TN2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN2_3 CMP_N TN2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_0 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_1 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_2 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_3 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_4 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_5 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_6 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCN3_7 CMP_N TN3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.ends alkir_strongarm

* Trim bit
* BOTP and BOTN hold at VCM unless BIT and ENA are high. Then sign 0 steps BOTP to VREFP
* and BOTN to VREFN, sign 1 the reverse.
.subckt alkir_strongarm_trim_bit BIT ENA SIGN SIGNB BOTP BOTN VREFP VCM VREFN VDDA VSSA wsw=0.42

* hold at VCM unless enabled
MHPA HOLD BIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up (90 uA at ss_cold, drive.csv)
MHPB HOLD ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up (90 uA at ss_cold, drive.csv)
MHNA HOLD BIT HOLD_1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MHNB HOLD_1 ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* up when the sign is 0
MUPA UP_1 HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up (90 uA at ss_cold, drive.csv)
MUPB UP SIGN UP_1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up (90 uA at ss_cold, drive.csv)
MUNA UP HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MUNB UP SIGN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* down when the sign is 1
MDPA DN_1 HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up (90 uA at ss_cold, drive.csv)
MDPB DN SIGNB DN_1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up (90 uA at ss_cold, drive.csv)
MDNA DN HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)
MDNB DN SIGNB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width (166 uA at ss_cold, drive.csv)

* bottom-plate switches, one set per side
* At 0.7 V and ss_cold an NMOS has 4.1 kOhm um (switch_ron.csv), so 0.42 um on four units
* and 0.84 um on eight give a time constant of 0.3 ns.
MPM BOTP HOLD VCM VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)
MPU BOTP UP VREFP VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)
MPD BOTP DN VREFN VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)
MNM BOTN HOLD VCM VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)
MNU BOTN UP VREFN VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)
MND BOTN DN VREFP VSSA sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ (switch_ron.csv)

.ends alkir_strongarm_trim_bit
