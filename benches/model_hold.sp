* Model bench, hold block: the drawn front and residue amplifier, five of the six decisions from the bench
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/levels.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sub_adc.spice

* LEVELS
* One warm-up conversion, as in the offset bench, then four measured ones with residues of
* alternating sign: both outer segments (D = -3, +3), D = +1 12.5 mV above comparator 4's
* threshold and D = -2. Comparator 4 sees overdrives from 12.5 to 512 mV.
.param vin0=0.5
.param vin1=-0.45 vin2=0.45 vin3=0.075 vin4=-0.2
.param vin5=0 vin6=0 vin7=0 vin8=0 vin9=0 vin10=0 vin11=0 vin12=0 vin13=0 vin14=0
.param vin15=0 vin16=0 vin17=0 vin18=0

* CLOCKS AND BIAS
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias

* SAMPLING FRONT AND SUB-ADC PATH
* The drawn front, so that the gains carry its extracted wiring as in the stage. Its sub-ADC
* generators drive all six comparator sampling networks, and the five outside the front carry
* their preamps, as in the offset bench, so the input is loaded as in the stage.
Xfront vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n vtap9 vtap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_front
Xladder vrefp vrefn tap3 tap5 vtap7 vtap9 tap11 tap13 vss ladder
xcomparator4 g4_p g4_n t4 ready4 phi1a_t phi1a_n phil_t phil_n vbn_cmp vdd vss comparator
Xrow vin_p vin_n gsub_p gsub_n tap3 tap5 vtap7 vtap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_row
Xpreamp1 g1_n g1_p outp1 outn1 outn1 outp1 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp2 g2_n g2_p outp2 outn2 outn2 outp2 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp3 g3_n g3_p outp3 outn3 outn3 outp3 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp5 g5_n g5_p outp5 outn5 outn5 outp5 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp6 g6_n g6_p outp6 outn6 outn6 outp6 phi1a_t phi1a_n vbn_cmp vdd vss preamp

* DAC AND AMPLIFIER
Xdac t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6 phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic
Xamp sum_n sum_p res_p res_n vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n
+ vcmi vbp vcasp vcasn vbn vdd vss mdac_amp
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

* DECISIONS
* Comparator 4 decides on its own. The bench takes the other five comparators' place at
* dac_logic's inputs, through 50 ohm with 100 ps edges. Each decision and its ready rise
* tdecide after the conversion starts, and ready falls with phil, as the latch's does. tdecide
* is 0.5 ns after phil crosses 50 %, ahead of comparator 4's ready at every corner, so the
* first capacitor is selected by comparator 4's own ready through dac_logic, as in the stage.
* The decisions follow the thresholds, so every conversion selects the code that the sub-ADC
* would.
.param tdecide={27.0n} tready_low={48.6n}
.func decided(k) {tconv(k)+tdecide-tedge/2}
Vready ready_src 0 PULSE(0 {vdd} {tstart+tdecide-tedge/2} {tedge} {tedge} {tready_low-tdecide-tedge} 50n)
Rready1 ready_src ready1 50
Rready2 ready_src ready2 50
Rready3 ready_src ready3 50
Rready5 ready_src ready5 50
Rready6 ready_src ready6 50
.func bit(level, k) {vdd*((level > (2*k-7)*vrefp/8-(2*k-7)*vrefn/8) ? 1 : 0)}
Vt1 t1_src 0 PWL(
+ 0 0 {decided(0)} 0 {decided(0)+tedge} {bit(vin0,1)} {decided(1)} {bit(vin0,1)}
+ {decided(1)+tedge} {bit(vin1,1)} {decided(2)} {bit(vin1,1)} {decided(2)+tedge} {bit(vin2,1)} {decided(3)} {bit(vin2,1)}
+ {decided(3)+tedge} {bit(vin3,1)} {decided(4)} {bit(vin3,1)} {decided(4)+tedge} {bit(vin4,1)}
+ )
Rt1 t1_src t1 50
Vt2 t2_src 0 PWL(
+ 0 0 {decided(0)} 0 {decided(0)+tedge} {bit(vin0,2)} {decided(1)} {bit(vin0,2)}
+ {decided(1)+tedge} {bit(vin1,2)} {decided(2)} {bit(vin1,2)} {decided(2)+tedge} {bit(vin2,2)} {decided(3)} {bit(vin2,2)}
+ {decided(3)+tedge} {bit(vin3,2)} {decided(4)} {bit(vin3,2)} {decided(4)+tedge} {bit(vin4,2)}
+ )
Rt2 t2_src t2 50
Vt3 t3_src 0 PWL(
+ 0 0 {decided(0)} 0 {decided(0)+tedge} {bit(vin0,3)} {decided(1)} {bit(vin0,3)}
+ {decided(1)+tedge} {bit(vin1,3)} {decided(2)} {bit(vin1,3)} {decided(2)+tedge} {bit(vin2,3)} {decided(3)} {bit(vin2,3)}
+ {decided(3)+tedge} {bit(vin3,3)} {decided(4)} {bit(vin3,3)} {decided(4)+tedge} {bit(vin4,3)}
+ )
Rt3 t3_src t3 50
Vt5 t5_src 0 PWL(
+ 0 0 {decided(0)} 0 {decided(0)+tedge} {bit(vin0,5)} {decided(1)} {bit(vin0,5)}
+ {decided(1)+tedge} {bit(vin1,5)} {decided(2)} {bit(vin1,5)} {decided(2)+tedge} {bit(vin2,5)} {decided(3)} {bit(vin2,5)}
+ {decided(3)+tedge} {bit(vin3,5)} {decided(4)} {bit(vin3,5)} {decided(4)+tedge} {bit(vin4,5)}
+ )
Rt5 t5_src t5 50
Vt6 t6_src 0 PWL(
+ 0 0 {decided(0)} 0 {decided(0)+tedge} {bit(vin0,6)} {decided(1)} {bit(vin0,6)}
+ {decided(1)+tedge} {bit(vin1,6)} {decided(2)} {bit(vin1,6)} {decided(2)+tedge} {bit(vin2,6)} {decided(3)} {bit(vin2,6)}
+ {decided(3)+tedge} {bit(vin3,6)} {decided(4)} {bit(vin3,6)} {decided(4)+tedge} {bit(vin4,6)}
+ )
Rt6 t6_src t6 50

