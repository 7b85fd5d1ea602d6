ALKIR array capacitance matrix

* every port held by a source, at VCM except VSSA
VTOP_A_A top_a_a 0 dc {vcm} ac 0
VTOP_A_B top_a_b 0 dc {vcm} ac 0
VTOP_B_A top_b_a 0 dc {vcm} ac 0
VTOP_B_B top_b_b 0 dc {vcm} ac 0
VTOP_L_C top_l_c 0 dc {vcm} ac 0
VTOP_L_D top_l_d 0 dc {vcm} ac 0
VH h 0 dc {vcm} ac 0
VHREF href 0 dc {vcm} ac 0
VBOT_A_A1 bot_a_a1 0 dc {vcm} ac 0
VBOT_A_A2 bot_a_a2 0 dc {vcm} ac 0
VBOT_A_A3 bot_a_a3 0 dc {vcm} ac 0
VBOT_A_A4 bot_a_a4 0 dc {vcm} ac 0
VBOT_A_A5 bot_a_a5 0 dc {vcm} ac 0
VBOT_A_A6 bot_a_a6 0 dc {vcm} ac 0
VBOT_A_A7 bot_a_a7 0 dc {vcm} ac 0
VBOT_A_A8 bot_a_a8 0 dc {vcm} ac 0
VBOT_A_B1 bot_a_b1 0 dc {vcm} ac 0
VBOT_A_B2 bot_a_b2 0 dc {vcm} ac 0
VBOT_A_B3 bot_a_b3 0 dc {vcm} ac 0
VBOT_A_B4 bot_a_b4 0 dc {vcm} ac 0
VBOT_A_B5 bot_a_b5 0 dc {vcm} ac 0
VBOT_A_B6 bot_a_b6 0 dc {vcm} ac 0
VBOT_A_B7 bot_a_b7 0 dc {vcm} ac 0
VBOT_A_B8 bot_a_b8 0 dc {vcm} ac 0
VBOT_B_A1 bot_b_a1 0 dc {vcm} ac 0
VBOT_B_A2 bot_b_a2 0 dc {vcm} ac 0
VBOT_B_A3 bot_b_a3 0 dc {vcm} ac 0
VBOT_B_A4 bot_b_a4 0 dc {vcm} ac 0
VBOT_B_A5 bot_b_a5 0 dc {vcm} ac 0
VBOT_B_A6 bot_b_a6 0 dc {vcm} ac 0
VBOT_B_A7 bot_b_a7 0 dc {vcm} ac 0
VBOT_B_A8 bot_b_a8 0 dc {vcm} ac 0
VBOT_B_B1 bot_b_b1 0 dc {vcm} ac 0
VBOT_B_B2 bot_b_b2 0 dc {vcm} ac 0
VBOT_B_B3 bot_b_b3 0 dc {vcm} ac 0
VBOT_B_B4 bot_b_b4 0 dc {vcm} ac 0
VBOT_B_B5 bot_b_b5 0 dc {vcm} ac 0
VBOT_B_B6 bot_b_b6 0 dc {vcm} ac 0
VBOT_B_B7 bot_b_b7 0 dc {vcm} ac 0
VBOT_B_B8 bot_b_b8 0 dc {vcm} ac 0
VBOT_L_C1 bot_l_c1 0 dc {vcm} ac 0
VBOT_L_C2 bot_l_c2 0 dc {vcm} ac 0
VBOT_L_C3 bot_l_c3 0 dc {vcm} ac 0
VBOT_L_C4 bot_l_c4 0 dc {vcm} ac 0
VBOT_L_C5 bot_l_c5 0 dc {vcm} ac 0
VBOT_L_C6 bot_l_c6 0 dc {vcm} ac 0
VBOT_L_C7 bot_l_c7 0 dc {vcm} ac 0
VBOT_L_C8 bot_l_c8 0 dc {vcm} ac 0
VBOT_L_D1 bot_l_d1 0 dc {vcm} ac 0
VBOT_L_D2 bot_l_d2 0 dc {vcm} ac 0
VBOT_L_D3 bot_l_d3 0 dc {vcm} ac 0
VBOT_L_D4 bot_l_d4 0 dc {vcm} ac 0
VBOT_L_D5 bot_l_d5 0 dc {vcm} ac 0
VBOT_L_D6 bot_l_d6 0 dc {vcm} ac 0
VBOT_L_D7 bot_l_d7 0 dc {vcm} ac 0
VBOT_L_D8 bot_l_d8 0 dc {vcm} ac 0
VBOT_L_D9 bot_l_d9 0 dc {vcm} ac 0
VVSSA vssa 0 dc 0 ac 0

XARR
+ top_a_a top_a_b top_b_a top_b_b top_l_c top_l_d h href
+ bot_a_a1 bot_a_a2 bot_a_a3 bot_a_a4 bot_a_a5 bot_a_a6 bot_a_a7 bot_a_a8
+ bot_a_b1 bot_a_b2 bot_a_b3 bot_a_b4 bot_a_b5 bot_a_b6 bot_a_b7 bot_a_b8
+ bot_b_a1 bot_b_a2 bot_b_a3 bot_b_a4 bot_b_a5 bot_b_a6 bot_b_a7 bot_b_a8
+ bot_b_b1 bot_b_b2 bot_b_b3 bot_b_b4 bot_b_b5 bot_b_b6 bot_b_b7 bot_b_b8
+ bot_l_c1 bot_l_c2 bot_l_c3 bot_l_c4 bot_l_c5 bot_l_c6 bot_l_c7 bot_l_c8
+ bot_l_d1 bot_l_d2 bot_l_d3 bot_l_d4 bot_l_d5 bot_l_d6 bot_l_d7 bot_l_d8
+ bot_l_d9 vssa
+ alkir_cdac_array

.control
set num_threads=1
set sources = ( vtop_a_a vtop_a_b vtop_b_a vtop_b_b vtop_l_c vtop_l_d vh vhref
+ vbot_a_a1 vbot_a_a2 vbot_a_a3 vbot_a_a4 vbot_a_a5 vbot_a_a6 vbot_a_a7 vbot_a_a8
+ vbot_a_b1 vbot_a_b2 vbot_a_b3 vbot_a_b4 vbot_a_b5 vbot_a_b6 vbot_a_b7 vbot_a_b8
+ vbot_b_a1 vbot_b_a2 vbot_b_a3 vbot_b_a4 vbot_b_a5 vbot_b_a6 vbot_b_a7 vbot_b_a8
+ vbot_b_b1 vbot_b_b2 vbot_b_b3 vbot_b_b4 vbot_b_b5 vbot_b_b6 vbot_b_b7 vbot_b_b8
+ vbot_l_c1 vbot_l_c2 vbot_l_c3 vbot_l_c4 vbot_l_c5 vbot_l_c6 vbot_l_c7 vbot_l_c8
+ vbot_l_d1 vbot_l_d2 vbot_l_d3 vbot_l_d4 vbot_l_d5 vbot_l_d6 vbot_l_d7 vbot_l_d8
+ vbot_l_d9 vvssa
+ )

* Drive one net with 1 V at 10 MHz and read the current of every source.
* A net's row of the matrix in fF is the charge that each source delivers.
echo nets $sources > array_caps.txt
foreach drive $sources
  alter $drive acmag = 1
  ac lin 1 10meg 10meg
  foreach sense $sources
    let cap_ff = -imag(i($sense)) * 1e15 / (2 * pi * 10e6)
    echo "$drive $sense $&cap_ff" >> array_caps.txt
  end
  alter $drive acmag = 0
end
echo "end" >> array_caps.txt
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
