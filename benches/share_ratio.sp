ALKIR share ratio of every subbank with the history capacitor
.include $ROOT/spice/alkir_half.sp

* supplies and references
VDDA vdda 0 {vdd}
VREFP vrefp 0 {vrefp}
VCM vcm 0 {vcm}
VREFN vrefn 0 {vrefn}
VIN vin 0 {vcm}
VCMP cmp 0 {vcm}
VON on 0 {vdd}

* one half for each subbank, gates as in its share: tops tracking, its share
* switches closed and their dummies open, split closed, samplers and references open
XS0 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on 0 0 0 0 0 0 on on on on on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half
XS1 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 on 0 0 0 0 on 0 on on on on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half
XS2 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 on 0 0 0 on on 0 on on on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half
XS3 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 on 0 0 on on on 0 on on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half
XS4 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 on 0 on on on on 0 on on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half
XS5 vin cmp vrefp vcm vrefn vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 on on on on on on 0 on on on on
+ on on 0 0 0 0 0 0 on
+ alkir_half

* H and the four tap nets of the sharing subbank held at VCM by sources, so
* the imaginary part of each source current is that side's capacitance
VH0 xs0.h 0 dc {vcm} ac 1
VT0A1 xs0.a1 0 dc {vcm} ac 0
VT0A2 xs0.a2 0 dc {vcm} ac 0
VT0A3 xs0.a3 0 dc {vcm} ac 0
VT0A4 xs0.a4 0 dc {vcm} ac 0
VH1 xs1.h 0 dc {vcm} ac 1
VT1A5 xs1.a5 0 dc {vcm} ac 0
VT1A6 xs1.a6 0 dc {vcm} ac 0
VT1A7 xs1.a7 0 dc {vcm} ac 0
VT1A8 xs1.a8 0 dc {vcm} ac 0
VH2 xs2.h 0 dc {vcm} ac 1
VT2B1 xs2.b1 0 dc {vcm} ac 0
VT2B2 xs2.b2 0 dc {vcm} ac 0
VT2B3 xs2.b3 0 dc {vcm} ac 0
VT2B4 xs2.b4 0 dc {vcm} ac 0
VH3 xs3.h 0 dc {vcm} ac 1
VT3B5 xs3.b5 0 dc {vcm} ac 0
VT3B6 xs3.b6 0 dc {vcm} ac 0
VT3B7 xs3.b7 0 dc {vcm} ac 0
VT3B8 xs3.b8 0 dc {vcm} ac 0
VH4 xs4.h 0 dc {vcm} ac 1
VT4L9 xs4.l9 0 dc {vcm} ac 0
VT4L10 xs4.l10 0 dc {vcm} ac 0
VT4L11 xs4.l11 0 dc {vcm} ac 0
VT4L12 xs4.l12 0 dc {vcm} ac 0
VH5 xs5.h 0 dc {vcm} ac 1
VT5L13 xs5.l13 0 dc {vcm} ac 0
VT5L14 xs5.l14 0 dc {vcm} ac 0
VT5L15 xs5.l15 0 dc {vcm} ac 0
VT5L16 xs5.l16 0 dc {vcm} ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

* read H's side with H driven, keeping the figures as text across the plots
ac lin 1 1meg 1meg
let c_h = -imag(i(vh0)) * 1e15 / omega
set c_h0 = "$&c_h"
let c_h = -imag(i(vh1)) * 1e15 / omega
set c_h1 = "$&c_h"
let c_h = -imag(i(vh2)) * 1e15 / omega
set c_h2 = "$&c_h"
let c_h = -imag(i(vh3)) * 1e15 / omega
set c_h3 = "$&c_h"
let c_h = -imag(i(vh4)) * 1e15 / omega
set c_h4 = "$&c_h"
let c_h = -imag(i(vh5)) * 1e15 / omega
set c_h5 = "$&c_h"

* read the subbank's side with its four tap nets driven
alter vh0 acmag = 0
alter vh1 acmag = 0
alter vh2 acmag = 0
alter vh3 acmag = 0
alter vh4 acmag = 0
alter vh5 acmag = 0
foreach tap 0a1 0a2 0a3 0a4 1a5 1a6 1a7 1a8 2b1 2b2 2b3 2b4 3b5 3b6 3b7 3b8 4l9 4l10 4l11 4l12 5l13 5l14 5l15 5l16
  alter vt$tap acmag = 1
end
ac lin 1 1meg 1meg
let c_sub0 = -imag(i(vt0a1) + i(vt0a2) + i(vt0a3) + i(vt0a4)) * 1e15 / omega
let c_h0 = $c_h0
let c_sub1 = -imag(i(vt1a5) + i(vt1a6) + i(vt1a7) + i(vt1a8)) * 1e15 / omega
let c_h1 = $c_h1
let c_sub2 = -imag(i(vt2b1) + i(vt2b2) + i(vt2b3) + i(vt2b4)) * 1e15 / omega
let c_h2 = $c_h2
let c_sub3 = -imag(i(vt3b5) + i(vt3b6) + i(vt3b7) + i(vt3b8)) * 1e15 / omega
let c_h3 = $c_h3
let c_sub4 = -imag(i(vt4l9) + i(vt4l10) + i(vt4l11) + i(vt4l12)) * 1e15 / omega
let c_h4 = $c_h4
let c_sub5 = -imag(i(vt5l13) + i(vt5l14) + i(vt5l15) + i(vt5l16)) * 1e15 / omega
let c_h5 = $c_h5

* print each subbank and keep the one farthest from 2/3
let worst_error = -1
let worst_ratio = 0
foreach s 0 1 2 3 4 5
  let c_h = c_h$s
  let c_sub = c_sub$s
  let ratio = c_h / (c_h + c_sub)
  let error = 100 * abs(ratio / (2 / 3) - 1)
  echo "subbank $s: c_h_ff = $&c_h, c_sub_ff = $&c_sub, ratio = $&ratio"
  if error gt worst_error
    let worst_error = error
    let worst_ratio = ratio
  end
end
echo "share_ratio = $&worst_ratio"
echo "ratio_error_pct = $&worst_error"
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
