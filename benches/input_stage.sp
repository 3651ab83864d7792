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

x1 vdd 0 refp refn outp outn tail rep ibuf input_stage

* bias sinks, with series sources to read the pin voltages
vtail tail tailsink 0
itail tailsink 0 1.0u
vrep rep repsink 0
irep repsink 0 0.2u
vibuf ibuf ibufsink 0
iibuf ibufsink 0 0.3u

* core as load
x2 vddcore 0 outp outn coreoutp coreoutn tailf tail1 allpass_core
itailf tailf 0 1.0u
itail1 tail1 0 2.0u
ccorep coreoutp 0 20f
ccoren coreoutn 0 20f

bvt vt 0 v=8.617333e-5*(temper+273.15)

.save v(outp) v(outn) v(tail) v(rep) v(ibuf) v(vdd) v(vt) i(vdd) v(refp) v(refn)
.save v(x1.shift) v(x1.level) v(x1.basep) v(x1.basen) v(x1.emitp) v(x1.emitn) v(x1.follower)

.control
set num_threads=1
let period = 1/fref
let t2 = 2*period
let t3 = 3*period
let t4 = 4*period
let t6 = 6*period
let w1 = 2*pi*fref
let failed = 0

* level and swing from the sine's 5th and 6th periods
tran 5n 33u 0 20n
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let vce_ql = v(vdd) - v(x1.shift)
let vce_qdp = v(x1.level) - v(outp)
let vce_qdn = v(x1.level) - v(outn)
let vce_qp = v(outn) - v(x1.emitp)
let vce_qn = v(outp) - v(x1.emitn)
let vce_qcp = v(x1.shift) - v(x1.basep)
let vce_qcn = v(x1.shift) - v(x1.basen)
let idd = -i(vdd)
let vbe_qcp = v(rep) - v(x1.basep)
let vbe_qcn = v(rep) - v(x1.basen)
let follower_vsd = v(vdd) - v(x1.follower)

let dmax = -1e9
let dmin = 1e9
let dmean3 = 1e9
let dmean6 = 1e9
let cmavg = -1
let vtailmin = -1
let vrepmin = -1
let vtavg = -1
let iddavg = -1
let mirror_vsd = -1
let ibuf_v = -1
meas tran dmax max diff from=$&t4 to=$&t6
meas tran dmin min diff from=$&t4 to=$&t6
meas tran dmean3 avg diff from=$&t2 to=$&t3
meas tran dmean6 avg diff from=$&t4 to=$&t6
meas tran cmavg avg cm from=$&t4 to=$&t6
meas tran vtailmin min v(tail) from=$&t4 to=$&t6
meas tran vrepmin min v(rep) from=$&t4 to=$&t6
meas tran vtavg avg v(vt) from=$&t4 to=$&t6
meas tran iddavg avg idd from=$&t4 to=$&t6
meas tran mirror_vsd min follower_vsd from=$&t4 to=$&t6
meas tran ibuf_v min v(ibuf) from=$&t4 to=$&t6
if dmax <= dmin
  let failed = 1
end
if vtavg < 0
  let failed = 1
end
if iddavg < 0
  let failed = 1
end
if mirror_vsd < 0
  let failed = 1
end

* largest and smallest vce over the npn groups
let vcemax = -1
let vcemin = 10
foreach group vce_ql vce_qdp vce_qdn vce_qp vce_qn vce_qcp vce_qcn
  let top = -1
  let bottom = 10
  meas tran top max $group from=$&t4 to=$&t6
  meas tran bottom min $group from=$&t4 to=$&t6
  if top < 0
    let failed = 1
  end
  if top > vcemax
    let vcemax = top
  end
  if bottom < vcemin
    let vcemin = bottom
  end
end
let pair_bottom = 10
let clamp_p = -1
let clamp_n = -1
meas tran pair_bottom min vce_qp from=$&t4 to=$&t6
meas tran clamp_p max vbe_qcp from=$&t4 to=$&t6
meas tran clamp_n max vbe_qcn from=$&t4 to=$&t6

* x and its harmonics from the emitter currents, the degeneration's value cancels
let code = (v(x1.emitp) - v(x1.emitn))/(v(x1.emitp) + v(x1.emitn) - 2*v(tail))
let c1 = code*cos(w1*time)
let s1 = code*sin(w1*time)
let c3 = code*cos(3*w1*time)
let s3 = code*sin(3*w1*time)
let c5 = code*cos(5*w1*time)
let s5 = code*sin(5*w1*time)
let a1c = 1e9
let a1s = 1e9
let a3c = 1e9
let a3s = 1e9
let a5c = 1e9
let a5s = 1e9
meas tran a1c integ c1 from=$&t4 to=$&t6
meas tran a1s integ s1 from=$&t4 to=$&t6
meas tran a3c integ c3 from=$&t4 to=$&t6
meas tran a3s integ s3 from=$&t4 to=$&t6
meas tran a5c integ c5 from=$&t4 to=$&t6
meas tran a5s integ s5 from=$&t4 to=$&t6
if a5s > 1e8
  let failed = 1
