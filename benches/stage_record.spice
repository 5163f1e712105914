* Stage with its next-stage load, recorded for measure/stage.py
* A deck that includes this sets nconv, the number of conversions to run.
Xstage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss stage
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage
.csparam record_stop={tconv(nconv)}

* SIMULATOR
* Trapezoidal steps up to 200 ps take 31 % less time than gear and 100 ps here. Paired at the
* four corners on the stage bench, both gave the same codes and levels within 7.5 uV
* input-referred (doc/runs.rst).
.option method=trap

.control
set num_threads=1
save v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) v(vdd) v(vcm_src) v(vcmi_src) v(vrefp_src) v(vrefn_src) i(vvdd) i(vvcm) i(vvcmi) i(vvrefp) i(vvrefn)

* The run starts from every node at zero, because the operating point of the whole stage
* does not converge at slow_cold. The warm-up conversions cover the start.
tran 100p $&record_stop 0 200p uic

let p_vdd = -v(vdd)*i(vvdd)
let p_vcm = -v(vcm_src)*i(vvcm)
let p_vcmi = -v(vcmi_src)*i(vvcmi)
let p_vrefp = -v(vrefp_src)*i(vvrefp)
let p_vrefn = -v(vrefn_src)*i(vvrefn)
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(vdd) v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) p_vdd p_vcm p_vcmi p_vrefp p_vrefn
.endc
