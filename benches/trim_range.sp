* ALKIR comparator trim range

* supplies and references
VDDA vdda 0 {vdd}
VREFP vrefp_src 0 {vrefp}
VCM vcm_src 0 {vcm}
VREFN vrefn_src 0 {vrefn}
RREFP vrefp_src vrefp 20
RVCM vcm_src vcm_pin 20
RREFN vrefn_src vrefn 20

* one decision: reset, trim step, input step, clock
.param tper={1/fclk}
.param edge=100p
VCLK clk_src 0 pwl(0 0 {0.5*tper} 0 {0.5*tper+edge} {vdd})
RCLK clk_src clkc 50
VRST rst_src 0 pwl(0 {vdd} {0.1*tper} {vdd} {0.1*tper+edge} 0)
RRST rst_src cmprst 50

* trim code, set by the loop below
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VCALH calh 0 0

* differential input step on the bottom plates
VBP botp_src 0 pulse({vcm} {vcm} {0.2*tper} {edge} {edge} {tper} {2*tper})
VBN botn_src 0 pulse({vcm} {vcm} {0.2*tper} {edge} {edge} {tper} {2*tper})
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
.option klu

.csparam tper={1/fclk}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam vcm_level={vcm}

.control
set num_threads=1

* loop state lives in the const plot, which every tran plot can read
setplot const
let t_clock = 0
let t_probe = 0
let t_read = 0
let t_stop = 0
let t_delay = 0
let t_width = 0
let t_period = 0
let vin = 0
let high = 0
let low = 0
let alpha = 0
let drive_step = 0
let drive_zero = 0
let found = 0
let done = 0
let ok = 0
let expected = 0
let half_window = 0
let iterations = 0
let index = 0
let code = 0
let sign = 0
let magnitude = 0
let level_on = 0
let lower = 0
let upper = 0
let middle = 0
let step_min_mv = 0
let step_max_mv = 0
let step_up = 0
let step_down = 0
let span_mv = 0
let offset16_mv = 0
let stage = 0
let centre = 0
let guess = 0
let last = 0
let before = 0
let count = 0
let offset = vector(32)
let order = vector(32)
let offset_mv = vector(32)
save v(cmp_p) v(cmp_n) v(dec)
let const.t_clock = 0.5 * tper + 50p
let const.t_probe = t_clock - 100p
let const.t_read = t_clock + 3n
let const.t_stop = t_read + 10p
let const.t_delay = 0.2 * tper
let const.t_width = tper
let const.t_period = 2 * tper

* alpha: differential at CMP for a 10 mV bottom-plate step at code 16
alter vt4 dc = $&vsupply
let const.vin = 10m
let const.high = vcm_level + vin / 2
let const.low = vcm_level - vin / 2
alter @vbp[pulse] = [ $&vcm_level $&high $&t_delay 100p 100p $&t_width $&t_period ]
alter @vbn[pulse] = [ $&vcm_level $&low $&t_delay 100p 100p $&t_width $&t_period ]
tran 50p $&t_stop
let vdiff = v(cmp_p) - v(cmp_n)
meas tran drive find vdiff at=$&t_probe
let const.drive_step = drive
alter @vbp[pulse] = [ $&vcm_level $&vcm_level $&t_delay 100p 100p $&t_width $&t_period ]
alter @vbn[pulse] = [ $&vcm_level $&vcm_level $&t_delay 100p 100p $&t_width $&t_period ]
tran 50p $&t_stop
let vdiff = v(cmp_p) - v(cmp_n)
meas tran drive find vdiff at=$&t_probe
let const.drive_zero = drive
let const.alpha = (drive_step - drive_zero) / vin
echo "alpha = $&alpha"

