# padphasetemp

padphasetemp is a microwatt on-die temperature sensor for IHP SG13G2. A translinear all-pass filter, the signal-differencing current-tunable phase shifter, is driven at a fixed reference frequency. Its corner is w0 = If / (8 C nf VT), so with If and C fixed its phase lag 2 atan(w / w0) tracks absolute temperature. Two continuous-time comparators square the filter's input and output, and the phase_acc logic accumulates the time between their edges against a 64 MHz clock. A reading law turns the lag into temperature after a one-point trim at 27 C. The sensor is specified to read within 2 C after that trim from a 3.0 V to 3.6 V supply over -40 C to 85 C.

```
 refp --> input_stage --a,b--+----------------------> allpass_core --f,g--> coupler --> comparator (sig) --> cmp_sig --+
 (sine)                      +--> coupler --> comparator (ref) --> cmp_ref ---------------------------------------------+
 iref --> bias_mirrors --> If, I1, Iin, replica, follower, comparator biases       clk --> phase_acc --> phase_count, period_count, done, error
```

The reference comparator senses a and b at the core's own input, so every lag ahead of the core is common to both channels and cancels. The core's DC gain from (a, b) to (f, g) is +1, and f drives the signal comparator's plus input. Each comparator sees its input through an identical coupler, which removes the DC difference between the two inputs: an offset there, multiplied by the even harmonics of the drive, would move the mean of the rising and falling edges.

## Results

Every row of the specification's limits and the project's own rows (own), with its figure at the typical corner (tt, 3.3 V, 27 C) and its worst figure over tt, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C). The figures come from `signoff run` in `.ci/run` on a clean clone of main after the harmonic sweep was run again on the final circuit (87.4 kohm degeneration) and its worst phases went into the trim bench (2026-12-25). Only harmonics_worst_phase moved against the run before it, from 1.32 C to 1.33 C at slow_cold. allpass_core and bias_mirrors are simulated from their extracted layout in every whole-circuit bench (source "extracted core"); the input stage, couplers and comparators from their schematics. The error model does not exist yet, so its rows are open and the trim bench on the transistors stands in for it.

| Row | Limit | Typical | Worst (corner) | Bench | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | 88 to 92 deg | 91.55 deg | | top | extracted core | met |
| function | at most 10 deg | 1.55 deg | 5.91 deg (slow_cold) | top | extracted core | met |
| supply_current | at most 20 uA | 12.90 uA | 14.00 uA (fast_hot) | top | extracted core | met |
| supply_shift | at most 0.5 C/V | 0.051 C/V | 0.067 C/V (fast_hot) | psr | extracted core | met |
| phase_slope | at least 0.15 deg/K | 0.207 deg/K | 0.203 deg/K (fast_hot) | ac | extracted core | met |
| gain_high | at most 1 dB | -0.042 dB | -0.038 dB (slow_cold) | ac | extracted core | met |
| gain_low | at least -1 dB | -0.248 dB | -0.339 dB (slow_cold) | ac | extracted core | met |
| npn_vce | at most 1.6 V | 0.95 V | 1.08 V (slow_cold) | dc | extracted core | met |
| headroom | at least 0.25 V | 0.32 V | 0.30 V (fast_hot), 0.35 V at slow_cold | dc | extracted core | met |
| startup_vce | at most 1.6 V | 1.21 V | 1.25 V (slow_cold) | startup | extracted core | met |
| trim_error | at most 2 C, 20 samples | | | model | model | open, model not built |
| trim_error_stretch | at most 1 C | | | model | model | open (stretch) |
| resolution | at most 0.2 C rms | | | model | model | open, model not built |
| model_agreement | at most 0.2 deg | | | agree | model | open, not built |
| logic_bench | 0 failures | 0 | | logic | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | logic | Icarus | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | | | flow | flow | open, flow not run |
| core_phase_slope (apcore) | at least 0.15 deg/K | 0.206 deg/K | 0.202 deg/K (fast_hot) | core | extracted | met |
| lu_b_tie_distance_core, _mirrors (apcore, own) | at most 20 um | 6.80 um, 11.35 um | | rules_core, rules_mirrors | layout | met |
| wide_metal_spacing_core, _mirrors (apcore, own) | 0 | 0, 0 | | rules_core, rules_mirrors | layout | met |
| trim_error_transistors (own) | at most 2 C | 0.04 C | 1.32 C (slow_cold), 1.11 C at fast_hot | trim | extracted core | met |
| trim_error_transistors_stretch (own) | at most 1 C | 0.04 C | 1.32 C (slow_cold) | trim | extracted core | missed (stretch) |
| trim_error_mismatch (own) | at most 2 C, 20 samples at tt | | 0.88 C (sample 10) | trim | extracted core | met, also the 1 C stretch |
| harmonics_worst_phase (own) | at most 2 C | 0.06 C | 1.33 C (slow_cold), 1.15 C at fast_hot | trim | extracted core | met |
| reference_step_vce (own) | at most 1.6 V | 1.11 V | 1.25 V (slow_cold) | startup | extracted core | met |
| if_output_resistance (own) | at least 1.5 Gohm | 7.5 Gohm | 4.1 Gohm (fast_hot) | bias_mirrors | extracted | met |
| comparator_cm_delay (own) | at most 0.5 ns | 0.31 ns | 0.31 ns (tt); 0.53 ns at the ss, 3.6 V crossings | comparator | schematic | met at the corners, open at the crossings |

