model block run: the analog top's small-signal points at the harmonics of fref, noise at the comparator inputs, If's noise and each comparator's own noise at its trip point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.include @TOP@
.option @OPTIONS@
.csparam half_vddd = 'vddd / 2'

* the trim bench's top and sources, with the chopper held in its landed state
vdd vdd 0 3.3
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
vchoppol pol_src 0 0
vchopchan chan_src 0 0
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp

* sources that hold the comparator inputs for their own noise, switched in by 1 ohm: one swept
* level for both plus inputs, each through its own series source, which is also its noise input
vsweep fsweep 0 dc 1.5
vtrimref frefp fsweep dc 0 ac 0
vtrimsig fsigp fsweep dc 0 ac 0
vfrefn frefn 0 dc 1.5
vfsign fsign 0 dc 1.5
rfrefp frefp x1.rp 1e15 noisy=0
rfrefn frefn x1.rn 1e15 noisy=0
rfsigp fsigp x1.sp 1e15 noisy=0
rfsign fsign x1.sn 1e15 noisy=0

* a nominal part's comparators sit exactly at balance, where the operating point converges slowly or
* not at all (0 C), so 1 nA on each input holds them 9 mV apart
ipushrp x1.rp 0 dc 1n
ipushrn 0 x1.rn dc 1n
ipushsp x1.sp 0 dc 1n
ipushsn 0 x1.sn dc 1n

.control
set num_threads=1
set supplies = ( @SUPPLIES@ )
set temps = ( @TEMPS@ )
set noise_temps = ( @NOISE_TEMPS@ )
let f1 = fref
let f9 = 9 * fref
let half = half_vddd
set half = "$&half"

* supply and temperature altered in place at each point
foreach supply $supplies
  alter vdd dc = $supply
  foreach t $temps
    option temp=$t
    ac lin 9 $&f1 $&f9
    echo "point = $supply $t"
    let drive = v(x1.a) - v(x1.b)
    let core = (v(x1.f) - v(x1.g)) / drive
    let k = 0
    while k < 9
      let dm = mag(drive[k])
      let dp = cph(drive[k])
      let cm = mag(core[k])
      let cp = cph(core[k])
      echo "harmonic = $&k $&dm $&dp $&cm $&cp"
      let k = k + 1
    end
    let ref_coupler = cph((v(x1.ac) - v(x1.bc)) / drive)
    let sig_coupler = cph((v(x1.fc) - v(x1.gc)) / (v(x1.f) - v(x1.g)))
    let ref_phase = ref_coupler[0]
    let sig_phase = sig_coupler[0]
    echo "couplers = $&ref_phase $&sig_phase"
    let ref_in = mag(v(x1.rp) - v(x1.rn))
    let sig_in = mag(v(x1.sp) - v(x1.sn))
    let ref_drive = ref_in[0]
    let sig_drive = sig_in[0]
    echo "comparator_drive = $&ref_drive $&sig_drive"
    setplot const
  end
end

* the noise runs take gmin at 1e-10: with ngspice's 1e-12 their operating points at 27 C do not
* converge in tt sample 1, where the .ac points do, and it moves the couplers' common mode by 1 mV
alter vdd dc = @NOISE_VDD@
option gmin=1e-10
foreach t $noise_temps
  option temp=$t

  * chain noise at each comparator's input
  noise v(x1.rp, x1.rn) vsrcp dec 20 1k 100meg
  setplot previous
  wrdata noise_ref_$t onoise_spectrum
  setplot const
  noise v(x1.sp, x1.sn) vsrcp dec 20 1k 100meg
  setplot previous
  wrdata noise_sig_$t onoise_spectrum
  setplot const

  * If, and the couplers' common mode for the comparators' minus inputs
  op
  let if_ua = v(x1.if_sense) * 1e6
  echo "if_ua = $t $&if_ua"
  let level = v(x1.cm)
  set level = "$&level"
  noise v(x1.if_sense) vsrcp dec 10 1 10meg
  setplot previous
  wrdata if_noise_$t onoise_spectrum
  setplot const

  * both comparators held at their trip points, found coarse and then fine in one sweep with the
  * signal comparator's plus input shifted by the difference of the coarse ones; the ota node's
  * noise is referred to the plus input
  alter vfrefn dc = $level
  alter vfsign dc = $level
  alter vtrimref dc = 0
  alter vtrimsig dc = 0
  alter rfrefp resistance = 1
  alter rfrefn resistance = 1
  alter rfsigp resistance = 1
  alter rfsign resistance = 1
  let low = $level - 0.02
  let high = $level + 0.02
  dc vsweep $&low $&high 0.5m
  let trip_ref = -1
  let trip_sig = -1
  meas dc trip_ref when v(cmp_ref)=$half
  meas dc trip_sig when v(cmp_sig)=$half
  if trip_ref < 0 or trip_sig < 0
    echo "chain: no trip point of a comparator at $t C"
    quit 1
  end
  let shift = trip_sig - trip_ref
  set shift = "$&shift"
  alter vtrimsig dc = $shift
  let low = trip_ref - 0.75m
  let high = trip_ref + 0.75m
  dc vsweep $&low $&high 25u
  let trip_ref = -1
  let trip_sig = -1
  meas dc trip_ref when v(cmp_ref)=$half
  meas dc trip_sig when v(cmp_sig)=$half
  if trip_ref < 0 or trip_sig < 0
    echo "chain: no fine trip point of a comparator at $t C"
    quit 1
  end
  let shift = $shift + trip_sig - trip_ref
  set trip = "$&trip_ref"
  set shift = "$&shift"
  alter vsweep dc = $trip
  alter vtrimsig dc = $shift
  foreach channel ref sig
    alter @vtrim{$channel}[acmag] = 1
    noise v(x1.xcmp{$channel}.ota) vtrim{$channel} dec 20 1k 100meg
    setplot previous
    let gain = onoise_spectrum / inoise_spectrum
    wrdata cmp_noise_{$channel}_$t inoise_spectrum gain
    setplot const
    alter @vtrim{$channel}[acmag] = 0
  end
  alter rfrefp resistance = 1e15
  alter rfrefn resistance = 1e15
  alter rfsigp resistance = 1e15
  alter rfsign resistance = 1e15
end
echo "chain done"
.endc
.end
