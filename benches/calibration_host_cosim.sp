* ALKIR sequencer and calibration host in Icarus through d_cosim

* The subcircuit keeps the name and ports of the product's wrapper, so that
* converter_stimulus.inc connects it unchanged, and a deck includes this file
* in its place. The host's outputs are the inner nodes HOST_CAL, HOST_DONE and
* HOST_FAILED (xseq.host_done from the deck).

.subckt alkir_sequencer_cosim CLKB RST_N CAL DEC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SAMP23 SAMP22 SAMP21 SAMP20 SAMP19
+ SAMP18 SAMP17 SAMP16 SAMP15 SAMP14 SAMP13 SAMP12 SAMP11 SAMP10 SAMP9 SAMP8 SAMP7 SAMP6
+ SAMP5 SAMP4 SAMP3 SAMP2 SAMP1 SAMP0 PARK23 PARK22 PARK21 PARK20 PARK19 PARK18 PARK17
+ PARK16 PARK15 PARK14 PARK13 PARK12 PARK11 PARK10 PARK9 PARK8 PARK7 PARK6 PARK5 PARK4
+ PARK3 PARK2 PARK1 PARK0 PARKS1 PARKS0 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3
+ DN2 DN1 DN0 SHARE5 SHARE4 SHARE3 SHARE2 SHARE1 SHARE0 TRACK5 TRACK4 TRACK3 TRACK2
+ TRACK1 TRACK0 CONN5 CONN4 CONN3 CONN2 CONN1 CONN0 SPLIT CMPRST CMP_EN CALH DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID TRIMREG4 TRIMREG3 TRIMREG2 TRIMREG1 TRIMREG0
+ VDDD VSSD

* inputs sliced at half of vddd
ainput [CLKB RST_N CAL DEC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ [clk_d rst_n_d cal_d dec_d trim4_d trim3_d trim2_d trim1_d trim0_d] sequencer_input
.model sequencer_input adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p)

* sequencer and host, built by make calibration-corners. A missing image is only
* a warning in ngspice and leaves every output low, so the post script must
* find the calibration frames.
asequencer [clk_d rst_n_d cal_d dec_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [samp23_d samp22_d samp21_d samp20_d samp19_d
+ samp18_d samp17_d samp16_d samp15_d samp14_d samp13_d samp12_d samp11_d samp10_d
+ samp9_d samp8_d samp7_d samp6_d samp5_d samp4_d samp3_d samp2_d samp1_d samp0_d
+ park23_d park22_d park21_d park20_d park19_d park18_d park17_d park16_d park15_d
+ park14_d park13_d park12_d park11_d park10_d park9_d park8_d park7_d park6_d park5_d
+ park4_d park3_d park2_d park1_d park0_d parks1_d parks0_d up6_d up5_d up4_d up3_d
+ up2_d up1_d up0_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d share5_d share4_d share3_d
+ share2_d share1_d share0_d track5_d track4_d track3_d track2_d track1_d track0_d
+ conn5_d conn4_d conn3_d conn2_d conn1_d conn0_d split_d cmprst_d cmp_en_d calh_d
+ dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d trimreg4_d trimreg3_d
+ trimreg2_d trimreg1_d trimreg0_d host_cal_d host_done_d host_failed_d] sequencer_logic
.model sequencer_logic d_cosim(simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/alkir_calibration_cosim.vvp"])

* outputs at vddd with 100 ps edges, referred to ground, so VSSD must be at 0 V
aoutput [samp23_d samp22_d samp21_d samp20_d samp19_d samp18_d samp17_d samp16_d
+ samp15_d samp14_d samp13_d samp12_d samp11_d samp10_d samp9_d samp8_d samp7_d samp6_d
+ samp5_d samp4_d samp3_d samp2_d samp1_d samp0_d park23_d park22_d park21_d park20_d
+ park19_d park18_d park17_d park16_d park15_d park14_d park13_d park12_d park11_d
+ park10_d park9_d park8_d park7_d park6_d park5_d park4_d park3_d park2_d park1_d
+ park0_d parks1_d parks0_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn6_d dn5_d
+ dn4_d dn3_d dn2_d dn1_d dn0_d share5_d share4_d share3_d share2_d share1_d share0_d
+ track5_d track4_d track3_d track2_d track1_d track0_d conn5_d conn4_d conn3_d conn2_d
+ conn1_d conn0_d split_d cmprst_d cmp_en_d calh_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d dvalid_d trimreg4_d trimreg3_d trimreg2_d trimreg1_d trimreg0_d
+ host_cal_d host_done_d host_failed_d]
+ [SAMP23 SAMP22 SAMP21 SAMP20 SAMP19 SAMP18 SAMP17 SAMP16 SAMP15 SAMP14 SAMP13 SAMP12
+ SAMP11 SAMP10 SAMP9 SAMP8 SAMP7 SAMP6 SAMP5 SAMP4 SAMP3 SAMP2 SAMP1 SAMP0 PARK23
+ PARK22 PARK21 PARK20 PARK19 PARK18 PARK17 PARK16 PARK15 PARK14 PARK13 PARK12 PARK11
+ PARK10 PARK9 PARK8 PARK7 PARK6 PARK5 PARK4 PARK3 PARK2 PARK1 PARK0 PARKS1 PARKS0 UP6
+ UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SHARE5 SHARE4 SHARE3 SHARE2 SHARE1
+ SHARE0 TRACK5 TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 CONN5 CONN4 CONN3 CONN2 CONN1 CONN0
+ SPLIT CMPRST CMP_EN CALH DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID TRIMREG4
+ TRIMREG3 TRIMREG2 TRIMREG1 TRIMREG0 HOST_CAL HOST_DONE HOST_FAILED]
+ sequencer_output
.model sequencer_output dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p)

.ends alkir_sequencer_cosim
