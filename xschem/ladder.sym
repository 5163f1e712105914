v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 200 -100 200 -100 -20 {}
B 5 117.5 -2.5 122.5 2.5 {name=vrefp dir=inout}
L 4 100 0 120 0 {}
T {vrefp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vrefn dir=inout}
L 4 100 20 120 20 {}
T {vrefn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=tap3 dir=out}
L 4 100 40 120 40 {}
T {tap3} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=tap5 dir=out}
L 4 100 60 120 60 {}
T {tap5} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=tap7 dir=out}
L 4 100 80 120 80 {}
T {tap7} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=tap9 dir=out}
L 4 100 100 120 100 {}
T {tap9} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=tap11 dir=out}
L 4 100 120 120 120 {}
T {tap11} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=tap13 dir=out}
L 4 100 140 120 140 {}
T {tap13} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
L 4 100 160 120 160 {}
T {vss} 95 154 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.25 0.25 {}
