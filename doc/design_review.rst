Design review
=============

The plan was reviewed before design work by reading it against the requirements, a second set of cases was raised later against the same plan, and a third review of the landed design led to comparator chopping (cases T1 to P5), and a fourth to benches that measure as a reading counts and to the model's agreement sample by sample (T2, P2, V2, V3, V5). The table keeps each failing case with its severity, the fix taken, and the bench and row that cover it. A figure in the failing-case column is the one that raised the case, on the circuit of that time; a figure in the fix and coverage columns is from the clean-clone CI run of commit 2fd5b16 on 2026-12-25 (allpass_core and bias_mirrors extracted, the rest schematic) unless another run is named beside it. A case whose part is not built yet names that part, and the part stands in the open items (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plain arctangent law ignores the npn emission coefficient nf(T) = 1.018 (1 + 1.5e-4 (T - 300.15 K)). A one-point trim then reads -2.3 C at -40 C and +3.1 C at 85 C, more with base currents.
     - serious
     - The reading law inverts the arctangent with nf(T) and with the systematic terms fitted once on the typical design. f_ref is taken from the simulated core's f0, not from the ideal law; it now comes from the extracted core (C9).
     - ac bench, figure f0_27c_hz. Row trim_error (model bench).
   * - R2
     - A supply bench without the bias mirrors never sees If's output resistance, the main supply term.
     - serious
     - The psr bench runs the whole analog circuit from the bench reference current at 3.0 V and 3.6 V.
     - Row supply_shift (psr bench).
   * - R3
     - 600 Mohm on If gives 0.6 C/V at 85 C, because a relative change e of If moves the reading by e T.
     - serious
     - If's sink is a degenerated sg13_hv cascode with a 60/6 um cascode device. The change of If from 0.37 V to 1.63 V of tail voltage gives 7.5 Gohm at tt and 4.1 Gohm at fast_hot. In the bias_mirrors bench run that closed the case (schematic mirrors), the incremental resistance fell below 1.5 Gohm under 0.42 V at tt and fast_hot (0.48 Gohm at 0.37 V, fast_hot), a tail voltage that only the 3.0 V, -40 C, slow case reaches, where it was 2.4 Gohm.
     - Row if_output_resistance (bias_mirrors bench). Row supply_shift.
   * - R4
     - An unbiased input pair sees 2.3 V to 2.9 V collector-emitter with the sine off, and 1.67 V to 1.77 V with iref absent at 3.6 V, 85 C, fast.
     - serious
     - The pair's bases are AC-coupled and biased from the level-shift node that also feeds the loads, so base and collector move together. Emitter-follower clamps limit how far a base can fall below its bias (S2).
     - Row startup_vce (startup bench, every ramp, reference-current and sine case).
   * - R5
     - The input pair's headroom at 3.0 V, -40 C, slow is 0.25 V to 0.28 V once the degeneration and the sine's crest are counted.
     - serious
     - The base bias sits 0.46 V below the level-shift node, which places the emitters about 0.4 V below the collectors at the crest at every corner. Vx is 0.31 V.
     - Row headroom (dc bench, sine running).
   * - R6
     - Odd harmonics above the 3rd at -50 dBc do not cancel between edges: 0.8 C for the 5th and 1.2 C for the 7th at worst phase.
     - serious
     - A second-order rppd and cap_cmim low-pass ahead of the input pair, whose lag is common to both channels. The top bench carries the 2nd, 3rd and 5th at -50 dBc. That low-pass attenuated the 3rd by only 3.9 dB and the 5th by 7.6 dB, and was replaced by a fourth-order one (C3).
     - Row function_typ and function (top bench). Row trim_error (model bench).
   * - R7
     - The kit's npn mismatch is 10 % of area per instance whatever Nx is, so a single-instance core has offsets near its own swing.
     - serious
     - Every npn of the core and the input stage is four unit instances (Nx = 1, no m). X is 0.3.
     - Row trim_error with 20 samples (model bench). Row function_typ at typical.
   * - R8
     - A threshold mismatch in the If mirror gives an If error that falls as 1/T, which the trim cannot remove: 1.7 C at -40 C for 1 mV.
     - serious
     - Every bias_mirrors branch has 0.1 V of rppd source degeneration, and so has the comparator's own 1:4 tail mirror (C6).
     - Row trim_error with 20 samples (model bench).
   * - R9
     - Resolution was budgeted at the mean slope and without the core's noise: 0.22 C to 0.24 C rms at 85 C.
     - serious
     - Budget at 85 C, comparator pairs at about 1 uA a side with a first pole near 0.5 MHz, X = 0.3.
     - Row resolution (model bench).
   * - R10
     - X drifts with temperature through the pair's re and rppd's +170 ppm/K, 0.5 C to 0.7 C after trim.
     - minor
     - The error model takes X at every point from the input stage's small-signal gain, scaled by the swing of a transient of the input stage and core at -40 C, 27 C and 85 C. The degeneration stays in rppd (C4).
     - Row trim_error (model bench).
   * - R11
     - With the comparator pins swapped the lag reads 180 deg minus the lag, which is right at 27 C only.
     - minor
     - The signal comparator's plus input is on the core output whose DC gain from the core input is +1.
     - ac bench, figures dc_gain_sign and the signed slope_deg_per_k. Row function at slow_cold and fast_hot.
   * - R12
     - The two comparators sit 0.2 V to 0.4 V apart in common mode, so any common-mode dependence of delay becomes reading error.
     - minor
     - Cascoded comparator tails.
     - Row comparator_cm_delay (comparator bench, at most 0.5 ns over 0.7 V to 2.3 V; 0.38 ns at tt, 0.26 ns at slow_cold, 0.29 ns at fast_hot).
   * - R13
     - Supply current was judged at typical only.
     - minor
     - The row holds at every corner.
     - Row supply_current (top bench, every corner).
   * - R14
     - With iref absent at -40 C every npn is at zero current, where HBT self-heating stalls the simulator.
     - minor
     - selft = 0 on every npn13G2 instance.
     - startup bench, reference current absent.
   * - S1
     - The drive-amplitude lag of about 21 X^2 deg moves with the reference amplitude after the trim. The psr bench at tt read 91.79 deg at 100 mV and 91.98 deg at 105 mV (schematic core, before the couplers), 0.21 C for each 1 % of amplitude at 27 C, so a 5 % drift alone costs about 1 C.
     - serious
     - The reference amplitude after trim is a stated input tolerance of the refp and refn ports. The error model prints the reading's largest shift for 1 % of amplitude after the trim at each corner (amplitude_cost_c_per_pct), from which the port table states the allowed drift. X is not lowered.
     - Row trim_error (model bench).
   * - S2
     - AC coupling holds the input bases low while their collectors rise in a 1 us ramp, or when the reference's DC level falls from 1.65 V to 0 V, so VCE passes 1.6 V.
     - serious
     - Emitter-follower clamps on each base, biased 0.25 V above the base-bias node so that a base can fall only about 0.3 V below its bias, with their collectors on the stiff level-shift diode node. A 2 pF capacitor from that node holds the clamp bias through a fast ramp and while the clamps conduct. The step from 1.65 V to 0 V and back is simulated with 100 ns edges. In the step the largest VCE is 1.11 V at tt, 1.25 V at slow_cold and 0.98 V at fast_hot.
     - Row reference_step_vce (startup bench, step case). Row startup_vce.
   * - C1
     - The error after a one-point trim had not been measured on the transistors at any corner or mismatch sample.
     - serious
     - A trim bench runs the whole analog chain, comparators included, at -40 C, 27 C and 85 C at the corner's supply and at 27 C at 3.0 V and 3.6 V, trimmed at 27 C and 3.3 V, and reads each lag through the reading law (model/reading_law.py, nf(T) and two systematic terms fitted on the typical design, extracted core, by ``make law-fit``).
     - Rows trim_error_transistors (every corner, 1.34 C at worst, slow_cold) and trim_error_mismatch (20 samples at tt). Row trim_error (model bench, 20 samples at every corner).
   * - C2
     - With 20 mismatch samples the error after trim reached 4.6 C, then 3.3 C with the mended comparator: a DC offset between f and g of up to 11 mV times the core's even harmonics moves the mean of the rising and falling edges.
     - serious
     - A coupler cell (2 pF and 5 Mohm of rhigh to the input common mode) ahead of each comparator removes the DC difference, identically in both channels.
     - Row trim_error_mismatch (1.63 C at worst over the 20 samples, sample 11, with the comparators' 3.2 fF OTA capacitor, which changed every sample's draw; 0.88 C before it). Row trim_error with 20 samples at each corner (model bench). Design failures, "Comparator offsets against the core's even harmonics".
   * - C3
     - One odd source harmonic at -50 dBc at its worst phase moved the trimmed reading by 0.5 C to 0.7 C behind a low-pass of two real poles (3rd 3.9 dB, 5th 7.6 dB below the fundamental).
     - serious
     - A fourth-order low-pass with a complex pair around an sg13_hv PMOS follower (3rd 21 dB, 5th 37 dB below the fundamental at tt). The sweep of harmonics 2 to 9 at four phases (``make harmonics``, doc/harmonics.rst) gives a sum of A_k of 0.067 C at -40 C and 0.108 C at 85 C with the final 87.4 kohm degeneration (X = 0.301 at tt) and the comparators' 3.2 fF OTA capacitor; the earlier sweep with 80.3 kohm (X = 0.316) gave 0.073 C and 0.115 C. The error model gives 0.092 C at 85 C, tt.
     - Row harmonics_worst_phase (the phase set worst at 85 C, every corner).
   * - C4
     - X drifts about -1000 ppm/K with rppd degeneration, and a part whose X differs from typical keeps part of that drift after trim. Degeneration in rhigh flattened the drift to -422 ppm/K but spread X from 0.22 to 0.40 across the corners.
     - minor
     - The degeneration stays in rppd. With rhigh the trim bench read 1.10 C at slow_cold and 1.66 C at fast_hot, with rppd 1.41 C and 1.20 C, and half of each 1.34 C and 1.51 C (trim bench fit sweeps at the three corners with the extracted core, each read through a law fitted on its own typical run). The rppd degeneration raised X to 0.316 at tt, so it was then set to 87.4 kohm for X = 0.301. With the fourth-order low-pass and 87.4 kohm, the input_stage bench at tt (schematic, run by hand on 2026-12-25) gives X = 0.339 at -40 C, 0.301 at 27 C and 0.269 at 85 C, -1860 ppm/K, more than the -1000 ppm/K that raised the case; the trim bench carries all of it in the trim_error_transistors row.
     - Rows trim_error_transistors. Crossings ss_passives_bcs and ff_passives_wcs (doc/crossings.rst).
   * - C5
     - The reading moves with the reference amplitude after trim, through the drive lag of about 21 X^2 deg.
     - minor
     - The allowed amplitude drift after trim is stated in the port table, from the psr bench's sensitivity at each corner. X is not lowered, because the resolution has no room.
     - psr bench, figure amplitude_shift_c_per_pct. model bench, figure amplitude_cost_c_per_pct.
   * - C6
     - At slow_cold the comparator's first pole sat on its thick-oxide output inverter, and its 1:4 tail mirror had no degeneration.
     - minor
     - A minimum thin-oxide first inverter, 0.1 V of rppd degeneration in the tail mirror, degenerated loads and 1:2 copies. The OTA node then set the first pole at every corner (0.67 MHz at tt, 0.54 MHz at slow_cold, 0.80 MHz at fast_hot, comparator bench before the OTA capacitor of C14, which lowered them to 0.47, 0.41 and 0.54 MHz), and the input noise fell from 118 to 64 nV/rtHz at f_ref, tt.
     - comparator bench (first_pole_mhz, inverter_pole_ratio), comparator_noise bench. Row comparator_cm_delay.
   * - C7
     - A delay difference between the two comparators that moves with temperature goes straight into the reading.
     - minor
     - Edge delays per channel at -40 C, 27 C and 85 C and their difference over 20 mismatch samples (comparator_channels bench, run by hand before the comparator's 3.2 fF OTA capacitor): the change of the difference from 27 C has a standard deviation of 0.09 C at -40 C and 0.11 C at 85 C. The trim bench prints the effect of the coupler and comparators as comparator_effect_c.
     - comparator_channels bench. Row trim_error_mismatch. The model bench takes each channel's mean edge delay at every corner and sample from its comparator run, and its comparator term is 0.04 deg to 0.05 deg at 27 C at the three corners.
   * - C8
     - At ff, 3.0 V, 85 C the Icarus co-simulation reported a time reversal of 1 ps and 6 ps and the top bench was voided.
     - minor
     - phase_acc's time precision is 100 ps. ngspice's Icarus shim reports an error only when the analog time it asks for lies more than one Icarus tick behind the time Icarus has reached; with 1 ps ticks a rejected analog step of 1 ps to 6 ps did that, with 100 ps ticks it stays within the tick. The cause, a step rejected after Icarus has moved on, remains: a rejection of more than 100 ps would be reported, and signoff would void the run again. The logic is clocked every 15.6 ns, so 100 ps ticks move no count.
     - Rows function and supply_current at every corner and crossing (top bench).
   * - C9
     - The drawn core's wiring lowers f0 to 180.63 kHz, so f_ref set from the schematic core no longer gave w = w0.
     - minor
     - f_ref is 64 MHz / 354.618 = 180.48 kHz, from the extracted core's small-signal f0 at 27 C (ac bench, tt), in spice/fref.spice only. The phase_acc testbench takes its reference from the same place.
     - Row function_typ.
   * - C10
     - Magic's extraction drops the schematic's selft=0, and the extracted core's tied dummies stopped the operating point of mismatch runs at 85 C.
     - minor
     - The extracted netlists get selft=0 back on every npn13G2 before they are simulated, and each trim run starts from a fresh operating point.
     - Row trim_error_mismatch.
   * - C11
     - Crossings of the ranges had not been run.
     - minor
     - ``make crossings`` runs each block's shortest bench and the whole-circuit benches at ss at -40 C and 85 C with 3.6 V, ff at -40 C and 85 C with 3.0 V, and ss and ff against their passives (doc/crossings.rst).
     - doc/crossings.rst. comparator_cm_delay misses its own 0.5 ns limit at ss, 3.6 V (open item).
   * - C12
     - The comparators' edge jitter is a good part of a 15.6 ns clock, so it randomises the counts, and each exclusive-or interval adds Tclk^2/6 of variance instead of averaging away with the clock ratio: 0.14 C rms at 85 C with one clock edge.
     - serious
     - phase_acc samples both comparators on both clock edges, so its step is half a period. The falling-edge samples are single flops, and every adder and count register is on the rising edge, because a falling-edge register ahead of the 24-bit sums had only 0.6 ns of slack at the slow corner.
     - Rows logic_bench and logic_reset (logic bench). Rows flow_setup and flow_hold (flow bench). Row resolution (model bench).
   * - C13
     - The error model's drive lag, the first-order integration of the core's path 1 with X from the input stage's small-signal gain, gave 0.29 deg more lag than the transistors at -40 C, tt (agree bench).
     - serious
     - X is scaled to the swing of a transient of the input stage, core and couplers, and the integrated drive lag to that transient's own zero-crossing lag with the DC offsets taken off, at three temperatures of the corner's supply. The transient runs on the same circuit as the .ac, so a mismatch sample keeps its devices (design failures, sections on the drive lag and on mismatch samples).
     - Row model_agreement (agree bench, every corner).
   * - C14
     - The comparators' own noise set 7.8 ns of the 9.7 ns edge jitter at ss, 3.0 V, 85 C, and the reading noise was 0.207 C rms in 1 ms there (model bench, before the fix).
     - serious
     - A 3.2 fF cap_cmim (1.4 um square) on the comparator's OTA node lowers its first pole to 0.41 MHz at slow_cold, 0.47 MHz at tt and 0.54 MHz at fast_hot, inside the plan's 0.4 MHz to 1 MHz (comparator bench), and with it the noise bandwidth. The model bench then read 0.174 C rms at slow_cold, and 0.172 C rms in the CI run of commit 2fd5b16.
     - Row resolution (model bench). Row comparator_cm_delay, whose spread grew to 0.38 ns at tt and to 0.63 ns to 0.68 ns at three crossings (open item).
   * - C15
     - With 64 MHz / f_ref near a ratio of small integers the edges fall on few clock phases, and the counting error stops averaging.
     - minor
     - The datasheet states the clock ratio as an operating condition. The clock-ratio record shows 0.93 C rms at 354.0 and 0.48 C rms at 354.5 against 0.15 C rms at 354.618, with the jitter estimated at 85 C, tt.
     - ``make model-records`` (doc/model_records.rst).
   * - C16
     - The coupler's phase lead of about 5 deg follows its rhigh bias resistors (-2300 ppm/K), and cancels only while both channels have one.
     - minor
     - Both comparators sit behind identical couplers. A planted fault that wires the signal comparator past its coupler fails the model's agreement with the transistors (4.99 deg at tt, 7.26 deg at fast_hot in the CI run of commit 0ab732b).
     - Fault signal_coupler_bypassed (row model_agreement).
   * - T1
     - Comparator offsets against a 16 mV drive set the error across mismatch. Sample 11 of 20 at tt read -1.37 C and +1.63 C at -40 C and 85 C on the transistors (trim bench), and the comparators' delay difference moved 0.36 deg and 0.30 deg of it. The core's mismatch leaves an offset and even harmonics on f - g, so an offset comparator moves the mean of its two edges, with a sign that only a polarity exchange turns round.
     - serious
     - The chopper cell exchanges each comparator's inputs and the two channels, and phase_acc steps it through four states with equal counted periods in every window. The trim bench reads the mean lag of the four states. Its 20 samples at tt read within 0.43 C (sample 8) after trim, against 1.63 C before chopping, while one chopping state trimmed and read alone would reach 1.62 C (sample 14). Sample 11, whose core output offset is 1.19 times its swing and never crosses zero, reads 0.23 C through the couplers (trim samples of commit d1ab032). With 20 samples at each corner (``make trim-samples``, outside CI) the worst errors after trim are 1.94 C at slow_cold (sample 2) and 1.72 C at fast_hot (sample 14), against 2.06 C and 1.82 C before chopping; they sit near each corner's own error, which chopping does not reach, and sample 11 at fast_hot found no operating point.
     - Row trim_error_mismatch (transistor chain beside each of 20 samples at tt in the model bench), ``make mismatch-corners`` at slow_cold and fast_hot (doc/mismatch_samples.rst). The figures in the fix column come from the one-period measure of that time (V2).
   * - T5
     - The reading followed vddd, the logic supply: 0.58 C/V at tt, 27 C, because each comparator's delay moves 88 ns/V and the two channels sat at different common modes (1.75 V and 1.45 V).
     - minor
     - Both couplers bias their outputs to one common mode taken from a and b, so the chopper's channel exchange moves no comparator's common mode. What remains comes from what the two channels' waves do differently. The psr bench reads 0.29 C/V at tt, 0.46 C/V at slow_cold and 0.17 C/V at fast_hot (run of commit d1ab032).
     - Row vddd_shift (psr bench, vddd 1.08 V and 1.32 V at the corner's vdd, 0.5 C/V).
   * - T6
     - CI used about 210 processor-minutes, and the swapped-comparator fault reran the trim bench at every corner.
     - minor
     - The fault swapped_signal_comparator fails the own row landed_state_function of the dc bench, 8 periods of transient at each corner. The four-state benches run on 10 ns steps (the mean lag within 0.003 deg of 5 ns steps at tt) and place each toggle one state's span after the last, the harmonic row shares the trim bench's run with trim_error_transistors, the agree transient leaves out the separate trim point, the model's comparator run trades the channels' swings within one 9-period transient at the three temperatures of the corner's supply only, and the top bench counts the shortest window, 20 periods. The clean-clone .ci/run of commit 26a7d9b used 185 processor-minutes (user plus system) in 28 minutes on 8 cores. With the benches measuring as a reading counts and the transistor chain beside the 20 tt model samples, the clean-clone .ci/run of commit 0ab732b used 194 processor-minutes in 55 minutes with at most four simulations at once, against the aim of 150 (design failures, processor time of CI).
     - The processor time of .ci/run, recorded in the README.
   * - P1
     - A toggle after an accepted rise of cmp_ref adds edges: the reference wave is just past its crossing and the signal wave still negative, so a channel exchange there makes one comparator fall and rise again and the other miss a rise, and the error flag rises on a good part.
     - serious
     - phase_acc toggles after the lagging comparator's accepted rise, cmp_sig while the channels are not exchanged and cmp_ref while they are, when both waves are positive for 1.2 us to 1.6 us. The toggle's period and three settling periods are blanked in each state, by count of periods, and the edge balance is checked over each state's counted periods.
     - Row logic_bench: toggles at each phase of the two waves over lags of 60 deg to 120 deg, a dead channel in each state, windows of 20 to 256 periods, reset in each state. Fault toggle_after_reference_rise.
   * - P5
     - Chopping does not cancel what the two channels' waves do differently: with identical comparators the exchanged mean still differs by the common-mode dependence of their delays.
     - minor
     - The couplers share one common mode (T5), and vddd has a row of its own.
     - Row vddd_shift at every corner.
   * - T2
     - The error model's mismatch samples are not one part: its comparator deck holds only the couplers and comparators, so a seed lands on other devices than in the trim bench, and drives them with pure sines and ideal bias currents. Over 20 samples at tt the model and the transistors correlated at +0.28 and +0.22 at -40 C and 85 C.
     - serious
     - Not closed. The transistor chain now runs beside each of the 20 tt model samples, so the disagreement is measured in CI. The landed model agrees with it within 0.219 deg and 0.332 C after trim over the 20 samples, and the errors after trim correlate at +0.95 and +0.97 at -40 C and 85 C (CI run of commit 0ab732b, with the benches' new measure, V2). A model whose every deck instantiated the whole top, with the comparators' share from a short transient of the part, agreed within 0.053 deg for the nominal part at tt but not in the samples (up to 0.90 deg, design failures), and was taken out.
     - Rows model_agreement_mismatch and trim_agreement_mismatch (model bench, 20 samples at tt), both open. ``make mismatch-corners`` at slow_cold and fast_hot, not run yet.
   * - P2
     - A comparator run that holds the whole chain costs 50 s to 80 s a point, far more over 63 model runs than CI can take.
     - serious
     - The short transient of the one-part model took 2 settling periods and one period a state at each end temperature, and the model bench then took 108 s a run against 44 s. The transistor chain beside each tt sample runs in the model bench's own sample runs, with one period a state after phase_acc's blanking, so the model is not run twice.
     - Processor time of .ci/run (README), design failures.
   * - V2
     - The trim and psr benches read one period a state, the first after 4 blanked periods, with toggles 0.4 us after the signal wave's crossing, and carried a toggle's residue that a reading averages away: 1.36 C/V of vddd shift in a tt sample against 0.19 C/V over 4 periods a state.
     - serious
     - The benches toggle where phase_acc does, 33 ns after the lagging comparator's rise, start in the channel exchange and read periods 8 and 9 of each state after 8 periods of settling. Against transients of 45 periods a state read as phase_acc counts, for the nominal part and the worst-residue samples at tt and slow_cold, they read within 0.0016, 0.0012, 0.0050 and 0.0006 deg.
     - Rows trim_error_transistors, harmonics_worst_phase, supply_shift and vddd_shift. vddd_shift reads 0.565 C/V at slow_cold on the bench, 0.496 C/V on the 45-period transients (open item).
   * - V3
     - A trim run with no operating point voids the run, though the part is normal: fast_hot sample 11 at 27 C.
     - minor
     - The trim and psr benches start each operating point with gmin stepping and fall back on a 200 us transient, which lands within 0.57 mV of the plain operating point in 50 samples tried.
     - ``make mismatch-corners`` (fast_hot sample 11).
   * - V5
     - Minor: the chopper bench's break-before-make gap and settling have no row; the couplers' rhigh resistors pass the model's vmax at fast_hot; the benches' toggles sat 0.4 us after the crossing.
     - minor
     - The toggles now follow phase_acc's placement (V2). The gap and the vmax warnings are not addressed.
     - Chopper bench (figures only).
   * - D1
     - "Microwatt" covered the analog part alone: phase_acc draws 0.86 mW (flow, slow corner), and with the sine stopped the analog part draws 22.7 uA at tt (operating point, commit b398e57).
     - minor
     - Datasheet and README say both.
     - Datasheet.
