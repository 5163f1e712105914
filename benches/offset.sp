Comparator 4 offset with and without auto-zero, binary search of the threshold

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice

* CLOCKS
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers

* BIAS AND LADDER
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias
Xladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss ladder

* INPUT
Vinp vinp_src 0 {vcm}
Rinp vinp_src vin_p 25
Vinn vinn_src 0 {vcm}
Rinn vinn_src vin_n 25

* SAMPLING NETWORK
xbootp vin_p gate_p phi1_t phi1_n vdd vss bootstrap_switch
xbootn vin_n gate_n phi1_t phi1_n vdd vss bootstrap_switch
xsampling vin_p vin_n gate_p gate_n tap9 tap7 g_p g_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* FIVE MORE SWITCH DEVICES ON EACH GENERATOR
* Each stands for the input device of another sampling network, with its 100 fF plate.
XMload1_p vin_p gate_p load1_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload2_p vin_p gate_p load2_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload3_p vin_p gate_p load3_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload4_p vin_p gate_p load4_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload5_p vin_p gate_p load5_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCload1_p load1_p vcmi cap_cmim w=8.11u l=8.11u m=1
XCload2_p load2_p vcmi cap_cmim w=8.11u l=8.11u m=1
XCload3_p load3_p vcmi cap_cmim w=8.11u l=8.11u m=1
XCload4_p load4_p vcmi cap_cmim w=8.11u l=8.11u m=1
XCload5_p load5_p vcmi cap_cmim w=8.11u l=8.11u m=1
XMload1_n vin_n gate_n load1_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload2_n vin_n gate_n load2_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload3_n vin_n gate_n load3_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload4_n vin_n gate_n load4_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMload5_n vin_n gate_n load5_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCload1_n load1_n vcmi cap_cmim w=8.11u l=8.11u m=1
XCload2_n load2_n vcmi cap_cmim w=8.11u l=8.11u m=1
XCload3_n load3_n vcmi cap_cmim w=8.11u l=8.11u m=1
XCload4_n load4_n vcmi cap_cmim w=8.11u l=8.11u m=1
XCload5_n load5_n vcmi cap_cmim w=8.11u l=8.11u m=1

* COMPARATOR
* Wired from its two leaves as in the comparator level, so that the auto-zero ports can be switched.
xpreamp g_n g_p outp outn azp azn phi1a_t phi1a_n vbn_cmp vdd vss preamp
xlatch outp outn phil_t t4 t4_n ready4 vdd vss latch

* AUTO-ZERO MODE
* Vmode at vdd closes the loop on each drain, at 0 it ties both gates to the replica half.
Vmode mode 0 {vdd}
Vmoden mode_n 0 0
XMazp_n azp mode outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMazp_p azp mode_n outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMazn_n azn mode outp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMazn_p azn mode_n outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMrepp_n azp mode_n replica vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepp_p azp mode replica vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMrepn_n azn mode_n replica vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepn_p azn mode replica vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* REPLICA HALF
XRreplica vdd replica vss rppd w=0.5e-6 l=22.2e-6 m=1 b=0
XMreplica replica replica replica_tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMreplica_tail replica_tail vbn_cmp vss vss sg13_lv_nmos w=12u l=1u ng=6 m=1

.control
set num_threads=1
save t4 g_p g_n

let vdd_value = @vvdd[dc]
let vcm_value = @vvcm[dc]
let period = 50n
let warmup = 1
let after_steps = 6
let before_steps = 4
* comparator 4 on taps 9 and 7
let ideal = 62.5m
let after_range = 16m
let before_range = 48m

* Conversion n runs from tstart + n period. Every run stops 0.5 ns before the next
* conversion, reads the held decisions and sets the next input.
let conversions = warmup + after_steps + before_steps
let n = 1
while n <= conversions
  let stop_time = n * period + 0.5n
  stop when time = $&stop_time
  let n = n + 1
end

* WARM-UP
* The deck starts from every node at zero, because the operating point leaves the
* holding latch metastable and the auto-zero nodes floating. The bias mirror and the
* boot capacitors settle within the first conversion.
let vp = vcm_value + ideal / 2
let vn = vcm_value - ideal / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 20p $&stop_time 0 100p uic

* AFTER AUTO-ZERO
let low = -after_range
let high = after_range
let step = 0
while step < after_steps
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
let after_ok = (low gt -after_range) and (high lt after_range)
let after_mv = 1000 * (low + high) / 2

* BEFORE AUTO-ZERO
* The replica resets both gates to one level in every phi1a, so the gates 0.1 ns
* before the strobe in the first two steps (24 mV apart) give k without memory of
* the previous decision.
alter vmode dc = 0
alter vmoden dc = $&vdd_value
let low = -before_range
let high = before_range
let gate_diff = vector(before_steps)
let x_step = vector(before_steps)
let step = 0
while step < before_steps
  let x = (low + high) / 2
  let x_step[step] = x
  let vp = vcm_value + (ideal + x) / 2
  let vn = vcm_value - (ideal + x) / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  resume
  let last = length(time) - 1
  let strobe = (warmup + after_steps + step) * period + 27.4n
  meas tran gate_p_step find v(g_p) at=$&strobe
  meas tran gate_n_step find v(g_n) at=$&strobe
  let gate_diff[step] = gate_p_step - gate_n_step
  if t4[last] gt vdd_value / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let k = (gate_diff[0] - gate_diff[1]) / (x_step[1] - x_step[0])
let before_ok = (low gt -before_range) and (high lt before_range)
let before_mv = 1000 * (low + high) / 2

* FIGURES
* A search that ended at its range limit prints no figure, so its row fails.
echo "k = $&k"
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
