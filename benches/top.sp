padphasetemp top: whole circuit with phase_acc
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice
.include ../spice/padphasetemp.spice

.param tref = '1 / fref'
.param tclk = '1 / 64e6'
.param window = 20
.param tstart = '0.3 * tref'
.param tstop = '22.2 * tref'
.param harmonic = '0.1 * 10 ** (-50 / 20)'
.csparam tref = '1 / fref'
.csparam tstop = '22.2 / fref'

* supplies and the bench reference current
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
btemp kelvin 0 v = temper + 273.15

* sine reference with 2nd, 3rd and 5th harmonics at -50 dBc
vsin1 srcp s1 sin(1.65 0.1 {fref})
vsin2 s1 s2 sin(0 {harmonic} {2 * fref})
vsin3 s2 s3 sin(0 {harmonic} {3 * fref})
vsin5 s3 0 sin(0 {harmonic} {5 * fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k

x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp

* 64 MHz clock, reset and start from the bench
* The clock is an XSPICE oscillator rather than a source, because only phase_acc reads it and a
* pulse source puts analog breakpoints at every edge. Its edges come 0.356 ns after each half
* period, where the bench's former pulse clock reached phase_acc through its bridge, so that
* phase_acc samples in the same 0.1 ns Icarus ticks. It starts high instead of rising at 0.356 ns,
* which is in reset.
.param tedge = 0.356n
aclk 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[64e6 64e6] init_phase={180 - 360 * tedge / tclk}
vrst rst_src 0 pwl(0 0 100n 0 105n {vddd})
rrst rst_src rst_a 1k
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart + 5n} {vddd} {tstart + 300n} {vddd} {tstart + 305n} 0)
rstart start_src start_a 1k

* window setting, 20 periods: five in each chopping state, one of them counted
vw7 w7_a 0 0
vw6 w6_a 0 0
vw5 w5_a 0 0
vw4 w4_a 0 {vddd}
vw3 w3_a 0 0
vw2 w2_a 0 {vddd}
vw1 w1_a 0 0
vw0 w0_a 0 0

abridge [rst_a start_a w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a cmp_ref cmp_sig]
+ [rst_n start w7 w6 w5 w4 w3 w2 w1 w0 ref_d sig_d] logic_in
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p

* inputs and outputs in port order, vectors msb first
adut [clk rst_n start w7 w6 w5 w4 w3 w2 w1 w0 ref_d sig_d]
+ [chop1 chop0 busy done error p23 p22 p21 p20 p19 p18 p17 p16 p15 p14 p13 p12
+ p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] phase_acc_logic
* Outputs follow the clock by 10 ns, no less than the transient's 10 ns step limit, so that they
* never cut back an accepted step. A cut step that ngspice then rejected had already taken Icarus
* past the new time, which the Icarus shim reports as a time reversal.
.model phase_acc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_acc.vvp"] delay=10n

* chop outputs into the chopper as 1.2 V logic, with 2 ns edges as in the chopping sequence of
* the trim bench
achop [chop1 chop0] [chan_a pol_a] chop_out
.model chop_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rchan chan_a chop_chan 1k
rpol pol_a chop_pol 1k

* counts read back as numbers
aread [busy done error p23 p22 p21 p20 p19 p18 p17 p16 p15 p14 p13 p12
+ p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [busy_v done_v error_v pv23 pv22 pv21 pv20 pv19 pv18 pv17 pv16 pv15 pv14 pv13 pv12
+ pv11 pv10 pv9 pv8 pv7 pv6 pv5 pv4 pv3 pv2 pv1 pv0
+ qv23 qv22 qv21 qv20 qv19 qv18 qv17 qv16 qv15 qv14 qv13 qv12
+ qv11 qv10 qv9 qv8 qv7 qv6 qv5 qv4 qv3 qv2 qv1 qv0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
bphase phase_n 0 v =
+ 1*v(pv0) + 2*v(pv1) + 4*v(pv2) + 8*v(pv3) + 16*v(pv4) + 32*v(pv5) + 64*v(pv6) + 128*v(pv7) +
+ 256*v(pv8) + 512*v(pv9) + 1024*v(pv10) + 2048*v(pv11) + 4096*v(pv12) + 8192*v(pv13) +
+ 16384*v(pv14) + 32768*v(pv15) + 65536*v(pv16) + 131072*v(pv17) + 262144*v(pv18) +
+ 524288*v(pv19) + 1048576*v(pv20) + 2097152*v(pv21) + 4194304*v(pv22) + 8388608*v(pv23)
bperiod period_n 0 v =
+ 1*v(qv0) + 2*v(qv1) + 4*v(qv2) + 8*v(qv3) + 16*v(qv4) + 32*v(qv5) + 64*v(qv6) + 128*v(qv7) +
+ 256*v(qv8) + 512*v(qv9) + 1024*v(qv10) + 2048*v(qv11) + 4096*v(qv12) + 8192*v(qv13) +
+ 16384*v(qv14) + 32768*v(qv15) + 65536*v(qv16) + 131072*v(qv17) + 262144*v(qv18) +
+ 524288*v(qv19) + 1048576*v(qv20) + 2097152*v(qv21) + 4194304*v(qv22) + 8388608*v(qv23)

.save v(phase_n) v(period_n) v(error_v) v(done_v) v(kelvin) i(vdd) i(vddd) v(cmp_ref) v(cmp_sig)
+ v(chop_pol) v(chop_chan)

.control
set num_threads=1
tran 10n $&tstop 0 10n
let last = length(time) - 1
let phase_count = v(phase_n)[last]
let period_count = v(period_n)[last]
let error_flag = v(error_v)[last]
let done_flag = v(done_v)[last]
if done_flag < 0.5 or error_flag > 0.5 or period_count < 1
  echo "top: phase_acc gave no clean result (done $&done_flag, error $&error_flag)"
  quit 1
end

let phase = 180 * phase_count / period_count
let law = 2 * atan(v(kelvin)[0] / 300.15) * 180 / pi
let deviation = abs(phase - law)
let ideal_reading = 300.15 * tan(phase * pi / 360) - 273.15
let temp_c = v(kelvin)[0] - 273.15

* supply current over the window, both supplies of the sensor
let t_open = 2 * tref
let t_close = 21 * tref
meas tran idd_avg avg i(vdd) from=$&t_open to=$&t_close
meas tran iddd_avg avg i(vddd) from=$&t_open to=$&t_close
let idd = -(idd_avg + iddd_avg) * 1e6

echo "phase_deg = $&phase"
echo "phase_dev_deg = $&deviation"
echo "idd_ua = $&idd"
echo "ideal_law_deg = $&law"
echo "ideal_law_reading_c = $&ideal_reading"
echo "temp_c = $&temp_c"
echo "phase_count = $&phase_count"
echo "period_count = $&period_count"
.endc
.end
