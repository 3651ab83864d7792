* chopping controls from the bench, in phase_acc's order of states (landed, polarity, both,
* channel): the deck places each toggle chop_delay after the signal wave's zero crossing on which
* the lagging comparator rises, the first such crossing after the toggle's arming time; with the
* polarity exchanged that is a falling crossing; a state's measured edges end within
* blank + measured - 0.5 periods of its toggle, so each arming waits that long plus the period in
* which the toggle can fall
.param chop_arm1 = '(4 + chop_measured) / fref'
.param chop_arm2 = 'chop_arm1 + (chop_blank + chop_measured + 0.5) / fref'
.param chop_arm3 = 'chop_arm2 + (chop_blank + chop_measured + 0.5) / fref'
* later than the lagging comparator's own rise at every corner, which phase_acc waits for
.param chop_delay = 0.4u
.csparam arm1 = 'chop_arm1'
.csparam arm2 = 'chop_arm2'
.csparam arm3 = 'chop_arm3'
.csparam toggle_delay = 'chop_delay'

* edges of 2 ns: with 0.5 ns ramps ngspice can stop with a timestep too small at the chopper's
* level shifters
vchoppol pol_src 0 pwl(0 0 1 0)
vchopchan chan_src 0 pwl(0 0 1 0)
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
