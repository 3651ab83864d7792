padphasetemp trim: lag in the four chopping states at -40 C, 27 C and 85 C, read through the reading law after a trim at 27 C and 3.3 V
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

.param period = '1 / fref'
.param supply_points = 1
.param trim_point = 1
.param fit_sweep = 0
.param harmonic_level = -200
.param sweep_k = 0
.param sweep_phase = 0
.param harmonic_amp = '0.1 * 10 ** (harmonic_level / 20)'
.include harmonics_worst.inc
.csparam period = '1 / fref'
.csparam half_vddd = 'vddd / 2'
.csparam corner_vdd = 'vdd'
.csparam supply_runs = 'supply_points'
.csparam trim_runs = 'trim_point'
.csparam fit_runs = 'fit_sweep'
.csparam level_db = 'harmonic_level'
.csparam harmonic_k = 'sweep_k'
.csparam harmonic_phase = 'sweep_phase'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
* harmonics 2 to 9 at harmonic_level dBc: all at their worst-phase set, or harmonic sweep_k alone at sweep_phase
vsrcp s1 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vh2 s2 s1 sin(0 {(sweep_k == 0 || sweep_k == 2) ? harmonic_amp : 0} {2 * fref} 0 0 {sweep_k == 2 ? sweep_phase : phase2})
vh3 s3 s2 sin(0 {(sweep_k == 0 || sweep_k == 3) ? harmonic_amp : 0} {3 * fref} 0 0 {sweep_k == 3 ? sweep_phase : phase3})
vh4 s4 s3 sin(0 {(sweep_k == 0 || sweep_k == 4) ? harmonic_amp : 0} {4 * fref} 0 0 {sweep_k == 4 ? sweep_phase : phase4})
vh5 s5 s4 sin(0 {(sweep_k == 0 || sweep_k == 5) ? harmonic_amp : 0} {5 * fref} 0 0 {sweep_k == 5 ? sweep_phase : phase5})
vh6 s6 s5 sin(0 {(sweep_k == 0 || sweep_k == 6) ? harmonic_amp : 0} {6 * fref} 0 0 {sweep_k == 6 ? sweep_phase : phase6})
vh7 s7 s6 sin(0 {(sweep_k == 0 || sweep_k == 7) ? harmonic_amp : 0} {7 * fref} 0 0 {sweep_k == 7 ? sweep_phase : phase7})
vh8 s8 s7 sin(0 {(sweep_k == 0 || sweep_k == 8) ? harmonic_amp : 0} {8 * fref} 0 0 {sweep_k == 8 ? sweep_phase : phase8})
vh9 srcp s8 sin(0 {(sweep_k == 0 || sweep_k == 9) ? harmonic_amp : 0} {9 * fref} 0 0 {sweep_k == 9 ? sweep_phase : phase9})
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
save v(cmp_ref) v(cmp_sig) v(chop_pol) v(chop_chan) v(x1.a) v(x1.b) v(x1.f) v(x1.g)
+ v(x1.ac) v(x1.bc) v(x1.fc) v(x1.gc)
set threshold = "$&half_vddd"
let vdd_corner = corner_vdd
set vc = "$&vdd_corner"

* the three temperatures at the corner's supply, the trim point at 27 C and 3.3 V where that
* differs, then 27 C at 3.0 V and 3.6 V; the fit sweep adds four temperatures in between
set names = ( p27 m40 p85 )
set temps = ( 27 -40 85 )
set supplies = ( $vc $vc $vc )
if fit_runs > 0.5
  set names = ( $names m20 p0 p50 p70 )
  set temps = ( $temps -20 0 50 70 )
  set supplies = ( $supplies $vc $vc $vc $vc )
end
let off_trim = abs(vdd_corner - 3.3) gt 1e-6 and trim_runs gt 0.5
if off_trim
  set names = ( $names trim )
  set temps = ( $temps 27 )
  set supplies = ( $supplies 3.3 )
end
* a supply point at the corner's own supply repeats p27, which stands for it
let low_apart = abs(vdd_corner - 3.0) gt 1e-6 and supply_runs gt 0.5
let high_apart = abs(vdd_corner - 3.6) gt 1e-6 and supply_runs gt 0.5
if low_apart
  set names = ( $names s30 )
  set temps = ( $temps 27 )
  set supplies = ( $supplies 3.0 )
end
if high_apart
  set names = ( $names s36 )
  set temps = ( $temps 27 )
  set supplies = ( $supplies 3.6 )
end
echo "supply_points = $&supply_runs"

echo "harmonic_level_db = $&level_db"
echo "sweep_k = $&harmonic_k"
echo "sweep_phase_deg = $&harmonic_phase"
echo "chop_blank_periods = $&blank"
echo "window_first_period = $&first"
echo "window_periods = $&measured"

* toggles from the start in the channel exchange: to landed, polarity, both and channel; the
* lagging comparator before each, and 1 where the toggle exchanges the channels
set lagging = ( cmp_ref cmp_sig cmp_sig cmp_ref )
set exchanged = ( 1 0 1 0 )

