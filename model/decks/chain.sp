model block run: input stage, core and couplers, .ac at the harmonics of fref and a transient of the drive
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.option @OPTIONS@

* the analog top's wiring without its comparators, whose high-gain input at a balanced operating
* point would load the couplers in .ac; the comparators are a block run of their own
vdd vdd 0 3.3
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
xbias 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xinput vdd 0 refp refn a b tailin rep ibuf input_stage
xcore vdd 0 a b f g tailf tail1 allpass_core
xcplref 0 a b ac bc a b cm coupler
xcplsig 0 f g fc gc a b cm coupler
vibr ibr 0 1
vibs ibs 0 1
cwa a 0 10f
cwb b 0 10f
cwf f 0 10f
cwg g 0 10f
cwac ac 0 10f
cwbc bc 0 10f
cwfc fc 0 10f
cwgc gc 0 10f
cwcm cm 0 10f
cwtailf tailf 0 10f
cwtail1 tail1 0 10f
cwtailin tailin 0 10f
cwrep rep 0 10f
cwibuf ibuf 0 10f

.control
set num_threads=1
set supplies = ( @SUPPLIES@ )
set temps = ( @TEMPS@ )
set drive_temps = ( @DRIVE_TEMPS@ )
let f1 = fref
let f9 = 9 * fref

* sources and temperature are altered in place, never by alterparam and reset, so that a
* mismatch sample keeps its devices at every point and in every analysis
foreach supply $supplies
  alter vdd dc = $supply
  foreach t $temps
    option temp=$t
    op
    let cm_ab = (v(a) + v(b)) / 2
    let cm_fg = (v(f) + v(g)) / 2
    let tail_f = v(tailf)
    echo "point = $supply $t"
    echo "cm_ab = $&cm_ab"
    echo "cm_fg = $&cm_fg"
    echo "tailf_v = $&tail_f"

    ac lin 9 $&f1 $&f9
    let drive = v(a) - v(b)
    let core = (v(f) - v(g)) / drive
    let cmp_ref = v(ac) - v(bc)
    let cmp_sig = v(fc) - v(gc)
    let k = 0
    while k < 9
      let dm = mag(drive[k])
      let dp = cph(drive[k])
      let cm = mag(core[k])
      let cp = cph(core[k])
      echo "harmonic = $&k $&dm $&dp $&cm $&cp"
      let k = k + 1
    end
    let ref_in = mag(cmp_ref[0])
    let sig_in = mag(cmp_sig[0])
    echo "comparator_drive = $&ref_in $&sig_in"
    setplot const
  end
end

* the drive transients at the corner's supply
alter vdd dc = @DRIVE_VDD@

* large-signal swing at the core's input and the zero-crossing lag of its output, periods 4 and 5
* the dc offsets of input and output are taken off first, as the couplers do for the comparators,
* because an offset meets the drive's even harmonics and moves the mean of the two edges
let period = 1 / fref
let t_stop = 7 * period
let t_from = 3 * period
foreach t $drive_temps
  option temp=$t
  tran 10n $&t_stop
  let raw_in = v(a) - v(b)
  let raw_out = v(f) - v(g)
  meas tran high max raw_in from=$&t_from to=$&t_stop
  meas tran low min raw_in from=$&t_from to=$&t_stop
  meas tran offset_in avg raw_in from=$&t_from to=$&t_stop
  meas tran offset_out avg raw_out from=$&t_from to=$&t_stop
  let swing = raw_in - offset_in
  let core_out = raw_out - offset_out
  let peak = (high - low) / 2
  echo "drive_peak = $t $&peak"
  let lag_sum = 0
  foreach k 4 5
    foreach edge rise fall
      let t_in = -1
      let t_out = -1
      meas tran t_in when swing=0 $edge=$k
      meas tran t_out when core_out=0 $edge=1 td=$&t_in
      if t_in < 0 or t_out < 0
        echo "chain: crossing $edge $k missing at $t C"
        quit 1
      end
      let lag_sum = lag_sum + (t_out - t_in) * fref * 360
    end
  end
  let core_lag = lag_sum / 4
  echo "core_lag = $t $&core_lag"
  setplot const
end
echo "chain done"
.endc
.end
