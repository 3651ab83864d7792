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
.include npn_vce.inc

.save all @n.x1.xbias.xmcf.nsg13_hv_nmos[ids]

.control
let t_end = 8 * tref
let settled = 4 * tref
tran 5n $&t_end

meas tran vce_high max v(vce_max) from=$&settled to=$&t_end
meas tran vce_low min v(vce_min) from=$&settled to=$&t_end
echo "npn_vce_max_v = $&vce_high"
echo "npn_vce_min_v = $&vce_low"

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
