padphasetemp startup: npn collector-emitter voltages over supply ramps and reference steps
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

.param tramp = 1u
.param iref_start = 1u
.param iref_final = 1u
.param tiref = 0
.param sine_amp = 0.1
.param level_start = 1.65
.param level_low = 1.65
.param tdown = 1
.param tup = 2

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
* the step starts 1 ns late so that its time points increase with tiref = 0
iref vdd iref pwl(0 {iref_start} {tiref + 1n} {iref_start} {tiref + 101n} {iref_final})

* reference: a dc level that can step, with the sine on top
vlevel level 0 pwl(0 {level_start} {tdown} {level_start} {tdown + 100n} {level_low}
+ {tup} {level_low} {tup + 100n} {level_start})
vsine srcp level sin(0 {sine_amp} {fref})
rsrcp srcp refp 10k
rsrcn level refn 10k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp
.include chop_landed.inc
.include npn_vce.inc

.control
set num_threads=1
set vce_max = -10

* cases 1 to 12: supply ramps with the reference current early (1), late (2) or absent (3)
* and the sine present before vdd (1) or absent (0); case 13: the reference's dc level
* falls from 1.65 V to 0 at 15 us and returns at 40 us, judged from 10 us on with the supply steady
set ramps = ( 1u 1u 1u 1u 1u 1u 100u 100u 100u 100u 100u 100u 1u )
set biases = ( 1 1 2 2 3 3 1 1 2 2 3 3 1 )
set drives = ( 1 0 1 0 1 0 1 0 1 0 1 0 1 )

* 1 us ramps run at 5 ns and 100 us ramps at 10 ns, because the input stage turning on near
* vdd = 1.6 V stops the run with timestep too small at 10 ns (slow_cold) and 20 ns (tt); the
* 100 us ramps without the reference current run at 5 ns too, because there the input stage's npns
* at zero current stop the run near vdd = 1.95 V at slow_cold
set steps = ( 5n 5n 5n 5n 5n 5n 10n 10n 10n 10n 5n 5n 5n )

* a case ends once its peaks have passed and, where the reference current flows, the supply current
* is within 1% of its settled value. With the reference current late (cases 9 and 10) vce rises to
* its settled value, so those run 20 us past the step
set stops = ( 20u 20u 20u 20u 20u 20u 110u 110u 125u 125u 110u 110u 55u )
set starts = ( 0 0 0 0 0 0 0 0 0 0 0 0 10u )

foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13
  alterparam tramp = $ramps[$case]
  alterparam iref_start = 1u
  alterparam iref_final = 1u
  alterparam tiref = 0
  alterparam sine_amp = 0.1
  alterparam level_start = 1.65
  alterparam level_low = 1.65
  alterparam tdown = 1
  alterparam tup = 2
  if $biases[$case] = 2
    alterparam iref_start = 0
    if $ramps[$case] = 1u
      alterparam tiref = 6u
    else
      alterparam tiref = 105u
    end
  end
  if $biases[$case] = 3
    alterparam iref_start = 0
    alterparam iref_final = 0
  end
  if $drives[$case] = 0
    alterparam sine_amp = 0
    alterparam level_start = 0
    alterparam level_low = 0
  end
  if $case = 13
    alterparam level_low = 0
    alterparam tdown = 15u
    alterparam tup = 40u
  end
  reset
  * reset clears the save list
  save vce_max
  tran $steps[$case] $stops[$case]

  * a transient that stops with timestep too small keeps its vectors up to that point, and the
  * measure would read them as a smaller peak
  let reached = time[length(time) - 1]
  if reached < $stops[$case] - 1n
    echo "startup: case $case stopped at $&reached s"
    quit 1
  end

  meas tran case_max max v(vce_max) from=$starts[$case] to=$stops[$case]

  echo "startup case $case (ramp $ramps[$case], iref $biases[$case], sine $drives[$case]): largest vce $&case_max V"
  if $case = 13
    echo "level_step_vce_max_v = $&case_max"
  end
  if case_max > $vce_max
    set vce_max = "$&case_max"
  end
end

echo "npn_vce_max_v = $vce_max"
.endc
.end
