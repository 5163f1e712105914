Comparator 4 offset with and without auto-zero, binary search of the threshold

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sub_adc.spice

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
xsampling vin_p vin_n gate_p gate_n tap9 tap7 g_p g_n bottom_p bottom_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* BOTTOM-NODE WIRING
* The drawn network's bottom-node wiring, from the front's extraction (spice/cmp_wire_loads.spice,
* which spice/sub_adc.spice includes), as on the sub-ADC's five networks. The rest of each node's
* wiring, to clocks, taps and the other side's plate, is lumped to vss; that to its own plate lies
* across C_S inside the leaf and is left out.
Cbottom bottom_p bottom_n {cmp_wire_pn}
Cbottom_p bottom_p vss {cmp_wire_p}
Cbottom_n bottom_n vss {cmp_wire_n}

* THE OTHER FIVE COMPARATOR SAMPLING NETWORKS
* Each generator drives the input switches of all six sampling networks, as in the sub-ADC,
* with the row's wire estimates. The five other networks' gates carry their preamps, wired as
* in the comparator: gates crossed, each auto-zero port on the drain its gate drives. A run
* takes about 55 % longer than with the earlier hand-drawn load (143 s against 92 s, seed 1 at
* typ, in one batch on 8 cores). One leaf of multiplicity 4 for comparators 1, 2, 5 and 6 on
* one tap pair loaded the ladder unevenly (three trial runs all gave before_mv = 15), so each
* network is instantiated.
Xrow vin_p vin_n gate_p gate_n tap3 tap5 tap7 tap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_row
Xpreamp1 g1_n g1_p outp1 outn1 outn1 outp1 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp2 g2_n g2_p outp2 outn2 outn2 outp2 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp3 g3_n g3_p outp3 outn3 outn3 outp3 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp5 g5_n g5_p outp5 outn5 outn5 outp5 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp6 g6_n g6_p outp6 outn6 outn6 outp6 phi1a_t phi1a_n vbn_cmp vdd vss preamp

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

* SIMULATOR
* Trapezoidal steps up to 250 ps need a third fewer device evaluations than gear with 100 ps.
* Their gate levels lie within 34 uV of a 25 ps, reltol 1e-5 run at typ and fast_cold, against
* 61 uV for gear. Paired at the four corners on two seeded samples, both gave the same search
* results (doc/runs.rst).
.option method=trap

.control
set num_threads=1
save t4 g_p g_n bottom_p bottom_n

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
tran 20p $&stop_time 0 250p uic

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
* The replica resets both gates to one level in every phi1a, so the gates and the
* bottom nodes 0.1 ns before the strobe in the first two steps (24 mV apart) give k
* without memory of the previous decision. k is the bottom-node difference per volt of
* input, the figure taken on the drawn network, and gate_k the same at the preamp gates.
alter vmode dc = 0
alter vmoden dc = $&vdd_value
let low = -before_range
let high = before_range
let gate_diff = vector(before_steps)
let bottom_diff = vector(before_steps)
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
  meas tran bottom_p_step find v(bottom_p) at=$&strobe
  meas tran bottom_n_step find v(bottom_n) at=$&strobe
  let gate_diff[step] = gate_p_step - gate_n_step
  let bottom_diff[step] = bottom_p_step - bottom_n_step
  if t4[last] gt vdd_value / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let k = (bottom_diff[0] - bottom_diff[1]) / (x_step[1] - x_step[0])
let gate_k = (gate_diff[0] - gate_diff[1]) / (x_step[1] - x_step[0])
let before_ok = (low gt -before_range) and (high lt before_range)
let before_mv = 1000 * (low + high) / 2

* FIGURES
* A search that ended at its range limit prints no figure, so its row fails.
echo "k = $&k"
echo "gate_k = $&gate_k"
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
