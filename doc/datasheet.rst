padphasetemp datasheet
======================

padphasetemp is an on-die temperature sensor IP for IHP SG13G2 with a microwatt analog part. Its sensing element is a translinear all-pass filter, the signal-differencing current-tunable phase shifter, driven by a sine at the fixed reference frequency f_ref. The filter's corner is w0 = If / (8 C nf VT), so with If and C fixed its phase lag 2 atan(w / w0) follows absolute temperature. An input stage turns the sine into a differential current drive, two comparators square the filter's input and output, and the phase_acc logic counts the time between their edges against a 64 MHz clock. One reading at 27 C trims the part, and the reading law turns every later lag into temperature. The sensor runs from a 3.0 V to 3.6 V supply over -40 C to 85 C and is specified to read within 2 C after the trim.

Each figure below names its run and its source, which is the model, the schematic or the extracted layout. In the whole-circuit benches allpass_core and bias_mirrors are simulated from their extracted layout and the input stage, couplers and comparators from their schematics. This mix is called "extracted core" below.

Block diagram
-------------

::

    refp --> input_stage --a,b--+------------------> allpass_core --f,g--> coupler ----+
    (sine)                      +--> coupler ------------------------------------------+--> chopper --> comparator R --> cmp_ref --+
                                                                                       |           --> comparator S --> cmp_sig --+
    iref --> bias_mirrors --> If, I1, Iin, replica, follower, comparator biases        |                                           |
    clk --> phase_acc --> chop_pol, chop_chan -----------------------------------------+ phase_count, period_count, done, error <--+

The reference channel senses a and b at the core's own input, so every lag ahead of the core is common to both channels and cancels. The core's DC gain from (a, b) to (f, g) is +1, and in the chopper's landed state f reaches the plus input of comparator S. Each channel passes through an identical coupler, which removes the DC difference between its two outputs, and both couplers bias their outputs to one common-mode level taken from a and b, so both comparators always sit at the same input common mode.

