ALKIR sequencer through d_cosim, control bus timing and SAR codes
.include $ROOT/benches/alkir_sequencer_cosim.sp

* supply and 50 ohm clock, first rising edge at one period
VDDD vddd 0 {vddd}
VCLK clk_source 0 pulse(0 {vddd} {1/fclk} 100p 100p {0.5/fclk - 100p} {1/fclk})
RCLK clk_source clkb 50
CCLK clkb 0 20f

* reset released in the low half of the fourth cycle, so cycle 0 starts at the sixth rising edge
VRST rst_n 0 pwl(0 0 {3.75/fclk} 0 {3.75/fclk + 100p} {vddd})
VCAL cal 0 0

* trim code 16, then 17 from early in cycle 24, which the register takes at the
* rising edge that starts cycle 32
VTRIM4 trim4 0 {vddd}
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 pwl(0 0 {30.3/fclk} 0 {30.3/fclk + 100p} {vddd})

XSEQ clkb rst_n cal dec trim4 trim3 trim2 trim1 trim0 samp23 samp22 samp21 samp20 samp19
+ samp18 samp17 samp16 samp15
+ samp14 samp13 samp12 samp11 samp10 samp9 samp8 samp7 samp6 samp5 samp4 samp3 samp2
+ samp1 samp0 park23 park22 park21 park20 park19 park18 park17 park16 park15 park14
+ park13 park12 park11 park10 park9 park8 park7 park6 park5 park4 park3 park2 park1
+ park0 parks1 parks0 up6 up5 up4 up3 up2 up1 up0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 share5
+ share4 share3 share2 share1 share0 track5 track4 track3 track2 track1 track0 conn5
+ conn4 conn3 conn2 conn1 conn0 split cmprst cmp_en calh dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 dvalid trimreg4 trimreg3 trimreg2 trimreg1 trimreg0 vddd 0
+ alkir_sequencer_cosim

* held input in LSB, one value per conversion, changed between conversions
VHELD held 0 pwl(0 47.97
+ {34/fclk} 47.97 {34/fclk + 1n} -33.3
+ {50/fclk} -33.3 {50/fclk + 1n} 63.99
+ {66/fclk} 63.99 {66/fclk + 1n} -63.5
+ {82/fclk} -63.5 {82/fclk + 1n} 47.97
+ {98/fclk} 47.97 {98/fclk + 1n} 0.5
+ {114/fclk} 0.5 {114/fclk + 1n} -0.5)

* ideal comparator against the groups as they move (32, 16, 8, 4, 2 and 1 LSB)
BDAC dac 0 V = (32 * (v(up0) - v(dn0) + v(up1) - v(dn1)) + 16 * (v(up2) - v(dn2))
+ + 8 * (v(up3) - v(dn3)) + 4 * (v(up4) - v(dn4)) + 2 * (v(up5) - v(dn5))
+ + (v(up6) - v(dn6))) / {vddd}
BCMP dec_ideal 0 V = {vddd / 2} * (1 + tanh(100 * (v(held) - v(dac))))
RDEC dec_ideal dec 1k
CDEC dec 0 10f

* output code as a number
BCODE code 0 V = 64 * (v(dout6) > {vddd / 2}) + 32 * (v(dout5) > {vddd / 2})
+ + 16 * (v(dout4) > {vddd / 2}) + 8 * (v(dout3) > {vddd / 2}) + 4 * (v(dout2) > {vddd / 2})
+ + 2 * (v(dout1) > {vddd / 2}) + (v(dout0) > {vddd / 2})

.save v(clkb) v(samp0) v(share0) v(track0) v(conn0) v(cmp_en) v(dvalid) v(code) v(trimreg0)
+ v(trimreg4)
.tran 20p {140/fclk} 0 1n

