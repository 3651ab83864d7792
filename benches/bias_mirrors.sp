padphasetemp bias_mirrors: branch currents and If output resistance over the tail range
.include ../build/netlist/bias_mirrors.spice

vdd vdd 0 {vdd}
iref vdd iref 1u
vtailf tailf 0 1.0
vtail1 tail1 0 1.0
vtailin tailin 0 1.0
vrep rep 0 1.0
vibr ibr 0 1.0
vibs ibs 0 1.0
vibuf ibuf 0 1.0
x1 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors

.control
set num_threads=1
op
let if_ua = -i(vtailf) * 1e6
let i1_ua = -i(vtail1) * 1e6
let iin_ua = -i(vtailin) * 1e6
let irep_ua = -i(vrep) * 1e6
let ibr_ua = -i(vibr) * 1e6
let ibs_ua = -i(vibs) * 1e6
let ibuf_ua = -i(vibuf) * 1e6
echo "if_ua = $&if_ua"
echo "i1_ua = $&i1_ua"
echo "iin_ua = $&iin_ua"
echo "irep_ua = $&irep_ua"
echo "ibr_ua = $&ibr_ua"
echo "ibs_ua = $&ibs_ua"
echo "ibuf_ua = $&ibuf_ua"

* tail range of the core, 0.37 V at 3.0 V and -40 C to 1.63 V at 3.6 V and 85 C
dc vtailf 0.30 1.70 0.01
let if_sweep = -i(vtailf)
let rout = 1 / deriv(if_sweep)
meas dc rout_min min rout from=0.37 to=1.63
meas dc if_low find if_sweep at=0.37
meas dc if_high find if_sweep at=1.63
let chord = (1.63 - 0.37) / (if_high - if_low)
let rout_min_gohm = rout_min / 1e9
let rout_chord_gohm = chord / 1e9
echo "if_rout_min_gohm = $&rout_min_gohm"
echo "if_rout_chord_gohm = $&rout_chord_gohm"
.endc
.end
