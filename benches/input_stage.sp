input stage with the core as load, sine running
.include ../build/netlist/input_stage.spice
.include ../build/netlist/allpass_core.spice

.include ../spice/fref.spice

vdd vdd 0 {vdd}
vcore vddcore 0 {vdd}

* reference through its source impedance
vsinep srcp 0 dc 1.65 sin(1.65 0.1 {fref}) ac 1
rsrcp srcp refp 10k
vsinen srcn 0 dc 1.65
rsrcn srcn refn 10k

x1 vdd 0 refp refn outp outn tail rep input_stage

* bias sinks, with series sources to read the pin voltages
vtail tail tailsink 0
itail tailsink 0 1.0u
vrep rep repsink 0
irep repsink 0 0.2u

* core as load
x2 vddcore 0 outp outn coreoutp coreoutn tailf tail1 allpass_core
itailf tailf 0 1.0u
itail1 tail1 0 2.0u
ccorep coreoutp 0 20f
ccoren coreoutn 0 20f

bvt vt 0 v=8.617333e-5*(temper+273.15)

.save v(outp) v(outn) v(tail) v(rep) v(vdd) v(vt) i(vdd) v(refp) v(refn)
.save v(x1.shift) v(x1.level) v(x1.basep) v(x1.basen) v(x1.emitp) v(x1.emitn)

.control
set num_threads=1
let period = 1/fref

* level and swing from the sine's 5th and 6th periods
tran 5n 32u 0 20n
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let vce_ql = v(vdd) - v(x1.shift)
let vce_qdp = v(x1.level) - v(outp)
let vce_qdn = v(x1.level) - v(outn)
let vce_qp = v(outn) - v(x1.emitp)
let vce_qn = v(outp) - v(x1.emitn)
let vce_qcp = v(x1.level) - v(x1.basep)
let vce_qcn = v(x1.level) - v(x1.basen)
let idd = -i(vdd)
let vbe_qcp = v(rep) - v(x1.basep)
let vbe_qcn = v(rep) - v(x1.basen)
let t2 = 2*period
let t3 = 3*period
let t4 = 4*period
let t6 = 6*period
meas tran dmax max diff from=$&t4 to=$&t6
meas tran dmin min diff from=$&t4 to=$&t6
meas tran dmean3 avg diff from=$&t2 to=$&t3
meas tran dmean6 avg diff from=$&t4 to=$&t6
meas tran cmavg avg cm from=$&t4 to=$&t6
meas tran vtailmin min v(tail) from=$&t4 to=$&t6
meas tran vrepmin min v(rep) from=$&t4 to=$&t6
meas tran vtavg avg v(vt) from=$&t4 to=$&t6
meas tran iddavg avg idd from=$&t4 to=$&t6
meas tran a1 max vce_ql from=$&t4 to=$&t6
meas tran a2 max vce_qdp from=$&t4 to=$&t6
meas tran a3 max vce_qdn from=$&t4 to=$&t6
meas tran a4 max vce_qp from=$&t4 to=$&t6
meas tran a5 max vce_qn from=$&t4 to=$&t6
meas tran a6 max vce_qcp from=$&t4 to=$&t6
meas tran a7 max vce_qcn from=$&t4 to=$&t6
meas tran c1 max vbe_qcp from=$&t4 to=$&t6
meas tran c2 max vbe_qcn from=$&t4 to=$&t6
meas tran b1 min vce_ql from=$&t4 to=$&t6
meas tran b2 min vce_qdp from=$&t4 to=$&t6
meas tran b3 min vce_qdn from=$&t4 to=$&t6
meas tran b4 min vce_qp from=$&t4 to=$&t6
meas tran b5 min vce_qn from=$&t4 to=$&t6
meas tran b6 min vce_qcp from=$&t4 to=$&t6
meas tran b7 min vce_qcn from=$&t4 to=$&t6

let ok = 1
if dmax = dmin
  let ok = 0
end
let peak = (dmax - dmin)/2
let x_ratio = tanh(peak/(2*1.018*vtavg))
let offset_pct = 100*dmean3/peak
let vcemax = a1
if a2 > vcemax
  let vcemax = a2
end
if a3 > vcemax
  let vcemax = a3
end
if a4 > vcemax
  let vcemax = a4
end
if a5 > vcemax
  let vcemax = a5
end
if a6 > vcemax
  let vcemax = a6
end
if a7 > vcemax
  let vcemax = a7
end
let vcemin = b1
if b2 < vcemin
  let vcemin = b2
end
if b3 < vcemin
  let vcemin = b3
end
if b4 < vcemin
  let vcemin = b4
end
if b5 < vcemin
  let vcemin = b5
end
if b6 < vcemin
  let vcemin = b6
end
if b7 < vcemin
  let vcemin = b7
end
let idd_ua = iddavg*1e6
let pair_vce_crest = b4
let diff_peak_mv = peak*1e3

echo "x_ratio = $&x_ratio"
echo "diff_peak_mv = $&diff_peak_mv"
echo "vout_cm_v = $&cmavg"
echo "vtail_v = $&vtailmin"
echo "vrep_v = $&vrepmin"
echo "npn_vce_min_v = $&vcemin"
echo "npn_vce_max_v = $&vcemax"
echo "pair_vce_min_v = $&pair_vce_crest"
let clampvbe = c1
if c2 > clampvbe
  let clampvbe = c2
end
echo "clamp_vbe_max_v = $&clampvbe"
echo "settle_offset_pct = $&offset_pct"
echo "idd_ua = $&idd_ua"
let late_offset_pct = 100*dmean6/peak
echo "late_offset_pct = $&late_offset_pct"

* harmonics of the reference through the low-pass and coupling
let f_lo = fref
let f_hi = 7 * fref
ac lin 7 $&f_lo $&f_hi
let h = mag(v(outp) - v(outn))
let g3 = db(h[2]/h[0])
let g5 = db(h[4]/h[0])
let gfund = db(h[0])

echo "gain_db_fund = $&gfund"
echo "gain_db_3rd = $&g3"
echo "gain_db_5th = $&g5"
.endc
.end