* edges of MSBa tap 1 and subbank MSBa A after their clock edges
.meas tran samp_msba1_rise_s TRIG v(clkb) VAL={vddd / 2} RISE=6
+ TARG v(samp0) VAL={vddd / 2} TD={5.5/fclk} RISE=1
.meas tran samp_msba1_fall_s TRIG v(clkb) VAL={vddd / 2} FALL=6
+ TARG v(samp0) VAL={vddd / 2} TD={5.5/fclk} FALL=1
.meas tran share_msba_a_rise_s TRIG v(clkb) VAL={vddd / 2} FALL=9
+ TARG v(share0) VAL={vddd / 2} TD={7/fclk} RISE=1
.meas tran track_msba_a_fall_s TRIG v(clkb) VAL={vddd / 2} RISE=10
+ TARG v(track0) VAL={vddd / 2} TD={7/fclk} FALL=1
.meas tran share_msba_a_fall_s TRIG v(clkb) VAL={vddd / 2} FALL=10
+ TARG v(share0) VAL={vddd / 2} TD={8/fclk} FALL=1
.meas tran conn_msba_a_rise_s TRIG v(clkb) VAL={vddd / 2} FALL=22
+ TARG v(conn0) VAL={vddd / 2} TD={7/fclk} RISE=1
.meas tran cmp_en_rise_s TRIG v(clkb) VAL={vddd / 2} FALL=22
+ TARG v(cmp_en) VAL={vddd / 2} TD={7/fclk} RISE=1
.meas tran track_msba_a_rise_s TRIG v(clkb) VAL={vddd / 2} FALL=29
+ TARG v(track0) VAL={vddd / 2} TD={12/fclk} RISE=1

* dvalid low through conversion 4, high from the falling edge of cycle 87
.meas tran dvalid_early_max_v MAX v(dvalid) FROM={7/fclk} TO={93/fclk}
.meas tran dvalid_rise_s TRIG v(clkb) VAL={vddd / 2} FALL=93
+ TARG v(dvalid) VAL={vddd / 2} TD={7/fclk} RISE=1

* trim register: code 16 from cycle 0, bit 0 held low until the boundary of cycle 32
.meas tran trimreg4_min_v MIN v(trimreg4) FROM={6.5/fclk} TO={140/fclk}
.meas tran trimreg0_early_max_v MAX v(trimreg0) FROM=0 TO={37.9/fclk}
.meas tran trim_load_s TRIG v(clkb) VAL={vddd / 2} RISE=38
+ TARG v(trimreg0) VAL={vddd / 2} RISE=1

* delays in ns
.meas tran samp_msba1_rise_ns PARAM='samp_msba1_rise_s * 1e9'
.meas tran samp_msba1_fall_ns PARAM='samp_msba1_fall_s * 1e9'
.meas tran share_msba_a_rise_ns PARAM='share_msba_a_rise_s * 1e9'
.meas tran track_msba_a_fall_ns PARAM='track_msba_a_fall_s * 1e9'
.meas tran share_msba_a_fall_ns PARAM='share_msba_a_fall_s * 1e9'
.meas tran conn_msba_a_rise_ns PARAM='conn_msba_a_rise_s * 1e9'
.meas tran cmp_en_rise_ns PARAM='cmp_en_rise_s * 1e9'
.meas tran track_msba_a_rise_ns PARAM='track_msba_a_rise_s * 1e9'
.meas tran dvalid_rise_ns PARAM='dvalid_rise_s * 1e9'
.meas tran trim_load_ns PARAM='trim_load_s * 1e9'

* codes of conversions 1 to 7, read three cycles after each load
.meas tran code_1 FIND v(code) AT={32/fclk}
.meas tran code_2 FIND v(code) AT={48/fclk}
.meas tran code_3 FIND v(code) AT={64/fclk}
.meas tran code_4 FIND v(code) AT={80/fclk}
.meas tran code_5 FIND v(code) AT={96/fclk}
.meas tran code_6 FIND v(code) AT={112/fclk}
.meas tran code_7 FIND v(code) AT={128/fclk}
.meas tran code_errors PARAM='abs(code_1 - 111) + abs(code_2 - 30) + abs(code_3 - 127)
+ + abs(code_4) + abs(code_5 - 111) + abs(code_6 - 64) + abs(code_7 - 63)'

* Quit after the run: with dot measures, batch mode would run the deck again.
.control
run
shell python3 $ROOT/tools/process_cpu.py
quit
.endc

.end
