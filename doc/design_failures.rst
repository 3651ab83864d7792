Design failures
===============

Each entry gives what failed, why, and what was changed. Figures come from schematic runs of the named bench at the named corner.

Follower cascode gate one VBE below vdd
---------------------------------------

The sg13_hv cascodes on the collectors of Q9 and Q10 first had their gates on a diode one VBE below vdd. With its source near 1.7 V the cascode's VGS was about 1.0 V, because of body effect, so the collectors sat only 0.26 V above the emitters (core bench at tt). The gates were tied to vdd instead, which gives 0.78 V at tt, 1.06 V at slow_cold and 0.52 V at fast_hot, and the diode branch and its 0.5 uA were removed.

If output resistance at the fast corner
---------------------------------------

With a 20/2 um cascode the If sink measured 1.8 Gohm at tt but 0.86 Gohm at fast_hot over a tail voltage of 0.37 V to 1.63 V, below the 1.5 Gohm that keeps the supply shift small. The If cascode was lengthened to 60/6 um, which gives 7.6 Gohm at tt and 4.1 Gohm at fast_hot. The other sinks keep 2 um cascodes, because they do not set w0.

Input-stage bias node during a fast ramp
----------------------------------------

In a 1 us vdd ramp the base-bias node rep lagged the level-shift node, because the 2.25 Mohm drop resistor carries its own parasitic capacitance, and an input-pair npn reached 2.32 V collector-emitter. A 2 pF cap_cmim from the level-shift node to rep makes rep follow the ramp. The stage then peaks at 1.34 V at tt in the same ramp. rep carries common mode only, so X does not change.

Window opening late after chatter
---------------------------------

phase_acc first copied the raw synchronised comparator level while idle and deglitched it only while busy. Arming during chatter then opened the window 19 clocks late, which the Icarus testbench reported as a wrong period count. The levels are now deglitched at all times.

Input-pair clamps during a reference level step
-----------------------------------------------

The first clamps were emitter followers with their bases on the base-bias node and their collectors on the level-shift node. When the reference's DC level fell from 1.65 V to 0 V in 100 ns, the coupling capacitors pulled the bases one VBE below their bias and the input pair and clamps reached 1.59 V collector-emitter at tt (startup bench). Three changes were tried in turn:

1. The clamp bases were moved to a tap 0.25 V above the base-bias node. The clamp current then flowed through the 258 kohm level-shift resistor, pulled the core's input common mode down and put 1.59 V across Q1 and Q2.
2. The clamp collectors were moved to the stiff diode node above that resistor. The clamp bias tap then lagged the 1 us supply ramp, and the clamps reached 1.80 V at the end of the ramp.
3. The tap's capacitor was connected to the diode node instead of the level-shift node, so the tap follows the ramp and holds while the clamps conduct. The startup bench then gives 1.37 V at tt over every case, and 1.26 V in the step alone.

Bias-mirror operating point with a ninth branch
-----------------------------------------------

When the input follower's 0.3 uA sink was added to bias_mirrors, the operating point of the bias_mirrors bench converged to a state with the reference node at -2e16 V and every branch near 10 fA, and ngspice went on from it without an error (tt). The reference node is driven only by the ideal bench current source and the cascode gates, so the first Newton iterations had nothing to hold it. A shunt of 10 Tohm from every node to ground (the option rshunt = 1e13, set for every bench in the sign-off configuration) lets the operating point converge to 1.0022 uA on If, and the If output resistance reads 7.59 Gohm at tt as before.

Co-simulation time reversal at the fast corner
----------------------------------------------

At ff, 3.0 V, 85 C the top bench printed "Error: time reversal ... in Icarus Shim VPI" twice, 1.0 ps and 6.3 ps back, and the run was voided. ngspice had rejected a time step after Icarus had advanced to its end, and the shim reports a step back of more than one Icarus time unit, which was 1 ps. The time precision of phase_acc was raised to 100 ps, so that a rejected step of less than 100 ps stays within one Icarus tick. The same case then runs clean and reads 96.06 deg at 85 C. The edges are timed to 100 ps, which moves a count by much less than one 15.6 ns clock.

