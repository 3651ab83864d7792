padphasetemp dc: npn collector-emitter voltages in operation, If against supply
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../spice/padphasetemp.spice

.param tref = '1 / fref'
.csparam tref = '1 / fref'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
x1 vdd vddd 0 iref refp refn cmp_ref cmp_sig padphasetemp

.save all @n.x1.xbias.xmcf.nsg13_hv_nmos[ids]

.control
let t_end = 8 * tref
let settled = 4 * tref
tran 5n $&t_end

* collector and emitter of every npn, one line a group of unit instances
let vce_q5 = v(vdd) - v(x1.xcore.me)
let vce_q6 = v(x1.xcore.me) - v(x1.xcore.e)
let vce_q7 = v(vdd) - v(x1.xcore.md)
let vce_q8 = v(x1.xcore.md) - v(x1.xcore.d)
let vce_q9 = v(x1.xcore.c9) - v(x1.g)
let vce_q10 = v(x1.xcore.c10) - v(x1.f)
let vce_q1 = v(x1.xcore.d) - v(x1.tailf)
let vce_q2 = v(x1.xcore.e) - v(x1.tailf)
let vce_q3 = v(x1.f) - v(x1.tail1)
let vce_q4 = v(x1.g) - v(x1.tail1)
let vce_shift = v(vdd) - v(x1.xinput.shift)
let vce_loadp = v(x1.xinput.level) - v(x1.a)
let vce_loadn = v(x1.xinput.level) - v(x1.b)
let vce_pairp = v(x1.b) - v(x1.xinput.emitp)
let vce_pairn = v(x1.a) - v(x1.xinput.emitn)
let vce_clampp = v(x1.xinput.shift) - v(x1.xinput.basep)
let vce_clampn = v(x1.xinput.shift) - v(x1.xinput.basen)

let vce_max = -10
let vce_min = 10
foreach group q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 shift loadp loadn pairp pairn clampp clampn
  meas tran group_max max vce_$group from=$&settled to=$&t_end
  meas tran group_min min vce_$group from=$&settled to=$&t_end
  if group_max > vce_max
    let vce_max = group_max
  end
  if group_min < vce_min
    let vce_min = group_min
  end
end
echo "npn_vce_max_v = $&vce_max"
echo "npn_vce_min_v = $&vce_min"

* If at both supply ends, averaged over the last period
let short = 3 * tref
let last_period = 2 * tref
set t_short = "$&short"
set t_last = "$&last_period"
foreach tenths 30 36
  let supply = $tenths / 10
  alter vdd dc=$&supply
  tran 5n $t_short
  meas tran if_avg avg @n.x1.xbias.xmcf.nsg13_hv_nmos[ids] from=$t_last to=$t_short
  let if_ua = if_avg * 1e6
  set if_$tenths = "$&if_ua"
end
let if_shift = ($if_36 - $if_30) / $if_30 * 100
echo "if_3v0_ua = $if_30"
echo "if_3v6_ua = $if_36"
echo "if_shift_pct = $&if_shift"
.endc
.end
