comparator delay against input common mode
.include ../spice/fref.spice
.include ../build/netlist/comparator.spice

.param cm=1.1 amp=8m offset=0 freq={fref}
.csparam vddc={vdd}
.csparam vdddc={vddd}
.csparam freqc={freq}

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias ibias 0 0.5u

* differential sine, each side through 50 kohm
vsp sp 0 dc {cm+offset/2} ac 0.5 sin({cm+offset/2} {amp} {freq} 0 0 0)
vsn sn 0 dc {cm-offset/2} ac -0.5 sin({cm-offset/2} {-amp} {freq} 0 0 0)
rsp sp inp 50k
rsn sn inn 50k

x1 vdd vddd 0 inp inn out ibias comparator
cout out 0 10f

.option method=gear reltol=1e-4
.save v(out) v(sp) v(sn) v(x1.ota) v(x1.y1) i(vdd) i(vddd)

.control
set num_threads=1
let period = 1/freqc
let half = vdddc/2
let first = 3
let count = 4
let tstop = (first + count + 0.2)*period
let tmax = period/2000

* trip point, then the first pole at it
alterparam cm = 1.1
reset
let vtrip = -1
dc vsp 1.09 1.11 20u
meas dc vtrip when v(out)=half
if vtrip < 0
  echo "error: no trip point in the offset sweep"
  quit 1
end
let offset_mv = (vtrip - 1.1)*1e3
echo "offset_mv = $&offset_mv"
let vos = vtrip - 1.1
alterparam offset = $&vos
reset
ac dec 40 1k 10g
let gain = vdb(x1.ota)
meas ac gain_dc find gain at=1k
let gain_pole = gain_dc - 3.0103
let pole_hz = -1
meas ac pole_hz when gain=gain_pole fall=1

* the first inverter's own pole must sit well above the ota node's
let stage = vdb(x1.y1) - vdb(x1.ota)
meas ac stage_dc find stage at=1k
let stage_pole = stage_dc - 3.0103
let inverter_hz = -1
meas ac inverter_hz when stage=stage_pole fall=1
if pole_hz < 0 or inverter_hz < 0
  echo "error: a pole was not found"
  quit 1
end
let pole_mhz = pole_hz/1e6
let inverter_mhz = inverter_hz/1e6
let pole_ratio = inverter_hz/pole_hz
echo "gain1_db = $&gain_dc"
echo "first_pole_mhz = $&pole_mhz"
echo "inverter_pole_mhz = $&inverter_mhz"
echo "inverter_pole_ratio = $&pole_ratio"
alterparam offset = 0

* delay, current and edges at each common mode
set index = 0
set meanmax = -1e6
set meanmin = 1e6
set diffmax = -1e6
set diffmin = 1e6
set iddmax = 0
set edgerise = 0
set edgefall = 0
foreach tag 0p7 1p1 1p5 1p9 2p3
  let cmk = 0.7 + 0.4*$index
  let next = $index + 1
  set index = "$&next"
  let skip = (vddc lt 3.1) * (cmk gt vddc - 1.7)
  if skip > 0.5
    echo "note: common mode $&cmk skipped at vdd $&vddc"
    continue
  end
  alterparam cm = $&cmk
  reset
  tran 1n $&tstop 0 $&tmax

  let ts = first*period
  let te = (first + count)*period
  set rise_sum = 0
  set fall_sum = 0
  set n = 0
  while $n < $&count
    let t0 = (first + $n)*period
    let t1 = t0 + period/2
    let w0 = t0 - period/4
    let w1 = t1 - period/4
    meas tran tr when v(out)=half rise=1 td=$&w0
    meas tran tf when v(out)=half fall=1 td=$&w1
    let rs = $rise_sum + tr - t0
    let fs = $fall_sum + tf - t1
    let nn = $n + 1
    set rise_sum = "$&rs"
    set fall_sum = "$&fs"
    set n = "$&nn"
  end
  let lo = 0.1*vdddc
  let up = 0.9*vdddc
  meas tran r10 when v(out)=lo rise=1 td=$&ts
  meas tran r90 when v(out)=up rise=1 td=$&ts
  meas tran f90 when v(out)=up fall=1 td=$&ts
  meas tran f10 when v(out)=lo fall=1 td=$&ts
  let er = (r90 - r10)*1e9
  let ef = (f10 - f90)*1e9
  if er > $edgerise
    set edgerise = "$&er"
  end
  if ef > $edgefall
    set edgefall = "$&ef"
  end
  let dr = $rise_sum/count*1e9
  let df = $fall_sum/count*1e9
  echo "delay_rise_ns_cm$tag = $&dr"
  echo "delay_fall_ns_cm$tag = $&df"

  meas tran ivdd avg i(vdd) from=$&ts to=$&te
  meas tran ivddd avg i(vddd) from=$&ts to=$&te
  let idd = -(ivdd + ivddd)*1e6
  echo "idd_ua_cm$tag = $&idd"

  let hi = v(out) gt half
  let len = length(hi)
  let last = len - 1
  let before = len - 2
  let now = hi[1,$&last]
  let prev = hi[0,$&before]
  let tw = time[1,$&last]
  let inwin = (tw ge ts) * (tw lt te)
  let rises = mean(((now - prev) gt 0.5) * inwin)*(len - 1)/count
  let falls = mean(((prev - now) gt 0.5) * inwin)*(len - 1)/count
  echo "rises_per_period_cm$tag = $&rises"
  echo "falls_per_period_cm$tag = $&falls"

  let dm = (dr + df)/2
  let dd = dr - df
  if dm > $meanmax
    set meanmax = "$&dm"
  end
  if dm < $meanmin
    set meanmin = "$&dm"
  end
  if dd > $diffmax
    set diffmax = "$&dd"
  end
  if dd < $diffmin
    set diffmin = "$&dd"
  end
  if idd > $iddmax
    set iddmax = "$&idd"
  end
end
let mean_spread = $meanmax - $meanmin
let diff_spread = $diffmax - $diffmin
let iddm = $iddmax
let edge_rise = $edgerise
let edge_fall = $edgefall
echo "delay_mean_spread_ns = $&mean_spread"
echo "delay_diff_spread_ns = $&diff_spread"
echo "idd_ua = $&iddm"
echo "edge_rise_ns = $&edge_rise"
echo "edge_fall_ns = $&edge_fall"

* 3 mV peak still toggles
alterparam cm = 1.1
alterparam amp = 1.5m
reset
tran 1n $&tstop 0 $&tmax
let ts = first*period
let te = (first + count)*period
let hi = v(out) gt half
let len = length(hi)
let last = len - 1
let before = len - 2
let now = hi[1,$&last]
let prev = hi[0,$&before]
let tw = time[1,$&last]
let inwin = (tw ge ts) * (tw lt te)
let rises = mean(((now - prev) gt 0.5) * inwin)*(len - 1)/count
let falls = mean(((prev - now) gt 0.5) * inwin)*(len - 1)/count
echo "rises_per_period_3mv = $&rises"
echo "falls_per_period_3mv = $&falls"
let w0 = ts - period/4
let t1 = ts + period/2
let w1 = t1 - period/4
meas tran tr when v(out)=half rise=1 td=$&w0
meas tran tf when v(out)=half fall=1 td=$&w1
let dr = (tr - ts)*1e9
let df = (tf - t1)*1e9
echo "delay_rise_ns_3mv = $&dr"
echo "delay_fall_ns_3mv = $&df"
.endc
.end