Self-heating back on the extracted npns
---------------------------------------

With the drawn core in the whole-circuit benches, 15 of 20 mismatch samples of the trim bench at tt stopped at 85 C with "Transient op failed, timestep too small" and a singular matrix at a tied dummy npn of the core. Magic's extraction writes every npn13G2 without the schematic's selft=0, so the extracted core ran with self-heating on, and a device at zero current with self-heating stalls the operating point. The extracted netlists of allpass_core and bias_mirrors now get selft=0 back on every npn13G2 (build rule in layout/build.mk) and the sign-off configuration simulates those. The same deck also found its operating point at 85 C from the one at -40 C, so each run of the trim bench now resets the circuit before its transient.

Comparator first pole and tail mirror
-------------------------------------

At slow_cold the comparator's first pole was set by its thick-oxide first inverter, whose Miller load on the OTA node left that inverter's own pole at 5.6 kHz, and the 1:4 tail mirror had no degeneration. The tries, each on the comparator bench:

1. A thin-oxide first inverter alone kept the pole on the inverter's Miller load, only 3 to 10 times above the OTA node at slow_cold. A minimum-size thin-oxide inverter fixed it.
2. A capacitor on the OTA node pulled the first pole below 0.4 MHz once the Miller load was counted, and was dropped.
3. Degenerated 1:4 copies put the pair's drain junction behind a higher-impedance load. The first pole fell to 0.17 MHz and the delay spread over common mode reached 1.13 ns. A 20 um two-finger pair and 1:2 copies fixed it.
4. Shorter copies (1 um and 0.6 um) raised the flicker noise to 80 nV/rtHz, and 0.5 uA a side with 1:1 copies gave 73 nV/rtHz, so both were rejected.

The tail mirror now has 0.1 V of rppd degeneration in both branches, ratioed 1:4 with the devices.

Input low-pass around an NMOS follower
--------------------------------------

The NMOS source follower at 0.3 uA has a gain of 0.81 through body effect, and a unity-gain Sallen-Key section around it cannot reach the Q that complex poles above f_ref need. The follower is an sg13_hv PMOS with its body on its source (gain 0.9998), fed from a PMOS mirror of the ibuf sink. A filter of rppd resistors alone carried about 0.2 pF of distributed capacitance on each 2 mm bar, and one of rhigh resistors moved its corner too far at fast_hot (3rd harmonic 11.7 dB down), so R1 to R3 are rppd and a fourth pole was added. A 1.3 pF coupling capacitor loaded the follower with half its bias current and gave a 2nd harmonic of -30 dB, so it was cut to 0.5 pF with 3.9 Mohm of base bias.

Comparator offsets against the core's even harmonics
----------------------------------------------------

The trim bench with 20 mismatch samples at tt gave errors after trim up to 4.6 C with the first comparator and up to 3.3 C with the mended one (samples 5, 13 and 20 above 2 C). The worst samples had 8 mV to 11 mV of DC offset between the core outputs f and g, against 16 mV of peak swing, and the error grew with the square of that offset. A DC offset c at a comparator input and an even harmonic e of its drive move the mean of the rising and falling crossings by about 2 e c cos(theta), which does not cancel between edges, and both c and e come from the same npn mismatch. Each comparator now sees its input through a coupler cell (2 pF and 5 Mohm of rhigh to the input common mode, a 16 kHz corner), which removes the DC difference. Sample 13 then reads 0.54 C instead of 3.33 C, and the 20 samples stayed within 0.73 C in that run.

Trim bench window and the swapped-comparator fault
--------------------------------------------------

With the signal comparator's inputs swapped, each lag passes 180 deg, and at slow_cold the signal edge after the last reference edge read fell beyond the 8-period run, so the run ended with a missing measure and the fault counted as a crash rather than a catch. The run now ends one period after the last reference edge read (9 periods).

Frequency pair at the end of a fast ramp to 3.6 V
-------------------------------------------------

