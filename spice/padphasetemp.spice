* padphasetemp analog top
.subckt padphasetemp vdd vddd vss iref refp refn cmp_ref cmp_sig

xbias vss iref tailf tail1 tailin rep ibr ibs ibuf bias_mirrors
xinput vdd vss refp refn a b tailin rep ibuf input_stage
xcore vdd vss a b f g tailf tail1 allpass_core

* the core's dc gain from (a, b) to (f, g) is +1, so f drives the signal comparator's plus input
xcplref vss a b ac bc coupler
xcplsig vss f g fc gc coupler
xcmpref vdd vddd vss ac bc cmp_ref ibr comparator
xcmpsig vdd vddd vss fc gc cmp_sig ibs comparator

* estimated wire loads
cwa a vss 10f
cwb b vss 10f
cwf f vss 10f
cwg g vss 10f
cwac ac vss 10f
cwbc bc vss 10f
cwfc fc vss 10f
cwgc gc vss 10f
cwtailf tailf vss 10f
cwtail1 tail1 vss 10f
cwtailin tailin vss 10f
cwrep rep vss 10f
cwibr ibr vss 10f
cwibs ibs vss 10f
cwibuf ibuf vss 10f
cwcmpref cmp_ref vss 10f
cwcmpsig cmp_sig vss 10f
.ends padphasetemp
