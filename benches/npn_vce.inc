* collector-emitter voltage of every npn group of the core and the input stage in x1, a padphasetemp
* the sources only read node voltages, so they load nothing
bvce_q1 vce_q1 0 v = v(x1.xcore.d) - v(x1.tailf)
bvce_q2 vce_q2 0 v = v(x1.xcore.e) - v(x1.tailf)
bvce_q3 vce_q3 0 v = v(x1.f) - v(x1.tail1)
bvce_q4 vce_q4 0 v = v(x1.g) - v(x1.tail1)
bvce_q5 vce_q5 0 v = v(vdd) - v(x1.xcore.me)
bvce_q6 vce_q6 0 v = v(x1.xcore.me) - v(x1.xcore.e)
bvce_q7 vce_q7 0 v = v(vdd) - v(x1.xcore.md)
bvce_q8 vce_q8 0 v = v(x1.xcore.md) - v(x1.xcore.d)
bvce_q9 vce_q9 0 v = v(x1.xcore.c9) - v(x1.g)
bvce_q10 vce_q10 0 v = v(x1.xcore.c10) - v(x1.f)
bvce_shift vce_shift 0 v = v(vdd) - v(x1.xinput.shift)
bvce_loadp vce_loadp 0 v = v(x1.xinput.level) - v(x1.a)
bvce_loadn vce_loadn 0 v = v(x1.xinput.level) - v(x1.b)
bvce_pairp vce_pairp 0 v = v(x1.b) - v(x1.xinput.emitp)
bvce_pairn vce_pairn 0 v = v(x1.a) - v(x1.xinput.emitn)
bvce_clampp vce_clampp 0 v = v(x1.xinput.shift) - v(x1.xinput.basep)
bvce_clampn vce_clampn 0 v = v(x1.xinput.shift) - v(x1.xinput.basen)

bvce_max vce_max 0 v = max(max(max(max(v(vce_q1), v(vce_q2)), max(v(vce_q3), v(vce_q4))),
+ max(max(v(vce_q5), v(vce_q6)), max(v(vce_q7), v(vce_q8)))),
+ max(max(max(v(vce_q9), v(vce_q10)), max(v(vce_shift), v(vce_loadp))),
+ max(max(v(vce_loadn), v(vce_pairp)), max(v(vce_pairn), max(v(vce_clampp), v(vce_clampn))))))
bvce_min vce_min 0 v = min(min(min(min(v(vce_q1), v(vce_q2)), min(v(vce_q3), v(vce_q4))),
+ min(min(v(vce_q5), v(vce_q6)), min(v(vce_q7), v(vce_q8)))),
+ min(min(min(v(vce_q9), v(vce_q10)), min(v(vce_shift), v(vce_loadp))),
+ min(min(v(vce_loadn), v(vce_pairp)), min(v(vce_pairn), min(v(vce_clampp), v(vce_clampn))))))
