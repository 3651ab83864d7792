* padphasetemp analog top
.subckt padphasetemp vdd vddd vss iref refp refn chop_pol chop_chan cmp_ref cmp_sig

xbias vss iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xinput vdd vss refp refn a b tailin rep ibuf input_stage
xcore vdd vss a b f g tailf tail1 allpass_core

* both couplers bias their outputs to the common mode of a and b, so that a channel exchange
* leaves every comparator input at one level
xcplref vss a b ac bc a b cm coupler
xcplsig vss f g fc gc a b cm coupler

* the core's dc gain from (a, b) to (f, g) is +1, so f reaches the signal comparator's plus input
* in the chopper's landed state
xchop vdd vddd vss chop_pol chop_chan ac bc fc gc rp rn sp sn chopper
xcmpref vdd vddd vss rp rn cmp_ref ibr comparator
xcmpsig vdd vddd vss sp sn cmp_sig ibs comparator

* estimated wire loads
cwa a vss 10f
cwb b vss 10f
cwf f vss 10f
cwg g vss 10f
cwac ac vss 10f
cwbc bc vss 10f
cwfc fc vss 10f
cwgc gc vss 10f
cwcm cm vss 10f
cwrp rp vss 10f
cwrn rn vss 10f
cwsp sp vss 10f
cwsn sn vss 10f
cwtailf tailf vss 10f
cwtail1 tail1 vss 10f
cwtailin tailin vss 10f
cwrep rep vss 10f
cwibr ibr vss 10f
cwibs ibs vss 10f
cwibuf ibuf vss 10f
cwpol chop_pol vss 10f
cwchan chop_chan vss 10f
cwcmpref cmp_ref vss 10f
cwcmpsig cmp_sig vss 10f
.ends padphasetemp
