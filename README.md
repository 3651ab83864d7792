# padphasetemp

padphasetemp is an on-die temperature sensor IP for IHP SG13G2 with a microwatt analog part. A translinear all-pass filter, the signal-differencing current-tunable phase shifter, is driven at a fixed reference frequency. Its corner is w0 = If / (8 C nf VT), so with If and C fixed its phase lag 2 atan(w / w0) tracks absolute temperature. Two continuous-time comparators square the filter's input and output through a chopper that exchanges their inputs and their channels in four states, and the phase_acc logic steps the chopper and counts the time between the comparators' edges on both edges of a 64 MHz clock. A reading law turns the lag into temperature after a one-point trim at 27 C. The sensor is specified to read within 2 C after that trim from a 3.0 V to 3.6 V supply over -40 C to 85 C. Its analog part draws about 15 uA, and the phase_acc logic about 0.9 mW on its 64 MHz clock.

```
 refp --> input_stage --a,b--+----------------> allpass_core --f,g--> coupler --+
 (sine)                      +--> coupler ---------------------------------------+--> chopper --> comparator R --> cmp_ref --+
 iref --> bias_mirrors --> If, I1, Iin, replica, follower, comparator biases     |           --> comparator S --> cmp_sig --+
 clk --> phase_acc --> chop_pol, chop_chan --------------------------------------+   phase_count, period_count, done, error <--+
```

The reference channel senses a and b at the core's own input, so every lag ahead of the core is common to both channels and cancels. phase_acc steps the chopper through the landed wiring, the polarity exchange of both comparators, both exchanges and the channel exchange in every window, with equal counted periods in each, so the comparators' offsets and delays leave the reading. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the ports, operating conditions, supply current by block, the reading law and trim procedure, the error model, the curves and the changes from the published circuit.

## Results

Every row of the specification's limits and the project's own rows (own), with its figure at the typical corner (tt, 3.3 V, 27 C) and its worst figure over tt, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C). In the whole-circuit benches allpass_core and bias_mirrors are simulated from their extracted layout and the input stage, couplers, chopper and comparators from their schematics (source "extracted core"). The model rows come from the error model, whose parameters are block runs on the same netlists at the same corner and sample. Every figure comes from the clean-clone CI run of commit e0626f1 on 2026-12-27 (``.ci/run``, which runs ``signoff run`` on both configurations), with two exceptions. That run stopped the startup bench's case 11 at slow_cold with a timestep too small, and the bench now runs cases 11 and 12 at 5 ns, so the startup figures at slow_cold combine that run's cases 1 to 10 with an ngspice rerun of its deck with cases 11 to 13 alone at 5 ns. The crossings of comparator_cm_delay come from ``signoff sim`` runs of the comparator bench in the crossings configuration on the same comparator.

