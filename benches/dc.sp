padphasetemp dc: npn collector-emitter voltages in operation
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../spice/padphasetemp.spice

.param tref = '1 / fref'
.csparam tref = '1 / fref'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn cmp_ref cmp_sig padphasetemp
.include npn_vce.inc

.control
set num_threads=1
let t_end = 8 * tref
let settled = 4 * tref
tran 5n $&t_end

meas tran vce_high max v(vce_max) from=$&settled to=$&t_end
meas tran vce_low min v(vce_min) from=$&settled to=$&t_end
echo "npn_vce_max_v = $&vce_high"
echo "npn_vce_min_v = $&vce_low"

.endc
.end
