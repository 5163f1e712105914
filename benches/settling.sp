* Settling bench: full-scale residue steps against the same conversions with a hold four times longer
.include $ROOT/spice/stage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice

* LEVELS
* Each hold starts from the shorted amplifier, so +-0.5 V in gives the full residue step of 0.5 V.
.param vin0 = -0.5
.param vin1 = 0.5
.param vin2 = -0.5
.param vin3 = 0.5
.param vin4 = -0.5
.param vin5 = 0.5
.param tramp=1n tmove=30n
Vvin_p vin_p_src 0 PWL(
+ 0 {vcm+vin0/2} {tstart+0*tper+tmove} {vcm+vin0/2} {tstart+0*tper+tmove+tramp} {vcm+vin1/2}
+ {tstart+1*tper+tmove} {vcm+vin1/2} {tstart+1*tper+tmove+tramp} {vcm+vin2/2} {tstart+2*tper+tmove} {vcm+vin2/2}
+ {tstart+2*tper+tmove+tramp} {vcm+vin3/2} {tstart+3*tper+tmove} {vcm+vin3/2} {tstart+3*tper+tmove+tramp} {vcm+vin4/2}
+ {tstart+4*tper+tmove} {vcm+vin4/2} {tstart+4*tper+tmove+tramp} {vcm+vin5/2}
+ )
Rvin_p vin_p_src vin_p 25
Vvin_n vin_n_src 0 PWL(
+ 0 {vcm-vin0/2} {tstart+0*tper+tmove} {vcm-vin0/2} {tstart+0*tper+tmove+tramp} {vcm-vin1/2}
+ {tstart+1*tper+tmove} {vcm-vin1/2} {tstart+1*tper+tmove+tramp} {vcm-vin2/2} {tstart+2*tper+tmove} {vcm-vin2/2}
+ {tstart+2*tper+tmove+tramp} {vcm-vin3/2} {tstart+3*tper+tmove} {vcm-vin3/2} {tstart+3*tper+tmove+tramp} {vcm-vin4/2}
+ {tstart+4*tper+tmove} {vcm-vin4/2} {tstart+4*tper+tmove+tramp} {vcm-vin5/2}
+ )
Rvin_n vin_n_src vin_n 25

* STAGE AND ITS LOAD
Xstage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss stage
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

.control
set num_threads=1
save v(res_p) v(res_n)

* Both runs start from every node at zero, because the operating point of the whole stage
* does not converge at slow_cold. The warm-up conversions cover the start.

* NORMAL HOLD
* residue taken 47.9 ns into conversions 3, 4 and 5, just ahead of the phi2e edge
tran 100p 301n uic
let vres = v(res_p) - v(res_n)
meas tran short3 find vres at=198.9n
meas tran short4 find vres at=248.9n
meas tran short5 find vres at=298.9n
* the next run opens a new plot, so the three readings are kept as variables
set short3 = $&short3
set short4 = $&short4
set short5 = $&short5

* HOLD FOUR TIMES LONGER
* the period grows to 125 ns and phi2e falls 123 ns into each conversion
alterparam stretch=4
reset
tran 100p 751n uic
let vres = v(res_p) - v(res_n)
meas tran long3 find vres at=498.9n
meas tran long4 find vres at=623.9n
meas tran long5 find vres at=748.9n

let error3 = abs($short3 - long3)
let error4 = abs($short4 - long4)
let error5 = abs($short5 - long5)
compose errors values $&error3 $&error4 $&error5
let error_mv = 1000*vecmax(errors)
let residue_mv = 1000*long3
print residue_mv
print error_mv
.endc
.end
