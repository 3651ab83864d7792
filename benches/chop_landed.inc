* chopper held in its landed state, as phase_acc leaves it after reset
vchoppol pol_src 0 0
vchopchan chan_src 0 0
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