The trim bench runs the whole analog chain at -40 C, 27 C and 85 C at the corner's supply and at 27 C at 3.0 V and 3.6 V, trims it at 27 C and 3.3 V, and reads each lag through the reading law. It leaves out the model's other terms (reference amplitude, noise of the trim reading, quantisation). The crossings of the ranges are in doc/crossings.rst and the harmonic sweep in doc/harmonics.rst.

The phase read at 27 C sits 1.55 deg above 90 deg because the large-signal drive adds a lag of about 21 X^2 deg at X = 0.3, which the small-signal corner leaves out. The ac bench reads 89.95 deg at f_ref, and function_typ keeps 0.45 deg of margin to its 92 deg limit.

The supply current is 12.6 uA to 14.0 uA (top bench) against the budget of about 10 uA in the specification. The comparators draw 3.54 uA each at tt against 1.5 uA (comparator bench), because their 1:2 output copies and first inverter carry more current for noise and speed, and the input stage draws 1.80 uA against 1 uA (input_stage bench at tt on the schematic, run by hand on 2026-12-25, because CI runs no row of that bench), because of its follower and the follower's PMOS mirror.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vddd | supply | 1.08 V to 1.32 V, comparator output stages |
| vss | ground | |
| iref | input | 1.000 uA pushed into the pin from vdd (bench reference current), held constant |
| refp | input | sine of 100 mV peak at f_ref on 1.65 V, through 10 kohm, harmonics below -50 dBc; low-passed and AC-coupled inside |
| refn | input | the sine's DC level, through the same impedance; not connected inside, because the input stage matches its impedance with a capacitor |
| cmp_ref | output | reference comparator, 1.2 V logic level |
| cmp_sig | output | signal comparator, 1.2 V logic level |

The reference amplitude must stay within 0.95 % of its value at the trim. The reading moves by 0.199 C for each 1 % of amplitude at tt, 0.140 C at slow_cold and 0.209 C at fast_hot (psr bench, extracted core, same run as the results), because the drive lag grows as X^2, and the error budget allows 0.2 C for the amplitude.

f_ref is 64 MHz / 354.618 = 180.48 kHz. It is the drawn core's small-signal f0 at 27 C, 180.63 kHz from the ac bench at tt on the extracted core, rounded so that 64 MHz / f_ref has a fractional part near 0.618, which keeps the 64 MHz clock off every harmonic of f_ref. It is set in spice/fref.spice and nowhere else; the phase_acc testbench reads it from there.

## Reading law

model/reading_law.py inverts tan(lag / 2) = w / w0(T) with w0 proportional to 1 / (nf(T) T) and the kit's nf(T) = 1.018 (1 + 1.5e-4 (T - 300.15 K)). The single stored reading, the lag at 27 C and 3.3 V, fixes w / w0 for the part. A correction quadratic in the ideal reading's distance from 27 C carries the systematic terms (drive lag, base currents, comparator delays). Its two constants are fitted once on the typical design by `make law-fit`, which runs the trim bench at seven temperatures at tt and writes model/law_constants.json. They must be fitted again after any change to the circuit.

## phase_acc

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 64 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | a rising edge arms a measurement, held at least 2 clocks |
| window | input | 8 | reference periods per measurement, 0 means 256 |
| cmp_ref, cmp_sig | input | 1 | comparator outputs, synchronised by two flops |
| busy | output | 1 | armed or counting |
| done | output | 1 | measurement ended, counts valid until the next start |
| error | output | 1 | edge counts differ by more than one, or no edge for 1024 clocks |
| phase_count | output | 24 | clocks with ref XOR sig high over the window |
| period_count | output | 24 | clocks in the window |

The window opens on a rising edge of cmp_ref and lasts `window` periods. Each channel ignores a second edge within 16 clocks of an accepted one. The lag is 180 x phase_count / period_count, and because both edges count, comparator offsets cancel to first order. A window of 192 periods takes about 1 ms. The time precision of the module is 100 ps, so that a time step that ngspice rejects in the co-simulation stays within one Icarus tick.

## Layout

