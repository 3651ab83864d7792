model block run: .noise of the input stage, core, couplers and chopper at the comparator inputs, and their transfers from the core's input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fref.spice
.option @OPTIONS@

* the analog top's wiring in its order without its comparators, which are a block run of their own;
* the chopper rests in its landed state, whose switches carry the same noise as the other three
vdd vdd 0 3.3
vddd vddd 0 {vddd}
iref vdd iref 1u
vsrcp srcp 0 dc 1.65 ac 1 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k
xbias 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xinput vdd 0 refp refn a b tailin rep ibuf input_stage
xcore vdd 0 a b f g tailf tail1 allpass_core
xcplref 0 a b ac bc a b cm coupler
xcplsig 0 f g fc gc a b cm coupler
xchop vdd vddd 0 chop_pol chop_chan ac bc fc gc rp rn sp sn chopper
vibr ibr 0 1
vibs ibs 0 1
vpol chop_pol 0 0
vchan chop_chan 0 0
cwa a 0 10f
cwb b 0 10f
cwf f 0 10f
cwg g 0 10f
cwac ac 0 10f
cwbc bc 0 10f
cwfc fc 0 10f
cwgc gc 0 10f
cwcm cm 0 10f
cwrp rp 0 10f
cwrn rn 0 10f
cwsp sp 0 10f
cwsn sn 0 10f
cwtailf tailf 0 10f
cwtail1 tail1 0 10f
cwtailin tailin 0 10f
cwrep rep 0 10f
cwibuf ibuf 0 10f
cwpol chop_pol 0 10f
cwchan chop_chan 0 10f

* the model bench refuses a run whose operating point falls back on ngspice's 10 us transient, which
* leaves the couplers unsettled without an error, and runs the deck again on another solver path
@START@

.control
set num_threads=1
@OP_PATH@
set noise_temps = ( @NOISE_TEMPS@ )

* noise at the core's input, which reaches both comparators, and at each comparator's input, with
* the transfers from the core's input to each comparator input on the same frequencies
alter vdd dc = @NOISE_VDD@
foreach t $noise_temps
  option temp=$t
  noise v(a, b) vsrcp dec 20 1k 100meg
  setplot previous
  wrdata noise_ab_$t onoise_spectrum
  setplot const
  noise v(rp, rn) vsrcp dec 20 1k 100meg
  setplot previous
  wrdata noise_ref_$t onoise_spectrum
  setplot const
  noise v(sp, sn) vsrcp dec 20 1k 100meg
  setplot previous
  wrdata noise_sig_$t onoise_spectrum
  setplot const
  ac dec 20 1k 100meg
  let to_ref = (v(rp) - v(rn)) / (v(a) - v(b))
  let to_sig = (v(sp) - v(sn)) / (v(a) - v(b))
  let ref_gain = mag(to_ref)
  let ref_phase = cph(to_ref)
  let sig_gain = mag(to_sig)
  let sig_phase = cph(to_sig)
  wrdata transfer_$t ref_gain ref_phase sig_gain sig_phase
  setplot const
end
echo "chain noise done"
.endc
.end
