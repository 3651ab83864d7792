chopper on-resistance, level shifters, break-before-make and toggle charge
.include ../spice/fref.spice
.include ../build/netlist/chopper.spice
.include ../build/netlist/coupler.spice

* common mode of the core's input at each corner, told apart by its vdd
.param cm={vdd < 3.15 ? 1.21 : vdd < 3.45 ? 1.75 : 2.1}
.param amp=8m lag=90 freq={fref}

* toggles in the middle of the span where both waves are positive, ten periods apart
.param period={1/freq} first=4 spacing=10 phase={(90 + lag/2)/360}
.param t1={(first + phase)*period} t2={t1 + spacing*period}
.param t3={t2 + spacing*period} t4={t3 + spacing*period}
.csparam cmc={cm}
.csparam vddc={vdd}
.csparam vdddc={vddd}
.csparam periodc={period}
.csparam firstc={first}
.csparam spacingc={spacing}
.csparam phasec={phase}

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* the chopper under test has supplies of its own, for its current
vchop vdd_chop 0 {vdd}
vchopd vddd_chop 0 {vddd}

* comparator input stage (pair, 2 ua tail, degenerated diode loads) as its load; the whole
* comparator's output edges would cost most of the run
.subckt cmpload vdd vss inp inn
xa da inp tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xb db inn tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
itail vdd tail 2u
xna da da sa vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb db db sb vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra sa vss vss rhigh w=0.5e-6 l=50.7e-6 m=1 b=0
xrb sb vss vss rhigh w=0.5e-6 l=50.7e-6 m=1 b=0
.ends

* reference and signal channels around one common mode, the signal lagging
vcenter center 0 {cm}
vrp ref_in_p center dc 0 sin(0 {amp} {freq} 0 0 0)
vrn ref_in_n center dc 0 sin(0 {-amp} {freq} 0 0 0)
vsp sig_in_p center dc 0 sin(0 {amp} {freq} 0 0 {-lag})
vsn sig_in_n center dc 0 sin(0 {-amp} {freq} 0 0 {-lag})

* pol toggles at t1 and t3, chan at t2 and t4
vpol pol_src 0 dc 0 pulse(0 {vddd} {t1} 0.5n 0.5n {t3 - t1} 1)
vchan chan_src 0 dc 0 pulse(0 {vddd} {t2} 0.5n 0.5n {t4 - t2} 1)
rpol pol_src pol 1k
rchan chan_src chan 1k

* chopped path, both couplers biased to the reference channel's common mode as in the chain
xcr 0 ref_in_p ref_in_n ref_p ref_n ref_in_p ref_in_n cm coupler
xcs 0 sig_in_p sig_in_n sig_p sig_n ref_in_p ref_in_n cm coupler
xdut vdd_chop vddd_chop 0 pol chan ref_p ref_n sig_p sig_n r_p r_n s_p s_n chopper
xlr vdd 0 r_p r_n cmpload
xls vdd 0 s_p s_n cmpload

* the same path held in state 00, the reference for the toggle error
xqr 0 ref_in_p ref_in_n qref_p qref_n ref_in_p ref_in_n qcm coupler
xqs 0 sig_in_p sig_in_n qsig_p qsig_n ref_in_p ref_in_n qcm coupler
xquiet vdd vddd 0 0 0 qref_p qref_n qsig_p qsig_n qr_p qr_n qs_p qs_n chopper
xqlr vdd 0 qr_p qr_n cmpload
xqls vdd 0 qs_p qs_n cmpload

* on-resistance probes, one across each path, off except in its dc sweep
ip00rp ref_p r_p 0
ip00rn ref_n r_n 0
ip00sp sig_p s_p 0
ip00sn sig_n s_n 0
ip10rp ref_n r_p 0
ip10rn ref_p r_n 0
ip10sp sig_n s_p 0
ip10sn sig_p s_n 0
ip01rp sig_p r_p 0
ip01rn sig_n r_n 0
ip01sp ref_p s_p 0
ip01sn ref_n s_n 0
ip11rp sig_n r_p 0
ip11rn sig_p r_n 0
ip11sp ref_n s_p 0
ip11sn ref_p s_n 0

