* ALKIR subbank top plate switches

.subckt alkir_top_switches TOP CMP VCM GTRK GCON VSSA

* track switch, in series with every tap while it samples or shares
XTRK TOP GTRK VCM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 kohm at 0.4 V, ss_cold (switch_ron.csv)

* connect switch, in the DAC settling path
XCON TOP GCON CMP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.7 kohm at 0.4 V, ss_cold (switch_ron.csv)
.ends alkir_top_switches
