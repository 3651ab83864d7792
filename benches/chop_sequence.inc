* chopping controls from the bench, in phase_acc's order of states (landed, polarity, both,
* channel): the deck places each toggle chop_delay after the zero crossing of the signal wave on
* which the lagging comparator rises, a falling one with the polarity exchanged; a state's measured
* edges end within blank + measured - 0.5 periods of its toggle, and the next toggle follows the
* first such crossing after that
.param chop_arm = '(4 + chop_measured) / fref'
* later than the lagging comparator's own rise at every corner, which phase_acc waits for
.param chop_delay = 0.4u
.csparam arm = 'chop_arm'
.csparam toggle_delay = 'chop_delay'

* edges of 2 ns: with 0.5 ns ramps ngspice can stop with a timestep too small at the chopper's
* level shifters
vchoppol pol_src 0 pwl(0 0 1 0)
vchopchan chan_src 0 pwl(0 0 1 0)
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
