v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 160 -120 160 -120 -20 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
L 4 -140 0 -120 0 {}
T {ibias} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vbp dir=out}
L 4 120 0 140 0 {}
T {vbp} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vcasp dir=out}
L 4 120 20 140 20 {}
T {vcasp} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=vcasn dir=out}
L 4 120 40 140 40 {}
T {vcasn} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vbn dir=out}
L 4 120 60 140 60 {}
T {vbn} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vbn_cmp dir=out}
L 4 120 80 140 80 {}
T {vbn_cmp} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=vdd dir=inout}
L 4 120 100 140 100 {}
T {vdd} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=vss dir=inout}
L 4 120 120 140 120 {}
T {vss} 115 114 0 1 0.2 0.2 {}
