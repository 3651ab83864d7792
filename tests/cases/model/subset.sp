model deck that leaves the input stage out of the analog top, so every device after the mirrors draws another value
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.option @OPTIONS@

.subckt padphasetemp_subset vdd vddd vss iref refp refn chop_pol chop_chan cmp_ref cmp_sig
xbias vss iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xcore vdd vss a b f g tailf tail1 allpass_core
xcplref vss a b ac bc a b cm coupler
xcplsig vss f g fc gc a b cm coupler
xchop vdd vddd vss chop_pol chop_chan ac bc fc gc rp rn sp sn chopper
xcmpref vdd vddd vss rp rn cmp_ref ibr comparator
xcmpsig vdd vddd vss sp sn cmp_sig ibs comparator
.ends padphasetemp_subset

vdd vdd 0 3.3
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
vchoppol pol_src 0 0
vchopchan chan_src 0 0
rchoppol pol_src chop_pol 1k
rchopchan chan_src chop_chan 1k
x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp_subset

.control
set num_threads=1
.endc
.end
