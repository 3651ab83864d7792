model block run: comparators behind their couplers in both channel states, each channel driven at its swing
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.option @OPTIONS@
.csparam half_vddd = 'vddd / 2'
.temp @TEMP@

vdd vdd 0 @VDD@
vddd vddd 0 {vddd}

* each channel from 50 kohm a side, near the output resistance of the input stage's and the core's
* diodes; both sines cross zero together, so the channels' edges line up, and at the sixth zero
* crossing the two swings trade places, which is the chopper's channel exchange
.param t_exchange = '6 / fref'
brp rp0 0 v = @CM_REF@ + (time < t_exchange ? @HALF_REF@ : @HALF_SIG@) * sin(2 * pi * fref * time)
brn rn0 0 v = @CM_REF@ - (time < t_exchange ? @HALF_REF@ : @HALF_SIG@) * sin(2 * pi * fref * time)
bsp sp0 0 v = @CM_SIG@ + (time < t_exchange ? @HALF_SIG@ : @HALF_REF@) * sin(2 * pi * fref * time)
bsn sn0 0 v = @CM_SIG@ - (time < t_exchange ? @HALF_SIG@ : @HALF_REF@) * sin(2 * pi * fref * time)
rrp rp0 a 50k
rrn rn0 b 50k
rsp sp0 f 50k
rsn sn0 g 50k

* both couplers sense the reference sources themselves, so that their bias resistors load neither
* channel's 50 kohm and the channels differ only in their swings
xcplref 0 a b ac bc rp0 rn0 cm coupler
xcplsig 0 f g fc gc rp0 rn0 cm coupler
iref ibr 0 0.5u
isig ibs 0 0.5u
xcmpref vdd vddd 0 ac bc out_ref ibr comparator
xcmpsig vdd vddd 0 fc gc out_sig ibs comparator
cwcm cm 0 10f
cwac ac 0 20f
cwbc bc 0 20f
cwfc fc 0 20f
cwgc gc 0 20f
cref out_ref 0 10f
csig out_sig 0 10f

.save v(out_ref) v(out_sig)

.control
set num_threads=1
let period = 1 / fref
let half = half_vddd
let tstop = 9.2 * period
let tmax = period / 800
tran 1n $&tstop 0 $&tmax

* state 0 as wired in periods 4 and 5, then the channel exchange in periods 7 and 8; a polarity
* exchange shows each comparator its sine half a period later, so for these pure sines it repeats
* the state it starts from
let terms = vector(2)
foreach state 0 1
  let delays = vector(2)
  let index = 0
  foreach channel ref sig
    let delay_sum = 0
    let first = 4 + 3 * $state
    foreach offset 0 1
      let t_rise = (first + $offset) * period
      let t_fall = t_rise + period / 2
      let from_rise = t_rise - period / 4
      let from_fall = t_fall - period / 4
      let tr = -1
      let tf = -1
      meas tran tr when v(out_$channel)=$&half rise=1 td=$&from_rise
      meas tran tf when v(out_$channel)=$&half fall=1 td=$&from_fall
      if tr < 0 or tf < 0
        echo "comparators: state $state period $&first + $offset missing on $channel"
        quit 1
      end
      let delay_sum = delay_sum + (tr - t_rise + tf - t_fall) / 2
    end
    let delays[index] = delay_sum / 2
    let index = index + 1
  end
  * the lag gains the delay at the signal channel's swing less the delay at the reference's
  if $state = 0
    let terms[0] = delays[1] - delays[0]
  else
    let terms[1] = delays[0] - delays[1]
  end
  let term_ns = terms[$state] * 1e9
  echo "state_term_ns = $state $&term_ns"
end
let chopped_ns = mean(terms) * 1e9
echo "comparator_term_ns = $&chopped_ns"
echo "comparators done"
.endc
.end
