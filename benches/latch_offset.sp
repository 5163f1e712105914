Latch offset alone, binary search of its trip point

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice

* CLOCKS
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers

* INPUT
* The sources sit at the preamp's output level and have its load resistance, so that
* the kickback meets the impedance it meets in the comparator.
Vlatchp latchp_src 0 {vdd-0.3}
Rlatchp latchp_src latch_p 10k
Vlatchn latchn_src 0 {vdd-0.3}
Rlatchn latchn_src latch_n 10k

* LATCH
xlatch latch_p latch_n phil_t t_latch t_latch_n ready_latch vdd vss latch

.control
set num_threads=1
save t_latch

let vdd_value = @vvdd[dc]
let latch_cm = @vlatchp[dc]
let period = 50n
let warmup = 1
let steps = 8
let latch_range = 24m

let conversions = warmup + steps
let n = 1
while n <= conversions
  let stop_time = n * period + 0.5n
  stop when time = $&stop_time
  let n = n + 1
end

* WARM-UP
tran 20p $&stop_time 0 100p uic

* SEARCH
let low = -latch_range
let high = latch_range
let step = 0
while step < steps
  let x = (low + high) / 2
  let vp = latch_cm + x / 2
  let vn = latch_cm - x / 2
  alter vlatchp dc = $&vp
  alter vlatchn dc = $&vn
  resume
  let last = length(time) - 1
  if t_latch[last] gt vdd_value / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let latch_ok = (low gt -latch_range) and (high lt latch_range)
let latch_mv = 1000 * (low + high) / 2

* FIGURES
if latch_ok
  echo "latch_mv = $&latch_mv"
else
  echo "latch_mv search ended at its range limit"
end
.endc
.end
