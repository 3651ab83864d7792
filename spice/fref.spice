* reference frequency: the typical core's f0 at 27 C, set so that 64 MHz / fref = 345.618
.param fref = '64e6 / 345.618'
.csparam fref = '64e6 / 345.618'
