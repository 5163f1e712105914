v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 500 -100 500 -100 -20 {}
B 5 117.5 -2.5 122.5 2.5 {name=vin dir=inout}
L 4 100 0 120 0 {}
T {vin} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gate dir=in}
L 4 -120 0 -100 0 {}
T {gate} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sum dir=inout}
L 4 100 20 120 20 {}
T {sum} 95 14 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=sum_x dir=inout}
L 4 100 180 120 180 {}
T {sum_x} 95 174 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=res dir=inout}
L 4 100 40 120 40 {}
T {res} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vrefp dir=inout}
L 4 100 60 120 60 {}
T {vrefp} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vcm dir=inout}
L 4 100 80 120 80 {}
T {vcm} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vrefn dir=inout}
L 4 100 100 120 100 {}
T {vrefn} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vcmi dir=inout}
L 4 100 120 120 120 {}
T {vcmi} 95 114 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=hi1 dir=in}
L 4 -120 20 -100 20 {}
T {hi1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=hi1_n dir=in}
L 4 -120 40 -100 40 {}
T {hi1_n} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=mid1 dir=in}
L 4 -120 60 -100 60 {}
T {mid1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=mid1_n dir=in}
L 4 -120 80 -100 80 {}
T {mid1_n} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=lo1 dir=in}
L 4 -120 100 -100 100 {}
T {lo1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=lo1_n dir=in}
L 4 -120 120 -100 120 {}
T {lo1_n} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=hi2 dir=in}
L 4 -120 140 -100 140 {}
T {hi2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=hi2_n dir=in}
L 4 -120 160 -100 160 {}
T {hi2_n} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=mid2 dir=in}
L 4 -120 180 -100 180 {}
T {mid2} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=mid2_n dir=in}
L 4 -120 200 -100 200 {}
T {mid2_n} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=lo2 dir=in}
L 4 -120 220 -100 220 {}
T {lo2} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=lo2_n dir=in}
L 4 -120 240 -100 240 {}
T {lo2_n} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=hi3 dir=in}
L 4 -120 260 -100 260 {}
T {hi3} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=hi3_n dir=in}
L 4 -120 280 -100 280 {}
T {hi3_n} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=mid3 dir=in}
L 4 -120 300 -100 300 {}
T {mid3} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=mid3_n dir=in}
L 4 -120 320 -100 320 {}
T {mid3_n} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=lo3 dir=in}
L 4 -120 340 -100 340 {}
T {lo3} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=lo3_n dir=in}
L 4 -120 360 -100 360 {}
T {lo3_n} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=phi1a_t dir=in}
L 4 -120 460 -100 460 {}
T {phi1a_t} -95 454 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=phi1a_n dir=in}
L 4 -120 480 -100 480 {}
T {phi1a_n} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=phi1e_t dir=in}
L 4 -120 380 -100 380 {}
T {phi1e_t} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=phi1e_n dir=in}
L 4 -120 400 -100 400 {}
T {phi1e_n} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=phi2_t dir=in}
L 4 -120 420 -100 420 {}
T {phi2_t} -95 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=phi2_n dir=in}
L 4 -120 440 -100 440 {}
T {phi2_n} -95 434 0 0 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vdd dir=inout}
L 4 100 140 120 140 {}
T {vdd} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
L 4 100 160 120 160 {}
T {vss} 95 154 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 505 0 0 0.25 0.25 {}
