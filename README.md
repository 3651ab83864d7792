# padphasetemp

padphasetemp is a microwatt on-die temperature sensor for IHP SG13G2. A translinear all-pass filter, the signal-differencing current-tunable phase shifter, is driven at a fixed reference frequency. Its corner is w0 = If / (8 C nf VT), so with If and C fixed its phase lag 2 atan(w / w0) tracks absolute temperature. Two continuous-time comparators square the filter's input and output, and the phase_acc logic accumulates the time between their edges against a 64 MHz clock. It is specified to read within 2 C after a one-point trim at 27 C from a 3.0 V to 3.6 V supply over -40 C to 85 C, and draws about 11 uA in the schematic runs. The error model that will show the trim error is not built yet.

```
 refp, refn --> input_stage --a,b--+----------> allpass_core --f,g--> comparator (sig) --> cmp_sig --+
 (sine)                            +--> comparator (ref) --> cmp_ref --------------------------------+
 iref --> bias_mirrors --> If, I1, Iin, replica, comparator biases       clk --> phase_acc --> phase_count, period_count, done, error
```

The reference comparator senses a and b at the core's own input, so every lag ahead of the core is common to both channels and cancels. The core's DC gain from (a, b) to (f, g) is +1, and f drives the signal comparator's plus input.

## Results

Every row of the specification's limits and the project's own rows (own), with its figure at the typical corner (tt, 3.3 V, 27 C) and its worst figure over tt, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C). Transistor figures come from `signoff run signoff/padphasetemp.toml` on the schematic netlists. No layout and no error model exist yet, so the extracted and model rows are open.

| Row | Limit | Typical | Worst (corner) | Bench | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | 88 to 92 deg | 91.66 deg | | top | schematic | met |
| function | at most 10 deg | 1.66 deg | 6.51 deg (slow_cold) | top | schematic | met |
| supply_current | at most 20 uA | 11.10 uA | 11.38 uA (fast_hot) | top | schematic | met |
| supply_shift | at most 0.5 C/V | 0.061 C/V | 0.083 C/V (fast_hot) | psr | schematic | met |
| phase_slope | at least 0.15 deg/K | 0.206 deg/K | 0.202 deg/K (fast_hot) | ac | schematic | met on the schematic, extracted core open |
| gain_high | at most 1 dB | 0.014 dB | 0.014 dB (fast_hot) | ac | schematic | met on the schematic, extracted core open |
| gain_low | at least -1 dB | -0.154 dB | -0.261 dB (slow_cold) | ac | schematic | met on the schematic, extracted core open |
| npn_vce | at most 1.6 V | 0.95 V | 1.08 V (slow_cold) | dc | schematic | met |
| headroom | at least 0.25 V | 0.32 V | 0.30 V (fast_hot), 0.35 V at slow_cold | dc | schematic | met |
| startup_vce | at most 1.6 V | 1.37 V | 1.42 V (slow_cold) | startup | schematic | met |
| trim_error | at most 2 C, 20 samples | | | model | model | open, model not built |
| trim_error_stretch | at most 1 C | | | model | model | open (stretch) |
| resolution | at most 0.2 C rms | | | model | model | open, model not built |
| model_agreement | at most 0.2 deg | | | agree | model | open, not built |
| logic_bench | 0 failures | 0 | | logic | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | logic | Icarus | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | | | flow | flow | open, flow not run |
| core_phase_slope (apcore) | at least 0.15 deg/K | | | core | extracted | open, not drawn |
| reference_step_vce (own) | at most 1.6 V | 1.26 V | 1.42 V (slow_cold) | startup | schematic | met |
| if_output_resistance (own) | at least 1.5 Gohm | 7.6 Gohm | 4.1 Gohm (fast_hot) | bias_mirrors | schematic | met |
| comparator_cm_delay (own) | at most 0.5 ns | 0.26 ns | 0.26 ns (tt) | comparator | schematic | met |

The phase read at 27 C sits 1.7 deg above 90 deg because the large-signal drive adds a lag of about 21 X^2 deg at X = 0.3, which the small-signal corner leaves out. The ac bench reads 90.1 deg at the same frequency.

