padphasetemp psr: reading shift between 3.0 V and 3.6 V, and with 5 % more reference amplitude
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../spice/padphasetemp.spice

.param period = '1 / fref'
.csparam period = '1 / fref'
.csparam half_vddd = 'vddd / 2'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn cmp_ref cmp_sig padphasetemp

.control
set num_threads=1
save v(cmp_ref) v(cmp_sig)
set threshold = "$&half_vddd"

let t_end = 11 * period
set t_stop = "$&t_end"
* case 1: 3.0 V, case 2: 3.6 V, case 3: 3.0 V with 105 mV
foreach case 1 2 3
  let supply = 3.0
  let amplitude = 0.1
  if $case = 2
    let supply = 3.6
  end
  if $case = 3
    let amplitude = 0.105
  end
  alter vdd dc=$&supply
  alter @vsrcp[sin] = [ 1.65 $&amplitude $&fref ]
  tran 2n $t_stop

  * lag of each edge of cmp_sig behind the same edge of cmp_ref, periods 4 to 10
  let lag_sum = 0
  let edges = 0
  foreach k 4 5 6 7 8 9 10
    foreach edge rise fall
      let t_ref = -1
      let t_sig = -1
      meas tran t_ref when v(cmp_ref)=$threshold $edge=$k
      meas tran t_sig when v(cmp_sig)=$threshold $edge=1 td=$&t_ref
      if t_ref < 0 or t_sig < 0
        echo "psr: edge $edge $k missing in case $case"
        quit 1
      end
      let lag_sum = lag_sum + (t_sig - t_ref) / period * 360
      let edges = edges + 1
    end
  end
  let phase = lag_sum / edges
  let reading = 300.15 * tan(phase * pi / 360) - 273.15
  set phase_$case = "$&phase"
  set reading_$case = "$&reading"
end

let shift = abs($reading_2 - $reading_1) / 0.6
let amplitude_shift = ($reading_3 - $reading_1) / 5
echo "phase_3v0_deg = $phase_1"
echo "phase_3v6_deg = $phase_2"
echo "phase_3v0_louder_deg = $phase_3"
echo "shift_c_per_v = $&shift"
echo "amplitude_shift_c_per_pct = $&amplitude_shift"
.endc
.end
