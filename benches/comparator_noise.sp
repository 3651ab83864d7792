comparator input-referred noise at the trip point
.include ../spice/fref.spice
.include ../build/netlist/comparator.spice

.param cm=1.1 offset=0 noisy_source=1 drive=16m
.csparam vdddc={vddd}
.csparam fc={fref}
.csparam drivec={drive}

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias ibias 0 0.5u

* the source impedance of each side, quiet in the second pass
vsp sp 0 dc {cm+offset/2} ac 1
vsn sn 0 dc {cm-offset/2}
rsp sp inp 50k noisy={noisy_source}
rsn sn inn 50k noisy={noisy_source}

x1 vdd vddd 0 inp inn out ibias comparator
cout out 0 10f

* one degeneration bar alone, against an ideal resistor
icheck 0 rcheck dc 1n ac 1
xrcheck rcheck 0 0 rhigh w=0.5e-6 l=50.7e-6 m=1 b=0
iideal 0 rideal dc 1n ac 1
rideal rideal 0 150k

.option method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

* bias at the trip point
let vtrip = -1
dc vsp 1.09 1.11 20u
meas dc vtrip when v(out)=$&vdddc/2
if vtrip < 0
  echo "error: no trip point in the offset sweep"
  quit 1
end
let vos = vtrip - 1.1
alterparam offset = $&vos

foreach noisy 1 0
  if $noisy > 0
    set pass = with_source
  else
    set pass = own
  end
  alterparam noisy_source = $noisy
  reset
  noise v(x1.ota) vsp dec 40 1k 1g
  setplot previous
  let freq = real(frequency)
  let points = length(freq)
  let density = inoise_spectrum
  let gain = onoise_spectrum/inoise_spectrum

  * spot densities, interpolated on log frequency
  foreach at $&fc 1e6
    if $at < 5e5
      set spot = at_fref_$pass
    else
      set spot = at_1mhz_$pass
    end
    let upper = mean(freq lt $at)*points
    let lower = upper - 1
    if lower < 0 or upper > points - 1
      set failed = 1
      continue
    end
    let frac = (log($at) - log(freq[lower]))/(log(freq[upper]) - log(freq[lower]))
    let nv = (density[lower] + frac*(density[upper] - density[lower]))*1e9
    echo "noise_nv_$spot = $&nv"
  end

  * integrated over the ota node's own bandwidth, referred through the dc gain
  let last = points - 1
  let before = points - 2
  let step = freq[1,$&last] - freq[0,$&before]
  let power = onoise_spectrum[1,$&last]^2
  let gain_dc = gain[0]
  let total = sqrt(mean(power*step)*length(step))/gain_dc
  let bandwidth = mean((gain[1,$&last]/gain_dc)^2*step)*length(step)/1e6
  let total_uv = total*1e6
  let jitter = total/(2*pi*fc*drivec)*1e9
  echo "noise_uv_rms_$pass = $&total_uv"
  echo "noise_bandwidth_mhz_$pass = $&bandwidth"
  echo "jitter_ns_rms_$pass = $&jitter"

end

* the kit's resistors must make noise in .noise
op
let rkit = v(rcheck)/1n
let rplain = v(rideal)/1n
set rkit = "$&rkit"
set rplain = "$&rplain"
noise v(rcheck) icheck lin 2 100k 200k
setplot previous
let nkit = onoise_spectrum[0]
set nkit = "$&nkit"
noise v(rideal) iideal lin 2 100k 200k
setplot previous
let ratio = ($nkit^2/$rkit)/(onoise_spectrum[0]^2/$rplain)
echo "rhigh_noise_ratio = $&ratio"
if ratio < 0.8 or ratio > 1.5
  echo "error: rhigh noise is not thermal"
  set failed = 1
end

if $failed > 0
  quit 1
end
.endc
.end
