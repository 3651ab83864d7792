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
.param logic_supply_only = 0
.csparam period = '1 / fref'
.csparam corner_vdd = 'vdd'
.csparam corner_vddd = 'vddd'
.csparam logic_only = 'logic_supply_only'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp
.include chop_sequence.inc

* operating points start with gmin stepping, and the last resort is a 200 us transient, because
* the default path fails for some mismatch samples (fast_hot sample 11 at 27 C) and the default
* 10 us transient leaves a wrong state without an error
.option noopiter

.control
set num_threads=1
optran 0 1 1 100n 200u 0
save v(cmp_ref) v(cmp_sig) v(chop_pol) v(chop_chan) v(x1.fc) v(x1.gc)
let vdd_corner = corner_vdd
let vddd_corner = corner_vddd
set vc = "$&vdd_corner"
set vdc = "$&vddd_corner"
echo "window_first_period = $&first"
echo "window_periods = $&measured"

* cases 1 and 2: 3.0 V and 3.6 V; 3: 3.0 V with 105 mV; 4 and 5: vddd at 1.08 V and 1.32 V
* with vdd at the corner's; the mismatch samples of the vddd row run cases 4 and 5 alone
set supplies = ( 3.0 3.6 3.0 $vc $vc )
set logic_supplies = ( $vdc $vdc $vdc 1.08 1.32 )
set amplitudes = ( 0.1 0.1 0.105 0.1 0.1 )
* the amplitude case runs at the typical supply alone, because no row reads it
set cases = ( 1 2 3 4 5 )
let typical_supply = abs(vdd_corner - 3.3) lt 1e-6
if typical_supply = 0
  set cases = ( 1 2 4 5 )
end
if logic_only > 0.5
  set cases = ( 4 5 )
end

* toggles from the start in the channel exchange, as in the trim bench; 1 marks a channel exchange
set lagging = ( cmp_ref cmp_sig cmp_sig cmp_ref )
set exchanged = ( 1 0 1 0 )

* a vddd case that repeats a supply case at the corner's own vddd takes that case's lag
let repeat_low = abs(vdd_corner - 3.0) lt 1e-6 and abs(vddd_corner - 1.08) lt 1e-6 and logic_only lt 0.5
let repeat_high = abs(vdd_corner - 3.6) lt 1e-6 and abs(vddd_corner - 1.32) lt 1e-6 and logic_only lt 0.5
foreach case $cases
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
    set high = $logic_supplies[$case]
    let threshold = $logic_supplies[$case] / 2
    set threshold = "$&threshold"
    set polpts = ( 0 0 )
    set chanpts = ( 0 $high )
    alter @vchoppol[pwl] = [ $polpts ]
    alter @vchopchan[pwl] = [ $chanpts ]

    * the signal coupler's phase at fref gives the signal wave's crossings, as fractions of a period
    ac lin 1 $&fref $&fref
    let crossing = -cph(v(x1.fc) - v(x1.gc)) / (2 * pi)
    let rising = crossing - floor(crossing)
    let falling = rising + 0.5 - floor(rising + 0.5)
    * the lagging comparator rises on a rising crossing before the polarity exchange, on a falling one
    * after it
    set kinds = ( "$&rising" "$&rising" "$&falling" "$&falling" )
    let t_next = settle * period
    let t_long = (settle + 4 * (state_length + 2) + 2) * period
    set t_next = "$&t_next"
    set t_long = "$&t_long"

    * each toggle waits for the lagging comparator's rise after the state's window
    set toggles = ( )
    set pol = 0
    set chan = 1
    foreach step 1 2 3 4
      let fraction = $kinds[$step]
      let t_search = (floor($t_next / period - fraction) + 1 + fraction) * period - period / 4
      delete all
      stop when time > $&t_search when v($lagging[$step]) > $threshold
      if $step = 1
        tran 10n $t_long
      else
        resume
      end
      let t_hit = time[length(time) - 1]
      let t_on = t_hit + toggle_delay
      let t_up = t_on + 2n
      if $exchanged[$step] = 1
        if $chan = 1
          set chanpts = ( $chanpts $&t_on $high $&t_up 0 )
          set chan = 0
        else
          set chanpts = ( $chanpts $&t_on 0 $&t_up $high )
          set chan = 1
        end
        alter @vchopchan[pwl] = [ $chanpts ]
      else
        if $pol = 1
          set polpts = ( $polpts $&t_on $high $&t_up 0 )
          set pol = 0
        else
          set polpts = ( $polpts $&t_on 0 $&t_up $high )
          set pol = 1
        end
        alter @vchoppol[pwl] = [ $polpts ]
      end
      set toggles = ( $toggles "$&t_on" )
      let t_next = t_on + state_length * period
      set t_next = "$&t_next"
    end
    let t_final = $t_next + 0.1 * period
    delete all
    stop when time > $&t_final
    resume
    * the pause comes at the first step past t_final as printed, to 6 digits
    if time[length(time) - 1] < t_final - 2n
      echo "psr: the transient ended before the last state's window in case $case"
      quit 1
    end

    * lag of cmp_ref's edges against the nearest cmp_sig edge of their kind over each state's window
    let lag_states = vector(4)
    foreach state 0 1 2 3
      let slot = $state + 1
      set t_from = $toggles[$&slot]
      let lag_sum = 0
      let edges = 0
      let k = first
      while k < first + measured
        let t_rise = -1
        let t_fall = -1
        meas tran t_rise when v(cmp_ref)=$threshold rise=$&k td=$t_from
        meas tran t_fall when v(cmp_ref)=$threshold fall=1 td=$&t_rise
        foreach edge rise fall
          let t_ref = t_$edge
          let t_sig = -1
          let t_near = t_ref - period / 2
          meas tran t_sig when v(cmp_sig)=$threshold $edge=1 td=$&t_near
          if t_rise < 0 or t_fall < 0 or t_sig < 0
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

let logic_shift = abs($reading_5 - $reading_4) / 0.24
echo "phase_vddd_1v08_deg = $phase_4"
echo "phase_vddd_1v32_deg = $phase_5"
echo "vddd_shift_c_per_v = $&logic_shift"
if logic_only < 0.5
  let shift = abs($reading_2 - $reading_1) / 0.6
  echo "phase_3v0_deg = $phase_1"
  echo "phase_3v6_deg = $phase_2"
  echo "shift_c_per_v = $&shift"
  if typical_supply
    let amplitude_shift = ($reading_3 - $reading_1) / 5
    echo "phase_3v0_louder_deg = $phase_3"
    echo "amplitude_shift_c_per_pct = $&amplitude_shift"
  end
end
.endc
.end
