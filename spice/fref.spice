* reference frequency: the typical drawn core's small-signal f0 at 27 C (180.63 kHz, ac bench), set so that 64 MHz / fref = 354.618
.param fref = '64e6 / 354.618'
.csparam fref = '64e6 / 354.618'
