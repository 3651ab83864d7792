padphasetemp dc: npn collector-emitter voltages in operation, and the lag in the chopper's landed state
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

.param tref = '1 / fref'
.csparam tref = '1 / fref'
.csparam half_vddd = 'vddd / 2'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
btemp kelvin 0 v = temper + 273.15
vsrcp srcp 0 dc 1.65 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp
.include chop_landed.inc
.include npn_vce.inc

.control
set num_threads=1
let t_end = 8 * tref
let settled = 4 * tref
tran 5n $&t_end

meas tran vce_high max v(vce_max) from=$&settled to=$&t_end
meas tran vce_low min v(vce_min) from=$&settled to=$&t_end
echo "npn_vce_max_v = $&vce_high"
echo "npn_vce_min_v = $&vce_low"

* lag in the landed state, each edge of cmp_ref in periods 3 to 6 against the nearest cmp_sig edge
* of its kind, as the exclusive-or counts it, against 2 atan(T / 300.15 K)
let lag_sum = 0
foreach k 3 4 5 6
  foreach edge rise fall
    let t_ref = -1
    let t_sig = -1
    meas tran t_ref when v(cmp_ref)=$&half_vddd $edge=$k
    let t_near = t_ref - tref / 2
    meas tran t_sig when v(cmp_sig)=$&half_vddd $edge=1 td=$&t_near
    if t_ref < 0 or t_sig < 0
      echo "dc: edge $edge $k missing"
      quit 1
    end
    let lag_sum = lag_sum + abs(t_sig - t_ref) * fref * 360
  end
end
let lag = lag_sum / 8
let law = 2 * atan(v(kelvin)[0] / 300.15) * 180 / pi
let lag_deviation = abs(lag - law)
echo "landed_lag_deg = $&lag"
echo "landed_lag_dev_deg = $&lag_deviation"

.endc
.end
