v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=sensep dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=sensen dir=in}
B 5 37.5 57.5 42.5 62.5 {name=cm dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {inp} -55 -30 0 0 0.2 0.2 {}
T {inn} -55 10 0 0 0.2 0.2 {}
T {outp} 25 -30 0 0 0.2 0.2 {}
T {outn} 25 10 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {sensep} -35 -55 0 0 0.15 0.15 {}
T {sensen} 5 -55 0 0 0.15 0.15 {}
T {cm} 35 40 0 0 0.2 0.2 {}