At the crossings with 3.6 V (ss at -40 C and 85 C, ff against its passives) Q1 and Q2 reached 1.65 V collector-emitter at the end of the 1 us supply ramp with the reference current present (startup bench). Their collectors hang from the diode stacks, which follow vdd at once, while their emitters follow the core input, which hangs from the level node behind the 258 kohm level-shift resistor and lagged the ramp. A 2 pF cap_cmim from the stiff diode node to the level node makes the level node follow the ramp, as the earlier capacitor did for the base-bias node. The same case then peaks at 1.31 V at ss, -40 C, 3.6 V, and the three corners at 1.21 V to 1.25 V. The level node carries common mode only, so X and the lag do not change.

Drive lag in the error model
----------------------------

The model first took the drive lag from the first-order integration of the core's path 1 (about 21 X^2 deg) with X from the input stage's small-signal gain. Against a transient of the whole chain at tt (agree bench) it read 0.293 deg more lag at -40 C, 0.124 deg at 27 C and 0.018 deg at 85 C, so model_agreement was missed. The tries, each with the agree bench at tt:

1. X from a transient of the input stage with the core and couplers as load, instead of the small-signal gain. The pair compresses the swing by 2.3 % at -40 C and 0.5 % at 85 C. The difference fell to 0.227 deg at -40 C.
2. The same transient also gives the zero-crossing lag of the core's output behind its input at -40 C, 27 C and 85 C. The integrated drive lag over-states it by up to a tenth at the cold end, so the model scales the integration at every point by a fit of that ratio over temperature. The differences were then -0.109, -0.161 and -0.188 deg at tt, at most 0.164 deg at slow_cold and 0.176 deg at fast_hot.

What remains is that the core's zero crossings come about 0.14 deg later in the whole chain than with the couplers alone as load, which the model does not carry.

Edge noise in the error model
-----------------------------

The first noise estimate added the chain's noise at each comparator input and the comparator's own noise as independent jitter on each edge, integrated from 1 kHz. It gave a reading noise of 0.232 C rms at 85 C at tt. Two parts of that were not noise of the reading. Slow noise and the couplers' kT/C below f_ref move the rising and falling crossings of a period in opposite directions and cancel in their mean, and the input stage's noise reaches both comparators, with the signal comparator one lag later through the all-pass, so it cancels near f_ref. With both in the model the figure is 0.181 C rms at tt, 0.207 C rms at slow_cold and 0.175 C rms at fast_hot (model bench). The comparators' own noise set 7.8 ns of the 9.7 ns of edge jitter at slow_cold and 85 C, and their input-referred density is flat from 200 kHz up, so it is thermal and its rms follows the OTA node's bandwidth. A cap_cmim of 1.4 um square on that node, 3.2 fF (2.9 fF of area and 0.2 fF of edge at typical) on about 10 fF before, moved the first pole from 0.54 MHz to 0.41 MHz at slow_cold (comparator bench), inside the plan's 0.4 MHz to 1 MHz, and the model bench then read 0.174 C rms there. The price is a larger delay spread over common mode (comparator_cm_delay 0.40 ns at tt, and 0.63 ns to 0.68 ns at three crossings, doc/crossings.rst).

Mismatch samples of the error model
-----------------------------------

The first CI run of the model bench with 20 mismatch samples at each corner gave errors after trim of 85 C and 545 C in two samples and no figure in six others. The analog top's comparators were part of the chain run, and at a balanced operating point their high-gain input loaded the couplers in .ac, or the operating point failed. The drive transient ran in a netlist of its own, so a sample's input stage and core there were other devices than in the chain run. The chain run now holds the input stage, core and couplers without the comparators, and its .op, .ac, .noise and drive transient all run on one circuit. A few samples then still read up to 3.2 C at tt, because the drive transient read the zero crossings of a and b and of f and g with their DC offsets, up to 16 mV at the core output against 16 mV of swing, and an offset meets the drive's even harmonics and moves the mean of the two edges, as it did before the couplers. The transient now takes each signal's mean off first, as the couplers do, and that sample reads 0.36 C. One sample of the trim bench at tt and one of the model bench failed their operating point after the comparator change. A shunt of 1 Tohm from every node to ground (rshunt), in place of 10 Tohm, lets them converge and moved the lag of that trim sample by 0.01 deg against a larger gmin. It also moved supply_shift at tt from 0.056 C/V to 0.076 C/V, which is 0.0025 deg of lag between 3.0 V and 3.6 V. In the operating point of the psr deck at tt no node moved by more than 0.4 mV between the two shunts, the largest being the input stage's base-bias nodes behind their 3.9 Mohm, so no node of the circuit is held by the shunt alone.

