v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: rc sets 0.15 V across the bottom devices, so the cascodes need no bias branch} -200 -260 0 0 0.3 0.3 {}
T {every branch: 0.1 V rppd degeneration, W and R scaled by the branch ratio} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=tailf}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=tail1}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=tailin}
C {iopin.sym} -400 0 0 0 {name=p6 lab=rep}
C {iopin.sym} -400 40 0 0 {name=p7 lab=ibr}
C {iopin.sym} -400 80 0 0 {name=p8 lab=ibs}
C {iopin.sym} -400 120 0 0 {name=p9 lab=ibuf}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=Rc w=0.5e-6 l=291.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {150 k, 0.15 V at 1 uA} -180 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -130 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -100 -70 0 0 {name=l2 lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Mcr l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
T {unit 20/2, moderate inversion at 1 uA} 30 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=bias}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=xr}
C {lab_pin.sym} 20 -100 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mr l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=xr}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=yr}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=Rr w=0.5e-6 l=194.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 k, 0.1 V at 1 uA} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=yr}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=Mcf l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=20.4p ps=120.68u pd=120.68u}
T {If 1.0 uA, long cascode for 1.5 Gohm and more}  330 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=tailf}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=xf}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mf l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=xf}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=yf}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=Rf w=0.5e-6 l=194.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=yf}
C {lab_pin.sym} 320 130 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Mc1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
T {I1 2.0 uA, twice the unit} 630 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=tail1}
C {lab_pin.sym} 580 -100 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=y1}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=R1 w=0.5e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 k} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l31 lab=y1}
C {lab_pin.sym} 620 130 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=Mci l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
T {Iin 1.0 uA} 930 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l33 lab=tailin}
C {lab_pin.sym} 880 -100 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 920 -70 0 0 {name=l35 lab=xi}
C {lab_pin.sym} 920 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mi l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=xi}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=bias}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=yi}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=Ri w=0.5e-6 l=194.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 70 0 0 {name=l41 lab=yi}
C {lab_pin.sym} 920 130 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Mcp l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {replica 0.2 uA, a fifth of the unit} 1230 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l43 lab=rep}
C {lab_pin.sym} 1180 -100 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 1220 -70 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 1220 -100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mp l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=bias}
C {lab_pin.sym} 1220 30 0 0 {name=l49 lab=yp}
C {lab_pin.sym} 1220 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 100 0 0 {name=Rp w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {500 k} 1240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 0 {name=l51 lab=yp}
C {lab_pin.sym} 1220 130 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=Mcr1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {comparator biases 0.5 uA each, half the unit} 1530 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l53 lab=ibr}
C {lab_pin.sym} 1480 -100 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 1520 -70 0 0 {name=l55 lab=xbr}
C {lab_pin.sym} 1520 -100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mbr l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=xbr}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 1520 30 0 0 {name=l59 lab=ybr}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1520 100 0 0 {name=Rbr w=0.5e-6 l=388.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 k} 1540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 70 0 0 {name=l61 lab=ybr}
C {lab_pin.sym} 1520 130 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=Mcs1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 -130 0 0 {name=l63 lab=ibs}
C {lab_pin.sym} 1780 -100 0 0 {name=l64 lab=iref}
C {lab_pin.sym} 1820 -70 0 0 {name=l65 lab=xbs}
C {lab_pin.sym} 1820 -100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mbs l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 -30 0 0 {name=l67 lab=xbs}
C {lab_pin.sym} 1780 0 0 0 {name=l68 lab=bias}
C {lab_pin.sym} 1820 30 0 0 {name=l69 lab=ybs}
C {lab_pin.sym} 1820 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 100 0 0 {name=Rbs w=0.5e-6 l=388.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 70 0 0 {name=l71 lab=ybs}
C {lab_pin.sym} 1820 130 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=Mcu l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {input follower 0.3 uA} 2130 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -130 0 0 {name=l73 lab=ibuf}
C {lab_pin.sym} 2080 -100 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 2120 -70 0 0 {name=l75 lab=xu}
C {lab_pin.sym} 2120 -100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mu l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2120 -30 0 0 {name=l77 lab=xu}
C {lab_pin.sym} 2080 0 0 0 {name=l78 lab=bias}
C {lab_pin.sym} 2120 30 0 0 {name=l79 lab=yu}
C {lab_pin.sym} 2120 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 2120 100 0 0 {name=Ru w=0.5e-6 l=648.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {333 k} 2140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 0 {name=l81 lab=yu}
C {lab_pin.sym} 2120 130 0 0 {name=l82 lab=vss}
