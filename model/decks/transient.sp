model block run: short transient of the analog top in its four chopping states, the comparators' share of the lag in each, the drive's swing and the core's crossing lag
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.include @TOP@
.option @OPTIONS@
.csparam half_vddd = 'vddd / 2'
.csparam toggle_delay = 'logic_delay'
.param logic_delay = 33n
.param settle_periods = @SETTLE@
.param skipped_crossings = @SKIPPED@
.param window_periods = @MEASURED@
.csparam settle = 'settle_periods'
.csparam skipped = 'skipped_crossings'
.csparam measured = 'window_periods'

* the trim bench's top and sources
vdd vdd 0 @VDD@
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
vchoppol pol_src 0 pwl(0 0 1 0)
vchopchan chan_src 0 pwl(0 0 1 0)
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp

.control
set num_threads=1
save v(cmp_ref) v(cmp_sig) v(x1.a) v(x1.b) v(x1.f) v(x1.g) v(x1.ac) v(x1.bc) v(x1.fc) v(x1.gc)
set temps = ( @TEMPS@ )
let period = 1 / fref
set threshold = "$&half_vddd"

* the trim bench's order of toggles from a start in the channel exchange, each 33 ns after the
* lagging comparator's rise: to landed, polarity, both and channel, 1 where the toggle exchanges
* the channels (ngspice's if compares numbers, never words)
set lagging = ( cmp_ref cmp_sig cmp_sig cmp_ref )
set exchanged = ( 1 0 1 0 )

foreach t $temps
  reset
  option temp=$t
  let logic_level = half_vddd * 2
  set high = "$&logic_level"
  set polpts = ( 0 0 )
  set chanpts = ( 0 $high )
  alter @vchoppol[pwl] = [ $polpts ]
  alter @vchopchan[pwl] = [ $chanpts ]

  * the signal wave's crossings as fractions of a period, from the signal coupler's phase; the
  * lagging comparator rises on its rising crossings before the polarity exchange, on its falling
  * ones after it
  ac lin 1 $&fref $&fref
  let crossing = -cph(v(x1.fc) - v(x1.gc)) / (2 * pi)
  let rising = crossing - floor(crossing)
  let falling = rising + 0.5 - floor(rising + 0.5)
  set kinds = ( "$&rising" "$&rising" "$&falling" "$&falling" )
  let t_next = settle * period
  let t_long = (settle + 4 * (skipped / 2 + measured + 1) + 2) * period
  set t_next = "$&t_next"
  set t_long = "$&t_long"

  * a state ends with the lagging comparator's rise after its window
  set toggles = ( )
  set pol = 0
  set chan = 1
  foreach step 1 2 3 4
    let fraction = $kinds[$step]
    let t_search = (floor($t_next / period - fraction) + 1 + fraction) * period - period / 4
    delete all
    stop when time > $&t_search when v($lagging[$step]) > $threshold
    if $step = 1
      tran 10n $t_long
    else
      resume
    end
    let t_hit = time[length(time) - 1]
    let t_on = t_hit + toggle_delay
    let t_up = t_on + 2n
    if $exchanged[$step] = 1
      if $chan = 1
        set chanpts = ( $chanpts $&t_on $high $&t_up 0 )
        set chan = 0
      else
        set chanpts = ( $chanpts $&t_on 0 $&t_up $high )
        set chan = 1
      end
      alter @vchopchan[pwl] = [ $chanpts ]
    else
      if $pol = 1
        set polpts = ( $polpts $&t_on $high $&t_up 0 )
        set pol = 0
      else
        set polpts = ( $polpts $&t_on 0 $&t_up $high )
        set pol = 1
      end
      alter @vchoppol[pwl] = [ $polpts ]
    end
    set toggles = ( $toggles "$&t_on" )
    * a quarter period before the last measured signal-wave crossing, which an offset can move by a
    * twentieth of a period about the lagging comparator's rise
    let t_next = t_on + ((skipped + 2 * measured) / 2 - 0.25) * period
    set t_next = "$&t_next"
  end
  let t_final = $t_next + 0.5 * period
  delete all
  stop when time > $&t_final
  resume
  if time[length(time) - 1] < t_final
    echo "transient: the run ended before the last state's window at $t C"
    quit 1
  end
  let coupler_in = v(x1.ac) - v(x1.bc)
  let coupler_out = v(x1.fc) - v(x1.gc)

  * every state: the comparators' lag less the coupler outputs' own lag, from pairs of crossings of
  * the reference wave (ac, bc) and the signal wave (fc, gc) after it, two pairs a period, each with
  * the first edge of the comparator that carries the wave from a tenth of a period before it; the
  * pairs start an eighth of a period after the toggle, clear of its kick on the waves, and never
  * take the comparators' own edges from the toggle, which an offset can delay by a tenth of a period
  echo "transient = $t"
  set carriers = ( cmp_ref cmp_ref cmp_sig cmp_sig )
  set others = ( cmp_sig cmp_sig cmp_ref cmp_ref )
  set ends = ( $toggles[2] $toggles[3] $toggles[4] "$&t_final" )
  let shares = vector(4)
  foreach state 0 1 2 3
    let slot = $state + 1
    set ref_carrier = $carriers[$&slot]
    set sig_carrier = $others[$&slot]
    let t_guard = $toggles[$&slot] + period / 8
    let t_cut = $ends[$&slot] - 2n
    let share_sum = 0
    let pairs = 0
    let j = skipped + 1
    while j <= skipped + 2 * measured
      let t_in = -1
      let t_out = -1
      let e_ref = -1
      let e_sig = -1
      meas tran t_in when coupler_in=0 cross=$&j td=$&t_guard
      meas tran t_out when coupler_out=0 cross=1 td=$&t_in
      * a comparator with a large offset can trip, and the next toggle kick the wave, before the wave
      * crosses zero; its crossing is then carried on in a line from the wave just before the toggle
      if t_out > t_cut
        let t_early = t_cut - 20n
        meas tran wave_early find coupler_out at=$&t_early
        meas tran wave_late find coupler_out at=$&t_cut
        let t_out = t_cut - wave_late * 20n / (wave_late - wave_early)
        if t_out < t_cut or t_out > t_cut + period / 10
          echo "transient: the signal wave does not cross near toggle $&slot at $t C"
          quit 1
        end
      end
      let t_from = t_in - period / 10
      meas tran e_ref when v($ref_carrier)=$threshold cross=1 td=$&t_from
      let t_from = t_out - period / 10
      meas tran e_sig when v($sig_carrier)=$threshold cross=1 td=$&t_from
      if t_in < 0 or t_out < 0 or e_ref < 0 or e_sig < 0
        echo "transient: state $state crossing $&j missing at $t C"
        quit 1
      end
      let share_sum = share_sum + ((e_sig - e_ref) - (t_out - t_in)) / period * 360
      let pairs = pairs + 1
      let j = j + 1
    end
    let shares[$state] = share_sum / pairs
    let share = shares[$state]
    echo "state_share = $state $&share"
  end
  let share = mean(shares)
  echo "comparator_share = $&share"

  * the drive's peak over the last three periods, where the start-up has settled
  let core_in = v(x1.a) - v(x1.b)
  let core_out = v(x1.f) - v(x1.g)
  let t_to = t_final
  let t_from = t_to - 3 * period
  meas tran high max core_in from=$&t_from to=$&t_to
  meas tran low min core_in from=$&t_from to=$&t_to
  let peak = (high - low) / 2
  echo "drive_peak = $&peak"

  * the core's zero-crossing lag from the second crossing of its input after the polarity and the
  * channel state's toggles, a rising and a falling one: a toggle kicks the first crossing after it
  * by up to 0.05 deg, and in the one-period states the second one's output crossing can meet the
  * next toggle; the crossings are taken as they come, as in the trim bench, since the input
  * stage's slow start-up residue is no fixed offset that could be taken off
  let lag_sum = 0
  foreach slot 2 4
    let t_in = -1
    let t_out = -1
    meas tran t_in when core_in=0 cross=2 td=$toggles[$slot]
    meas tran t_out when core_out=0 cross=1 td=$&t_in
    if t_in < 0 or t_out < 0
      echo "transient: the core's crossing after toggle $slot missing at $t C"
      quit 1
    end
    let lag_sum = lag_sum + (t_out - t_in) / period * 360
  end
  let core_lag = lag_sum / 2
  echo "core_lag = $&core_lag"
end
echo "transient done"
.endc
.end