Agree bench time-out under a full CI load
-----------------------------------------

In a clean-clone CI run of 2026-12-25 the agree bench's transient of the whole chain had not finished after signoff's 10 minutes at any of the three corners, so model_agreement had no value and the coupler fault that it guards could catch nothing. Alone on the machine the same bench takes 3.1 minutes at tt, but ngspice used about two cores for it (5.5 minutes of processor time), because the trim deck that it reuses, and the ac, bias_mirrors, dc, psr, startup, supply and top decks, did not set num_threads=1 as the block decks did. With eight such runs at once the threads outnumbered the cores. Every deck now sets num_threads=1. The agree bench at tt then takes 2.9 minutes on one core and prints the same lags to the last digit (0.1632 deg), and the trim bench at tt the same lags as in that CI run. The same review found that ``let off_trim = abs(vdd_corner - 3.3) > 1e-6`` in the trim deck wrote an empty file named 1e-6, because ngspice reads ``>`` in a let line as a redirection. It still gave the right answer, since the difference alone is zero only at 3.3 V, and it now reads ``gt``.

Chopper size and simulation time
--------------------------------

The first chopper had one transmission gate per state and output, 32 devices, and a five-input NOR per state whose weak series pull-up set the break-before-make gap, 100 devices in all. It worked at every corner (chopper bench), but the model's comparator run with it took 42 s of processor time against 5 s without it, and every whole-chain transient grew by about a sixth. The chopper is now two level shifters and sixteen sg13_hv NMOS switches of 0.5/0.45 um in a polarity stage and a channel stage, 28 devices. Each level shifter's falling output is pulled down at once and its rising output follows through the weak PMOS, so the switches break before they make by 1.2 ns to 1.5 ns with no logic of their own. A switch pair passes the common mode, which sits two VBE and 0.31 V below vdd, with 10 kohm to 22 kohm (chopper bench at the three corners).

Level-shifter flip with fast control edges
------------------------------------------

With 0.5 ns control edges from the bench ngspice stopped with a timestep too small at the level shifter's output during a polarity toggle, at the same instant in every variant tried: pull-downs of 1 um instead of 2 um, a slower thin-oxide inverter, and 2 fF of gate capacitance on each output. The input inverter's edge pulls the held-low output about 0.4 V below ground through the pull-down's gate-drain capacitance before the latch flips (chopper bench at tt). With 2 ns control edges the same runs complete, so the benches drive the chopper with 2 ns edges.

Digital sequencer in the trim bench
-----------------------------------

The trim bench first placed its toggles with an XSPICE sequencer, bridges on the comparator outputs and flops clocked by the lagging comparator. At 0 C in the law fit's sweep the first transient step then failed with too many iterations without convergence. An analog-to-digital bridge on the comparator outputs alone, with the chopper present, was enough to cause it, and neither a larger iteration limit, the trapezoidal method, a smaller first step nor hysteresis in the bridge helped. At 0.5 C the same run completed. The bench now has no XSPICE element. Each run first takes the signal coupler's phase at f_ref from an .ac analysis and then places each toggle 0.2 us after the zero crossing of the signal wave on which the lagging comparator rises, through plain PWL sources.

Blanking after a polarity toggle
--------------------------------

