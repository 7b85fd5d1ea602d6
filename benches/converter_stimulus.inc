* ALKIR converter bench conditions

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 50 ohm
VREFPS refp_source 0 {vrefp}
RREFP refp_source vrefp 50
VCMS cm_source 0 {vcm}
RVCM cm_source vcm 50
VREFNS refn_source 0 {vrefn}
RREFN refn_source vrefn 50

* input through 200 ohm per side
RINP src_p vinp 200
RINN src_n vinn 200

* clock through 50 ohm, first rising edge at one period
VCLK clk_source 0 pulse(0 {vdd} {1/fclk} 100p 100p {0.5/fclk - 100p} {1/fclk})
RCLK clk_source clk 50

* reset released in the low half of the fourth cycle
VRST rst_n 0 pwl(0 0 {3.75/fclk} 0 {3.75/fclk + 100p} {vddd})

* calibration off and trim at mid-code 16
* These reach the sequencer's inputs through 10 kOhm, so a deck can override
* them with sources of its own on cal and trim4 to trim0.
VCAL cal_default 0 0
RCAL cal_default cal 10k
VTRIM4 trim4_default 0 {vddd}
RTRIM4 trim4_default trim4 10k
VTRIM3 trim3_default 0 0
RTRIM3 trim3_default trim3 10k
VTRIM2 trim2_default 0 0
RTRIM2 trim2_default trim2 10k
VTRIM1 trim1_default 0 0
RTRIM1 trim1_default trim1 10k
VTRIM0 trim0_default 0 0
RTRIM0 trim0_default trim0 10k

* converter core, trimmed from the sequencer's trim register
XCORE vinp vinn vrefp vcm vrefn clk trimreg4 trimreg3 trimreg2 trimreg1 trimreg0
+ clkb dec cmp_en
+ samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 samp8 samp9 samp10 samp11
+ samp12 samp13 samp14 samp15 samp16 samp17 samp18 samp19 samp20 samp21 samp22 samp23
+ park0 park1 park2 park3 park4 park5 park6 park7 park8 park9 park10 park11
+ park12 park13 park14 park15 park16 park17 park18 park19 park20 park21 park22 park23
+ parks1 parks0 up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2
+ dn3 dn4 dn5 dn6 share0 share1 share2 share3 share4 share5 track0 track1
+ track2 track3 track4 track5 conn0 conn1 conn2 conn3 conn4 conn5 split cmprst
+ calh
+ vdda 0
+ alkir_core

* sequencer, most significant bit first in each field
XSEQ clkb rst_n cal dec trim4 trim3 trim2 trim1 trim0
+ samp23 samp22 samp21 samp20 samp19 samp18 samp17 samp16 samp15 samp14 samp13 samp12
+ samp11 samp10 samp9 samp8 samp7 samp6 samp5 samp4 samp3 samp2 samp1 samp0
+ park23 park22 park21 park20 park19 park18 park17 park16 park15 park14 park13 park12
+ park11 park10 park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ parks1 parks0 up6 up5 up4 up3 up2 up1 up0 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 share5 share4 share3 share2 share1 share0 track5 track4
+ track3 track2 track1 track0 conn5 conn4 conn3 conn2 conn1 conn0 split cmprst
+ cmp_en calh dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ trimreg4 trimreg3 trimreg2 trimreg1 trimreg0
+ vddd 0
+ alkir_sequencer_cosim
