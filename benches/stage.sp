* Stage bench: held input levels, rebuilt input and power
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice

* LEVELS
* Three warm-up conversions, then sixteen held levels: both sides of every threshold,
* +-0.2 V for the code check, +-0.33 V and +-0.5 V. With reverse = 1 the sixteen run backwards.
.param reverse=0
.param warm0 = 0.5
.param warm1 = -0.5
.param warm2 = 0.0
.param level1 = 0.2
.param level2 = -0.2
.param level3 = 0.05
.param level4 = -0.05
.param level5 = 0.075
.param level6 = -0.075
.param level7 = 0.175
.param level8 = -0.175
.param level9 = 0.3
.param level10 = -0.3
.param level11 = 0.325
.param level12 = -0.325
.param level13 = 0.33
.param level14 = -0.33
.param level15 = 0.5
.param level16 = -0.5
.param vin3 = {(1-reverse)*level1 + reverse*level16}
.param vin4 = {(1-reverse)*level2 + reverse*level15}
.param vin5 = {(1-reverse)*level3 + reverse*level14}
.param vin6 = {(1-reverse)*level4 + reverse*level13}
.param vin7 = {(1-reverse)*level5 + reverse*level12}
.param vin8 = {(1-reverse)*level6 + reverse*level11}
.param vin9 = {(1-reverse)*level7 + reverse*level10}
.param vin10 = {(1-reverse)*level8 + reverse*level9}
.param vin11 = {(1-reverse)*level9 + reverse*level8}
.param vin12 = {(1-reverse)*level10 + reverse*level7}
.param vin13 = {(1-reverse)*level11 + reverse*level6}
.param vin14 = {(1-reverse)*level12 + reverse*level5}
.param vin15 = {(1-reverse)*level13 + reverse*level4}
.param vin16 = {(1-reverse)*level14 + reverse*level3}
.param vin17 = {(1-reverse)*level15 + reverse*level2}
.param vin18 = {(1-reverse)*level16 + reverse*level1}
.param vin0 = {warm0}
.param vin1 = {warm1}
.param vin2 = {warm2}
.param tramp=1n tmove=30n

