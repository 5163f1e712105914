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
P 4 5 -120 -20 120 -20 120 320 -120 320 -120 -20 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} -60 325 0 0 0.3 0.3 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inp dir=in}
L 4 -140 0 -120 0 {}
T {inp} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
L 4 -140 20 -120 20 {}
T {inn} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=outp dir=out}
L 4 120 0 140 0 {}
T {outp} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
L 4 120 20 140 20 {}
T {outn} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=in}
L 4 -140 40 -120 40 {}
T {vcm} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=phi1_t dir=in}
L 4 -140 60 -120 60 {}
T {phi1_t} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=phi1_n dir=in}
L 4 -140 80 -120 80 {}
T {phi1_n} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=phi1a_t dir=in}
L 4 -140 240 -120 240 {}
T {phi1a_t} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=phi1a_n dir=in}
L 4 -140 260 -120 260 {}
T {phi1a_n} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=phi1r_t dir=in}
L 4 -140 280 -120 280 {}
T {phi1r_t} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=phi1r_n dir=in}
L 4 -140 300 -120 300 {}
T {phi1r_n} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=phi2_t dir=in}
L 4 -140 100 -120 100 {}
T {phi2_t} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=phi2_n dir=in}
L 4 -140 120 -120 120 {}
T {phi2_n} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=vcmi dir=in}
L 4 -140 140 -120 140 {}
T {vcmi} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vbp dir=in}
L 4 -140 160 -120 160 {}
T {vbp} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=vcasp dir=in}
L 4 -140 180 -120 180 {}
T {vcasp} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=vcasn dir=in}
L 4 -140 200 -120 200 {}
T {vcasn} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=vbn dir=in}
L 4 -140 220 -120 220 {}
T {vbn} -115 214 0 0 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=vdd dir=inout}
L 4 120 40 140 40 {}
T {vdd} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vss dir=inout}
L 4 120 60 140 60 {}
T {vss} 115 54 0 1 0.2 0.2 {}
