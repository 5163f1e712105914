v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 220 -100 220 -100 -20 {}
B 5 117.5 -2.5 122.5 2.5 {name=vin_p dir=inout}
L 4 100 0 120 0 {}
T {vin_p} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vin_n dir=inout}
L 4 100 20 120 20 {}
T {vin_n} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gate_p dir=in}
L 4 -120 0 -100 0 {}
T {gate_p} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gate_n dir=in}
L 4 -120 20 -100 20 {}
T {gate_n} -95 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vtap_p dir=inout}
L 4 100 40 120 40 {}
T {vtap_p} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vtap_n dir=inout}
L 4 100 60 120 60 {}
T {vtap_n} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=g_p dir=inout}
L 4 100 80 120 80 {}
T {g_p} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=g_n dir=inout}
L 4 100 100 120 100 {}
T {g_n} 95 94 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=bottom_p dir=inout}
L 4 100 180 120 180 {}
T {bottom_p} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=bottom_n dir=inout}
L 4 100 200 120 200 {}
T {bottom_n} 95 194 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vcmi dir=inout}
L 4 100 120 120 120 {}
T {vcmi} 95 114 0 1 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=phi1a_t dir=in}
L 4 -120 120 -100 120 {}
T {phi1a_t} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=phi1a_n dir=in}
L 4 -120 140 -100 140 {}
T {phi1a_n} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=phi1e_t dir=in}
L 4 -120 40 -100 40 {}
T {phi1e_t} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=phi1e_n dir=in}
L 4 -120 60 -100 60 {}
T {phi1e_n} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=phi2_t dir=in}
L 4 -120 80 -100 80 {}
T {phi2_t} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=phi2_n dir=in}
L 4 -120 100 -100 100 {}
T {phi2_n} -95 94 0 0 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vdd dir=inout}
L 4 100 140 120 140 {}
T {vdd} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
L 4 100 160 120 160 {}
T {vss} 95 154 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.25 0.25 {}