* offset at every code by bisection on the comparator input
* Codes run 16 to 31, then 0 to 15. A code is searched over 0.25 mV around
* the offset that the step before predicts, with cells of 1/64 mV. When the
* offset lands in an end cell, the code is searched again over 4 mV around
* the previous offset moved by one nominal step, then over 100 mV either way,
* so a wrong step still gives a figure. Code 16 starts over 2.5 mV around
* zero and code 17 over 1 mV around one nominal step.
* A repeat count is read once, when the outer loop is read, so the
* bisection counts down inside a fixed repeat.
let const.ok = 1
let const.expected = 0
let const.index = 0
repeat 16
  let const.order[index] = 16 + index
  let const.order[index + 16] = index
  let const.index = index + 1
end
let const.index = 0
repeat 32
  let const.code = order[index]
  let const.sign = floor(code / 16)
  let const.magnitude = code - 16 * sign
  let const.level_on = sign * vsupply
  alter vt4 dc = $&level_on
  let const.level_on = floor(magnitude / 8) * vsupply
  alter vt3 dc = $&level_on
  let const.level_on = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsupply
  alter vt2 dc = $&level_on
  let const.level_on = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsupply
  alter vt1 dc = $&level_on
  let const.level_on = (magnitude - 2 * floor(magnitude / 2)) * vsupply
  alter vt0 dc = $&level_on

  * offset predicted by the step before
  let const.guess = 2 * last - before
  if index < 2
    let const.guess = expected
  end
  if index = 16
    let const.expected = offset[16]
    let const.guess = offset[16]
  end
  if index = 17
    let const.guess = last - (offset[17] - offset[16])
  end

  let const.done = 0
  let const.stage = 0
  repeat 3
    if done = 0
      let const.centre = expected
      let const.half_window = 100m
      let const.iterations = 14
      if stage = 1
        let const.half_window = 4m
        let const.iterations = 9
        if index = 0
          let const.half_window = 20m
          let const.iterations = 12
        end
      end
      if stage = 0
        let const.centre = guess
        let const.half_window = 0.125m
        let const.iterations = 4
        if index = 0
          let const.half_window = 1.25m
          let const.iterations = 8
        end
        if index = 1
          let const.half_window = 0.5m
          let const.iterations = 6
        end
      end
      let const.lower = centre - half_window
      let const.upper = centre + half_window
      let const.count = iterations
      repeat 14
        if count > 0
          let const.middle = (lower + upper) / 2
          let const.vin = middle / alpha
          let const.high = vcm_level + vin / 2
          let const.low = vcm_level - vin / 2
          alter @vbp[pulse] = [ $&vcm_level $&high $&t_delay 100p 100p $&t_width $&t_period ]
          alter @vbn[pulse] = [ $&vcm_level $&low $&t_delay 100p 100p $&t_width $&t_period ]
          tran 50p $&t_stop
          meas tran level find v(dec) at=$&t_read
          if level > vhalf
            let const.lower = middle
          else
            let const.upper = middle
          end
          let const.count = count - 1
        end
      end
      let const.found = (lower + upper) / 2
      if abs(found - centre) > half_window - (upper - lower)
        let const.stage = stage + 1
      else
        let const.done = 1
      end
    end
  end
  let const.offset[code] = found
  if done = 0
    echo "error: code $&code offset $&found outside its search window"
    let const.ok = 0
  end
  let const.expected = found + 3.2m * (2 * sign - 1)
  let const.before = last
  let const.last = found
  let const.index = index + 1
end

* spans from code 16 and single steps within each sign
let const.offset_mv = 1e3 * offset
let const.step_min_mv = 1e3
let const.step_max_mv = 0
let const.index = 0
repeat 15
  let const.step_up = abs(offset_mv[17 + index] - offset_mv[16 + index])
  let const.step_down = abs(offset_mv[1 + index] - offset_mv[index])
  let const.step_min_mv = min(step_min_mv, min(step_up, step_down))
  let const.step_max_mv = max(step_max_mv, max(step_up, step_down))
  let const.index = index + 1
end
let const.span_mv = min(abs(offset_mv[31] - offset_mv[16]), abs(offset_mv[15] - offset_mv[16]))
let const.offset16_mv = abs(offset_mv[16])
print offset_mv
if ok
  echo "span_mv = $&span_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "offset16_mv = $&offset16_mv"
end
shell python3 $ROOT/tools/process_cpu.py
.endc

.end
