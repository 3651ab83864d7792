model block run: noise of the If sink, with the core's tail voltage held on it
.include @HEADER@
.include @NETLIST@
.option @OPTIONS@

vdd vdd 0 @VDD@
iref vdd iref dc 1u ac 1
vtailf tailf_held 0 @TAILF@
vprobe tailf_held tailf 0
hprobe if_noise 0 vprobe 1
vtail1 tail1 0 1
vtailin tailin 0 1
vrep rep 0 1
vibr ibr 0 1
vibs ibs 0 1
vibuf ibuf 0 1
x1 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors

.control
set num_threads=1
option temp=@TEMP@
op
let if_ua = i(vprobe) * 1e6
echo "if_ua = $&if_ua"
noise v(if_noise) iref dec 10 1 10meg
setplot previous
wrdata if_noise onoise_spectrum
echo "mirror noise done"
.endc
.end