allpass_core and bias_mirrors are drawn by layout/apcore.tcl, a Magic script for this core. Every npn is four units of the kit's npn13G2 cell in cross-coupled quads (Q1 with Q2, Q3 with Q4, Q9 with Q10, Q7 with Q5, Q8 with Q6), with a tied dummy at each row end, beside the two 2 pF halves of C. The mirror devices are split into 10 um fingers and the reference and If branches are interdigitated. Substrate ties sit between the rows. The core is 185.8 um by 47.2 um and the mirrors 90.5 um by 149.3 um.

![allpass_core and bias_mirrors](doc/apcore.png)

signoff/apcore.toml judges the drawn cells alone: DRC, LVS, the extracted core's phase slope, and two of the kit's rules measured by drc/kit_rules.py (LU.b, the largest distance from an N+ area outside a well to a substrate tie, and the wide-metal spacing). In the whole-circuit configuration the drawn cells are simulated from their extracted netlists, with selft=0 put back on every npn13G2, because Magic's extraction drops it. The estimated wire loads of 10 fF stay on the nets between blocks, whose wiring is not drawn yet.

## Changes from the published circuit

The circuit is Figure 1 of B. Srisuchinwong, "A Signal-Differencing Wide-Frequency Current-Tunable Phase Shifter" (Sections II and III). The changes are:

- npn13G2 at 0.125 uA to 0.25 uA per unit in place of discrete npns at 100 uA, so the whole core draws 3 uA. Every npn is four unit instances, because the kit's mismatch is 10 % of area per instance.
- C is a 4 pF cap_cmim as two 2 pF halves in anti-parallel in place of 0.01 uF, so D and E see equal plate parasitics and f0 sits near 180 kHz at 1 uA.
- sg13_hv NMOS cascodes with their gates on vdd on the collectors of Q9 and Q10, which would otherwise see 3 VBE (2.3 V at -40 C) against the npn's 1.6 V.
- Degenerated, cascoded sg13_hv NMOS mirrors in place of Wilson mirrors, with 0.1 V of rppd degeneration against threshold mismatch and a long cascode on If for an output resistance above 4 Gohm. The cascodes are biased by a resistor in the reference branch, so no bias branch is needed.
- The core's input common mode is referred to vdd (vdd - 2 VBE - 0.31 V), so every npn voltage follows VBE and not the supply.
- A companding input stage: a fourth-order low-pass (a real pole, a complex pair around an sg13_hv PMOS follower, and a last pole), AC coupling with base bias and clamps from the level-shift node, and an rppd-degenerated pair with diode loads, which codes the sine as a current swing X = 0.3 so that the log-domain core sees tanh(u) = X.
- PMOS-input comparators behind identical couplers, and the phase_acc logic, turn the phase into a number, and the reading law uses the kit's nf(T).

## Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, xschem, Magic, KLayout with its Python module, ngspice 45 with d_cosim, Icarus Verilog, and `signoff`, the project's sign-off tool, which must be installed on the machine. Only the last line of `signoff run` counts: SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | netlists the leaf cells, compiles phase_acc for d_cosim, draws the core and extracts it | 1 minute |
| `make sim` | runs the whole circuit at tt and prints the lag (phase_deg) and the temperature the plain arctangent law gives (reading_c, without nf(T) or the trim) | 3 minutes, silent until the end |
| `make logic-tb` | runs the self-checking phase_acc testbench in Icarus | seconds |
| `make law-fit` | fits the reading law's correction on the typical design | 5 minutes |
| `make harmonics` | runs each source harmonic alone at four phases and writes doc/harmonics.rst and benches/harmonics_worst.inc | 7 minutes |
| `make crossings` | runs the benches at the crossings of the ranges and writes doc/crossings.rst; it exits 1 while a row misses there | 35 minutes |
| `make test` | what CI runs: prints the open list, runs the unit tests and `signoff run` on signoff/apcore.toml and signoff/padphasetemp.toml | 22 minutes |
| `.ci/run` | installs what it needs, then `make test` | |

`signoff sim signoff/padphasetemp.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells allpass_core, bias_mirrors (hand-written), input_stage, comparator and coupler (typed out by the scripts beside them) |
| spice/ | the hand-written top netlist and f_ref |
| layout/ | the Magic drawing script, its make rules and the plot script |
| benches/ | ngspice benches, one for each transistor row, and block benches |
| model/ | the reading law, the trim bench's evaluation, its fit and the harmonic sweep's evaluation |
| drc/ | the measurement of LU.b and the wide-metal spacing |
| crossings/ | the crossings' corners and their table |
| rtl/, tb/ | phase_acc and its testbench |
| tests/ | unit tests of the Python code, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the open list |
| doc/ | design review, design failures, crossings, harmonics and the layout plot |
