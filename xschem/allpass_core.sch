v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode stacks Q7 Q8 (D side), Q5 Q6 (E side): four units sharing If/2, so R = 4 re} 0 -700 0 0 0.3 0.3 {}
T {Q9 Q10 followers at I1/2, collectors on sg13_hv cascodes to stay below 1.6 V} 0 -380 0 0 0.3 0.3 {}
T {Q1 Q2 frequency pair on tailf, Q3 Q4 buffer pair on tail1, crossed to the far follower} 0 -230 0 0 0.3 0.3 {}
T {C = 4 pF as two 2 pF halves in anti-parallel, equal plate parasitics on D and E} 1600 90 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=tailf}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=tail1}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=md}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=md}
C {lab_pin.sym} 220 -600 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -600 0 0 {name=Q7c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l11 lab=md}
C {lab_pin.sym} 420 -600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=Q7d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l15 lab=md}
C {lab_pin.sym} 620 -600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 -570 0 0 {name=l19 lab=me}
C {lab_pin.sym} 1020 -600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l23 lab=me}
C {lab_pin.sym} 1220 -600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -600 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1420 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 -570 0 0 {name=l27 lab=me}
C {lab_pin.sym} 1420 -600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -600 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -630 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l31 lab=me}
C {lab_pin.sym} 1620 -600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -450 0 0 {name=Q8a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -480 0 0 {name=l33 lab=md}
C {lab_pin.sym} -20 -450 0 0 {name=l34 lab=md}
C {lab_pin.sym} 20 -420 0 0 {name=l35 lab=d}
C {lab_pin.sym} 20 -450 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -450 0 0 {name=Q8b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -480 0 0 {name=l37 lab=md}
C {lab_pin.sym} 180 -450 0 0 {name=l38 lab=md}
C {lab_pin.sym} 220 -420 0 0 {name=l39 lab=d}
C {lab_pin.sym} 220 -450 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -450 0 0 {name=Q8c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -480 0 0 {name=l41 lab=md}
C {lab_pin.sym} 380 -450 0 0 {name=l42 lab=md}
C {lab_pin.sym} 420 -420 0 0 {name=l43 lab=d}
C {lab_pin.sym} 420 -450 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -450 0 0 {name=Q8d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -480 0 0 {name=l45 lab=md}
C {lab_pin.sym} 580 -450 0 0 {name=l46 lab=md}
C {lab_pin.sym} 620 -420 0 0 {name=l47 lab=d}
C {lab_pin.sym} 620 -450 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -450 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -480 0 0 {name=l49 lab=me}
C {lab_pin.sym} 980 -450 0 0 {name=l50 lab=me}
C {lab_pin.sym} 1020 -420 0 0 {name=l51 lab=e}
C {lab_pin.sym} 1020 -450 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -450 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -480 0 0 {name=l53 lab=me}
C {lab_pin.sym} 1180 -450 0 0 {name=l54 lab=me}
C {lab_pin.sym} 1220 -420 0 0 {name=l55 lab=e}
C {lab_pin.sym} 1220 -450 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -450 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1420 -480 0 0 {name=l57 lab=me}
C {lab_pin.sym} 1380 -450 0 0 {name=l58 lab=me}
C {lab_pin.sym} 1420 -420 0 0 {name=l59 lab=e}
C {lab_pin.sym} 1420 -450 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -450 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -480 0 0 {name=l61 lab=me}
C {lab_pin.sym} 1580 -450 0 0 {name=l62 lab=me}
C {lab_pin.sym} 1620 -420 0 0 {name=l63 lab=e}
C {lab_pin.sym} 1620 -450 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q9a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -330 0 0 {name=l65 lab=c9}
C {lab_pin.sym} -20 -300 0 0 {name=l66 lab=d}
C {lab_pin.sym} 20 -270 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 20 -300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q9b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -330 0 0 {name=l69 lab=c9}
C {lab_pin.sym} 180 -300 0 0 {name=l70 lab=d}
C {lab_pin.sym} 220 -270 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q9c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -330 0 0 {name=l73 lab=c9}
C {lab_pin.sym} 380 -300 0 0 {name=l74 lab=d}
C {lab_pin.sym} 420 -270 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 420 -300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q9d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -330 0 0 {name=l77 lab=c9}
C {lab_pin.sym} 580 -300 0 0 {name=l78 lab=d}
C {lab_pin.sym} 620 -270 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 620 -300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Q10a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -330 0 0 {name=l81 lab=c10}
C {lab_pin.sym} 980 -300 0 0 {name=l82 lab=e}
C {lab_pin.sym} 1020 -270 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1020 -300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -300 0 0 {name=Q10b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -330 0 0 {name=l85 lab=c10}
C {lab_pin.sym} 1180 -300 0 0 {name=l86 lab=e}
C {lab_pin.sym} 1220 -270 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1220 -300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -300 0 0 {name=Q10c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1420 -330 0 0 {name=l89 lab=c10}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=e}
C {lab_pin.sym} 1420 -270 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1420 -300 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -300 0 0 {name=Q10d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -330 0 0 {name=l93 lab=c10}
C {lab_pin.sym} 1580 -300 0 0 {name=l94 lab=e}
C {lab_pin.sym} 1620 -270 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 1620 -300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -180 0 0 {name=l97 lab=d}
C {lab_pin.sym} -20 -150 0 0 {name=l98 lab=inp}
C {lab_pin.sym} 20 -120 0 0 {name=l99 lab=tailf}
C {lab_pin.sym} 20 -150 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -150 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -180 0 0 {name=l101 lab=d}
C {lab_pin.sym} 180 -150 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 220 -120 0 0 {name=l103 lab=tailf}
C {lab_pin.sym} 220 -150 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -150 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -180 0 0 {name=l105 lab=d}
C {lab_pin.sym} 380 -150 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 420 -120 0 0 {name=l107 lab=tailf}
C {lab_pin.sym} 420 -150 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -150 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -180 0 0 {name=l109 lab=d}
C {lab_pin.sym} 580 -150 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 620 -120 0 0 {name=l111 lab=tailf}
C {lab_pin.sym} 620 -150 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -150 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -180 0 0 {name=l113 lab=e}
C {lab_pin.sym} 980 -150 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 1020 -120 0 0 {name=l115 lab=tailf}
C {lab_pin.sym} 1020 -150 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -150 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -180 0 0 {name=l117 lab=e}
C {lab_pin.sym} 1180 -150 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 1220 -120 0 0 {name=l119 lab=tailf}
C {lab_pin.sym} 1220 -150 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -150 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1420 -180 0 0 {name=l121 lab=e}
C {lab_pin.sym} 1380 -150 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 1420 -120 0 0 {name=l123 lab=tailf}
C {lab_pin.sym} 1420 -150 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -150 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -180 0 0 {name=l125 lab=e}
C {lab_pin.sym} 1580 -150 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 1620 -120 0 0 {name=l127 lab=tailf}
C {lab_pin.sym} 1620 -150 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 0 {name=l129 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l130 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l131 lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -30 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l135 lab=tail1}
C {lab_pin.sym} 220 0 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -30 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l138 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l139 lab=tail1}
C {lab_pin.sym} 420 0 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -30 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l142 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l143 lab=tail1}
C {lab_pin.sym} 620 0 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -30 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l146 lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l147 lab=tail1}
C {lab_pin.sym} 1020 0 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l150 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l151 lab=tail1}
C {lab_pin.sym} 1220 0 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1420 -30 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 1380 0 0 0 {name=l154 lab=inn}
C {lab_pin.sym} 1420 30 0 0 {name=l155 lab=tail1}
C {lab_pin.sym} 1420 0 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -30 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l158 lab=inn}
C {lab_pin.sym} 1620 30 0 0 {name=l159 lab=tail1}
C {lab_pin.sym} 1620 0 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {gate on vdd, VGS with body effect near 1 V puts Q9 VCE near 0.8 V} 1050 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 120 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l179 lab=c9}
C {lab_pin.sym} 1020 150 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1320 120 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1280 150 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1320 180 0 0 {name=l183 lab=c10}
C {lab_pin.sym} 1320 150 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, 36.5 um square} 1720 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 120 0 0 {name=l185 lab=d}
C {lab_pin.sym} 1700 180 0 0 {name=l186 lab=e}
C {sg13g2_pr/cap_cmim.sym} 1900 150 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 0 {name=l187 lab=e}
C {lab_pin.sym} 1900 180 0 0 {name=l188 lab=d}
