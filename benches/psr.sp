padphasetemp psr: reading shift between 3.0 V and 3.6 V, with vddd from 1.08 V to 1.32 V, and with 5 % more reference amplitude
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

.param period = '1 / fref'
.param chop_blank = 4
.param chop_measured = 1
.csparam period = '1 / fref'
.csparam blank = 'chop_blank'
.csparam measured = 'chop_measured'
.csparam corner_vdd = 'vdd'
.csparam corner_vddd = 'vddd'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp
.include chop_sequence.inc

.control
set num_threads=1
save v(cmp_ref) v(cmp_sig) v(chop_pol) v(chop_chan) v(x1.fc) v(x1.gc)
let vdd_corner = corner_vdd
let vddd_corner = corner_vddd
set vc = "$&vdd_corner"
set vdc = "$&vddd_corner"

* cases 1 and 2: 3.0 V and 3.6 V; 3: 3.0 V with 105 mV; 4 and 5: vddd at 1.08 V and 1.32 V
* with vdd at the corner's
set supplies = ( 3.0 3.6 3.0 $vc $vc )
set logic_supplies = ( $vdc $vdc $vdc 1.08 1.32 )
set amplitudes = ( 0.1 0.1 0.105 0.1 0.1 )
* a vddd case that repeats a supply case at the corner's own vddd takes that case's lag
let repeat_low = abs(vdd_corner - 3.0) lt 1e-6 and abs(vddd_corner - 1.08) lt 1e-6
let repeat_high = abs(vdd_corner - 3.6) lt 1e-6 and abs(vddd_corner - 1.32) lt 1e-6
foreach case 1 2 3 4 5
  let repeated = 0
  if $case = 4 and repeat_low
    let repeated = 1
    set phase_4 = "$phase_1"
    set reading_4 = "$reading_1"
  end
  if $case = 5 and repeat_high
    let repeated = 1
    set phase_5 = "$phase_2"
    set reading_5 = "$reading_2"
  end
  if repeated = 0
    alterparam vdd = $supplies[$case]
    alterparam vddd = $logic_supplies[$case]
    reset
    alter @vsrcp[sin] = [ 1.65 $amplitudes[$case] $&fref ]

    * toggle times: the signal coupler's phase at fref from the source gives its zero crossings,
    * as fractions of a period
    ac lin 1 $&fref $&fref
    let crossing = -cph(v(x1.fc) - v(x1.gc)) / (2 * pi)
    let rising = crossing - floor(crossing)
    let falling = rising + 0.5 - floor(rising + 0.5)
    let segment = (blank + measured - 0.5) * period
    let toggle1 = (floor(arm / period - rising) + 1 + rising) * period + toggle_delay
    let search = (toggle1 + segment - toggle_delay) / period
    let toggle2 = (floor(search - falling) + 1 + falling) * period + toggle_delay
    let search = (toggle2 + segment - toggle_delay) / period
    let toggle3 = (floor(search - falling) + 1 + falling) * period + toggle_delay
    let t_end = toggle3 + segment + period / 10
    set t_stop = "$&t_end"
    let high = $logic_supplies[$case]
    let ramp1 = toggle1 + 2n
    let ramp2 = toggle2 + 2n
    let ramp3 = toggle3 + 2n
    alter @vchoppol[pwl] = [ 0 0 $&toggle1 0 $&ramp1 $&high $&toggle3 $&high $&ramp3 0 ]
    alter @vchopchan[pwl] = [ 0 0 $&toggle2 0 $&ramp2 $&high ]
    tran 10n $t_stop
    let threshold = $logic_supplies[$case] / 2

    * toggle times of the chopping sequence
    let toggle = vector(4)
    let t_one = -1
    let t_two = -1
    let t_three = -1
    meas tran t_one when v(chop_pol)=$&threshold rise=1
    meas tran t_two when v(chop_chan)=$&threshold rise=1
    meas tran t_three when v(chop_pol)=$&threshold fall=1
    if t_one <= 0 or t_two <= t_one or t_three <= t_two
      echo "psr: the chopper did not step through its states in case $case"
      quit 1
    end
    let toggle[1] = t_one
    let toggle[2] = t_two
    let toggle[3] = t_three

    * lag of each edge of cmp_ref against the nearest cmp_sig edge of its kind, over each state's
    * measured periods, and the mean of the states
    let lag_states = vector(4)
    foreach state 0 1 2 3
      let first = blank
      let t_from = toggle[$state]
      if $state = 0
        let first = 4
        let t_from = 0
      end
      let lag_sum = 0
      let edges = 0
      let k = first
      while k < first + measured
        foreach edge rise fall
          let t_ref = -1
          let t_sig = -1
          meas tran t_ref when v(cmp_ref)=$&threshold $edge=$&k td=$&t_from
          let t_near = t_ref - period / 2
          meas tran t_sig when v(cmp_sig)=$&threshold $edge=1 td=$&t_near
          if t_ref < 0 or t_sig < 0
            echo "psr: state $state edge $edge $&k missing in case $case"
            quit 1
          end
          let lag_sum = lag_sum + abs(t_sig - t_ref) / period * 360
          let edges = edges + 1
        end
        let k = k + 1
      end
      let lag_states[$state] = lag_sum / edges
    end
    let phase = mean(lag_states)
    let reading = 300.15 * tan(phase * pi / 360) - 273.15
    set phase_$case = "$&phase"
    set reading_$case = "$&reading"
  end
end

let shift = abs($reading_2 - $reading_1) / 0.6
let amplitude_shift = ($reading_3 - $reading_1) / 5
let logic_shift = abs($reading_5 - $reading_4) / 0.24
echo "phase_3v0_deg = $phase_1"
echo "phase_3v6_deg = $phase_2"
echo "phase_3v0_louder_deg = $phase_3"
echo "phase_vddd_1v08_deg = $phase_4"
echo "phase_vddd_1v32_deg = $phase_5"
echo "shift_c_per_v = $&shift"
echo "amplitude_shift_c_per_pct = $&amplitude_shift"
echo "vddd_shift_c_per_v = $&logic_shift"
.endc
.end
