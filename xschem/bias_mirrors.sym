v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=tailf dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=tail1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=tailin dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=rep dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ibr dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=ibs dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=ibuf dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {iref} -95 -10 0 0 0.2 0.2 {}
T {tailf} 60 -90 0 0 0.2 0.2 {}
T {tail1} 60 -60 0 0 0.2 0.2 {}
T {tailin} 55 -30 0 0 0.2 0.2 {}
T {rep} 70 0 0 0 0.2 0.2 {}
T {ibr} 70 30 0 0 0.2 0.2 {}
T {ibs} 70 60 0 0 0.2 0.2 {}
T {ibuf} 65 80 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
