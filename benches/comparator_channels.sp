comparator edge delays of both channels and their difference over temperature
.include ../spice/fref.spice
.include ../build/netlist/comparator.spice

.param amp=8m
.csparam vddc={vdd}
.csparam vdddc={vddd}
.csparam freqc={fref}

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibr ibr 0 0.5u
ibs ibs 0 0.5u

* common modes are set per temperature in the control block
vcmref cmref 0 dc 1.5
vcmsig cmsig 0 dc 1.2

* one sine on both channels, each side through 50 kohm
vrp rp cmref dc 0 sin(0 {amp} {fref} 0 0 0)
vrn rn cmref dc 0 sin(0 {-amp} {fref} 0 0 0)
vsp sp cmsig dc 0 sin(0 {amp} {fref} 0 0 0)
vsn sn cmsig dc 0 sin(0 {-amp} {fref} 0 0 0)
rrp rp a 50k
rrn rn b 50k
rsp sp f 50k
rsn sn g 50k

xref vdd vddd 0 a b cmp_ref ibr comparator
xsig vdd vddd 0 f g cmp_sig ibs comparator

* next stage: wire load and a synchroniser input
cwref cmp_ref 0 10f
cwsig cmp_sig 0 10f
xnref sync_ref cmp_ref 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpref sync_ref cmp_ref vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsig sync_sig cmp_sig 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsig sync_sig cmp_sig vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.option method=gear reltol=1e-4
.save v(cmp_ref) v(cmp_sig)

.control
set num_threads=1
let period = 1/freqc
let half = vdddc/2
let first = 3
let count = 4
let tstop = (first + count + 0.2)*period
let tmax = period/2000
set failed = 0

* channel common modes below vdd, from the whole circuit at -40, 27 and 85 C
let below_ref = vector(3)
let below_sig = vector(3)
let below_ref[0] = 1.752
let below_ref[1] = 1.553
let below_ref[2] = 1.372
let below_sig[0] = 2.159
let below_sig[1] = 1.851
let below_sig[2] = 1.571
let diff = vector(3)
let means = vector(2)
set index = 0
foreach celsius -40 27 85
  if $index = 0
    set tag = _m40
  end
  if $index = 1
    set tag = _27
  end
  if $index = 2
    set tag = _85
  end

  option temp=$celsius
  let cm_ref = vddc - below_ref[$index]
  let cm_sig = vddc - below_sig[$index]
  alter vcmref dc = $&cm_ref
  alter vcmsig dc = $&cm_sig
  tran 1n $&tstop 0 $&tmax

  set side = 0
  foreach channel ref sig
    set rise_sum = 0
    set fall_sum = 0
    set n = 0
    while $n < $&count
      let t0 = (first + $n)*period
      let t1 = t0 + period/2
      let w0 = t0 - period/4
      let w1 = t1 - period/4
      let tr = -1
      let tf = -1
      meas tran tr when v(cmp_$channel)=half rise=1 td=$&w0
      meas tran tf when v(cmp_$channel)=half fall=1 td=$&w1
      if tr < 0 or tf < 0
        echo "error: no $channel edge in period $n at $celsius C"
        set failed = 1
      end
      let rs = $rise_sum + tr - t0
      let fs = $fall_sum + tf - t1
      let nn = $n + 1
      set rise_sum = "$&rs"
      set fall_sum = "$&fs"
      set n = "$&nn"
    end
    let dr = $rise_sum/count*1e9
    let df = $fall_sum/count*1e9
    let means[$side] = (dr + df)/2
    echo "delay_rise_ns_$channel$tag = $&dr"
    echo "delay_fall_ns_$channel$tag = $&df"
    let nextside = $side + 1
    set side = "$&nextside"
  end
  let diff[$index] = means[1] - means[0]
  let this = diff[$index]
  echo "delay_diff_ns$tag = $&this"
  let next = $index + 1
  set index = "$&next"
end

* change from the trim temperature, in ns, degrees of the reference period and kelvin at 0.157 deg/K
set index = 0
foreach tag _m40 _85
  let change = diff[2*$index] - diff[1]
  let change_deg = change*1e-9*freqc*360
  let change_c = change_deg/0.157
  echo "delay_diff_change_ns$tag = $&change"
  echo "delay_diff_change_deg$tag = $&change_deg"
  echo "delay_diff_change_c$tag = $&change_c"
  let next = $index + 1
  set index = "$&next"
end

if $failed > 0
  quit 1
end
.endc
.end
