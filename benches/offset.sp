Comparator 4 offset with and without auto-zero, binary search of the threshold

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice

.param latch_cm=0.72 ; near the preamp's auto-zero level at typ
.param vtap_p={vrefn+9/16*(vrefp-vrefn)} vtap_n={vrefn+7/16*(vrefp-vrefn)}

* COMPLEMENT CLOCKS
Vphi1n phi1n_src 0 PULSE({vdd} 0 {tstart-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1n phi1n_src phi1_n 50
Vphi1an phi1an_src 0 PULSE({vdd} 0 {tstart-tedge/2} {tedge} {tedge} {22.5n-tedge} {tper})
Rphi1an phi1an_src phi1a_n 50
Vphi1en phi1en_src 0 PULSE({vdd} 0 {tstart-tedge/2} {tedge} {tedge} {23.0n-tedge} {tper})
Rphi1en phi1en_src phi1e_n 50
Vphi2n phi2n_src 0 PULSE({vdd} 0 {tstart+25n-tedge/2} {tedge} {tedge} {thold-1.5n-tedge} {tper})
Rphi2n phi2n_src phi2_n 50

* BIAS
Ibias_cmp vdd vbn_cmp 10u
XMbias vbn_cmp vbn_cmp vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMibias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* INPUT AND TAPS
Vinp vinp_src 0 {vcm}
Rinp vinp_src vin_p 25
Vinn vinn_src 0 {vcm}
Rinn vinn_src vin_n 25
Vtapp vtapp_src 0 {vtap_p}
Rtapp vtapp_src vtap_p 5
Vtapn vtapn_src 0 {vtap_n}
Rtapn vtapn_src vtap_n 5

* SAMPLING NETWORK
xbootp vin_p gate_p phi1 phi1_n vdd vss bootstrap_switch
xbootn vin_n gate_n phi1 phi1_n vdd vss bootstrap_switch
xsampling vin_p vin_n gate_p gate_n vtap_p vtap_n g_p g_n vcmi phi1a phi1a_n phi1e phi1e_n phi2 phi2_n vdd vss cmp_sampling

* COMPARATOR
* Wired from its two leaves as in the comparator level, so that the auto-zero ports can be switched.
xpreamp g_n g_p outp outn azp azn phi1a phi1a_n vbn_cmp vdd vss preamp
xlatch outp outn phil t4 t4_n ready4 vdd vss latch

* AUTO-ZERO MODE
* Vmode at vdd closes the loop on each drain, at 0 it ties both gates to the replica half.
Vmode mode 0 {vdd}
Vmoden mode_n 0 0
XMazp_n azp mode outn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMazp_p azp mode_n outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMazn_n azn mode outp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMazn_p azn mode_n outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMrepp_n azp mode_n replica vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMrepp_p azp mode replica vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMrepn_n azn mode_n replica vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMrepn_p azn mode replica vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* REPLICA HALF
XRreplica vdd replica vss rppd w=0.5e-6 l=32.4e-6 m=1 b=0
XMreplica replica replica replica_tail vss sg13_lv_nmos w=3u l=0.3u ng=2 m=1
XMreplica_tail replica_tail vbn_cmp vss vss sg13_lv_nmos w=6u l=1u ng=3 m=1

* LATCH ALONE
Vlatchp latchp_src 0 {latch_cm}
Rlatchp latchp_src latch_p 1k
Vlatchn latchn_src 0 {latch_cm}
Rlatchn latchn_src latch_n 1k
xlatch_alone latch_p latch_n phil t_latch t_latch_n ready_latch vdd vss latch

.control
set num_threads=1
save t4 t_latch g_p g_n

let vdd_value = @vvdd[dc]
let vcm_value = @vvcm[dc]
let latch_cm = @vlatchp[dc]
let period = 50n
let warmup = 2
let steps = 8
* comparator 4 on taps 9 and 7
let ideal = 62.5m
let after_range = 16m
let before_range = 48m
let latch_range = 24m

* Conversion n runs from tstart + n period. Every run stops 0.5 ns before the next
* conversion, reads the held decisions and sets the next input.
let conversions = warmup + 2 * steps
let n = 1
while n <= conversions
  let stop_time = n * period + 0.5n
  stop when time = $&stop_time
  let n = n + 1
end

* WARM-UP AND k
* vin = 0 and vin = 125 mV put k 62.5 mV of either sign on the gates.
let vin = 0
let vp = vcm_value + vin / 2
let vn = vcm_value - vin / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 20p $&stop_time 0 100p
meas tran gate_p0 find v(g_p) at=27.4n
meas tran gate_n0 find v(g_n) at=27.4n
let vin = 125m
let vp = vcm_value + vin / 2
let vn = vcm_value - vin / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
resume
meas tran gate_p1 find v(g_p) at=77.4n
meas tran gate_n1 find v(g_n) at=77.4n
let k = ((gate_p0 - gate_n0) - (gate_p1 - gate_n1)) / 125m

* AFTER AUTO-ZERO, LATCH ALONE ALONGSIDE
let low = -after_range
let high = after_range
let latch_low = -latch_range
let latch_high = latch_range
let step = 0
while step < steps
  let x = (low + high) / 2
  let vp = vcm_value + (ideal + x) / 2
  let vn = vcm_value - (ideal + x) / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let xl = (latch_low + latch_high) / 2
  let vp = latch_cm + xl / 2
  let vn = latch_cm - xl / 2
  alter vlatchp dc = $&vp
  alter vlatchn dc = $&vn
  resume
  let last = length(time) - 1
  if t4[last] gt vdd_value / 2
    let high = x
  else
    let low = x
  end
  if t_latch[last] gt vdd_value / 2
    let latch_high = xl
  else
    let latch_low = xl
  end
  let step = step + 1
end
let after_ok = (low gt -after_range) and (high lt after_range)
let after_mv = 1000 * (low + high) / 2
let latch_ok = (latch_low gt -latch_range) and (latch_high lt latch_range)
let latch_mv = 1000 * (latch_low + latch_high) / 2

* BEFORE AUTO-ZERO
alter vmode dc = 0
alter vmoden dc = $&vdd_value
let low = -before_range
let high = before_range
let step = 0
while step < steps
  let x = (low + high) / 2
  let vp = vcm_value + (ideal + x) / 2
  let vn = vcm_value - (ideal + x) / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  resume
  let last = length(time) - 1
  if t4[last] gt vdd_value / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let before_ok = (low gt -before_range) and (high lt before_range)
let before_mv = 1000 * (low + high) / 2

* FIGURES
* A search that ended at its range limit prints no figure, so its row fails.
echo "k = $&k"
if latch_ok
  echo "latch_mv = $&latch_mv"
else
  echo "latch search ended at its range limit"
end
if after_ok
  echo "after_mv = $&after_mv"
else
  echo "after_mv search ended at its range limit"
end
if before_ok
  echo "before_mv = $&before_mv"
else
  echo "before_mv search ended at its range limit"
end
.endc
.end