A polarity toggle swaps each comparator's input capacitance, about 65 fF with the switches, between two coupler outputs that differ by the wave's differential voltage, and leaves 0.6 mV to 1.0 mV on the couplers. That takes 4.3 to 5.0 periods to fall below 0.1 mV at tt, 7.1 to 8.1 at slow_cold and 2.6 to 2.9 at fast_hot (chopper bench). Blanking 8 periods in each state would leave 148 counted periods in a 1 ms window instead of 164 and push the resolution to the specification's limit. The trim bench at slow_cold and 27 C, measuring the first period after the blanking, read a mean lag of the four states 0.048 deg, 0.030 deg and 0 deg below its value with 8 blanked periods, with 3, 4 and 8 blanked periods. The first counted period after 4 blanked ones thus carries 0.03 deg, and the error decays with the coupler's time constant, 2.6 periods there, so over the 41 counted periods of a state it averages to about 0.002 deg, 0.01 C. phase_acc blanks 4 periods. The trim bench reads the first period after them and so carries more of this error than a reading does. A transient of 45 periods a state, with each toggle where phase_acc places it and the lag of each period taken from the exclusive-or time between cmp_ref's rises, later showed this estimate to be too small for the one-period measure (see the next entry).

Comparator run of the error model
---------------------------------

The model's comparator run first put the chopper between the couplers and the comparators and stepped it through the four states in one transient. It took 40 s of processor time a point with the first chopper and 21 s with the lean one, against 5 s before, at five points of every one of 63 model runs. Its sources are pure sines, and a pure sine with its inputs swapped is the same sine half a period later, so a polarity exchange returns exactly the delays of the state it starts from. The run now drives both comparators through their couplers without the chopper, trades the two channels' swings at the sixth zero crossing, which is the channel exchange, and takes the mean of the two states (4.5 s). After the couplers' bias resistors moved to the reference pair, the same run first loaded only the reference channel's 50 kohm sources with them, and its comparator term read -0.37 deg against +0.04 deg for the transistors' comparator share at tt. Both couplers now sense the reference sources themselves.

Startup bench with 10 ns steps
------------------------------

To save processor time the startup bench was run with 10 ns steps in place of 5 ns. Case 13, the reference level step, stopped with a timestep too small at an input-pair npn at 0.49 us (tt), and cases 2 and 3 stopped at slow_cold, all at the input stage while vdd passes 1.5 V to 1.65 V. The cases with a 1 us ramp keep 5 ns steps, the cases with a 100 us ramp take 10 ns, and each case ends once its peaks have passed and its supply current has settled. Every case's largest collector-emitter voltage stays within 0.51 mV of the 5 ns run at every corner, at about half the processor time. A transient that stops short keeps its vectors, and the measure would read a smaller peak without an error line, so the bench now fails a case that does not reach its stop time.

Triangle clock in the top bench
-------------------------------

The co-simulated top bench spent most of its time at the four corners of every 64 MHz clock cycle, each a breakpoint of the analog solver. A triangle clock, with two corners a cycle, ran four times as fast, but phase_acc then counted 3861 half clocks in a window of 8 counted periods instead of 5675, because the solver's steps between the triangle's corners were too long for the bridge to see every threshold crossing, and function_typ read 92.07 deg at tt. The clock now comes from an XSPICE oscillator straight into d_cosim, so no analog node carries it, and the bench takes a sixth of the processor time with the same counts at tt and fast_hot and one period count less at slow_cold (a reference rise sampled half a clock later). With that clock alone Icarus reported a time reversal 17 to 30 times a run, because each count update cut back an analog step that ngspice had already accepted. d_cosim's output delay is now 10 ns, as long as the longest analog step, so the chopper switches 10 ns after its clock edge, inside the blanked period.

Swapped-comparator fault on the dc bench
----------------------------------------

The dc bench first timed the landed state's lag from each edge of cmp_ref to the next cmp_sig edge of its kind. With the signal comparator's inputs swapped, that edge comes 180 deg plus the lag later, and in the first clean-clone CI run with chopping the last one fell beyond the 8-period run at slow_cold, so the run gave no value and the fault counted as not caught. The bench now pairs each edge with the nearest cmp_sig edge of its kind, as the exclusive-or counts it, over periods 3 to 6, and the swapped comparator then reads 22.5 deg from the law at slow_cold against 5.9 deg for the good circuit.

One-period measure of the four-state benches
--------------------------------------------

