v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 400 -100 400 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t1 dir=in}
L 4 -120 0 -100 0 {}
T {t1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t2 dir=in}
L 4 -120 20 -100 20 {}
T {t2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t3 dir=in}
L 4 -120 40 -100 40 {}
T {t3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t4 dir=in}
L 4 -120 60 -100 60 {}
T {t4} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t5 dir=in}
L 4 -120 80 -100 80 {}
T {t5} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t6 dir=in}
L 4 -120 100 -100 100 {}
T {t6} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ready1 dir=in}
L 4 -120 120 -100 120 {}
T {ready1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ready2 dir=in}
L 4 -120 140 -100 140 {}
T {ready2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ready3 dir=in}
L 4 -120 160 -100 160 {}
T {ready3} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ready4 dir=in}
L 4 -120 180 -100 180 {}
T {ready4} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=ready5 dir=in}
L 4 -120 200 -100 200 {}
T {ready5} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=ready6 dir=in}
L 4 -120 220 -100 220 {}
T {ready6} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=phi2_t dir=in}
L 4 -120 240 -100 240 {}
T {phi2_t} -95 234 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=hi1 dir=out}
L 4 100 0 120 0 {}
T {hi1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=hi1_n dir=out}
L 4 100 20 120 20 {}
T {hi1_n} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=mid1 dir=out}
L 4 100 40 120 40 {}
T {mid1} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=mid1_n dir=out}
L 4 100 60 120 60 {}
T {mid1_n} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=lo1 dir=out}
L 4 100 80 120 80 {}
T {lo1} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=lo1_n dir=out}
L 4 100 100 120 100 {}
T {lo1_n} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=hi2 dir=out}
L 4 100 120 120 120 {}
T {hi2} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=hi2_n dir=out}
L 4 100 140 120 140 {}
T {hi2_n} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=mid2 dir=out}
L 4 100 160 120 160 {}
T {mid2} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=mid2_n dir=out}
L 4 100 180 120 180 {}
T {mid2_n} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=lo2 dir=out}
L 4 100 200 120 200 {}
T {lo2} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=lo2_n dir=out}
L 4 100 220 120 220 {}
T {lo2_n} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=hi3 dir=out}
L 4 100 240 120 240 {}
T {hi3} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=hi3_n dir=out}
L 4 100 260 120 260 {}
T {hi3_n} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=mid3 dir=out}
L 4 100 280 120 280 {}
T {mid3} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=mid3_n dir=out}
L 4 100 300 120 300 {}
T {mid3_n} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=lo3 dir=out}
L 4 100 320 120 320 {}
T {lo3} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=lo3_n dir=out}
L 4 100 340 120 340 {}
T {lo3_n} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=vdd dir=inout}
L 4 100 360 120 360 {}
T {vdd} 95 354 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=vss dir=inout}
L 4 100 380 120 380 {}
T {vss} 95 374 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 405 0 0 0.25 0.25 {}
