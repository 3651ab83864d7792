model block run: delay of each comparator behind its coupler, driven at its channel's level and swing
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.option @OPTIONS@
.csparam half_vddd = 'vddd / 2'
.temp @TEMP@

vdd vdd 0 @VDD@
vddd vddd 0 {vddd}

* each channel from 50 kohm a side, near the output resistance of the input stage's and the core's diodes
vrp rp 0 dc @CM_REF@ sin(@CM_REF@ @HALF_REF@ {fref})
vrn rn 0 dc @CM_REF@ sin(@CM_REF@ -@HALF_REF@ {fref})
vsp sp 0 dc @CM_SIG@ sin(@CM_SIG@ @HALF_SIG@ {fref})
vsn sn 0 dc @CM_SIG@ sin(@CM_SIG@ -@HALF_SIG@ {fref})
rrp rp a 50k
rrn rn b 50k
rsp sp f 50k
rsn sn g 50k

xcplref 0 a b ac bc coupler
xcplsig 0 f g fc gc coupler
iref ibr 0 0.5u
isig ibs 0 0.5u
xcmpref vdd vddd 0 ac bc out_ref ibr comparator
xcmpsig vdd vddd 0 fc gc out_sig ibs comparator
cref out_ref 0 10f
csig out_sig 0 10f

.save v(out_ref) v(out_sig)

.control
set num_threads=1
let period = 1 / fref
let half = half_vddd
let tstop = 8.2 * period
let tmax = period / 800
tran 1n $&tstop 0 $&tmax

* delay of every edge from the source's zero crossing, periods 4 to 7
foreach channel ref sig
  let rise_sum = 0
  let fall_sum = 0
  foreach n 4 5 6 7
    let t_rise = $n * period
    let t_fall = t_rise + period / 2
    let from_rise = t_rise - period / 4
    let from_fall = t_fall - period / 4
    let tr = -1
    let tf = -1
    meas tran tr when v(out_$channel)=$&half rise=1 td=$&from_rise
    meas tran tf when v(out_$channel)=$&half fall=1 td=$&from_fall
    if tr < 0 or tf < 0
      echo "comparators: edge $n missing on $channel"
      quit 1
    end
    let rise_sum = rise_sum + tr - t_rise
    let fall_sum = fall_sum + tf - t_fall
  end
  let rise_ns = rise_sum / 4 * 1e9
  let fall_ns = fall_sum / 4 * 1e9
  echo "delay_$channel = $&rise_ns $&fall_ns"
end
echo "comparators done"
.endc
.end
