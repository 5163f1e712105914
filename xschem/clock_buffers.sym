v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 280 -100 280 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=phi1 dir=in}
L 4 -120 0 -100 0 {}
T {phi1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=phi1a dir=in}
L 4 -120 20 -100 20 {}
T {phi1a} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=phi1e dir=in}
L 4 -120 40 -100 40 {}
T {phi1e} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=phi2 dir=in}
L 4 -120 60 -100 60 {}
T {phi2} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=phil dir=in}
L 4 -120 80 -100 80 {}
T {phil} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=phi1_t dir=out}
L 4 100 0 120 0 {}
T {phi1_t} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=phi1_n dir=out}
L 4 100 20 120 20 {}
T {phi1_n} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=phi1a_t dir=out}
L 4 100 40 120 40 {}
T {phi1a_t} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=phi1a_n dir=out}
L 4 100 60 120 60 {}
T {phi1a_n} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=phi1e_t dir=out}
L 4 100 80 120 80 {}
T {phi1e_t} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=phi1e_n dir=out}
L 4 100 100 120 100 {}
T {phi1e_n} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=phi2_t dir=out}
L 4 100 120 120 120 {}
T {phi2_t} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=phi2_n dir=out}
L 4 100 140 120 140 {}
T {phi2_n} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=phil_t dir=out}
L 4 100 160 120 160 {}
T {phil_t} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=phil_n dir=out}
L 4 100 180 120 180 {}
T {phil_n} 95 174 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=phi1r_t dir=out}
L 4 100 240 120 240 {}
T {phi1r_t} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=phi1r_n dir=out}
L 4 100 260 120 260 {}
T {phi1r_n} 95 254 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=vdd dir=inout}
L 4 100 200 120 200 {}
T {vdd} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=vss dir=inout}
L 4 100 220 120 220 {}
T {vss} 95 214 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 285 0 0 0.25 0.25 {}