Vvin_p vin_p_src 0 PWL(
+ 0 {vcm+vin0/2} {tstart+0*tper+tmove} {vcm+vin0/2} {tstart+0*tper+tmove+tramp} {vcm+vin1/2}
+ {tstart+1*tper+tmove} {vcm+vin1/2} {tstart+1*tper+tmove+tramp} {vcm+vin2/2} {tstart+2*tper+tmove} {vcm+vin2/2}
+ {tstart+2*tper+tmove+tramp} {vcm+vin3/2} {tstart+3*tper+tmove} {vcm+vin3/2} {tstart+3*tper+tmove+tramp} {vcm+vin4/2}
+ {tstart+4*tper+tmove} {vcm+vin4/2} {tstart+4*tper+tmove+tramp} {vcm+vin5/2} {tstart+5*tper+tmove} {vcm+vin5/2}
+ {tstart+5*tper+tmove+tramp} {vcm+vin6/2} {tstart+6*tper+tmove} {vcm+vin6/2} {tstart+6*tper+tmove+tramp} {vcm+vin7/2}
+ {tstart+7*tper+tmove} {vcm+vin7/2} {tstart+7*tper+tmove+tramp} {vcm+vin8/2} {tstart+8*tper+tmove} {vcm+vin8/2}
+ {tstart+8*tper+tmove+tramp} {vcm+vin9/2} {tstart+9*tper+tmove} {vcm+vin9/2} {tstart+9*tper+tmove+tramp} {vcm+vin10/2}
+ {tstart+10*tper+tmove} {vcm+vin10/2} {tstart+10*tper+tmove+tramp} {vcm+vin11/2} {tstart+11*tper+tmove} {vcm+vin11/2}
+ {tstart+11*tper+tmove+tramp} {vcm+vin12/2} {tstart+12*tper+tmove} {vcm+vin12/2} {tstart+12*tper+tmove+tramp} {vcm+vin13/2}
+ {tstart+13*tper+tmove} {vcm+vin13/2} {tstart+13*tper+tmove+tramp} {vcm+vin14/2} {tstart+14*tper+tmove} {vcm+vin14/2}
+ {tstart+14*tper+tmove+tramp} {vcm+vin15/2} {tstart+15*tper+tmove} {vcm+vin15/2} {tstart+15*tper+tmove+tramp} {vcm+vin16/2}
+ {tstart+16*tper+tmove} {vcm+vin16/2} {tstart+16*tper+tmove+tramp} {vcm+vin17/2} {tstart+17*tper+tmove} {vcm+vin17/2}
+ {tstart+17*tper+tmove+tramp} {vcm+vin18/2}
+ )
Rvin_p vin_p_src vin_p 25
Vvin_n vin_n_src 0 PWL(
+ 0 {vcm-vin0/2} {tstart+0*tper+tmove} {vcm-vin0/2} {tstart+0*tper+tmove+tramp} {vcm-vin1/2}
+ {tstart+1*tper+tmove} {vcm-vin1/2} {tstart+1*tper+tmove+tramp} {vcm-vin2/2} {tstart+2*tper+tmove} {vcm-vin2/2}
+ {tstart+2*tper+tmove+tramp} {vcm-vin3/2} {tstart+3*tper+tmove} {vcm-vin3/2} {tstart+3*tper+tmove+tramp} {vcm-vin4/2}
+ {tstart+4*tper+tmove} {vcm-vin4/2} {tstart+4*tper+tmove+tramp} {vcm-vin5/2} {tstart+5*tper+tmove} {vcm-vin5/2}
+ {tstart+5*tper+tmove+tramp} {vcm-vin6/2} {tstart+6*tper+tmove} {vcm-vin6/2} {tstart+6*tper+tmove+tramp} {vcm-vin7/2}
+ {tstart+7*tper+tmove} {vcm-vin7/2} {tstart+7*tper+tmove+tramp} {vcm-vin8/2} {tstart+8*tper+tmove} {vcm-vin8/2}
+ {tstart+8*tper+tmove+tramp} {vcm-vin9/2} {tstart+9*tper+tmove} {vcm-vin9/2} {tstart+9*tper+tmove+tramp} {vcm-vin10/2}
+ {tstart+10*tper+tmove} {vcm-vin10/2} {tstart+10*tper+tmove+tramp} {vcm-vin11/2} {tstart+11*tper+tmove} {vcm-vin11/2}
+ {tstart+11*tper+tmove+tramp} {vcm-vin12/2} {tstart+12*tper+tmove} {vcm-vin12/2} {tstart+12*tper+tmove+tramp} {vcm-vin13/2}
+ {tstart+13*tper+tmove} {vcm-vin13/2} {tstart+13*tper+tmove+tramp} {vcm-vin14/2} {tstart+14*tper+tmove} {vcm-vin14/2}
+ {tstart+14*tper+tmove+tramp} {vcm-vin15/2} {tstart+15*tper+tmove} {vcm-vin15/2} {tstart+15*tper+tmove+tramp} {vcm-vin16/2}
+ {tstart+16*tper+tmove} {vcm-vin16/2} {tstart+16*tper+tmove+tramp} {vcm-vin17/2} {tstart+17*tper+tmove} {vcm-vin17/2}
+ {tstart+17*tper+tmove+tramp} {vcm-vin18/2}
+ )
Rvin_n vin_n_src vin_n 25

* STAGE AND ITS LOAD
Xstage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss stage
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

.control
set num_threads=1
save v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) v(vdd) v(vcm_src) v(vcmi_src) v(vrefp_src) v(vrefn_src) i(vvdd) i(vvcm) i(vvcmi) i(vvrefp) i(vvrefn)
* nineteen conversions of 50 ns after tstart
* The run starts from every node at zero, because the operating point of the whole stage
* does not converge at slow_cold. The warm-up conversions cover the start.
tran 100p 951n uic
let p_vdd = -v(vdd)*i(vvdd)
let p_vcm = -v(vcm_src)*i(vvcm)
let p_vcmi = -v(vcmi_src)*i(vvcmi)
let p_vrefp = -v(vrefp_src)*i(vvrefp)
let p_vrefn = -v(vrefn_src)*i(vvrefn)
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(vdd) v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) p_vdd p_vcm p_vcmi p_vrefp p_vrefn
.endc
.end
