* ALKIR subbank share with the history capacitor

.param tclk={1/fclk} tshare=2n

* supplies and references
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* one half: subbank A_A of the array with its four taps, top switches and CH
.subckt share_half H TAP1 TAP2 TAP3 TAP4 GSH GSHB GTRK VDDA VCM VREFP VREFN VSSA
xarray topa vcm vcm vcm vcm vcm H VCM
+ TAP1 TAP1 TAP2 TAP2 TAP3 TAP3 TAP4 TAP4
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm VSSA
+ alkir_cdac_array
xtop topa VCM VCM GTRK VSSA VSSA alkir_top_switches
xtap1 TAP1 VCM VSSA H VREFP VCM VREFN GSH GSHB VSSA VSSA VSSA VSSA alkir_tap_switches units=4
xtap2 TAP2 VCM VSSA H VREFP VCM VREFN GSH GSHB VSSA VSSA VSSA VSSA alkir_tap_switches units=4
xtap3 TAP3 VCM VSSA H VREFP VCM VREFN GSH GSHB VSSA VSSA VSSA VSSA alkir_tap_switches units=4
xtap4 TAP4 VCM VSSA H VREFP VCM VREFN GSH GSHB VSSA VSSA VSSA VSSA alkir_tap_switches units=4
.ends share_half

* control: share closes at a falling edge, track opens half a cycle later,
* share opens one cycle after it closed; the reference pair keeps track closed
vshare sharel 0 pwl(0 0 {tshare} 0 {tshare+100p} {vddd} {tshare+tclk} {vddd} {tshare+tclk+100p} 0)
vtrack trackl 0 pwl(0 {vddd} {tshare+tclk/2} {vddd} {tshare+tclk/2+100p} 0)
vlong longl 0 pwl(0 0 {tshare} 0 {tshare+100p} {vddd})
xdshare sharel gsh gshb vdda 0 alkir_driver
xdtrack trackl gtrk gtrkb vdda 0 alkir_driver
xdlong longl gl glb vdda 0 alkir_driver
vtrkhold gtrkhold 0 {vdd}

* share completeness: taps 0.1 V from H, and full-range steps
xa h_a t_a a2 a3 a4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xar hr_a tr_a ar2 ar3 ar4 gl glb gtrkhold vdda vcm vrefp vrefn 0 share_half
xb h_b t_b b2 b3 b4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xbr hr_b tr_b br2 br3 br4 gl glb gtrkhold vdda vcm vrefp vrefn 0 share_half
xc h_c t_c c2 c3 c4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xcr hr_c tr_c cr2 cr3 cr4 gl glb gtrkhold vdda vcm vrefp vrefn 0 share_half
xd h_d t_d d2 d3 d4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xdr hr_d tr_d dr2 dr3 dr4 gl glb gtrkhold vdda vcm vrefp vrefn 0 share_half
xe h_e t_e e2 e3 e4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xer hr_e tr_e er2 er3 er4 gl glb gtrkhold vdda vcm vrefp vrefn 0 share_half
.ic v(h_a)=0.1 v(t_a)=0.2 v(a2)=0.2 v(a3)=0.2 v(a4)=0.2
.ic v(hr_a)=0.1 v(tr_a)=0.2 v(ar2)=0.2 v(ar3)=0.2 v(ar4)=0.2
.ic v(h_b)=0.4 v(t_b)=0.5 v(b2)=0.5 v(b3)=0.5 v(b4)=0.5
.ic v(hr_b)=0.4 v(tr_b)=0.5 v(br2)=0.5 v(br3)=0.5 v(br4)=0.5
.ic v(h_c)=0.7 v(t_c)=0.6 v(c2)=0.6 v(c3)=0.6 v(c4)=0.6
.ic v(hr_c)=0.7 v(tr_c)=0.6 v(cr2)=0.6 v(cr3)=0.6 v(cr4)=0.6
.ic v(h_d)=0.1 v(t_d)=0.7 v(d2)=0.7 v(d3)=0.7 v(d4)=0.7
.ic v(hr_d)=0.1 v(tr_d)=0.7 v(dr2)=0.7 v(dr3)=0.7 v(dr4)=0.7
.ic v(h_e)=0.7 v(t_e)=0.1 v(e2)=0.1 v(e3)=0.1 v(e4)=0.1
.ic v(hr_e)=0.7 v(tr_e)=0.1 v(er2)=0.1 v(er3)=0.1 v(er4)=0.1

* injection into H: both halves at +0.45 V differential, nothing to share
xp hp p1 p2 p3 p4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
xn hn n1 n2 n3 n4 gsh gshb gtrk vdda vcm vrefp vrefn 0 share_half
.ic v(hp)=0.625 v(p1)=0.625 v(p2)=0.625 v(p3)=0.625 v(p4)=0.625
.ic v(hn)=0.175 v(n1)=0.175 v(n2)=0.175 v(n3)=0.175 v(n4)=0.175

.control
set num_threads=1
save v(h_a) v(hr_a) v(h_b) v(hr_b) v(h_c) v(hr_c) v(h_d) v(hr_d) v(h_e) v(hr_e) v(t_a) v(tr_a) v(t_b) v(tr_b) v(t_c) v(tr_c) v(t_d) v(tr_d) v(t_e) v(tr_e) v(hp) v(hn)
tran 5p 18.5n 0 10p

* share level at the track opening against the fully settled reference pair
let worst = 100
foreach case a b c d e
  meas tran h0_$case find v(h_$case) at=1n
  meas tran hend_$case find v(h_$case) at=8.25n
  meas tran href_$case find v(hr_$case) at=18n
  meas tran t0_$case find v(t_$case) at=1n
  meas tran tend_$case find v(t_$case) at=8.25n
  meas tran tref_$case find v(tr_$case) at=18n
  let hpct = 100 * (hend_$case - h0_$case) / (href_$case - h0_$case)
  let tpct = 100 * (tend_$case - t0_$case) / (tref_$case - t0_$case)
  let pct = hpct
  if tpct lt hpct
    let pct = tpct
  end
  echo share_pct_$case = $&pct
  if pct lt worst
    let worst = pct
  end
end
echo share_min_pct = $&worst

* charge left in H, referred to the differential input: the IIR gives
* three times the closed-share shift and twice the step at the opening
meas tran hp_start find v(hp) at=1n
meas tran hp_shared find v(hp) at=8.25n
meas tran hp_before find v(hp) at=14.45n
meas tran hp_after find v(hp) at=17n
meas tran hn_start find v(hn) at=1n
meas tran hn_shared find v(hn) at=8.25n
meas tran hn_before find v(hn) at=14.45n
meas tran hn_after find v(hn) at=17n
let shift = (hp_shared - hp_start) - (hn_shared - hn_start)
let step = (hp_after - hp_before) - (hn_after - hn_before)
let shift_mv = 1000 * shift
let step_mv = 1000 * step
let injection = abs(3 * shift + 2 * step) / 9.375m
echo share_shift_diff_mv = $&shift_mv
echo share_step_diff_mv = $&step_mv
echo share_injection_lsb = $&injection
shell python3 $ROOT/tools/process_cpu.py
.endc
.end
