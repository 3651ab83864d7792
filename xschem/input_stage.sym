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
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=refp dir=in sim_pinnumber=3}
B 5 -102.5 37.5 -97.5 42.5 {name=refn dir=in sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out sim_pinnumber=6}
B 5 -62.5 97.5 -57.5 102.5 {name=tail dir=inout sim_pinnumber=7}
B 5 57.5 97.5 62.5 102.5 {name=rep dir=inout sim_pinnumber=8}
B 5 97.5 57.5 102.5 62.5 {name=ibuf dir=inout sim_pinnumber=9}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {refp} -95 -50 0 0 0.2 0.2 {}
T {refn} -95 30 0 0 0.2 0.2 {}
T {outp} 60 -50 0 0 0.2 0.2 {}
T {outn} 60 30 0 0 0.2 0.2 {}
T {tail} -75 80 0 0 0.2 0.2 {}
T {rep} 50 80 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {ibuf} 60 50 0 0 0.2 0.2 {}
