* ALKIR comparator decision time

* supplies and references
VDDA vdda 0 {vdd}
VREFP vrefp_src 0 {vrefp}
VCM vcm_src 0 {vcm}
VREFN vrefn_src 0 {vrefn}
RREFP vrefp_src vrefp 20
RVCM vcm_src vcm_pin 20
RREFN vrefn_src vrefn 20

* clock and reset with 100 ps edges
.param tper={1/fclk}
.param edge=100p
VCLK clk_src 0 pwl(0 0 {0.5*tper} 0 {0.5*tper+edge} {vdd} {tper} {vdd} {tper+edge} 0
+ {1.5*tper} 0 {1.5*tper+edge} {vdd} {2*tper} {vdd} {2*tper+edge} 0
+ {2.5*tper} 0 {2.5*tper+edge} {vdd} {3*tper} {vdd} {3*tper+edge} 0)
RCLK clk_src clkc 50
VRST rst_src 0 pwl(0 {vdd} {0.1*tper} {vdd} {0.1*tper+edge} 0
+ {tper} 0 {tper+edge} {vdd} {1.1*tper} {vdd} {1.1*tper+edge} 0
+ {2*tper} 0 {2*tper+edge} {vdd} {2.1*tper} {vdd} {2.1*tper+edge} 0)
RRST rst_src cmprst 50

* trim at code 16
VT4 trim4 0 {vdd}
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VCALH calh 0 0

* input steps on the bottom plates, after the reset opens
* The sign alternates so that DEC both rises (second decision) and falls (third).
.param vstep=4.6m
VBP botp_src 0 pwl(0 {vcm} {0.2*tper} {vcm} {0.2*tper+edge} {vcm+vstep/2}
+ {tper+edge} {vcm+vstep/2} {tper+2*edge} {vcm} {1.2*tper} {vcm} {1.2*tper+edge} {vcm-vstep/2}
+ {2*tper+edge} {vcm-vstep/2} {2*tper+2*edge} {vcm} {2.2*tper} {vcm} {2.2*tper+edge} {vcm+vstep/2})
VBN botn_src 0 pwl(0 {vcm} {0.2*tper} {vcm} {0.2*tper+edge} {vcm-vstep/2}
+ {tper+edge} {vcm-vstep/2} {tper+2*edge} {vcm} {1.2*tper} {vcm} {1.2*tper+edge} {vcm+vstep/2}
+ {2*tper+edge} {vcm+vstep/2} {2*tper+2*edge} {vcm} {2.2*tper} {vcm} {2.2*tper+edge} {vcm-vstep/2})
RBP botp_src botp 50
RBN botn_src botn 50

* top-plate load: 64 units and the wiring per side, 136 fF of the drawn
* array's converting tops (MSBa set, extracted) and 90 fF estimated outside it
* The units share one mismatch draw (m=64), which only moves alpha.
XLP cmp_p botp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=64
XLN cmp_n botn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=64
CWP cmp_p 0 226f
CWN cmp_n 0 226f

XDUT cmp_p cmp_n clkc cmprst calh trim4 trim3 trim2 trim1 trim0 dec vrefp vcm_pin vrefn vdda 0 alkir_strongarm
CDEC dec 0 5f

* Tight tolerances: a coarse time step alone leaves 0.1 to 0.5 mV of error in a decision.
.option reltol=1e-4 trtol=1

.csparam tper={1/fclk}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(cmp_p) v(cmp_n) v(clkc) v(dec)
let tstop = 3 * tper
let tsettle = 4n

* scale the step to 3.4 mV at the comparator input, half an LSB times 0.73,
* the lowest alpha of the converter on the extracted array (ff_hot)
tran 5p $&tstop
meas tran t_clk1 when v(clkc)=$&vhalf rise=1
let t_probe = t_clk1 - 50p
let vdiff = v(cmp_p) - v(cmp_n)
meas tran drive find vdiff at=$&t_probe
let vstep_new = 4.6m * 3.4m / abs(drive)
alterparam vstep = $&vstep_new
reset
tran 5p $&tstop
let vdiff = v(cmp_p) - v(cmp_n)

* overdrive before each edge, level after it
* Each measure is cleared first, because a failed one would keep its old value.
let ok = 1
let od_min = 1
let index = 1
repeat 3
  unlet t_clk od level
  meas tran t_clk when v(clkc)=$&vhalf rise=$&index
  let t_probe = t_clk - 50p
  meas tran od find vdiff at=$&t_probe
  let t_probe = t_clk + tsettle
  meas tran level find v(dec) at=$&t_probe
  let od_min = min(od_min, abs(od))
  let expect = index - 2 * floor(index / 2)
  if abs(level - vhalf * 2 * (1 - expect)) > 0.2 * vhalf
    echo "error: decision $&index settled at $&level V"
    let ok = 0
  end
  let index = index + 1
end

* delays from the second (rising) and third (falling) edges
meas tran rise_delay trig v(clkc) val=$&vhalf rise=2 targ v(dec) val=$&vhalf rise=last
meas tran fall_delay trig v(clkc) val=$&vhalf rise=3 targ v(dec) val=$&vhalf fall=last
let overdrive_mv = 1e3 * od_min
let rise_ns = 1e9 * rise_delay
let fall_ns = 1e9 * fall_delay
echo "overdrive_mv = $&overdrive_mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
if ok
  let decision_ns = max(rise_ns, fall_ns)
  echo "decision_ns = $&decision_ns"
end
shell python3 $ROOT/tools/process_cpu.py
.endc

.end