| Row | Limit | Typical | Worst (corner) | Bench | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | 88 to 92 deg | 91.59 deg | | top | extracted core | met |
| function | at most 10 deg | 1.59 deg | 5.85 deg (slow_cold) | top | extracted core | met |
| supply_current | at most 20 uA | 14.75 uA | 16.00 uA (fast_hot) | top | extracted core | met |
| supply_shift | at most 0.5 C/V | 0.052 C/V | 0.078 C/V (fast_hot) | psr | extracted core | met |
| vddd_shift (own) | at most 0.5 C/V | 0.335 C/V | 0.465 C/V (slow_cold) | psr | extracted core | met |
| phase_slope | at least 0.15 deg/K | 0.207 deg/K | 0.203 deg/K (fast_hot) | ac | extracted core | met |
| gain_high | at most 1 dB | -0.006 dB | -0.006 dB (tt) | ac | extracted core | met |
| gain_low | at least -1 dB | -0.193 dB | -0.294 dB (slow_cold) | ac | extracted core | met |
| npn_vce | at most 1.6 V | 0.95 V | 1.08 V (slow_cold) | dc | extracted core | met |
| headroom | at least 0.25 V | 0.32 V | 0.30 V (fast_hot), 0.35 V at slow_cold | dc | extracted core | met |
| landed_state_function (own) | at most 10 deg | 1.66 deg | 5.90 deg (slow_cold) | dc | extracted core | met |
| startup_vce | at most 1.6 V | 1.29 V | 1.36 V (fast_hot) | startup | extracted core | met |
| trim_error | at most 2 C, 20 samples at each corner | 0.59 C (sample 8) | 1.88 C (fast_hot, sample 8) | model | model | met |
| trim_error_nominal (own) | at most 2 C | 0.13 C | 1.43 C (slow_cold) | model | model | met |
| trim_error_stretch | at most 1 C | | 1.88 C (fast_hot, sample 8) | model | model | missed (stretch) |
| resolution | at most 0.2 C rms | 0.171 C rms | 0.198 C rms (slow_cold) | model | model, from .noise | met |
| resolution_85c (own) | at most 0.2 C rms | 0.171 C rms | 0.198 C rms (slow_cold) | model | model, from .noise | met |
| model_agreement | at most 0.2 deg | 0.198 deg | 0.198 deg (tt); against a reading about 0.21 deg | agree | model against extracted core, one period a state | met on the agreement's measure |
| logic_bench | 0 failures | 0 | | logic | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | logic | Icarus | met |
| flow_violations | 0 | 0 | | flow | OpenROAD | met |
| flow_setup | at least 0 ns | 3.905 ns | | flow | OpenROAD, slow and fast corners | met |
| flow_hold | at least 0 ns | 0.118 ns | | flow | OpenROAD, slow and fast corners | met |
| core_phase_slope (apcore) | at least 0.15 deg/K | 0.206 deg/K | 0.202 deg/K (fast_hot) | core | extracted | met |
| lu_b_tie_distance_core, _mirrors (apcore, own) | at most 20 um | 6.80 um, 11.35 um | | rules_core, rules_mirrors | layout | met |
| wide_metal_spacing_core, _mirrors (apcore, own) | 0 | 0, 0 | | rules_core, rules_mirrors | layout | met |
| trim_error_transistors (own) | at most 2 C | 0.05 C | 1.28 C (slow_cold), 1.20 C at fast_hot | trim | extracted core, harmonics at -50 dBc | met |
| trim_error_transistors_stretch (own) | at most 1 C | 0.05 C | 1.28 C (slow_cold) | trim | extracted core | missed (stretch) |
| trim_error_mismatch (own) | at most 2 C, 20 samples at tt | | 0.47 C (sample 14) | model, transistor chain beside each sample | extracted core, one period a state | met |
| trim_error_mismatch_stretch (own) | at most 1 C | | 0.47 C (sample 14) | model, transistor chain beside each sample | extracted core, one period a state | met |
| model_agreement_mismatch (own) | at most 0.2 deg, 20 samples at tt | | 0.217 deg (sample 6), 5 samples above | model, transistor chain beside each sample | model against extracted core | open |
| trim_agreement_mismatch (own) | at most 0.25 C, 20 samples at tt | | 0.247 C (sample 5) | model, transistor chain beside each sample | model against extracted core | met |
| harmonics_worst_phase (own) | at most 2 C | 0.05 C | 1.28 C (slow_cold) | trim | extracted core | met |
| reference_step_vce (own) | at most 1.6 V | 1.13 V | 1.26 V (slow_cold) | startup | extracted core | met |
| if_output_resistance (own) | at least 1.5 Gohm | 7.5 Gohm | 4.1 Gohm (fast_hot) | bias_mirrors | extracted | met |
| comparator_cm_delay (own) | at most 0.5 ns | 0.417 ns | 0.417 ns (tt); 0.684 ns to 0.739 ns at three crossings | comparator | schematic | met at the corners, open at the crossings |