* copy for the shoot-through charge, 100 mV dc across its reference inputs
* it has no load on purpose: the load's charge moving with the 100 mV swing would hide the overlap
vshcm shoot_cm 0 {cm}
vshp shoot_ref_p shoot_cm dc 50m
vshn shoot_ref_n shoot_cm dc -50m
vshpol shoot_pol_src 0 dc 0 pulse(0 {vddd} 100n 0.5n 0.5n 300n 1)
rshpol shoot_pol_src shoot_pol 1k
xshoot vdd vddd 0 shoot_pol 0 shoot_ref_p shoot_ref_n shoot_cm shoot_cm shoot_r_p shoot_r_n shoot_s_p shoot_s_n chopper

.save v(ref_p) v(ref_n) v(sig_p) v(sig_n) v(r_p) v(r_n) v(s_p) v(s_n)
.save v(qref_p) v(qref_n) v(qsig_p) v(qsig_n) v(pol) v(chan)
.save v(xdut.pol_hv) v(xdut.pol_hv_n) v(xdut.chan_hv) v(xdut.chan_hv_n)
.save i(vchop) i(vchopd) i(vshp) i(vshn)

.control
set num_threads=1
let period = periodc
let half = vddc/2
let halfd = vdddc/2
let lo = 0.1*vddc
let up = 0.9*vddc

* a switch gate counts as on above the common mode plus 0.5 V
let gate = cmc + 0.5

* on-resistance of all sixteen paths, 0.5 ua through each, over the comparators' common modes
set probes = ( ip00rp ip00rn ip00sp ip00sn ip10rp ip10rn ip10sp ip10sn ip01rp ip01rn ip01sp ip01sn ip11rp ip11rn ip11sp ip11sn )
set sources = ( ref_p ref_n sig_p sig_n ref_n ref_p sig_n sig_p sig_p sig_n ref_p ref_n sig_n sig_p ref_n ref_p )
set targets = ( r_p r_n s_p s_n )
set polstates = ( 0 1 0 1 )
set chanstates = ( 0 0 1 1 )
set ronmax = 0
set roncm = 0
let cmtop = vddc - 1.3
foreach k 1 2 3 4
  let level = $polstates[$k]*vdddc
  alter @vpol[dc] = level
  let level = $chanstates[$k]*vdddc
  alter @vchan[dc] = level
  foreach j 1 2 3 4
    let n = ($k - 1)*4 + $j
    set n = "$&n"
    alter @$probes[$n][dc] = 0.5u
  end
  dc vcenter 1.0 $&cmtop 0.05
  foreach j 1 2 3 4
    let n = ($k - 1)*4 + $j
    set n = "$&n"
    let ron = (v($targets[$j]) - v($sources[$n]))/0.5u
    let top = vecmax(ron)
    let atcm = -1
    meas dc atcm find ron at=$&cmc
    if atcm < 0
      echo "error: no on-resistance at the common mode for $probes[$n]"
      quit 1
    end
    if top > $ronmax
      set ronmax = "$&top"
    end
    if atcm > $roncm
      set roncm = "$&atcm"
    end
    alter @$probes[$n][dc] = 0
  end
end
let v = $ronmax/1k
echo "ron_max_kohm = $&v"
let v = $roncm/1k
echo "ron_at_cm_kohm = $&v"
alter @vpol[dc] = 0
alter @vchan[dc] = 0
alter @vcenter[dc] = cmc

* shoot-through charge, pol rising at 100 ns and falling at 400 ns
tran 0.2n 700n 0 2n
set shootedges = ( rise fall )
set shootmax = -1e6
foreach k 1 2
  let from = 50n + ($k - 1)*300n
  let to = from + 300n
  let qp = 1
  let qn = 1
  meas tran qp integ i(vshp) from=$&from to=$&to
  meas tran qn integ i(vshn) from=$&from to=$&to
  if abs(qp) > 0.5 or abs(qn) > 0.5
    echo "error: no shoot-through charge at pol $shootedges[$k]"
    quit 1
  end
  * half the difference of the charges leaving the two inputs, positive from ref_p to ref_n
  let shoot = (qn - qp)/2*1e15
  echo "shoot_through_fc_pol_$shootedges[$k] = $&shoot"
  if shoot > $shootmax
    set shootmax = "$&shoot"
  end
