Design review
=============

The plan was reviewed before design work by reading it against the requirements, and a second set of cases was raised later against the same plan. The table keeps each failing case with its severity, the fix taken, and the bench and row that cover it. A case whose part is not built yet names that part, and the part stands in the open items (signoff/pending).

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
     - The reading law inverts the arctangent with nf(T) and with the systematic terms fitted once on the typical design. f_ref is taken from the simulated core (185.37 kHz at 27 C, tt), not from the ideal law.
     - ac bench, figure f0_27c_hz. Row trim_error (error model, not built yet).
   * - R2
     - A supply bench without the bias mirrors never sees If's output resistance, the main supply term.
     - serious
     - The psr bench runs the whole analog circuit from the bench reference current at 3.0 V and 3.6 V.
     - Row supply_shift (psr bench).
   * - R3
     - 600 Mohm on If gives 0.6 C/V at 85 C, because a relative change e of If moves the reading by e T.
     - serious
     - If's sink is a degenerated sg13_hv cascode with a 60/6 um cascode device. The change of If from 0.37 V to 1.63 V of tail voltage gives 7.6 Gohm at tt and 4.1 Gohm at fast_hot. The incremental resistance falls below 1.5 Gohm under 0.42 V at tt and fast_hot (0.48 Gohm at 0.37 V, fast_hot), a tail voltage that only the 3.0 V, -40 C, slow case reaches, where it is 2.4 Gohm.
     - Row if_output_resistance (bias_mirrors bench). dc bench, figures if_3v0_ua and if_3v6_ua. Row supply_shift.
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
     - A second-order rppd and cap_cmim low-pass ahead of the input pair, whose lag is common to both channels. The top bench carries the 2nd, 3rd and 5th at -50 dBc. The low-pass attenuates the 3rd by 3.9 dB and the 5th by 7.6 dB relative to the fundamental at tt (input_stage bench), which the error model must check against its budget.
     - Row function_typ and function (top bench). Row trim_error (error model, not built yet).
   * - R7
     - The kit's npn mismatch is 10 % of area per instance whatever Nx is, so a single-instance core has offsets near its own swing.
     - serious
     - Every npn of the core and the input stage is four unit instances (Nx = 1, no m). X is 0.3.
     - Row trim_error with 20 samples (error model, not built yet). Row function_typ at typical.
   * - R8
     - A threshold mismatch in the If mirror gives an If error that falls as 1/T, which the trim cannot remove: 1.7 C at -40 C for 1 mV.
     - serious
     - Every bias_mirrors branch has 0.1 V of rppd source degeneration. The comparator's own 1:4 tail mirror has none yet.
     - Row trim_error with 20 samples (error model, not built yet).
   * - R9
     - Resolution was budgeted at the mean slope and without the core's noise: 0.22 C to 0.24 C rms at 85 C.
     - serious
     - Budget at 85 C, comparator pairs at about 1 uA a side with a first pole near 0.5 MHz, X = 0.3.
     - Row resolution (error model, not built yet).
   * - R10
     - X drifts with temperature through the pair's re and rppd's +170 ppm/K, 0.5 C to 0.7 C after trim.
     - minor
     - The error model takes X(T) from the input-stage bench (0.291, 0.300 and 0.308 at slow_cold, tt and fast_hot).
     - Row trim_error (error model, not built yet).
   * - R11
     - With the comparator pins swapped the lag reads 180 deg minus the lag, which is right at 27 C only.
     - minor
     - The signal comparator's plus input is on the core output whose DC gain from the core input is +1.
     - ac bench, figures dc_gain_sign and the signed slope_deg_per_k. Row function at slow_cold and fast_hot.
   * - R12
     - The two comparators sit 0.2 V to 0.4 V apart in common mode, so any common-mode dependence of delay becomes reading error.
     - minor
     - Cascoded comparator tails.
     - Row comparator_cm_delay (comparator bench, at most 0.5 ns over 0.7 V to 2.3 V; 0.26 ns at tt).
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
     - The drive-amplitude lag of about 21 X^2 deg moves with the reference amplitude after the trim. The psr bench at tt reads 91.79 deg at 100 mV and 91.98 deg at 105 mV, 0.21 C for each 1 % of amplitude at 27 C, so a 5 % drift alone costs about 1 C.
     - serious
     - The reference amplitude after trim is a stated input tolerance of the refp and refn ports. The error model is to carry it in the trim budget and set the allowed drift, lowering X if the total needs it.
     - Row trim_error (error model, not built yet).
   * - S2
     - AC coupling holds the input bases low while their collectors rise in a 1 us ramp, or when the reference's DC level falls from 1.65 V to 0 V, so VCE passes 1.6 V.
     - serious
     - Emitter-follower clamps on each base, biased 0.25 V above the base-bias node so that a base can fall only about 0.3 V below its bias, with their collectors on the stiff level-shift diode node. A 2 pF capacitor from that node holds the clamp bias through a fast ramp and while the clamps conduct. The step from 1.65 V to 0 V and back is simulated with 100 ns edges. In the step the largest VCE is 1.26 V at tt, 1.42 V at slow_cold and 1.08 V at fast_hot.
     - Row reference_step_vce (startup bench, step case). Row startup_vce.
