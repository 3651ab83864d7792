padphasetemp supply: average supply current of each block with the sine running
.include ../spice/fref.spice
.include ../build/netlist/allpass_core.spice
.include ../build/netlist/bias_mirrors.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/coupler.spice
.include ../build/netlist/chopper.spice

.param tref = '1 / fref'
.csparam tref = '1 / fref'
.csparam half_vddd = 'vddd / 2'

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsrcp srcp 0 dc 1.65 sin(1.65 0.1 {fref})
vsrcn srcn 0 dc 1.65
rsrcp srcp refp 10k
rsrcn srcn refn 10k

* current probes, one for each block's supply pins
vpmirrors vdd vdd_mirrors 0
vpcore vdd vdd_core 0
vpinput vdd vdd_input 0
vpcmpref vdd vdd_cmpref 0
vpcmpsig vdd vdd_cmpsig 0
vpdcmpref vddd vddd_cmpref 0
vpdcmpsig vddd vddd_cmpsig 0
vpchop vdd vdd_chop 0
vpdchop vddd vddd_chop 0
iref vdd_mirrors iref 1u

* wiring and wire loads as in padphasetemp, with each block on its own probe
xbias 0 iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xinput vdd_input 0 refp refn a b tailin rep ibuf input_stage
xcore vdd_core 0 a b f g tailf tail1 allpass_core
xcplref 0 a b ac bc a b cm coupler
xcplsig 0 f g fc gc a b cm coupler
xchop vdd_chop vddd_chop 0 chop_pol chop_chan ac bc fc gc rp rn sp sn chopper
xcmpref vdd_cmpref vddd_cmpref 0 rp rn cmp_ref ibr comparator
xcmpsig vdd_cmpsig vddd_cmpsig 0 sp sn cmp_sig ibs comparator
.include chop_landed.inc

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
cwpol chop_pol 0 10f
cwchan chop_chan 0 10f
cwtailf tailf 0 10f
cwtail1 tail1 0 10f
cwtailin tailin 0 10f
cwrep rep 0 10f
cwibr ibr 0 10f
cwibs ibs 0 10f
cwibuf ibuf 0 10f
cwcmpref cmp_ref 0 10f
cwcmpsig cmp_sig 0 10f

.save i(vdd) i(vddd) i(vpmirrors) i(vpcore) i(vpinput) i(vpcmpref) i(vpcmpsig)
+ i(vpdcmpref) i(vpdcmpsig) i(vpchop) i(vpdchop) v(cmp_ref) v(cmp_sig)

.control
set num_threads=1
let t_end = 8 * tref
let t_open = 4 * tref
tran 5n $&t_end

* both comparators switching
let ref_rise = -1
let sig_rise = -1
meas tran ref_rise when v(cmp_ref)=$&half_vddd rise=1 td=$&t_open
meas tran sig_rise when v(cmp_sig)=$&half_vddd rise=1 td=$&t_open
if ref_rise < 0 or sig_rise < 0
  echo "supply: a comparator does not switch"
  quit 1
end

* averages over four whole periods, once the couplers and the input coupling have settled
* a failed measure keeps its old value, so each one starts from an impossible 1 A
set probes = ( vdd vddd vpmirrors vpcore vpinput vpcmpref vpcmpsig vpdcmpref vpdcmpsig vpchop vpdchop )
foreach probe $probes
  let average = 1
  meas tran average avg i($probe) from=$&t_open to=$&t_end
  if abs(average) > 1e-3
    echo "supply: no average current through $probe"
    quit 1
  end
  let avg_$probe = average * 1e6
end

* vdd and vddd together for each block
let idd_mirrors = avg_vpmirrors
let idd_core = avg_vpcore
let idd_input = avg_vpinput
let idd_cmp_ref = avg_vpcmpref + avg_vpdcmpref
let idd_cmp_sig = avg_vpcmpsig + avg_vpdcmpsig
let idd_chop = avg_vpchop + avg_vpdchop
let idd_sum = idd_mirrors + idd_core + idd_input + idd_cmp_ref + idd_cmp_sig + idd_chop
let idd_total = -(avg_vdd + avg_vddd)
let iddd_total = -avg_vddd
if abs(idd_total - idd_sum) > 1e-3 * idd_total
  echo "supply: the blocks draw $&idd_sum uA and the supplies give $&idd_total uA"
  quit 1
end

echo "idd_mirrors_ua = $&idd_mirrors"
echo "idd_core_ua = $&idd_core"
echo "idd_input_ua = $&idd_input"
echo "idd_cmp_ref_ua = $&idd_cmp_ref"
echo "idd_cmp_sig_ua = $&idd_cmp_sig"
echo "idd_chop_ua = $&idd_chop"
echo "idd_total_ua = $&idd_total"
echo "iddd_cmp_ref_ua = $&avg_vpdcmpref"
echo "iddd_cmp_sig_ua = $&avg_vpdcmpsig"
echo "iddd_total_ua = $&iddd_total"
.endc
.end