end
let v = $shootmax
echo "shoot_through_fc = $&v"

* four toggles
let tstop = (firstc + 4*spacingc)*period
let tmax = period/200
tran 10n $&tstop 0 $&tmax

let refd = v(qref_p) - v(qref_n)
let sigd = v(qsig_p) - v(qsig_n)
let eref = v(ref_p) - v(ref_n) - refd
let esig = v(sig_p) - v(sig_n) - sigd
let rd = v(r_p) - v(r_n)
let sd = v(s_p) - v(s_n)

* error floor before the first toggle
let t1 = (firstc + phasec)*period
let quiet = (time ge 1.5*period) * (time lt t1)
let error_floor_uv = vecmax(quiet*(abs(eref) + abs(esig)))*1e6
echo "error_floor_uv = $&error_floor_uv"

set controls = ( pol chan pol chan )
set edges = ( rise rise fall fall )
set offs = ( pol_hv_n chan_hv_n pol_hv chan_hv )
set ons = ( pol_hv chan_hv pol_hv_n chan_hv_n )
set polafter = ( 1 1 0 0 )
set chanafter = ( 0 1 1 0 )
set delayrise = 0
set delayfall = 0
set edgerise = 0
set edgefall = 0
set gapmin = 1e6
set togglemax = 0
set iddmax = 0
set idddmax = 0
set qddmax = 0
set qdddmax = 0
set stepcoupler = 0
set stepcomparator = 0
set settlemax = 0
foreach k 1 2 3 4
  set name = $controls[$k]_$edges[$k]
  let tk = (firstc + phasec + ($k - 1)*spacingc)*period
  let tw = tk - 50n

  * level shifter, delays to the rising and to the falling output
  let tin = -1
  let trise = -1
  let tfall = -1
  let rise10 = -1
  let rise90 = -1
  let fall90 = -1
  let fall10 = -1
  meas tran tin when v($controls[$k])=halfd $edges[$k]=1 td=$&tw
  meas tran trise when v(xdut.$ons[$k])=half rise=1 td=$&tw
  meas tran tfall when v(xdut.$offs[$k])=half fall=1 td=$&tw
  meas tran rise10 when v(xdut.$ons[$k])=lo rise=1 td=$&tw
  meas tran rise90 when v(xdut.$ons[$k])=up rise=1 td=$&tw
  meas tran fall90 when v(xdut.$offs[$k])=up fall=1 td=$&tw
  meas tran fall10 when v(xdut.$offs[$k])=lo fall=1 td=$&tw
  if tin < 0 or trise < 0 or tfall < 0 or rise10 < 0 or rise90 < 0 or fall90 < 0 or fall10 < 0
    echo "error: no level shifter edge at $name"
    quit 1
  end
  let delay = (trise - tin)*1e9
  if delay > $delayrise
    set delayrise = "$&delay"
  end
  let delay = (tfall - tin)*1e9
  if delay > $delayfall
    set delayfall = "$&delay"
  end
  let swing = (rise90 - rise10)*1e9
  if swing > $edgerise
    set edgerise = "$&swing"
  end
  let swing = (fall10 - fall90)*1e9
  if swing > $edgefall
    set edgefall = "$&swing"
  end

  * break-before-make
  let broken = -1
  let made = -1
  meas tran broken when v(xdut.$offs[$k])=gate fall=1 td=$&tw
  meas tran made when v(xdut.$ons[$k])=gate rise=1 td=$&tw
  if broken < 0 or made < 0
    echo "error: a switch gate did not cross the common mode plus 0.5 V at $name"
    quit 1
  end
  let gap = (made - broken)*1e9
  let toggle = (made - tin)*1e9
  echo "break_gap_ns_$name = $&gap"
  if gap < $gapmin
    set gapmin = "$&gap"
  end
  if toggle > $togglemax
    set togglemax = "$&toggle"
  end

  * supply, static and per toggle
  let ts = tk + 2*period
  let te = tk + (spacingc - 1)*period
  let tq = tk - 20n
  let tr = tk + 1u
  let idd = 1
  let iddd = 1
  let qdd = 1
  let qddd = 1
  meas tran idd avg i(vchop) from=$&ts to=$&te
  meas tran iddd avg i(vchopd) from=$&ts to=$&te
  meas tran qdd integ i(vchop) from=$&tq to=$&tr
  meas tran qddd integ i(vchopd) from=$&tq to=$&tr
  if abs(idd) > 0.5 or abs(iddd) > 0.5 or abs(qdd) > 0.5 or abs(qddd) > 0.5
    echo "error: no supply figure at $name"
    quit 1
  end
  let idd = -idd*1e9
  let iddd = -iddd*1e9
  let qdd = -qdd*1e12 - idd*(tr - tq)*1e3
  let qddd = -qddd*1e12 - iddd*(tr - tq)*1e3
  if idd > $iddmax
    set iddmax = "$&idd"
  end
  if iddd > $idddmax
    set idddmax = "$&iddd"
  end
  if abs(qdd) > abs($qddmax)
    set qddmax = "$&qdd"
  end
  if abs(qddd) > abs($qdddmax)
    set qdddmax = "$&qddd"
  end

  * toggle error against the still path, on the couplers and on the comparator inputs
  let sign = 1 - 2*$polafter[$k]
  let chanv = $chanafter[$k]
  let er = rd - sign*((1 - chanv)*refd + chanv*sigd)
  let es = sd - sign*((1 - chanv)*sigd + chanv*refd)
  let ta = tk + 0.5u
  let sref = 1
  let ssig = 1
  let sr = 1
  let ss = 1
  meas tran sref find eref at=$&ta
  meas tran ssig find esig at=$&ta
  meas tran sr find er at=$&ta
  meas tran ss find es at=$&ta
  if abs(sref) > 0.5 or abs(ssig) > 0.5 or abs(sr) > 0.5 or abs(ss) > 0.5
    echo "error: no toggle step at $name"
    quit 1
  end
  let sref = sref*1e6
  let ssig = ssig*1e6
  let sr = sr*1e6
  let ss = ss*1e6
  echo "step_ref_uv_$name = $&sref"
  echo "step_sig_uv_$name = $&ssig"
  echo "step_r_uv_$name = $&sr"
  echo "step_s_uv_$name = $&ss"
  let coupler = abs(sref) + (abs(ssig) - abs(sref))*(abs(ssig) gt abs(sref))
  let comparator = abs(sr) + (abs(ss) - abs(sr))*(abs(ss) gt abs(sr))
  if coupler > $stepcoupler
    set stepcoupler = "$&coupler"
  end
  if comparator > $stepcomparator
    set stepcomparator = "$&comparator"
  end

  * settling below 0.1 mV, the last crossing within the window
  let inwin = (time ge tk) * (time lt tk + spacingc*period)
  let over = ((abs(eref) gt 1e-4) + (abs(esig) gt 1e-4) + (abs(er) gt 1e-4) + (abs(es) gt 1e-4)) gt 0
  let settle = abs(vecmax(over*inwin*(time - tk)))/period
  if settle > spacingc - 1
    echo "error: the toggle error at $name does not settle within the window"
    quit 1
  end
  echo "settle_periods_$name = $&settle"
  if settle > $settlemax
    set settlemax = "$&settle"
  end
end

let v = $delayrise
echo "shift_delay_rise_ns = $&v"
let v = $delayfall
echo "shift_delay_fall_ns = $&v"
let v = $edgerise
echo "shift_edge_rise_ns = $&v"
let v = $edgefall
echo "shift_edge_fall_ns = $&v"
let v = $gapmin
echo "break_gap_ns = $&v"
let v = $togglemax
echo "toggle_delay_ns = $&v"
let v = $iddmax
echo "idd_static_na = $&v"
let v = $idddmax
echo "iddd_static_na = $&v"
let v = $qddmax
echo "q_toggle_vdd_pc = $&v"
let v = $qdddmax
echo "q_toggle_vddd_pc = $&v"
let v = $stepcoupler
echo "step_coupler_uv = $&v"
let v = $stepcomparator
echo "step_comparator_uv = $&v"
let v = $settlemax
echo "settle_periods = $&v"
.endc
.end
