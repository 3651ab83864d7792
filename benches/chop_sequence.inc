* chopping controls from the bench, stepped in phase_acc's order of states (landed, polarity, both,
* channel) from a start in the channel exchange, so that every state follows its toggle as in a
* reading; the deck places each toggle while the transient runs, logic_delay after the lagging
* comparator's rise, where phase_acc's synchroniser puts it
.param chop_blank = 4
.param chop_counted = 41
.param logic_delay = 33n
* the start from the operating point leaves a tail of about 0.01 deg that takes 8 periods to fade
.param settle_periods = 8
* a reading counts periods 4 to 44 of each state by cmp_ref's rises; periods 8 and 9 carry about
* the same share of a toggle's decaying residue on the couplers, and the states' errors cancel, so
* their mean over the four states stands for the reading's (within 0.001 deg of 41 periods a state
* for the nominal part and the worst-residue samples at tt and slow_cold)
.param window_first = 8
.param window_periods = 2
.param state_periods = 10
.csparam blank = 'chop_blank'
.csparam first = 'window_first'
.csparam measured = 'window_periods'
.csparam state_length = 'state_periods'
.csparam settle = 'settle_periods'
.csparam toggle_delay = 'logic_delay'

* edges of 2 ns: with 0.5 ns ramps ngspice can stop with a timestep too small at the chopper's
* level shifters
vchoppol pol_src 0 pwl(0 0 1 0)
vchopchan chan_src 0 pwl(0 0 1 0)
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
