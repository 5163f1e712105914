* Settling bench: residue at the end of hold against the same conversions with their holds four times longer
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice

* LEVELS
* Three warm-up conversions, then six measured ones, each after a residue of the opposite
* sign: two full-scale steps (D = -3, +3), two D = -1, +1 steps through the vcm select
* (residue -+0.22 V), and two levels 0.8 mV inside the thresholds at -+187.5 mV, whose
* decisions come late.
.param vin0=0.5 vin1=-0.5 vin2=0.5
.param vin3=-0.5 vin4=0.5
.param vin5=-0.18 vin6=0.18
.param vin7=-0.1867 vin8=0.1867
.param vin9=0 vin10=0 vin11=0 vin12=0 vin13=0 vin14=0 vin15=0 vin16=0 vin17=0 vin18=0

* STAGE AND ITS LOAD
Xstage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss stage
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

* SIMULATOR
* Trapezoidal steps up to 200 ps, as in the stage record. Paired at the four corners against
* gear and 100 ps, the held residues agreed within 5.3 uV input-referred (doc/runs.rst).
.option method=trap

.control
set num_threads=1
save v(res_p) v(res_n)

* Both runs start from every node at zero, because the operating point of the whole stage
* does not converge at slow_cold. The warm-up conversions cover the start.

* NORMAL HOLD
* residue 47.9 ns into conversions 3 to 8, just ahead of the phi2e edge
tran 100p 451n 0 200p uic
let vres = v(res_p) - v(res_n)
meas tran short3 find vres at=198.9n
meas tran short4 find vres at=248.9n
meas tran short5 find vres at=298.9n
meas tran short6 find vres at=348.9n
meas tran short7 find vres at=398.9n
meas tran short8 find vres at=448.9n
* the next run opens a new plot, so the readings are kept as variables
set short3 = $&short3
set short4 = $&short4
set short5 = $&short5
set short6 = $&short6
set short7 = $&short7
set short8 = $&short8

* MEASURED HOLDS FOUR TIMES LONGER
* conversions from 3 on last 125 ns, and phi2e falls 123 ns into each
alterparam nplain=3
alterparam stretch=4
reset
tran 100p 901n 0 200p uic
let vres = v(res_p) - v(res_n)
meas tran long3 find vres at=273.9n
meas tran long4 find vres at=398.9n
meas tran long5 find vres at=523.9n
meas tran long6 find vres at=648.9n
meas tran long7 find vres at=773.9n
meas tran long8 find vres at=898.9n

* FIGURES
let error3 = abs($short3 - long3)
let error4 = abs($short4 - long4)
let error5 = abs($short5 - long5)
let error6 = abs($short6 - long6)
let error7 = abs($short7 - long7)
let error8 = abs($short8 - long8)
compose full_scale values $&error3 $&error4
compose vcm_select values $&error5 $&error6
compose late_decision values $&error7 $&error8
compose errors values $&error3 $&error4 $&error5 $&error6 $&error7 $&error8
let full_scale_mv = 1000*vecmax(full_scale)
let vcm_select_mv = 1000*vecmax(vcm_select)
let late_decision_mv = 1000*vecmax(late_decision)
let error_mv = 1000*vecmax(errors)
let residue3_mv = 1000*long3
let residue4_mv = 1000*long4
let residue5_mv = 1000*long5
let residue6_mv = 1000*long6
let residue7_mv = 1000*long7
let residue8_mv = 1000*long8
print residue3_mv residue4_mv residue5_mv residue6_mv residue7_mv residue8_mv
print full_scale_mv vcm_select_mv late_decision_mv
print error_mv
.endc
.end
