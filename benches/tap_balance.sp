ALKIR tap-net capacitance balance
.include $ROOT/spice/alkir_half.sp

* supplies and references
VDDA vdda 0 {vdd}
VREFP vrefp 0 {vrefp}
VCM vcm 0 {vcm}
VREFN vrefn 0 {vrefn}
VIN vin 0 {vcm}
VCMP cmp 0 {vcm}
VON on 0 {vdd}

* gates as while tap 16 samples: tops tracking, split closed, all else open
XH vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 on on on on on on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half

* One AC ampere into every tap net. The nets meet only through top plates that
* the track switches hold, so each voltage reads its own net's capacitance.
IA1 0 xh.a1 dc 0 ac 1
RA1 xh.a1 vcm 1e12
IA2 0 xh.a2 dc 0 ac 1
RA2 xh.a2 vcm 1e12
IA3 0 xh.a3 dc 0 ac 1
RA3 xh.a3 vcm 1e12
IA4 0 xh.a4 dc 0 ac 1
RA4 xh.a4 vcm 1e12
IA5 0 xh.a5 dc 0 ac 1
RA5 xh.a5 vcm 1e12
IA6 0 xh.a6 dc 0 ac 1
RA6 xh.a6 vcm 1e12
IA7 0 xh.a7 dc 0 ac 1
RA7 xh.a7 vcm 1e12
IA8 0 xh.a8 dc 0 ac 1
RA8 xh.a8 vcm 1e12
IB1 0 xh.b1 dc 0 ac 1
RB1 xh.b1 vcm 1e12
IB2 0 xh.b2 dc 0 ac 1
RB2 xh.b2 vcm 1e12
IB3 0 xh.b3 dc 0 ac 1
RB3 xh.b3 vcm 1e12
IB4 0 xh.b4 dc 0 ac 1
RB4 xh.b4 vcm 1e12
IB5 0 xh.b5 dc 0 ac 1
RB5 xh.b5 vcm 1e12
IB6 0 xh.b6 dc 0 ac 1
RB6 xh.b6 vcm 1e12
IB7 0 xh.b7 dc 0 ac 1
RB7 xh.b7 vcm 1e12
IB8 0 xh.b8 dc 0 ac 1
RB8 xh.b8 vcm 1e12
IL9 0 xh.l9 dc 0 ac 1
RL9 xh.l9 vcm 1e12
IL10 0 xh.l10 dc 0 ac 1
RL10 xh.l10 vcm 1e12
IL11 0 xh.l11 dc 0 ac 1
RL11 xh.l11 vcm 1e12
IL12 0 xh.l12 dc 0 ac 1
RL12 xh.l12 vcm 1e12
IL13 0 xh.l13 dc 0 ac 1
RL13 xh.l13 vcm 1e12
IL14 0 xh.l14 dc 0 ac 1
RL14 xh.l14 vcm 1e12
IL15 0 xh.l15 dc 0 ac 1
RL15 xh.l15 vcm 1e12
IL16 0 xh.l16 dc 0 ac 1
RL16 xh.l16 vcm 1e12

.control
ac lin 1 1meg 1meg
let c_a1 = 1e15/(2*pi*1e6*mag(v(xh.a1)))
let c_a2 = 1e15/(2*pi*1e6*mag(v(xh.a2)))
let c_a3 = 1e15/(2*pi*1e6*mag(v(xh.a3)))
let c_a4 = 1e15/(2*pi*1e6*mag(v(xh.a4)))
let c_a5 = 1e15/(2*pi*1e6*mag(v(xh.a5)))
let c_a6 = 1e15/(2*pi*1e6*mag(v(xh.a6)))
let c_a7 = 1e15/(2*pi*1e6*mag(v(xh.a7)))
let c_a8 = 1e15/(2*pi*1e6*mag(v(xh.a8)))
let c_b1 = 1e15/(2*pi*1e6*mag(v(xh.b1)))
let c_b2 = 1e15/(2*pi*1e6*mag(v(xh.b2)))
let c_b3 = 1e15/(2*pi*1e6*mag(v(xh.b3)))
let c_b4 = 1e15/(2*pi*1e6*mag(v(xh.b4)))
let c_b5 = 1e15/(2*pi*1e6*mag(v(xh.b5)))
let c_b6 = 1e15/(2*pi*1e6*mag(v(xh.b6)))
let c_b7 = 1e15/(2*pi*1e6*mag(v(xh.b7)))
let c_b8 = 1e15/(2*pi*1e6*mag(v(xh.b8)))
let c_l9 = 1e15/(2*pi*1e6*mag(v(xh.l9)))
let c_l10 = 1e15/(2*pi*1e6*mag(v(xh.l10)))
let c_l11 = 1e15/(2*pi*1e6*mag(v(xh.l11)))
let c_l12 = 1e15/(2*pi*1e6*mag(v(xh.l12)))
let c_l13 = 1e15/(2*pi*1e6*mag(v(xh.l13)))
let c_l14 = 1e15/(2*pi*1e6*mag(v(xh.l14)))
let c_l15 = 1e15/(2*pi*1e6*mag(v(xh.l15)))
let c_l16 = 1e15/(2*pi*1e6*mag(v(xh.l16)))
let caps = vector(24)
let caps[0] = c_a1
let caps[1] = c_a2
let caps[2] = c_a3
let caps[3] = c_a4
let caps[4] = c_a5
let caps[5] = c_a6
let caps[6] = c_a7
let caps[7] = c_a8
let caps[8] = c_b1
let caps[9] = c_b2
let caps[10] = c_b3
let caps[11] = c_b4
let caps[12] = c_b5
let caps[13] = c_b6
let caps[14] = c_b7
let caps[15] = c_b8
let caps[16] = c_l9
let caps[17] = c_l10
let caps[18] = c_l11
let caps[19] = c_l12
let caps[20] = c_l13
let caps[21] = c_l14
let caps[22] = c_l15
let caps[23] = c_l16
let low = vecmin(caps)
let high = vecmax(caps)
let spread = high - low
echo "tap_min_ff = $&low"
echo "tap_max_ff = $&high"
echo "tap16_ff = $&c_l16"
echo "tap_spread_ff = $&spread"
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