* RECORD
.param nconv=5
.option method=trap

.control
set num_threads=1
save v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(vrefp) v(vrefn) v(vdd) v(phi2_t) v(phi1r_t) v(phi1e_t)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ready1) v(ready4) v(hi1) v(mid1) v(lo1) v(hi2) v(mid2) v(lo2) v(hi3) v(mid3) v(lo3)
+ v(sum_p) v(sum_n) v(xfront.xcaps_p_top0) v(xfront.xcaps_p_top1) v(xfront.xcaps_p_top2) v(xfront.xcaps_p_top3)
+ v(xfront.xcaps_n_top0) v(xfront.xcaps_n_top1) v(xfront.xcaps_n_top2) v(xfront.xcaps_n_top3)
+ v(xfront.xcmp4_plate_p) v(xfront.bottom4_p) v(xfront.xcmp4_plate_n) v(xfront.bottom4_n)
+ v(phil) v(tap3) v(tap5) v(vtap7) v(vtap9) v(tap11) v(tap13)

* As in the stage record, the run starts from every node at zero. The bias and the boot
* capacitors settle within the warm-up conversion.
tran 100p 251n 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata model_hold.txt v(vin_p_src) v(vin_n_src) v(res_p) v(res_n) v(vrefp) v(vrefn) v(vdd) v(phi2_t) v(phi1r_t)
+ v(phi1e_t) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ready1) v(ready4) v(hi1) v(mid1) v(lo1) v(hi2) v(mid2) v(lo2) v(hi3) v(mid3) v(lo3)
+ v(sum_p) v(sum_n) v(xfront.xcaps_p_top0) v(xfront.xcaps_p_top1) v(xfront.xcaps_p_top2) v(xfront.xcaps_p_top3)
+ v(xfront.xcaps_n_top0) v(xfront.xcaps_n_top1) v(xfront.xcaps_n_top2) v(xfront.xcaps_n_top3)
+ v(xfront.xcmp4_plate_p) v(xfront.bottom4_p) v(xfront.xcmp4_plate_n) v(xfront.bottom4_n)
+ v(phil) v(tap3) v(tap5) v(vtap7) v(vtap9) v(tap11) v(tap13)
.endc
.end