end

if failed = 1
  echo "input_stage: a transient measure failed"
  quit 1
end

let peak = (dmax - dmin)/2
let x_ratio = tanh(peak/(2*1.018*vtavg))
let x_fund = sqrt(a1c^2 + a1s^2)/period
let hd3_db = db(sqrt(a3c^2 + a3s^2)/sqrt(a1c^2 + a1s^2))
let hd5_db = db(sqrt(a5c^2 + a5s^2)/sqrt(a1c^2 + a1s^2))
let offset_pct = 100*dmean3/peak
let late_offset_pct = 100*dmean6/peak
let idd_ua = iddavg*1e6
let diff_peak_mv = peak*1e3
let clampvbe = clamp_p
if clamp_n > clampvbe
  let clampvbe = clamp_n
end

echo "x_ratio = $&x_ratio"
echo "x_emitter = $&x_fund"
echo "pair_hd3_db = $&hd3_db"
echo "pair_hd5_db = $&hd5_db"
echo "diff_peak_mv = $&diff_peak_mv"
echo "vout_cm_v = $&cmavg"
echo "vtail_v = $&vtailmin"
echo "vrep_v = $&vrepmin"
echo "ibuf_v = $&ibuf_v"
echo "follower_headroom_v = $&mirror_vsd"
echo "npn_vce_min_v = $&vcemin"
echo "npn_vce_max_v = $&vcemax"
echo "pair_vce_min_v = $&pair_bottom"
echo "clamp_vbe_max_v = $&clampvbe"
echo "settle_offset_pct = $&offset_pct"
echo "late_offset_pct = $&late_offset_pct"
echo "idd_ua = $&idd_ua"

* x at the ends of the temperature range, same process and supply
let tcorner = vtavg/8.617333e-5 - 273.15
set corner_temp = "$&tcorner"
foreach t -40 27 85
  option temp=$t
  tran 5n 33u 0 20n
  let diff = v(outp) - v(outn)
  let tmax = -1e9
  let tmin = 1e9
  let tvt = -1
  meas tran tmax max diff from=$&t4 to=$&t6
  meas tran tmin min diff from=$&t4 to=$&t6
  meas tran tvt avg v(vt) from=$&t4 to=$&t6
  if tmax <= tmin
    echo "input_stage: no swing at $t C"
    quit 1
  end
  if tvt < 0
    echo "input_stage: no thermal voltage at $t C"
    quit 1
  end
  let xt = tanh((tmax - tmin)/2/(2*1.018*tvt))
  if $t = -40
    set x_cold = "$&xt"
  end
  if $t = 27
    set x_room = "$&xt"
  end
  if $t = 85
    set x_hot = "$&xt"
  end
end
echo "x_ratio_m40c = $x_cold"
echo "x_ratio_27c = $x_room"
echo "x_ratio_85c = $x_hot"
let x_drift = (($x_hot) - ($x_cold))/($x_room)/125*1e6
echo "x_drift_ppm_per_k = $&x_drift"

* low-pass and coupling to the pair's bases, at the reference and its harmonics
option temp=$corner_temp
let f_lo = fref
let f_hi = 9 * fref
ac lin 9 $&f_lo $&f_hi
let hb = mag(v(x1.basep) - v(x1.basen))
let h = mag(v(outp) - v(outn))
let h_fref = hb[0]
echo "lowpass_gain_fref = $&h_fref"
let att2 = db(hb[1]/hb[0])
echo "attenuation_h2_db = $&att2"
let att3 = db(hb[2]/hb[0])
echo "attenuation_h3_db = $&att3"
let att4 = db(hb[3]/hb[0])
echo "attenuation_h4_db = $&att4"
let att5 = db(hb[4]/hb[0])
echo "attenuation_h5_db = $&att5"
let att6 = db(hb[5]/hb[0])
echo "attenuation_h6_db = $&att6"
let att7 = db(hb[6]/hb[0])
echo "attenuation_h7_db = $&att7"
let att8 = db(hb[7]/hb[0])
echo "attenuation_h8_db = $&att8"
let att9 = db(hb[8]/hb[0])
echo "attenuation_h9_db = $&att9"
let gfund = db(h[0])
echo "gain_db_fund = $&gfund"
.endc
.end