The trim and psr benches read one period a state, the first after 4 blanked periods, with each toggle 0.4 us after the signal wave's crossing and state 0 taken from the start without a toggle. A reading counts 41 periods a state after toggles that phase_acc places 33 ns after the lagging comparator's rise. To find what the benches must read, a transient of 45 periods a state was run with the toggles where phase_acc places them, from a start in the channel exchange, and the lag of every period was taken from the exclusive-or time between cmp_ref's rises, for the nominal part at tt, 27 C, and at slow_cold, -40 C, for tt sample 8 at 85 C and slow_cold sample 2 at -40 C, the samples with the largest one-period residue. Against the mean of periods 4 to 43 of the four states:

.. list-table::
   :header-rows: 1

   * - periods a state in the bench, the toggle's own period counted as 0
     - tt nominal
     - tt sample 8
     - slow_cold nominal
     - slow_cold sample 2
   * - period 4 alone, the first after phase_acc's blanking
     - -0.014 deg
     - -0.010 deg
     - -0.014 deg
     - +0.013 deg
   * - period 6 alone
     - -0.005 deg
     - -0.003 deg
     - -0.002 deg
     - +0.006 deg
   * - periods 8 and 9
     - +0.000 deg
     - +0.000 deg
     - -0.001 deg
     - +0.001 deg

A toggle's residue on the couplers decays by 0.6 to 0.7 a period, and periods 8 and 9 carry about the same share of it as the reading's mean, while the four states' residues partly cancel. The benches now pause the transient at the lagging comparator's rise and place each toggle 33 ns after it, start in the channel exchange so that state 0 follows a toggle too, and read periods 8 and 9 of each state. Two of their settings were found by running the bench itself against the same four references. With 3 periods of settling before the first toggle the start's own slow tail, about 0.01 deg, was still in state 0, and the bench read 0.002 to 0.007 deg above the references; with 8 it reads 0.0016, 0.0012, 0.0050 and 0.0006 deg above them. Two more periods between a state's window and the next toggle changed the slow_cold nominal figure by 0.0004 deg, so each toggle follows its window at once. A first try of the experiment compared words in ngspice's if statement, which compares numbers and reads a word as a vector name, so every toggle was a polarity exchange and the channels were never exchanged. Each bench point now runs about 50 periods against 20.

The psr bench reads the vddd shift as a difference of two such points. At slow_cold it reads 0.565 C/V, above the row's 0.5 C/V, where the 45-period transients at vddd = 1.08 V and 1.32 V give 0.496 C/V. Windows of the 45-period run itself give 0.45 to 0.49 C/V, so the bench's short states, about 10 periods each, leave a vddd-dependent residue of earlier toggles that a reading's 45-period states do not. The row is open (signoff/pending).

Mismatch samples that find no operating point
---------------------------------------------

The trim bench found no operating point for fast_hot sample 11 at 27 C: ngspice's gmin stepping, source stepping and its 10 us transient all failed, and the error line voided the run. With the trim bench's own sources the same failure came for seed 1 at 27 C in a short whole-chain deck, so it follows the solver's path more than the part. The trim and psr benches now start every operating point with gmin stepping (noopiter) and fall back on a 200 us transient, which lands within 0.57 mV of the plain operating point on every node where both exist (20 samples at fast_hot and tt, 10 at slow_cold). ngspice's default 10 us fallback, which the model's decks refuse, ends without an error at a wrong state (tt sample 20: cmp_ref 1.2 V off and f - g 16 mV against 3.3 mV). A supply ramp with uic needs about 138 us to settle within 1 mV, and a .nodeset on 20 nodes that mended sample 11 sent seed 1 at -40 C to the wrong state.

One-part model
--------------

