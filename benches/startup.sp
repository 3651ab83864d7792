padphasetemp startup: npn collector-emitter voltages over supply ramps and reference steps
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../spice/padphasetemp.spice

.param tramp = 1u
.param iref_start = 1u
.param iref_final = 1u
.param tiref = 0
.param sine_amp = 0.1
.param level_start = 1.65
.param level_low = 1.65
.param tdown = 1
.param tup = 1

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
iref vdd iref pwl(0 {iref_start} {tiref} {iref_start} {tiref + 100n} {iref_final})

* reference: a dc level that can step, with the sine on top
vlevel level 0 pwl(0 {level_start} {tdown} {level_start} {tdown + 100n} {level_low}
+ {tup} {level_low} {tup + 100n} {level_start})
vsine srcp level sin(0 {sine_amp} {fref})
rsrcp srcp refp 10k
rsrcn level refn 10k
x1 vdd vddd 0 iref refp refn cmp_ref cmp_sig padphasetemp

.control
set vce_max = -10

* supply ramps: reference current early (1), late (2) or absent (3), sine present before vdd (1) or absent (0)
foreach ramp 1u 100u
  foreach bias 1 2 3
    foreach drive 1 0
      set t_end = 26u
      alterparam tramp = $ramp
      alterparam iref_start = 1u
      alterparam iref_final = 1u
      alterparam tiref = 0
      alterparam sine_amp = 0.1
      alterparam level_start = 1.65
      alterparam level_low = 1.65
      alterparam tdown = 1
      alterparam tup = 1
      if $ramp = 100u
        set t_end = 125u
      end
      if $bias = 2
        alterparam iref_start = 0
        if $ramp = 1u
          alterparam tiref = 6u
        else
          alterparam tiref = 105u
        end
      end
      if $bias = 3
        alterparam iref_start = 0
        alterparam iref_final = 0
      end
      if $drive = 0
        alterparam sine_amp = 0
        alterparam level_start = 0
        alterparam level_low = 0
      end
      reset
      tran 5n $t_end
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
      let case_max = -10
      foreach group q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 shift loadp loadn pairp pairn clampp clampn
        let group_max = vecmax(vce_$group)
        if group_max > case_max
          let case_max = group_max
        end
      end
      echo "startup ramp $ramp, iref case $bias, sine $drive: largest vce $&case_max V"
      if case_max > $vce_max
        set vce_max = "$&case_max"
      end
    end
  end
end

* reference dc level falling from 1.65 V to 0 and back, supply steady
alterparam tramp = 1u
alterparam iref_start = 1u
alterparam iref_final = 1u
alterparam tiref = 0
alterparam sine_amp = 0.1
alterparam level_start = 1.65
alterparam level_low = 0
alterparam tdown = 15u
alterparam tup = 40u
reset
tran 5n 60u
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
      let case_max = -10
      foreach group q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 shift loadp loadn pairp pairn clampp clampn
        let group_max = vecmax(vce_$group)
        if group_max > case_max
          let case_max = group_max
        end
      end
echo "startup reference level step: largest vce $&case_max V"
if case_max > $vce_max
  set vce_max = "$&case_max"
end

echo "npn_vce_max_v = $vce_max"
.endc
.end
