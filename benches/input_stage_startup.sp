input stage start-up and reference level steps
.include ../build/netlist/input_stage.spice
.include ../build/netlist/allpass_core.spice

.include ../spice/fref.spice
.param ramp=1u vstart=0 tdrop=1 tlift=1

vdd vdd 0 pwl(0 {vstart*vdd} {ramp} {vdd})

* sine on a dc level that can step to 0 V and back with 100 ns edges
vsinep srcp levelp sin(0 0.1 {fref})
vlevelp levelp 0 pwl(0 1.65 {tdrop} 1.65 {tdrop+100n} 0 {tlift} 0 {tlift+100n} 1.65)
rsrcp srcp refp 10k
vleveln srcn 0 pwl(0 1.65 {tdrop} 1.65 {tdrop+100n} 0 {tlift} 0 {tlift+100n} 1.65)
rsrcn srcn refn 10k

x1 vdd 0 refp refn outp outn tail rep ibuf input_stage

* sinks that need about 0.1 V and come up with the supply, like the cascoded mirrors
btail tail 0 i=1.0u*(1-exp(-max(v(tail),0)/0.05))*min(max(v(vdd)/2.5,0),1)
brep rep 0 i=0.2u*(1-exp(-max(v(rep),0)/0.05))*min(max(v(vdd)/2.5,0),1)
bibuf ibuf 0 i=0.3u*(1-exp(-max(v(ibuf),0)/0.05))*min(max(v(vdd)/2.5,0),1)

* core as load on the same supply
x2 vdd 0 outp outn coreoutp coreoutn tailf tail1 allpass_core
btailf tailf 0 i=1.0u*(1-exp(-max(v(tailf),0)/0.05))*min(max(v(vdd)/2.5,0),1)
btail1 tail1 0 i=2.0u*(1-exp(-max(v(tail1),0)/0.05))*min(max(v(vdd)/2.5,0),1)
ccorep coreoutp 0 20f
ccoren coreoutn 0 20f

.save v(outp) v(outn) v(tail) v(rep) v(vdd)
.save v(x1.shift) v(x1.level) v(x1.basep) v(x1.basen) v(x1.emitp) v(x1.emitn)

.control
set num_threads=1
let worst = 0
let done = 0

let k = 0
repeat 3
  let k = k + 1
  if k = 1
    set case = ramp1
    alterparam ramp=1u
    alterparam vstart=0
    alterparam tdrop=1
    alterparam tlift=1
    set runtime=20u
  end
  if k = 2
    set case = ramp100
    alterparam ramp=100u
    alterparam vstart=0
    alterparam tdrop=1
    alterparam tlift=1
    set runtime=115u
  end
  if k = 3
    set case = step
    alterparam ramp=1u
    alterparam vstart=1
    alterparam tdrop=15u
    alterparam tlift=45u
    set runtime=75u
  end
  reset
  tran 10n $runtime 0 20n
  let vce_ql = v(vdd) - v(x1.shift)
  let vce_qdp = v(x1.level) - v(outp)
  let vce_qdn = v(x1.level) - v(outn)
  let vce_qp = v(outn) - v(x1.emitp)
  let vce_qn = v(outp) - v(x1.emitn)
  let vce_qcp = v(x1.shift) - v(x1.basep)
  let vce_qcn = v(x1.shift) - v(x1.basen)
  let m = vecmax(vce_ql)
  if vecmax(vce_qdp) > m
    let m = vecmax(vce_qdp)
  end
  if vecmax(vce_qdn) > m
    let m = vecmax(vce_qdn)
  end
  if vecmax(vce_qp) > m
    let m = vecmax(vce_qp)
  end
  if vecmax(vce_qn) > m
    let m = vecmax(vce_qn)
  end
  if vecmax(vce_qcp) > m
    let m = vecmax(vce_qcp)
  end
  if vecmax(vce_qcn) > m
    let m = vecmax(vce_qcn)
  end
  let pairmax = vecmax(vce_qp)
  if vecmax(vce_qn) > pairmax
    let pairmax = vecmax(vce_qn)
  end
  echo "npn_vce_max_{$case}_v = $&m"
  echo "pair_vce_max_{$case}_v = $&pairmax"
  if m > worst
    let worst = m
  end
  let done = done + 1
  destroy $curplot
end

if done = 3
  echo "npn_vce_max_v = $&worst"
end
.endc
.end
