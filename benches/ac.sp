padphasetemp ac: input stage and all-pass core over temperature
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp
.include chop_landed.inc

.control
set num_threads=1
set gain_max = -100
set gain_min = 100
set dc_sign = 1

foreach t -40 27 85
  option temp=$t
  ac dec 200 10k 5Meg
  let h = (v(x1.f) - v(x1.g)) / (v(x1.a) - v(x1.b))
  let lag = -180 / pi * cph(h)
  let mag = db(h)

  let f0 = -1
  meas ac f0 when lag=90
  if f0 < 0
    echo "ac: no 90 deg crossing at $t C"
    quit 1
  end
  let band_lo = 0.1 * f0
  let band_hi = 10 * f0
  meas ac band_max max mag from=$&band_lo to=$&band_hi
  meas ac band_min min mag from=$&band_lo to=$&band_hi
  meas ac lag_ref find lag at=$&fref

  * the 10 kHz point is below a tenth of f0 at every corner
  if real(h[0]) < 0
    set dc_sign = -1
  end
  if band_max > $gain_max
    set gain_max = "$&band_max"
  end
  if band_min < $gain_min
    set gain_min = "$&band_min"
  end
  if $t = 27
    set f0_typ = "$&f0"
    set lag_typ = "$&lag_ref"
  end
  if $t = -40
    set lag_cold = "$&lag_ref"
  end
  if $t = 85
    set lag_hot = "$&lag_ref"
  end
end

let slope = ($lag_hot - $lag_cold) / 125
echo "slope_deg_per_k = $&slope"
echo "gain_max_db = $gain_max"
echo "gain_min_db = $gain_min"
echo "dc_gain_sign = $dc_sign"
echo "f0_27c_hz = $f0_typ"
echo "lag_cold_deg = $lag_cold"
echo "lag_27c_deg = $lag_typ"
echo "lag_hot_deg = $lag_hot"
.endc
.end