Five planted faults run in CI: swapped_signal_comparator (landed_state_function), falling_sample_first_stage and toggle_after_reference_rise (logic_bench), signal_coupler_bypassed (model_agreement) and layout_quad_unit (apcore's LVS). In the clean-clone CI run of commit e0626f1 four were caught, and signal_coupler_bypassed read 4.95 deg at tt and 3.66 deg at slow_cold but its transient at fast_hot stopped with a timestep too small, so it did not count. That transient now runs again at 5 ns, and an ngspice rerun of its fast_hot deck at 5 ns ran through all three temperatures; the whole fault has not been through CI since. The harmonic row and trim_error_transistors share one run of the trim bench with the source's harmonics at -50 dBc at the phases of the harmonic sweep, which was run before chopping (doc/harmonics.rst); that sweep and the crossings record (doc/crossings.rst) were not run again on the chopped circuit. ``make mismatch-corners`` runs the model bench with the transistor chain beside 20 samples at slow_cold and fast_hot and writes their table beside CI's tt samples (doc/mismatch_samples.rst).

The trim and psr benches place each chopping toggle where phase_acc places it, 33 ns after the lagging comparator's rise, and read periods 8 and 9 of each state, which stand for a reading's 41 counted periods within 0.005 deg in the four cases checked against transients of 45 periods a state (datasheet, reading the lag on the transistors). The agree bench and the transistor chain beside the model's tt samples read one period a state after phase_acc's blanking, within about 0.02 deg of a reading. The model's mismatch samples are not yet one part with the transistor chain's, and model_agreement_mismatch, which compares their lags sample by sample, is open (signoff/pending).

The model bench prints the error after trim at -40 C, -20 C, 0 C, 27 C, 50 C, 70 C and 85 C at 3.0 V, 3.3 V and 3.6 V, and the agree bench compares the model's lag with a transient of the whole analog chain in its four chopping states at -40 C, 27 C and 85 C at the corner's supply. Open items, each with its reason and best figure, are in signoff/pending, which CI prints.

## Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, xschem, Magic, KLayout with its Python module, ngspice 45 with d_cosim, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts in $FLOW_HOME (/opt/orfs/flow by default), Python 3 with NumPy, and `signoff`, the project's sign-off tool, which must be installed on the machine. Only the last line of `signoff run` counts: SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending. The long records and the datasheet plots also need matplotlib, which their make targets install when it is missing.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | netlists the leaf cells, compiles phase_acc for d_cosim, draws the core and extracts it | 1 minute |
| `make sim` | runs the whole circuit with phase_acc driving the chopper at tt and 27 C (`make sim TEMP=85` at another temperature) and prints the lag (phase_deg) and the reading law's temperature (reading_c) with the typical design's trim reading (trim_lag_deg, the law fit's lag at 27 C) | 2 minutes, silent until the end |
| `make logic-tb` | runs the self-checking phase_acc testbench in Icarus | 1 minute |
| `make flow` | runs phase_acc through the kit's OpenROAD flow in build/flow up to the routed design; the flow's own `make lvs` fails as installed and is not run | 3 minutes |
| `make law-fit` | fits the reading law's correction on the typical design | 15 minutes on a loaded machine |
| `make harmonics` | runs each source harmonic alone at four phases and writes doc/harmonics.rst and benches/harmonics_worst.inc | 7 minutes, timed before every deck ran on one ngspice thread |
| `make model-records` | runs the model at tt in 5 C steps and writes doc/model_records.rst with the error over temperature, the noise against window length and the clock-ratio sweep | 2 minutes |
| `make mismatch-corners` | runs the model bench with the transistor chain beside 20 mismatch samples at slow_cold and fast_hot, and writes doc/mismatch_samples.rst with CI's tt samples | not run on these benches; 40 model runs with the transistor chain, each about 4 processor-minutes at tt |
| `make crossings` | runs the benches at the crossings of the ranges and writes doc/crossings.rst; it exits 1 while a row misses there | 25 minutes, timed before every deck ran on one ngspice thread |
| `make test` | what CI runs: prints the open list, runs the unit tests and `signoff run` on signoff/apcore.toml and signoff/padphasetemp.toml, at most four simulations at once | 90 minutes and 314 processor-minutes (user plus system) for the whole of `.ci/run` on a clean clone of commit e0626f1, with other simulations of the same session beside it for part of that time, against 195 for the previous landed run and the aim of 150 (open item); most of it in the model bench, the trim and psr benches and the transistor chain beside the 20 tt samples |
| `make datasheet-plots` | draws doc/lag_temperature.png and doc/trim_error.png from the run folders that `make test` leaves | seconds |
| `.ci/run` | installs what it needs, then `make test` | |

`signoff sim signoff/padphasetemp.toml BENCH --corner tt` runs one bench at one corner while designing.

`make sim` runs the top bench, whose reading at 27 C was reading_c = 26.67 (phase_deg = 91.59, trim_lag_deg = 91.651; extracted core, top bench at tt in the CI run of commit e0626f1). Its window of 20 periods counts one period in each chopping state, 8 exclusive-or intervals, so its reading carries a quantisation error of about 0.1 deg, and the trim reading is the law fit's lag at 27 C from the trim bench. The bench shows the whole chain, the chopper and the logic working together, and its reading is not the sensor's accuracy, which is the trim bench's and the model's (results above).

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells allpass_core, bias_mirrors (hand-written), input_stage, comparator, coupler and chopper (typed out by the scripts beside them) |
| spice/ | the hand-written top netlist and f_ref |
| layout/ | the Magic drawing script, its make rules and the plot script |
| benches/ | ngspice benches, one for each transistor row, and block benches |
| model/ | the reading law, the error model with its block decks and its model and agree benches, the trim bench's evaluation, the fits, the records and the plots |
| rtl/, tb/ | phase_acc and its self-checking testbench |
| flow/ | the OpenROAD flow's configuration, constraints, run script and report reader |
| drc/ | the measurement of LU.b and the wide-metal spacing |
| crossings/ | the crossings' corners and their table |
| tests/ | unit tests of the Python code, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the open list |
| doc/ | datasheet, design review, design failures, records, crossings, harmonics and plots |