Only the last line of `signoff run` counts: SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vddd | supply | 1.08 V to 1.32 V, comparator output stages |
| vss | ground | |
| iref | input | 1.000 uA pushed into the pin from vdd (bench reference current), held constant |
| refp | input | sine of 100 mV peak at f_ref on 1.65 V, through 10 kohm, harmonics below -50 dBc; AC-coupled inside |
| refn | input | the sine's DC level, through the same impedance |
| cmp_ref | output | reference comparator, 1.2 V logic level |
| cmp_sig | output | signal comparator, 1.2 V logic level |

The reference amplitude must stay at its trim value: the reading moves by 0.21 C for each 1 % of amplitude at 27 C (psr bench, tt, schematic), because the drive-amplitude lag grows as X^2. The allowed drift will be set by the error model's trim budget.

f_ref is 64 MHz / 345.618 = 185.18 kHz. It is the typical core's f0 at 27 C, 185.37 kHz from the ac bench at tt, rounded so that 64 MHz / f_ref has a fractional part near 0.618, which keeps the 64 MHz clock off every harmonic of f_ref. It is set in spice/fref.spice and nowhere else.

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

The window opens on a rising edge of cmp_ref and lasts `window` periods. Each channel ignores a second edge within 16 clocks of an accepted one. The lag is 180 x phase_count / period_count, and because both edges count, comparator offsets cancel to first order. A window of 192 periods takes about 1 ms.

## Changes from the published circuit

The circuit is Figure 1 of B. Srisuchinwong, "A Signal-Differencing Wide-Frequency Current-Tunable Phase Shifter" (Sections II and III). The changes are:

- npn13G2 at 0.125 uA to 0.25 uA per unit in place of discrete npns at 100 uA, so the whole core draws 3 uA. Every npn is four unit instances, because the kit's mismatch is 10 % of area per instance.
- C is a 4 pF cap_cmim as two 2 pF halves in anti-parallel in place of 0.01 uF, so D and E see equal plate parasitics and f0 sits near 185 kHz at 1 uA.
- sg13_hv NMOS cascodes with their gates on vdd on the collectors of Q9 and Q10, which would otherwise see 3 VBE (2.3 V at -40 C) against the npn's 1.6 V.
- Degenerated, cascoded sg13_hv NMOS mirrors in place of Wilson mirrors, with 0.1 V of rppd degeneration against threshold mismatch and a long cascode on If for an output resistance above 4 Gohm. The cascodes are biased by a resistor in the reference branch, so no bias branch is needed.
- The core's input common mode is referred to vdd (vdd - 2 VBE - 0.31 V), so every npn voltage follows VBE and not the supply.
- A companding input stage: a second-order rppd and cap_cmim low-pass, AC coupling with base bias and clamps from the level-shift node, and an emitter-degenerated pair with diode loads, which codes the sine as a current swing X = 0.3 so that the log-domain core sees tanh(u) = X.
- PMOS-input comparators and the phase_acc logic turn the phase into a number, and the reading law uses the kit's nf(T).

## Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, xschem, ngspice 45 with d_cosim, Icarus Verilog, and `signoff`, the project's sign-off tool, which must be installed on the machine.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells with the kit's xschemrc into build/netlist and compiles phase_acc for d_cosim |
| `make sim` | runs the whole circuit at tt and prints the lag (phase_deg) and the temperature the ideal law gives (reading_c) |
| `make logic-tb` | runs the self-checking phase_acc testbench in Icarus |
| `make test` | what CI runs: prints the open list and runs `signoff run signoff/padphasetemp.toml` |
| `.ci/run` | installs what it needs, then `make test` |

`signoff sim signoff/padphasetemp.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells allpass_core, bias_mirrors (hand-written), input_stage and comparator (typed out by the scripts beside them) |
| spice/ | the hand-written top netlist and f_ref |
| benches/ | ngspice benches, one for each transistor row, and block benches |
| rtl/, tb/ | phase_acc and its testbench |
| signoff/ | the sign-off configuration, the specification's limits and the open list |
| doc/ | design review table and design failures |
