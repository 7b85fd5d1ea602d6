* ALKIR bootstrap stress and tap settling

.param tclk={1/fclk} tstart=2n tframe={4/fclk}

* supplies and references
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vperiod period 0 {1/fclk}

* full-scale 1 MHz tone from 200 ohm
vsig sig 0 sin({vcm} 0.3 1e6 0 0 0)
rsig sig vin 200

* logic: one track window every four cycles, park otherwise
vtrack trackl 0 pulse(0 {vddd} {tstart} 100p 100p {tclk/2-100p} {tframe})
vpark parkl 0 pulse({vddd} 0 {tstart} 100p 100p {tclk-100p} {tframe})
xdtrack trackl track trackb vdda 0 alkir_driver
xdpark parkl park parkb vdda 0 alkir_driver

* gate wire of the neighbouring tap, other driver loads
cgate gate 0 2f
ctrack track 0 30f
cpark park 0 30f

* device under test and its tap
xboot vin gate track vdda 0 alkir_bootstrap
xtap net vin gate h vcm vcm vcm 0 0 0 park 0 0 alkir_tap_switches units=4
xc1 net top sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xc2 net top sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xc3 net top sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xc4 net top sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtop top cmp vcm vdda 0 0 alkir_top_switches
vh h vcm 0
vcmp cmp vcm 0

.control
set num_threads=1
save v(vin) v(gate) v(track) v(vdda) v(vcm) v(net) v(period) v(xboot.off) v(xboot.top) v(xboot.bot) v(xboot.pg) v(xboot.mid)
tran 5p 1002n 0 5p

* window phases
let tclk = v(period)[0]
let frame = 4 * tclk
let cycles = (time - 2n - 50p) / frame
let phase = cycles - floor(cycles)
let running = time gt 2n
let inside = running and (phase gt (2n / frame)) and (phase lt (0.5 * tclk / frame))
let ending = running and (phase gt (0.5 * tclk - 50p) / frame) and (phase lt (0.5 * tclk / frame))
let windows = vecmax(floor(cycles)) + 1

* boosted gate to source in the track windows
let boost = v(gate) - v(vin)
let low = vecmin(boost * inside + 10 * (1 - inside))
let high = vecmax(boost * inside - 10 * (1 - inside))

* tap error at the end of each window
let error = abs(v(net) - v(vin))
let settle = vecmax(error * ending)

* held tap value against the tone at the window end
* A bottom-plate path that still conducts when the tap releases pulls VIN
* at the sampling instant, which shows as a spread that follows the input.
let holding = running and (phase gt (0.5 * tclk + 2n) / frame) and (phase lt (0.5 * tclk + 4n) / frame)
let release = 2n + floor(cycles) * frame + 0.5 * tclk
let held = v(net) - v(vcm) - 0.3 * sin(2 * pi * 1e6 * release)
let spread = vecmax(held * holding - 10 * (1 - holding)) - vecmin(held * holding + 10 * (1 - holding))

* terminal voltages of every device
let vg = v(gate)
let vi = v(vin)
let vt = v(track)
let vd = v(vdda)
let vo = v(xboot.off)
let vp = v(xboot.top)
let vb = v(xboot.bot)
let vq = v(xboot.pg)
let vm = v(xboot.mid)
let vn = v(net)
let zero = 0 * vg
let worst_gs = 0
let worst_gd = 0
let worst_ds = 0
foreach device xsamp:vn:vg:vi xpi:vo:vt:vd xni:vo:vt:zero xnb:vb:vo:zero xpt:vd:vg:vp xp3:vg:vq:vp xn4:vi:vt:vb xn5:vq:vt:vb xp8:vq:vt:vd xnc:vg:vd:vm xng:vm:vo:zero
  let nodes = 0
  set name = `echo $device | cut -d: -f1`
  set drain = `echo $device | cut -d: -f2`
  set gatenode = `echo $device | cut -d: -f3`
  set source = `echo $device | cut -d: -f4`
  let gs = vecmax(abs($gatenode - $source) * running)
  let gd = vecmax(abs($gatenode - $drain) * running)
  let ds = vecmax(abs($drain - $source) * running)
  echo vgs_max_v_$name = $&gs
  echo vgd_max_v_$name = $&gd
  echo vds_max_v_$name = $&ds
  if gs gt worst_gs
    let worst_gs = gs
  end
  if gd gt worst_gd
    let worst_gd = gd
  end
  if ds gt worst_ds
    let worst_ds = ds
  end
end

* figures, only when every window was seen
if (windows ge 20) and (low lt 5) and (high gt -5)
  let settle_lsb = settle / 9.375m
  echo "boost_vgs_min_v = $&low"
  echo "boost_vgs_max_v = $&high"
  echo "stress_vgs_max_v = $&worst_gs"
  echo "stress_vgd_max_v = $&worst_gd"
  echo "stress_vds_max_v = $&worst_ds"
  echo "settle_error_lsb = $&settle_lsb"
  let spread_lsb = spread / 9.375m
  echo "sample_spread_lsb = $&spread_lsb"
else
  echo "error: track windows not found (windows = $&windows)"
end
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