The model's comparator, comparator-noise and mirror-noise decks hold subsets of the analog top, so a seed draws other devices in them than in the transistor chain. A version was built in which every model deck instantiates the whole top in the trim bench's order, checked by printing the draws of both comparators' input devices, two core npns and an If mirror device from every deck and from the trim bench for two seeds. Its comparator term was the comparators' share of the lag, each state's comparator lag less the coupler outputs' own lag, from a short transient of the part stepped through the four states (2 settling periods and one period a state, within 0.013 deg of the trim bench's share for the nominal part and samples 1 and 2 at tt), and the couplers' phase difference came from the .ac. For the nominal part at tt it agreed with the transistor chain within 0.053 deg, against 0.168 deg before. In CI (commit 7603cba, stopped before the end) it agreed only within 0.90 deg in the 9 tt samples that ran (sample 17; sample 10 0.59 deg), and its error after trim differed from the transistor chain's by up to 1.55 C. At slow_cold 7 of the 15 samples that ran read above 2 C after trim, where the transistor chain's samples read within 1.94 C with the earlier measure, and sample 17 read 61 C, because its comparators took a wrong operating point that the short transient did not reveal. The model bench also took 108 s of processor time a run against 44 s. With the comparators in the .ac, their inputs and the chopper load the couplers, which moved the core's phase by -0.105 deg to -0.143 deg and the comparators' drive by -3.5 % to -4.1 %. The landed model, whose comparator deck holds a subset of the top, agreed on the same 20 tt samples within 0.219 deg and 0.332 C (CI run of commit 0ab732b), so the version was taken out and the model keeps its landed decks. Where the short transient's share goes wrong in a sample, and whether the slow_cold errors are the model's or the part's, was not found.

Processor time of CI
--------------------

The aim of 150 processor-minutes for .ci/run was not reached. Three attempts to make the transistor benches cheaper without easing a row were measured: steps of 20 ns and 40 ns in place of 10 ns cut the trim bench's time by 1.4 and 1.8 times but moved the mean lag at tt, 27 C, by +0.008 deg and +0.03 deg; ngspice's KLU solver took 57 s against 64 s on the same 29-period transient; and the one-part model's transient was cut from 12 to 9 periods a temperature (entry above). What was saved: the startup bench's steps and lengths (about half its time), the top bench's clock (a sixth), the coupler fault aimed at the model's nominal row at three corners in place of the agreement's transistor runs, the supply points that repeat p27 at slow_cold and fast_hot, and the psr amplitude case at tt only. What the measure as a reading counts and the transistor chain beside each of the 20 tt model samples cost more than that saved. The processor time of each simulation on this machine also grows with the machine's load, up to twice for the same run, so CI runs at most four simulations at once.

Agreement transient with the coupler bypassed
---------------------------------------------

In the first clean-clone CI run with the agreement's shortcut measure (commit 0ab732b) the planted fault signal_coupler_bypassed failed model_agreement at tt and fast_hot (4.99 deg and 7.26 deg), but at slow_cold the transistor transient stopped with "the transient ended before the last state's window". The run pauses at the end of the last window through a stop condition whose time ngspice's control language prints to 6 significant digits, so the pause can come up to 1 ns before the exact time, and the check that followed compared with the exact time. The check now allows 2 ns. The transient's length also allows two periods of waiting for a toggle a state instead of one, which costs nothing, because the run pauses at the end of the last window and the rest is never simulated.

Reading noise without the chopper's switches
--------------------------------------------

The model's chain noise deck held the input stage, core and couplers but not the chopper. It took the reference comparator's whole input noise as common to both channels, so the reference coupler's own noise cancelled near f_ref with the input stage's, and it referred the comparators' noise over their first stage's gain at 1 kHz, 7 % above the gain at f_ref. With the chopper in the deck in its landed state, each channel's own noise independent and the gain taken at f_ref, resolution read 0.214 C rms at slow_cold, 85 C, 3.0 V, against 0.183 C rms before, and 0.186 C rms at tt and 0.182 C rms at fast_hot (model bench, schematic comparators and chopper). Of the 9.58 ns of edge jitter at slow_cold and 85 C, the comparators' own noise was 51 % of the power, the input stage, core and couplers 38 % and the chopper's switches 11 %. The tries, each on the model bench at slow_cold:

1. The chopper's switches widened from 0.5 um to 2 um, so that a pair passes the common mode with 2.3 kohm to 5.1 kohm at the corners instead of 10 kohm to 22 kohm (chopper bench). The jitter fell to 9.20 ns and resolution to 0.205 C rms. The switches' capacitance on the coupler outputs loads the core's outputs through the couplers, and it moved fast_hot sample 8's error after trim from 1.89 C to 2.13 C, above the specification's 2 C. Whole-top transients of tt samples 2 and 16 also stopped with a timestep too small or found no operating point. It was left out.
2. The comparator's output copies at 1:1 and 1 uA instead of 1:2, with one 150 kohm bar under each NMOS copy, 100 kohm over each PMOS and a 2.6 um square OTA capacitor (10.6 fF) that holds the first pole at 0.41 MHz at slow_cold. The comparators' own noise fell 31 % in power and resolution read 0.193 C rms. The delay spread over common mode rose to 0.426 ns at tt and, at the crossings that already miss comparator_cm_delay, from 0.680 ns to 0.754 ns at ss, -40 C, 3.6 V (comparator bench in the crossings configuration), more than a tenth worse than that listed miss, so it was left out.
3. The same copies with 300 kohm under each NMOS load and copy, to halve their noise current. The OTA node lost its headroom at high common modes, and the delay spread read 1.40 ns at tt and 40 ns at ss, -40 C, 3.6 V. It was left out.
4. The copies of try 2 with a 2.5 um square OTA capacitor (9.8 fF), which puts the first pole at 0.45 MHz at tt. The comparators' own noise falls by about 29 % in power, resolution reads 0.198 C rms at slow_cold, 0.171 C rms at tt and 0.167 C rms at fast_hot, and the spread reads 0.417 ns at tt and 0.733 ns, 0.739 ns and 0.684 ns at the three crossings that miss (0.680, 0.674 and 0.633 ns before), within a tenth of them. Kept, with the 0.5 um switches. Each comparator draws 0.9 uA more, all from vddd.

Operating points of the chain with the chopper
----------------------------------------------

The chopper first went into the model's chain deck, so that its load on the couplers reached the small-signal points too. gmin and source stepping then failed at some points of some mismatch samples, and ngspice fell back on its 10 us transient, which ended with the couplers still charging through their 5 Mohm bias resistors and gave a wrong point without an error line: with the 2 um switches of the try above, tt sample 7 read 40 C after trim at 27 C and 3.0 V. A .nodeset of the level shifters' outputs in the landed state mended those points, but other ones then fell back (the drive transient of tt sample 7 at 27 C, read 0.31 deg too large), going straight to gmin stepping (noopiter) moved the failure to tt sample 20, ngspice's 200 us transient fallback as the trim bench uses it landed that sample's trim point in a wrong state, and fast_hot samples 9 and 11 found no operating point at all. Where the points converged they also moved within the solver's tolerance: fast_hot sample 8's core phase at 27 C and 3.6 V moved by 0.046 deg with the .nodeset, and its error after trim from 1.89 C to 2.16 C. The chain deck therefore keeps the landed circuit without the chopper, and the noise runs have a deck of their own with the chopper after the chain in the top's order, which runs only at the noise temperatures. In the first clean-clone CI run of that deck, tt sample 4 fell back at 27 C with the .nodeset and converged without it. The model bench now runs the noise deck on up to four solver paths in turn, with and without the .nodeset, each with ngspice's default start and with noopiter, and refuses any block run whose operating point falls back on the short transient.

Startup bench without the reference current at slow_cold
--------------------------------------------------------

With the comparators' 1:1 output copies, the startup bench's case 11 (100 us supply ramp, no reference current, sine present) stopped at slow_cold with a timestep too small at an input-pair npn, at 65 us, near vdd = 1.95 V, in the clean-clone CI run of commit e0626f1; case 12 stopped there too in a rerun. The input stage's npns carry no current in those cases, and at -40 C the kit's HBT model stalls at 10 ns steps. At 5 ns both cases run, with 0.744 V and 0.745 V of largest collector-emitter voltage at slow_cold, 0.635 V and 0.637 V at tt and 0.537 V at fast_hot, so the bench runs them at 5 ns.

Coupler fault's transient at fast_hot
-------------------------------------

In the clean-clone CI run of commit e0626f1 the planted fault signal_coupler_bypassed read 4.95 deg at tt and 3.66 deg at slow_cold on model_agreement, but its transistor transient at fast_hot stopped at 105 us with a timestep too small at an input-pair npn, so the fault did not count as caught. The agree bench and the transistor chain beside the model's samples now run a transient that stops at 10 ns steps once more at 5 ns; a transient that runs at 10 ns is unchanged.
