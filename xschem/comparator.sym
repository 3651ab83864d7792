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
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=ibias dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {vdd} -45 -95 0 0 0.2 0.2 {}
T {vddd} 30 -95 0 0 0.2 0.2 {}
T {inp} -95 -50 0 0 0.2 0.2 {}
T {inn} -95 30 0 0 0.2 0.2 {}
T {out} 65 -10 0 0 0.2 0.2 {}
T {ibias} -75 80 0 0 0.2 0.2 {}
T {vss} -5 80 0 0 0.2 0.2 {}