let index = 0
foreach name $names
  let index = index + 1
  set run_temp = $temps[$&index]
  set run_vdd = $supplies[$&index]
  * each run starts from a fresh operating point, because one found from the other end of the
  * temperature range does not converge
  alterparam vdd = $run_vdd
  reset
  option temp=$run_temp
  let logic_level = half_vddd * 2
  set high = "$&logic_level"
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

  * each toggle waits for the lagging comparator's rise after the state's window, found by pausing
  * the transient there; 10 ns steps put the mean lag of the states within 0.003 deg of 5 ns steps
  * at tt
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
    echo "trim: the transient ended before the last state's window in run $name"
    quit 1
  end
  let coupler_in = v(x1.ac) - v(x1.bc)
  let coupler_out = v(x1.fc) - v(x1.gc)

  * every state: the comparators' lag and the coupler outputs' own lag over the window's periods,
  * counted by cmp_ref's rises after the toggle as phase_acc counts them; each edge pairs with the
  * other channel's nearest edge of its kind
  let lag_states = vector(4)
  let coupler_states = vector(4)
  foreach state 0 1 2 3
    let slot = $state + 1
    set t_from = $toggles[$&slot]
    let lag_sum = 0
    let coupler_sum = 0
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
        let t_in = -1
        let t_out = -1
        let t_near = t_ref - period / 2
        meas tran t_sig when v(cmp_sig)=$threshold $edge=1 td=$&t_near
        let t_span = t_ref - period
        meas tran t_in when coupler_in=0 $edge=1 td=$&t_span
        meas tran t_out when coupler_out=0 $edge=1 td=$&t_in
        if t_rise < 0 or t_fall < 0 or t_sig < 0 or t_in < 0 or t_out < 0
          echo "trim: state $state edge $edge $&k missing in run $name"
          quit 1
        end
        let lag_sum = lag_sum + abs(t_sig - t_ref) / period * 360
        let coupler_sum = coupler_sum + (t_out - t_in) / period * 360
        let edges = edges + 1
      end
      let k = k + 1
    end
    let lag_states[$state] = lag_sum / edges
    let coupler_states[$state] = coupler_sum / edges
    let lag_state = lag_states[$state]
    let share_state = lag_states[$state] - coupler_states[$state]
    echo "state{$state}_lag_deg_$name = $&lag_state"
    echo "state{$state}_share_deg_$name = $&share_state"
  end
  let lag = mean(lag_states)
  let coupler_lag = mean(coupler_states)
  let share = lag - coupler_lag
  echo "lag_deg_$name = $&lag"
  echo "coupler_lag_deg_$name = $&coupler_lag"
  echo "comparator_share_deg_$name = $&share"

  * the core's own crossings over the landed state's window, a diagnostic: a part whose output
  * offset exceeds its swing never crosses and still reads through the couplers, so the crossings are
  * measured only where the output passes zero by a tenth of its swing on both sides, because a
  * failed measure would void the run
  let core_in = v(x1.a) - v(x1.b)
  let core_out = v(x1.f) - v(x1.g)
  let t_from = $toggles[1] + (first - 1) * period
  let t_to = t_from + 3 * period
  meas tran out_high max core_out from=$&t_from to=$&t_to
  meas tran out_low min core_out from=$&t_from to=$&t_to
  let margin = (out_high - out_low) / 10
  if out_high > margin and out_low < -margin
    let core_sum = 0
    foreach k 1 2
      foreach edge rise fall
        let t_in = -1
        let t_out = -1
        meas tran t_in when core_in=0 $edge=$k td=$&t_from
        meas tran t_out when core_out=0 $edge=1 td=$&t_in
        if t_in < 0 or t_out < 0
          echo "trim: the core's crossing $edge $k missing in run $name"
          quit 1
        end
        let core_sum = core_sum + (t_out - t_in) / period * 360
      end
    end
    let core_lag = core_sum / 4
    echo "core_lag_deg_$name = $&core_lag"
  else
    echo "note: the core's output does not cross zero in run $name"
  end
  meas tran offset_in avg core_in from=$&t_from to=$&t_to
  meas tran offset_out avg core_out from=$&t_from to=$&t_to
  meas tran swing_in pp core_in from=$&t_from to=$&t_to
  meas tran swing_out pp core_out from=$&t_from to=$&t_to
  let offset_in_mv = offset_in * 1e3
  let offset_out_mv = offset_out * 1e3
  let swing_in_mv = swing_in * 1e3
  let offset_ratio = abs(offset_out) / (swing_out / 2)
  echo "offset_in_mv_$name = $&offset_in_mv"
  echo "offset_out_mv_$name = $&offset_out_mv"
  echo "swing_in_mv_$name = $&swing_in_mv"
  echo "core_offset_ratio_$name = $&offset_ratio"
  echo "temp_c_$name = $run_temp"
  echo "vdd_v_$name = $run_vdd"
end
.endc
.end
