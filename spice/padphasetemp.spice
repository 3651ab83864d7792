* padphasetemp analog top
.subckt padphasetemp vdd vddd vss iref refp refn cmp_ref cmp_sig

xbias vss iref tailf tail1 tailin rep ibr ibs bias_mirrors
xinput vdd vss refp refn a b tailin rep input_stage
xcore vdd vss a b f g tailf tail1 allpass_core

* the core's dc gain from (a, b) to (f, g) is +1, so f drives the signal comparator's plus input
xcmpref vdd vddd vss a b cmp_ref ibr comparator
xcmpsig vdd vddd vss f g cmp_sig ibs comparator

* estimated wire loads
cwa a vss 10f
cwb b vss 10f
cwf f vss 10f
cwg g vss 10f
cwtailf tailf vss 10f
cwtail1 tail1 vss 10f
cwtailin tailin vss 10f
cwrep rep vss 10f
cwibr ibr vss 10f
cwibs ibs vss 10f
cwcmpref cmp_ref vss 10f
cwcmpsig cmp_sig vss 10f
.ends padphasetemp
