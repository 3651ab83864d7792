model block run: input-referred noise of each comparator at its trip point
.include @HEADER@
.include @NETLIST@
.option @OPTIONS@
.csparam half_vddd = 'vddd / 2'

vdd vdd 0 @VDD@
vddd vddd 0 {vddd}
ibias ibias 0 0.5u

* quiet source resistors, because the chain's own noise at these pins comes from the chain run
vsp sp 0 dc 1.1 ac 1
vsn sn 0 dc 1.1
rsp sp inp 50k noisy=0
rsn sn inn 50k noisy=0
x1 vdd vddd 0 inp inn out ibias comparator
cout out 0 10f

.control
set num_threads=1
set temps = ( @TEMPS@ )
set levels = ( @LEVELS@ )
let half = half_vddd
let index = 0
foreach t $temps
  option temp=$t
  foreach channel ref sig
    let index = index + 1
    set level = $levels[$&index]
    alter vsn dc = $level

    * offset nulled by the plus input, then the ota node's noise referred to the input
    let low = $level - 0.02
    let high = $level + 0.02
    let trip = -1
    dc vsp $&low $&high 20u
    meas dc trip when v(out)=$&half
    if trip < 0
      echo "comparator_noise: no trip point at $t C on $channel"
      quit 1
    end
    alter vsp dc = $&trip
    noise v(x1.ota) vsp dec 20 1k 100meg
    setplot previous
    let gain = onoise_spectrum / inoise_spectrum
    wrdata cmp_noise_$&index inoise_spectrum gain
    setplot const
  end
end
echo "comparator noise done"
.endc
.end
