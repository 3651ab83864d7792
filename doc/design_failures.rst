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