The chopper puts each comparator input on one of the four coupler outputs. Its two controls give four states: the landed wiring, the polarity exchange of both comparators (each comparator's inputs swapped, so both outputs invert together), the channel exchange (comparator R on the signal channel and S on the reference channel), and both. phase_acc steps through the four states in every window, with equal numbers of counted periods in each, so each comparator's offset enters the lag with both signs and each comparator's delay with both signs, and their mean cancels. An offset on a wave that is not symmetric about its crossing moves the mean of the rising and falling edges, and only the polarity exchange turns that error round. The chopper is two level shifters from vddd to vdd and sixteen sg13_hv NMOS switches in a polarity stage and a channel stage. Each level shifter pulls its falling output down at once and lets its rising output follow through a weak PMOS, so every switch breaks before the next makes.

Ports
-----

The analog top cell is padphasetemp (spice/padphasetemp.spice).

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - analog supply, 3.0 V to 3.6 V
   * - vddd
     - supply
     - comparator output stages, 1.08 V to 1.32 V
   * - vss
     - ground
     -
   * - iref
     - input
     - 1.000 uA pushed into the pin from vdd
   * - refp
     - input
     - reference sine on 1.65 V through 10 kohm, low-passed and AC-coupled inside
   * - refn
     - input
     - the sine's DC level through the same impedance, not connected inside (the input stage matches its impedance with a capacitor)
   * - chop_pol
     - input
     - polarity exchange of both comparators when high, vddd logic level, from phase_acc's chop[0]
   * - chop_chan
     - input
     - channel exchange when high, vddd logic level, from phase_acc's chop[1]
   * - cmp_ref
     - output
     - comparator R, 1.2 V logic level; the reference channel in the states without channel exchange
   * - cmp_sig
     - output
     - comparator S, 1.2 V logic level; the signal channel in the states without channel exchange

phase_acc (rtl/phase_acc.sv) counts on both edges of clk, so its quantisation step is half a clock period (7.8 ns).

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 62

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 64 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a rising edge arms a measurement, held for at least 2 clocks
   * - window
     - input
     - 8
     - reference periods per measurement, blanked periods included, 0 means 256; 180 gives 1 ms
   * - cmp_ref, cmp_sig
     - input
     - 1
     - comparator outputs, sampled on both clock edges, each through two flops
   * - chop
     - output
     - 2
     - chopping state, chop[0] polarity and chop[1] channel exchange, to chop_pol and chop_chan
   * - busy
     - output
     - 1
     - armed or counting
   * - done
     - output
     - 1
     - measurement ended, counts valid until the next start
   * - error
     - output
     - 1
     - edge counts of the two comparators differ by more than one within a state's counted periods, or no edge for 1024 clocks
   * - phase_count
     - output
     - 24
     - half clock periods with cmp_ref XOR cmp_sig high over the window
   * - period_count
     - output
     - 24
     - half clock periods in the window

Both counts are in half clock periods (7.8 ns), two for each clock, so the lag formula is the same as with one edge. The falling-edge samples are single flops, retimed to the rising edge before any logic sees them, and every adder and count register is on the rising edge. The window opens on a rising edge of cmp_ref, resolved to half a clock, and lasts ``window`` reference periods, counted as rises of cmp_ref. Each channel ignores a second edge within 16 clocks of an accepted one. The lag is 180 x phase_count / period_count in degrees. Both comparator edges are counted, so comparator offsets cancel to first order on a symmetric wave. A reading with error asserted must be discarded.

The window is split into four states of floor(window / 4) periods, in the order 00, 01, 11, 10 of chop, so that every toggle changes one control. The first 4 periods of each state are blanked, and neither count runs in them. The first holds the toggle, and the other three let the couplers settle from the charge that a polarity exchange moves (see Chopper). A window of 180 periods (0.997 ms) therefore counts 4 x 41 = 164 periods. A window shorter than 20 periods runs as 20, one counted period a state, and a window that is not a multiple of four drops its last one to three periods. A toggle waits for the accepted rise of the lagging comparator, cmp_sig while the channels are not exchanged and cmp_ref while they are. Both waves are then on one side for 180 deg less the lag, 1.2 us to 1.6 us, against about 0.3 us of comparator, synchroniser and level-shifter delay, so a channel exchange moves no comparator output and a polarity exchange inverts both outputs together. The first state of a window toggles to 00 in its first period if the chopper was left elsewhere, and chop holds between windows. The edge balance is checked over each state's counted periods, so a toggle never asserts error, and the silence timer runs over the whole window, so a dead comparator does.

Chopper
-------

The chopper (xschem/chopper.sch) sits between the couplers and the comparators. Two level shifters take chop_pol and chop_chan from vddd to vdd, and sixteen sg13_hv NMOS switches of 0.5/0.45 um follow in two stages. The polarity stage swaps each coupler's pair, and the channel stage sends each pair to one comparator or the other. Every coupler output and comparator input sees one switch turn off and one turn on at a toggle, so the switches' own charge is common mode. The switches carry only the comparators' gate current, and their gate at vdd sits two VBE and 0.31 V above the common mode at every supply, because that common mode is referred to vdd.

The table gives the chopper bench (benches/chopper.sp, schematic, with real couplers and each comparator input stage as load) at each corner, from ``signoff sim`` runs of commit d1ab032 on 2026-12-26. The static currents at tt and slow_cold are mostly the simulator's 1 Tohm shunt on every node.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - on-resistance of a switch pair at the corner's common mode (1.75 V, 1.21 V, 2.1 V)
     - 17.6 kohm
     - 10.0 kohm
     - 21.7 kohm
   * - largest on-resistance from 1.0 V to vdd - 1.3 V
     - 32.7 kohm
     - 28.6 kohm
     - 34.2 kohm
   * - break-before-make gap, worst toggle
     - 1.4 ns
     - 1.2 ns
     - 1.4 ns
   * - charge between two inputs 100 mV apart during a toggle
     - 0.24 fC
     - 0.27 fC
     - 0.26 fC
   * - level-shifter delay, rising and falling output
     - 1.4 ns, 0.3 ns
     - 1.6 ns, 0.5 ns
     - 1.3 ns, 0.23 ns
   * - static current from vdd and vddd
     - 0.10 nA, 0.06 nA
     - 0.09 nA, 0.01 nA
     - 0.23 nA, 5.7 nA
   * - charge per toggle from vdd
     - 0.042 pC
     - 0.044 pC
     - 0.048 pC
   * - largest step on a coupler output after a toggle
     - 0.85 mV
     - 1.03 mV
     - 0.78 mV
   * - periods until that step is below 0.1 mV
     - 5.0
     - 8.1
     - 2.9

A polarity toggle moves each comparator's input capacitance, about 65 fF with the switches, between two coupler outputs that differ by the wave's differential voltage, and leaves up to 1 mV on the couplers, which decays with the coupler's time constant. phase_acc blanks the toggle's period and three more. The trim bench at slow_cold and 27 C read the first period after those 4 blanked periods 0.030 deg below its reading after 8, and the error decays with the coupler's 2.6-period time constant, so over a state's 41 counted periods it averages to about 0.002 deg (design failures, blanking after a polarity toggle). A channel toggle moves less than 0.1 mV, because both waves are on one side.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Condition
     - Value
     - Note
   * - vdd
     - 3.0 V to 3.6 V
     - 3.3 V at the trim
   * - vddd
     - 1.08 V to 1.32 V
     -
   * - Temperature
     - -40 C to 85 C
     - 27 C at the trim
   * - iref
     - 1.000 uA
     - held constant after the trim
   * - Reference sine at refp
     - 100 mV peak on 1.65 V
     - source impedance 10 kohm on refp and refn; present whenever vdd is on; with it stopped the comparators rest at their switching points and the supply current is not specified
   * - Reference frequency f_ref
     - 64 MHz / 354.618 = 180.48 kHz
     - held constant after the trim
   * - Reference harmonics
     - below -50 dBc
     -
   * - Reference amplitude after the trim
     - within 0.8 % of its value at the trim
     -
   * - clk
     - 64 MHz
     - vddd logic levels

f_ref is 64 MHz / 354.618 = 180.48 kHz. The extracted core's small-signal f0 at 27 C is 180.63 kHz (ac bench at tt, extracted core, run on 2026-12-25), and f_ref sits 0.09 % below it by choice. The clock ratio was set to the integer plus 0.618 nearest to 64 MHz / f0 (354.32), not rounded from f0, and that fractional part spreads the clock's phase evenly over the comparator edges, so the quantisation averages out over a window, and w / w0 at 27 C is then 0.9991 instead of 1, which moves the lag at 27 C by 0.05 deg and is part of the trim. 64 MHz / f_ref must stay away from ratios of small integers, because near such a ratio the clock meets the edges at only a few phases and the counts no longer average.

The reading law assumes that iref, which sets If, and f_ref, which sets w, keep their values from the trim. A relative change e of either moves the reading by about e T, which is 0.36 C for 0.1 % at 85 C (from the reading law, model). When f_ref is divided from the 64 MHz clock, the clock's own drift enters the same way.

The amplitude limit holds the drive lag near its value at the trim. The large-signal drive adds a lag of about 21 X^2 deg at X = 0.3, which grows with the amplitude. The psr bench reads a reading shift of 0.191 C for each 1 % of amplitude at 27 C at tt, 0.137 C at slow_cold and 0.204 C at fast_hot (extracted core, run of commit d1ab032). Over the whole temperature and supply range the error model's largest shift is 0.185 C, 0.122 C and 0.246 C for each 1 % (amplitude_cost_c_per_pct, run of commit 7bbbb0a). The error budget allows 0.2 C for the amplitude, so the drift must stay within 0.8 %.

Supply current
--------------

The specification's limit is 20 uA at every corner, and its budget is about 10 uA. Both count vdd and vddd of the analog part, not phase_acc. The table gives the average current of each block from vdd and vddd together, with the sine running. Each sink current of bias_mirrors enters through the supply pin of the block that it biases and is counted there, so the core's figure contains If and I1 and each comparator's figure its own bias. bias_mirrors has no supply pin, and its figure is iref alone.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Block
     - Budget (uA)
     - tt (uA)
     - slow_cold (uA)
     - fast_hot (uA)
   * - allpass_core
     - 4.0
     - 3.00
     - 3.00
     - 3.01
   * - bias_mirrors (iref)
     - 2.0
     - 1.00
     - 1.00
     - 1.00
   * - input_stage
     - 1.0
     - 1.80
     - 1.80
     - 1.81
   * - comparator (ref)
     - 1.5
     - 4.47
     - 4.32
     - 5.08
   * - comparator (sig)
     - 1.5
     - 4.47
     - 4.32
     - 5.09
   * - chopper
     - 
     - 0.0001
     - 0.0001
     - 0.0014
   * - Total
     - 10.0
     - 14.74
     - 14.44
     - 15.98
   * - of the total, from vddd
     -
     - 4.00
     - 3.70
     - 5.21

The figures come from the supply bench (benches/supply.sp), extracted core, on commit b398e57, run on 2026-12-27 at each corner by ``signoff sim signoff/padphasetemp.toml supply --samples 0``. It averages each probe over the sine's 5th to 8th periods, after a transient from the operating point, with the chopper held in its landed state. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C), with vddd at 1.2 V, 1.08 V and 1.32 V. The chopper draws only leakage between toggles, and its four toggles a window take about 0.04 pC each from vdd, 0.2 nA at one window a millisecond. The total agrees within 0.1 % with the top bench's idd_ua, averaged over a window in which the chopper toggles (12.93 uA at tt, 12.65 uA at slow_cold and 14.18 uA at fast_hot, run of commit 7bbbb0a).

The total is 4.7 uA over the budget at tt and stays within the limit. Each comparator draws 4.47 uA against 1.5 uA, because its 1:1 output copies and first inverter carry more current for noise and speed. The input stage draws 1.80 uA against 1.0 uA, because of its follower and the follower's PMOS mirror. The core draws 3.0 uA (If and I1) against 4.0 uA, because its cascode gates sit on vdd and need no bias branch.

The kit's OpenROAD flow reports 0.86 mW for the routed phase_acc at 64 MHz at its slow corner (0.45 mW sequential, 0.27 mW clock tree, 0.14 mW combinational) and 1.32 mW at its fast corner, with the flow's default activity (report_power in the 6_finish report of ``make flow``, run of commit 370658d on 2026-12-27).

Reading law
-----------

The reading law (model/reading_law.py) inverts tan(phi / 2) = w / w0(T) with w0 proportional to 1 / (nf(T) T), where phi is the lag and nf(T) = 1.018 (1 + 1.5e-4 (T - 300.15 K)) is the kit's emission coefficient. The trim reading phi_trim fixes w / w0 for the part::

    k = tan(phi_trim / 2) / (nf(300.15 K) x 300.15 K)

A lag phi then gives the ideal temperature Ti as the positive root of nf(Ti) Ti = tan(phi / 2) / k. A correction, quadratic in d = Ti - 300.15 K, carries the systematic terms of the typical design (drive lag, base currents, comparator delays)::

    reading = 27 C + d + a d + b d^2

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Constant
     - Value
     - Source
   * - a
     - 0.019319
     - law fit, trim bench at tt, extracted core
   * - b
     - 1.2741e-4 /K
     - law fit, trim bench at tt, extracted core

``make law-fit`` runs the trim bench at tt, extracted core, in its four chopping states at -40 C, -20 C, 0 C, 27 C, 50 C, 70 C and 85 C and fits a and b by least squares (model/law_constants.json). In the fit of 2026-12-27, on the circuit of commit b398e57, the lags run from 76.90 deg at -40 C through 91.65 deg at 27 C to 101.92 deg at 85 C. a and b are the same for every part and belong to the design. They must be fitted again after any change to the circuit.

Trim
----

Each part is trimmed once, at 27 C and 3.3 V, with iref, the reference sine and the clock as in operation.

1. Hold the part at 27 C and vdd at 3.3 V until it has settled.
2. Run 16 measurements with a window of 180 periods, and discard any that ends with error asserted.
3. Store the mean of the 16 lags, 180 x phase_count / period_count each, as phi_trim.

phi_trim is the only number stored for each part. It must be kept to 0.001 deg or finer, which is 0.006 C at the smallest slope, 0.16 deg/K near 85 C (law fit, see the reading law). The mean of 16 windows is taken because the noise of the trim reading reappears in every later reading. After the mean it moves later readings by up to 0.037 C rms at tt, 0.043 C rms at slow_cold and 0.036 C rms at fast_hot (model bench in the CI run of commit e0626f1), and trim_error carries three times that. In operation each reading is one window of 180 periods, read through the reading law with phi_trim, a and b.

The part's temperature at the trim must be known. An error in it reappears in every reading, scaled by T / 300.15 K (from the reading law, model).

Error model
-----------

The error model (model/error_model.py) gives the lag of the whole chain at every temperature and supply of a corner and mismatch sample, and reads it through the reading law with that part's own trim reading. Its parameters come from block runs that the model bench (model/bench.py) makes at the same corner and sample, each a plain ngspice deck in model/decks/ on the run's models and cells:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block run
     - Analysis
     - Parameter
   * - chain
     - .op and .ac at k f_ref (k = 1 to 9) of the analog top, at -40 C, -20 C, 0 C, 27 C, 50 C, 70 C and 85 C and 3.0 V, 3.3 V and 3.6 V
     - the core's lag and gain, the input stage's gain, both at every harmonic, and the comparators' drive and common modes
   * - chain noise
     - .noise at the core's input and at both comparator inputs behind the chopper in its landed state, and .ac from the core's input to each comparator input, -40 C, 27 C and 85 C at the corner's supply (27 C alone for a mismatch sample)
     - noise of the input stage, core, couplers and chopper, and what of it reaches both channels
   * - drive
     - transient of the input stage with the core and couplers as load, -40 C, 27 C and 85 C
     - the large-signal swing X and the core's zero-crossing lag
   * - comparators
     - transient of both comparators behind their couplers at the shared common mode, each channel's sine at its swing, then the two swings exchanged, at the three temperatures at the corner's supply
     - the comparators' share of the lag over the chopping states
   * - comparator noise
     - .noise of each comparator at its trip point
     - input-referred noise and the first stage's response
   * - mirror noise
     - .noise of the If sink with the core's tail voltage on it
     - If noise over a window

The lag at temperature T and supply V is the sum of four terms::

    lag = phi_core + s(T) D(tan(phi_core / 2), X) + 360 f_ref (d_sig - d_ref) + h sum_k Im(c_k exp(j psi_k))

phi_core is the core's small-signal lag at f_ref, and already holds w0(T) with If, C, nf(T) and the If mirror's error over temperature and supply. D is the drive lag, from the integration of the core's path 1, tau dw/dt = tanh(u) - tanh(w) with tanh(u) = X sin(wt), whose output is 2 w - u. X is the input stage's small-signal swing at the diode loads, 0.1 V |H_in(f_ref)| / (2 nf VT), scaled to the transient's large-signal swing, and s(T) scales D to the transient's own drive lag (see Design failures, drive lag in the error model). d_sig - d_ref is the comparators' share after chopping: the mean over the channel states of the delay at the signal channel's swing less the delay at the reference channel's, each delay the mean of a rising and a falling edge. A polarity exchange shows a comparator its pure sine half a period later, so the model's polarity states repeat its channel states, and the asymmetry of the real waves that the polarity exchange removes is not in the model. The supply moves this share by at most 0.025 ns (0.002 deg) at 27 C at any corner, so it is taken from the corner's supply at every supply. Each source harmonic k at h = -50 dBc moves the mean crossing of a channel by its level times sin of its phase there, and c_k is the difference between the reference channel and the signal channel, taken from the input stage's and core's gains at k f_ref. Even harmonics move the rising and falling crossings in opposite directions and drop out. The phase psi_k of each harmonic is the one that is worst at 85 C.

A mismatch sample of the model is not yet one part. The chain deck instantiates the analog top without its chopper and comparators, in the top's order, and the chain noise deck the same with the chopper after them, so their devices have the transistor chain's draws for the same seed, but the comparator, comparator-noise and mirror-noise decks hold subsets of the top and draw other devices. A version whose every deck instantiated the whole top, with the comparators' share taken from a short transient of the part, was built and run in CI (commit 7603cba): it agreed with the transistor chain within 0.053 deg for the nominal part at tt, but only within 0.90 deg in the 9 tt samples that ran before the run was stopped (1.55 C apart after trim, sample 17), it read above 2 C after trim in 7 of the 15 slow_cold samples that ran, and slow_cold sample 17 read 61 C from a wrong operating point. It was taken out (Design failures, one-part model), and the open list names what is missing. The model agrees with the transistor chain within 0.217 deg of lag and 0.247 C after trim over the 20 tt samples (CI run of commit e0626f1; doc/mismatch_samples.rst). The correlation of +0.28 and +0.22 seen before came mostly from the transistors' one-period measure.

The error after trim is the reading less the temperature at each of the 21 points, with the trim reading taken at 27 C and 3.3 V. The stored trim reading is the mean of 16 windows, and its noise stays in every later reading, so the model adds three standard deviations of that noise, through the reading law, to the largest error. This is trim_error_c.

The reading noise of one window of 180 periods, 164 of them counted (resolution_c_rms), is estimated from .noise and is not a transient noise simulation. The noise at the core's input reaches both comparators, the reference comparator through its coupler and the signal comparator a lag later through the all-pass, so it cancels near f_ref. What each comparator input carries beyond it, the core's, the couplers' and the chopper switches' own noise on that channel, and each comparator's own noise are independent. Each is carried to its comparator's OTA node by the first stage and divided by the signal's slope there, which is the first stage's gain at f_ref times the swing. Noise below f_ref moves the rising and falling crossings of a period in opposite directions and cancels in their mean. What is left is the edge jitter of the signal channel against the reference channel. The model then counts a 64 MHz clock on both edges against jittered edges over 2000 windows (fixed seed), at the clock ratio in use, and adds If's noise over the window, which moves the lag by sin(lag) times its relative size. The figure is the worst of -40 C, 27 C and 85 C at the corner's process and supply, divided by the local slope, so it falls at 85 C where the slope is least. A mismatch sample runs the noise decks at 27 C alone, for the trim reading's noise in its error after trim, and the resolution rows judge the nominal part. At 85 C the edge jitter is 7.50 ns at tt, 8.80 ns at slow_cold and 7.19 ns at fast_hot (model bench in the CI run of commit e0626f1). At slow_cold the comparators' own noise is 43 % of its power, and the input stage, core, couplers and chopper the rest.

The model assumes the operating conditions above and prints what each input costs. The reading moves by 0.185 C, 0.122 C and 0.246 C for each 1 % of reference amplitude after the trim at tt, slow_cold and fast_hot. A relative change e of f_ref or iref after the trim moves the reading by about e T. Harmonics 2 to 9 of the source at -50 dBc, each at the phase that is worst at 85 C, are part of trim_error. The sum of their amplitudes after the trim at 85 C is 0.092 C at tt, 0.072 C at slow_cold and 0.124 C at fast_hot, most of it from the 3rd (0.047 C at tt, worst at a phase of 322 deg, against 0.046 C and 330 deg in the transistors' harmonic sweep, whose sum at 85 C is 0.108 C, doc/harmonics.rst). The clock ratio costs nothing at 354.618 and much near ratios of small integers (curves below). The figures are from the model bench's run of commit 7bbbb0a, except the harmonic sweep's, which was run before chopping.

Reading the lag on the transistors
----------------------------------

A reading counts periods 4 to 44 of each chopping state by cmp_ref's rises, and each toggle comes 33 ns after the lagging comparator's rise, when phase_acc's synchroniser passes it on. A toggle leaves a residue on the couplers that decays by 0.6 to 0.7 a period and moves the state's lag by up to 0.2 deg in its first counted periods, so the benches measure what a reading counts, not the first period after the blanking. The trim and psr benches pause the transient at the lagging comparator's rise and place each toggle 33 ns after it, start in the channel exchange so that every state follows its toggle, settle 8 periods before the first toggle and read periods 8 and 9 of each state, whose share of the residue matches the 41 counted periods. Against transients of 45 periods a state read from the exclusive-or time between cmp_ref's rises, as phase_acc counts them without its clock's quantisation, the benches' four-state mean reads within 0.0016 deg and 0.0012 deg for the nominal part at tt, 27 C and sample 8 at 85 C, and within 0.0050 deg and 0.0006 deg for the nominal part and sample 2 at slow_cold, -40 C (bench runs of the final decks, schematic and extracted core as in CI). A point then takes about 50 periods of transient.

In the top bench, whose phase_acc runs in Icarus with d_cosim's output delay of 10 ns, the toggles came 43 ns, 56 ns and 56 ns after the lagging comparator's rise at tt (rerun of that bench's deck from the clean-clone CI run of commit 0ab732b); the synchroniser's own delay is two to three half clocks, about 31 ns to 39 ns, and the benches' 33 ns was taken from the top bench before that delay was added. How much a toggle 10 ns to 20 ns later moves the residue was not measured.

The agreement runs take a shortcut: one period a state, the first after phase_acc's 4 blanked periods, with the first toggle one period after the start, about 22 periods a point. It reads 0.010 deg to 0.014 deg from a reading's mean in the four cases above, plus the start's own tail in state 0, within about 0.02 deg in all, a tenth of the agreement limits. The agree bench and the transistor chain beside the model's tt samples use it.

The psr bench's vddd shift is the difference of two such points 0.24 V apart, and small errors of the measure become large there: at slow_cold the bench reads 0.565 C/V, where the 45-period transients at 1.08 V and 1.32 V give 0.496 C/V. The bench's states last about 10 periods, and what a toggle leaves beyond that depends on vddd; a reading's states last 45.

Results
-------

Each row holds at every corner: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, worst-case passives and HBT) and fast_hot (ff, 3.6 V, 85 C, best-case passives and HBT). model_agreement_mismatch, judged over the 20 tt samples, is open. The figures come from the clean-clone CI run of commit e0626f1 on 2026-12-27, except the startup figures at slow_cold, which combine that run's cases 1 to 10 with a rerun of cases 11 to 13 at the startup bench's present 5 ns steps (README, results). The model's figures at slow_cold and fast_hot cover the whole temperature range at that corner's process and supply.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 12 12 26

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Bench, source
   * - function_typ (deg)
     - 88 to 92
     - 91.59
     -
     -
     - top, extracted core
   * - function (deg)
     - at most 10
     - 1.59
     - 5.85
     - 3.88
     - top, extracted core
   * - supply_current (uA)
     - at most 20
     - 14.75
     - 14.44
     - 16.00
     - top, extracted core
   * - supply_shift (C/V)
     - at most 0.5
     - 0.052
     - 0.059
     - 0.078
     - psr, extracted core
   * - vddd_shift (C/V, own)
     - at most 0.5
     - 0.335
     - 0.465
     - 0.314
     - psr, extracted core
   * - phase_slope (deg/K)
     - at least 0.15
     - 0.207
     - 0.208
     - 0.203
     - ac, extracted core
   * - gain_high, gain_low (dB)
     - within 1
     - -0.006, -0.193
     - -0.006, -0.294
     - -0.009, -0.140
     - ac, extracted core
   * - npn_vce, headroom (V)
     - at most 1.6, at least 0.25
     - 0.95, 0.32
     - 1.08, 0.35
     - 0.83, 0.30
     - dc, extracted core
   * - landed_state_function (deg, own)
     - at most 10
     - 1.66
     - 5.90
     - 3.85
     - dc, extracted core
   * - startup_vce (V)
     - at most 1.6
     - 1.29
     - 1.24
     - 1.36
     - startup, extracted core
   * - trim_error (C), nominal and worst of 20 samples
     - at most 2
     - 0.13, 0.59
     - 1.43, 1.65
     - 1.31, 1.88
     - model
   * - resolution (C rms)
     - at most 0.2
     - 0.171
     - 0.198
     - 0.167
     - model, estimated from .noise
   * - resolution_85c (C rms, own)
     - at most 0.2
     - 0.171
     - 0.198
     - 0.167
     - model, estimated from .noise
   * - model_agreement (deg)
     - at most 0.2
     - 0.198
     - 0.184
     - 0.189
     - agree, model against extracted core
   * - logic_bench, logic_reset
     - 0, 0
     - 0, 0
     -
     -
     - logic, Icarus
   * - flow_violations, flow_setup, flow_hold
     - 0, at least 0 ns, at least 0 ns
     - 0, 3.905 ns, 0.118 ns
     -
     -
     - flow, OpenROAD at its slow and fast corners (routed; the flow's own make lvs fails as installed and is not run)
   * - core_phase_slope (deg/K)
     - at least 0.15
     - 0.206
     - 0.207
     - 0.202
     - core, extracted
   * - trim_error_transistors (C), with harmonics at -50 dBc
     - at most 2
     - 0.05
     - 1.28
     - 1.20
     - trim, extracted core
   * - trim_error_mismatch (C), 20 samples
     - at most 2
     - 0.47
     -
     -
     - model, transistor chain beside each sample, extracted core, one period a state
   * - model_agreement_mismatch (deg), 20 samples
     - at most 0.2
     - 0.217 (open)
     -
     -
     - model against the transistor chain beside each sample
   * - trim_agreement_mismatch (C), 20 samples
     - at most 0.25
     - 0.247
     -
     -
     - model against the transistor chain beside each sample
   * - trim_error_nominal (C, own)
     - at most 2
     - 0.13
     - 1.43
     - 1.31
     - model
   * - harmonics_worst_phase (C)
     - at most 2
     - 0.05
     - 1.28
     - 1.20
     - trim, extracted core
   * - if_output_resistance (Gohm)
     - at least 1.5
     - 7.5
     - 10.3
     - 4.1
     - bias_mirrors, extracted
   * - comparator_cm_delay (ns)
     - at most 0.5
     - 0.417
     - 0.269
     - 0.305
     - comparator, schematic

The stretch goal of 1 C after trim is missed: 1.88 C for the model with mismatch at fast_hot (sample 8), 1.28 C for the chain's transistors at slow_cold, and at slow_cold and fast_hot in the transistor samples of an earlier, one-period measure (1.94 C and 1.72 C at worst); ``make mismatch-corners`` has not been run on the present benches. At tt the 20 transistor samples meet it, 0.47 C at worst (sample 14, doc/mismatch_samples.rst). The errors at slow_cold and fast_hot are the corners' own, about -1.0 C and +1.3 C at -40 C and 85 C at slow_cold, from the drive swing and If, and chopping does not reach them. comparator_cm_delay reads 0.733 ns, 0.739 ns and 0.684 ns at three crossings of the ranges (comparator bench in the crossings configuration), which the open list keeps.

The trim bench's transient of the whole chain and the model agree on the error after trim at the nominal corners: 1.28 C against 1.43 C at slow_cold and 1.20 C against 1.31 C at fast_hot, the trim bench's figures with the source's harmonics and the model's including three standard deviations of the trim reading's noise and the whole temperature and supply range. The model does not yet follow the transistors' lag sample by sample, because its comparator and noise decks do not give each device the draw that the chain gives it: over the 20 tt samples it is within 0.217 deg of the transistor chain, above model_agreement_mismatch's 0.2 deg (open item), and within 0.247 C after trim, inside trim_agreement_mismatch's 0.25 C.

Curves
------

Lag over temperature at each corner's process and supply, the error model's lag (line) beside the trim bench's transient of the whole chain (dots), from the CI run of commit 2fd5b16, before chopping. The curves were not drawn again:

.. image:: lag_temperature.png

Error after trim from the error model at each corner's supply, nominal (thick) and each of the 20 mismatch samples (thin), from the same run before chopping. The three standard deviations of the trim reading's noise that trim_error adds are not drawn:

.. image:: trim_error.png

Reading noise of one window against its length at 85 C, tt, with counting on both clock edges and on the rising edge only (``make model-records`` before chopping, model, estimated from .noise; a window's counted periods are now its length less 16 blanked ones):

.. image:: model_noise_window.png

The same record gives the error at tt in 5 C steps from -40 C to 85 C at 3.0 V, 3.3 V and 3.6 V, and the reading noise against the clock ratio (doc/model_records.rst). In that record the reading noise at 64 MHz / f_ref = 354.618 is 0.151 C rms at 85 C with 192 counted periods, against 0.93 C rms at 354.0 and 0.48 C rms at 354.5.

Layout
------

allpass_core and bias_mirrors are drawn by layout/apcore.tcl, a Magic script for this core. Every npn is four units of the kit's npn13G2 cell in cross-coupled quads (Q1 with Q2, Q3 with Q4, Q9 with Q10, Q7 with Q5, Q8 with Q6), with a tied dummy at each row end, beside the two 2 pF halves of C. The mirror devices are split into 10 um fingers, and the reference and If branches are interdigitated. Substrate ties sit between the rows. The core is 185.8 um by 47.2 um and the mirrors 90.5 um by 149.3 um.

.. image:: apcore.png

signoff/apcore.toml judges the drawn cells alone: DRC, LVS, the extracted core's phase slope, and two of the kit's rules measured by drc/kit_rules.py (LU.b, the largest distance from an N+ area outside a well to a substrate tie, and the wide-metal spacing). In the whole-circuit benches the drawn cells are simulated from their extracted netlists, with selft=0 put back on every npn13G2, because Magic's extraction drops it. The estimated wire loads of 10 fF stay on the nets between blocks, whose wiring is not drawn yet. The input stage, couplers and comparators are not drawn.

Changes from the published circuit
----------------------------------

The circuit is Figure 1 of B. Srisuchinwong, "A Signal-Differencing Wide-Frequency Current-Tunable Phase Shifter" (Sections II and III), carried from discrete parts at hundreds of microamps to IHP SG13G2 at a few microamps.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Reason
   * - npn13G2 at 0.125 uA to 0.25 uA per unit in place of discrete npns at 100 uA, each npn four unit instances
     - The core then draws 3.0 uA (supply bench at tt, extracted core). The kit's mismatch is 10 % of area for each instance, whatever its size, so four units are used.
   * - C is a 4 pF cap_cmim, two 2 pF halves in anti-parallel, in place of 0.01 uF
     - f0 sits near 180 kHz at If = 1 uA, and D and E see equal plate parasitics.
   * - sg13_hv NMOS cascodes with their gates on vdd on the collectors of Q9 and Q10
     - Those collectors would otherwise see three VBE, more than the npn's 1.6 V at -40 C.
   * - Degenerated, cascoded sg13_hv NMOS mirrors in place of Wilson mirrors, with 0.1 V of rppd degeneration and a long cascode on If
     - The degeneration reduces the effect of threshold mismatch, which the trim cannot remove. The long cascode keeps If's output resistance above 1.5 Gohm (4.1 Gohm at fast_hot, bias_mirrors bench, extracted, CI run of 2026-12-25), because the supply moves the reading through If. A resistor in the reference branch biases the cascodes, so no bias branch is needed.
   * - The core's input common mode is referred to vdd (vdd - 2 VBE - 0.31 V)
     - Every npn voltage then follows VBE and not the supply.
   * - A companding input stage: a fourth-order low-pass around an sg13_hv PMOS follower, AC coupling with base bias and clamps, and an rppd-degenerated pair with diode loads
     - The sine becomes a current swing X = 0.30 (input_stage bench at tt, schematic, 2026-12-25), so that the log-domain core sees tanh(u) = X and not the sine's volts. The low-pass rejects the source's harmonics, and the clamps hold every npn below 1.6 V in a fast ramp or a step of the reference's DC level (startup bench, extracted core, CI run of 2026-12-25).
   * - PMOS-input comparators behind identical couplers, and the phase_acc logic
     - They turn the lag into a number on the chip, and the couplers remove the DC offsets that would otherwise meet the drive's even harmonics.
   * - A chopper between the couplers and the comparators, stepped by phase_acc through four states in every window
     - The core's mismatch leaves an offset and even harmonics on its output, and an offset comparator on such a wave moves the mean of its two edges. Over the four states each comparator's offset and delay enter with both signs, and the error after trim of 20 mismatch samples at tt fell from 1.63 C to 0.43 C (trim bench).
   * - A reading law with the kit's nf(T) and a fitted correction in place of the plain arctangent law
     - The plain law leaves out nf(T) and reads 2.3 C low at -40 C and 3.1 C high at 85 C after a one-point trim, before the base currents and the drive lag are counted (model).
