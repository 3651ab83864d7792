padphasetemp trim: lag at -40 C, 27 C and 85 C, read through the reading law after a trim at 27 C and 3.3 V
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../spice/padphasetemp.spice

.param period = '1 / fref'
.param supply_points = 1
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
.csparam fit_runs = 'fit_sweep'
.csparam level_db = 'harmonic_level'
.csparam harmonic_k = 'sweep_k'
.csparam harmonic_phase = 'sweep_phase'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
* harmonics 2 to 9 at harmonic_level dBc: all at their worst-phase set, or harmonic sweep_k alone at sweep_phase
vsrcp s1 0 dc 1.65 sin(1.65 0.1 {fref})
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
x1 vdd vddd 0 iref refp refn cmp_ref cmp_sig padphasetemp

.control
set num_threads=1
save v(cmp_ref) v(cmp_sig) v(x1.a) v(x1.b) v(x1.f) v(x1.g)
set threshold = "$&half_vddd"
* the run ends a period after the last edge read, so a lag past 180 deg still finds its edge
let t_end = 9 * period
set t_stop = "$&t_end"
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
let off_trim = abs(vdd_corner - 3.3) gt 1e-6
if off_trim
  set names = ( $names trim )
  set temps = ( $temps 27 )
  set supplies = ( $supplies 3.3 )
end
if supply_runs > 0.5
  set names = ( $names s30 s36 )
  set temps = ( $temps 27 27 )
  set supplies = ( $supplies 3.0 3.6 )
end

echo "harmonic_level_db = $&level_db"
echo "sweep_k = $&harmonic_k"
echo "sweep_phase_deg = $&harmonic_phase"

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
  tran 2n $t_stop

  * lag of every edge of cmp_sig behind cmp_ref, and of the core's zero crossings, periods 4 to 7
  let core_in = v(x1.a) - v(x1.b)
  let core_out = v(x1.f) - v(x1.g)
  let lag_sum = 0
  let core_sum = 0
  let edges = 0
  foreach k 4 5 6 7
    foreach edge rise fall
      let t_ref = -1
      let t_sig = -1
      let t_in = -1
      let t_out = -1
      meas tran t_ref when v(cmp_ref)=$threshold $edge=$k
      meas tran t_sig when v(cmp_sig)=$threshold $edge=1 td=$&t_ref
      meas tran t_in when core_in=0 $edge=$k
      meas tran t_out when core_out=0 $edge=1 td=$&t_in
      if t_ref < 0 or t_sig < 0 or t_in < 0 or t_out < 0
        echo "trim: edge $edge $k missing in run $name"
        quit 1
      end
      * folded to 0 to 180 deg as phase_acc's exclusive-or count folds it
      let lag_one = (t_sig - t_ref) / period * 360
      if lag_one > 180
        let lag_one = 360 - lag_one
      end
      let lag_sum = lag_sum + lag_one
      let core_sum = core_sum + (t_out - t_in) / period * 360
      let edges = edges + 1
    end
  end
  let lag = lag_sum / edges
  let t_from = 4 * period
  let t_to = 8 * period
  meas tran offset_in avg core_in from=$&t_from to=$&t_to
  meas tran offset_out avg core_out from=$&t_from to=$&t_to
  meas tran swing_in pp core_in from=$&t_from to=$&t_to
  let offset_in_mv = offset_in * 1e3
  let offset_out_mv = offset_out * 1e3
  let swing_in_mv = swing_in * 1e3
  echo "offset_in_mv_$name = $&offset_in_mv"
  echo "offset_out_mv_$name = $&offset_out_mv"
  echo "swing_in_mv_$name = $&swing_in_mv"
  let core_lag = core_sum / edges
  let comparator_term = lag - core_lag
  echo "lag_deg_$name = $&lag"
  echo "core_lag_deg_$name = $&core_lag"
  echo "comparator_term_deg_$name = $&comparator_term"
  echo "temp_c_$name = $run_temp"
  echo "vdd_v_$name = $run_vdd"
end
.endc
.end
