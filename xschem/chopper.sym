v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=vddd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=pol dir=in}
B 5 57.5 117.5 62.5 122.5 {name=chan dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ref_p dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=sig_p dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=sig_n dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=r_p dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=r_n dir=out}
B 5 97.5 37.5 102.5 42.5 {name=s_p dir=out}
B 5 97.5 77.5 102.5 82.5 {name=s_n dir=out}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {vdd} -45 -115 0 0 0.2 0.2 {}
T {vddd} 30 -115 0 0 0.2 0.2 {}
T {ref_p} -95 -90 0 0 0.2 0.2 {}
T {ref_n} -95 -50 0 0 0.2 0.2 {}
T {sig_p} -95 30 0 0 0.2 0.2 {}
T {sig_n} -95 70 0 0 0.2 0.2 {}
T {r_p} 70 -90 0 0 0.2 0.2 {}
T {r_n} 70 -50 0 0 0.2 0.2 {}
T {s_p} 70 30 0 0 0.2 0.2 {}
T {s_n} 70 70 0 0 0.2 0.2 {}
T {pol} -70 100 0 0 0.2 0.2 {}
T {vss} -5 100 0 0 0.2 0.2 {}
T {chan} 45 100 0 0 0.2 0.2 {}
