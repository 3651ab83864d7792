padphasetemp core: all-pass core and bias mirrors alone, phase slope at f_ref
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice

vdd vdd 0 {vdd}
iref vdd iref 1u

* input bias at vdd - 2 VBE - 0.31 V as in the input stage, with the drive in series with the diode loads
xqla vdd vdd shift 0 npn13G2 Nx=1 selft=0
xqlb vdd vdd shift 0 npn13G2 Nx=1 selft=0
xqlc vdd vdd shift 0 npn13G2 Nx=1 selft=0
xqld vdd vdd shift 0 npn13G2 Nx=1 selft=0
xrx shift level 0 rppd w=0.5e-6 l=596e-6 m=1 b=0
vsigp level levelp dc 0 ac 0.5
vsign level leveln dc 0 ac -0.5
xqdpa levelp levelp inp 0 npn13G2 Nx=1 selft=0
xqdpb levelp levelp inp 0 npn13G2 Nx=1 selft=0
xqdpc levelp levelp inp 0 npn13G2 Nx=1 selft=0
xqdpd levelp levelp inp 0 npn13G2 Nx=1 selft=0
xqdna leveln leveln inn 0 npn13G2 Nx=1 selft=0
xqdnb leveln leveln inn 0 npn13G2 Nx=1 selft=0
xqdnc leveln leveln inn 0 npn13G2 Nx=1 selft=0
xqdnd leveln leveln inn 0 npn13G2 Nx=1 selft=0
ibiasp inp 0 0.5u
ibiasn inn 0 0.5u

x1 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
x2 vdd 0 inp inn outp outn tailf tail1 allpass_core

* the other mirror outputs sink from vdd, the core drives two comparator inputs
vtailin vdd tailin 0
vrep vdd rep 0
vibr vdd ibr 0
vibs vdd ibs 0
vibuf vdd ibuf 0
cloadp outp 0 20f
cloadn outn 0 20f

* The mirrors' operating point can settle at a far-off state at ff and 3.6 V, so the reference
* and cascode gates start near their working values.
.nodeset v(iref)=0.8 v(x1.bias)=0.65

.save v(inp) v(inn) v(outp) v(outn) v(tailf) v(tail1) v(iref)

.control
set num_threads=1

foreach t -40 27 85
  option temp=$t
  ac dec 100 10k 5Meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let lag = -180 / pi * cph(h)

  let f0 = -1
  meas ac f0 when lag=90
  if f0 < 0
    echo "core: no 90 deg crossing at $t C"
    quit 1
  end
  meas ac lag_ref find lag at=$&fref
  if $t = -40
    set lag_cold = "$&lag_ref"
  end
  if $t = 27
    set lag_typ = "$&lag_ref"
    set f0_typ = "$&f0"
  end
  if $t = 85
    set lag_hot = "$&lag_ref"
  end
end

let slope = ($lag_hot - $lag_cold) / 125
echo "slope_deg_per_k = $&slope"
echo "core_lag_cold_deg = $lag_cold"
echo "core_lag_27c_deg = $lag_typ"
echo "core_lag_hot_deg = $lag_hot"
echo "core_f0_27c_hz = $f0_typ"
.endc
.end
