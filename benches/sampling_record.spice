* Sampling record: charge held by the MDAC and the six comparator sampling networks on a coherent full-scale tone
* The deck that includes it sets cycles and record, and provides sampling_front.

* TONE AND STEP
* 1.0 Vpp differential. A 100 mV differential step is added for 6 ns inside the track phase of
* the second conversion, where it measures each path's time constant and is gone 7 ns before
* the sampling instant.
.param fin={cycles/record/50n} amp=0.25 step=0.1 tstep_at={tstart+2*tper+10n} tstep_off={tstep_at+6n}
.param warmup=3
.csparam record_stop={tstart+(warmup+record)*50n+1n}
Vtone_p tone_p 0 SIN({vcm} {amp} {fin})
Vstep_p vin_p_src tone_p PWL(0 0 {tstep_at} 0 {tstep_at+10p} {step/2} {tstep_off} {step/2} {tstep_off+10p} 0)
Rvin_p vin_p_src vin_p 25
Vtone_n tone_n 0 SIN({vcm} {-amp} {fin})
Vstep_n vin_n_src tone_n PWL(0 0 {tstep_at} 0 {tstep_at+10p} {-step/2} {tstep_off} {-step/2} {tstep_off+10p} 0)
Rvin_n vin_n_src vin_n 25

* CLOCKS, BIAS AND LADDER
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n phil_t phil_n
+ phi1r_t phi1r_n vdd vss clock_buffers
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias
Xladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss ladder

* DECISIONS
* The comparators' decisions are replaced by the thermometer code of the tone at each sampling
* instant (23.1 ns into the conversion), so the residue stays inside the amplifier's range.
* Conversion k's code is set 10 ns into it, while the DAC selects are idle, with a 100 ps ramp.
.func conversion() {floor((time - tstart - 10n + 50p)/50n)}
.func ramp() {min(1, (time - tstart - 10n + 50p - 50n*conversion())/100p)}
.func tone(k) {2*amp*sin(2*3.14159265358979*fin*(tstart + k*50n + 23.1n))}
.func code(k, threshold) {tone(k) > threshold ? 1 : 0}
.func decision(threshold) {vdd*(code(conversion() - 1, threshold) + (code(conversion(), threshold) - code(conversion() - 1, threshold))*ramp())}
Bt1 t1_src 0 V={decision(-0.3125)}
Rt1 t1_src t1 50
Bt2 t2_src 0 V={decision(-0.1875)}
Rt2 t2_src t2 50
Bt3 t3_src 0 V={decision(-0.0625)}
Rt3 t3_src t3 50
Bt4 t4_src 0 V={decision(0.0625)}
Rt4 t4_src t4 50
Bt5 t5_src 0 V={decision(0.1875)}
Rt5 t5_src t5 50
Bt6 t6_src 0 V={decision(0.3125)}
Rt6 t6_src t6 50

* DAC SELECTS
Xdac t1 t2 t3 t4 t5 t6 vdd vdd vdd vdd vdd vdd phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic

* DEVICE UNDER TEST
Xfront vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n tap9 tap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_front

* OTHER COMPARATORS
Xrow vin_p vin_n gsub_p gsub_n tap3 tap5 tap7 tap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_row

* PREAMP LOADS
* Wired as in the comparator: gates crossed, each auto-zero port on the drain its gate drives.
Xpreamp1 g1_n g1_p outp1 outn1 outn1 outp1 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp2 g2_n g2_p outp2 outn2 outn2 outp2 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp3 g3_n g3_p outp3 outn3 outn3 outp3 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp4 g4_n g4_p outp4 outn4 outn4 outp4 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp5 g5_n g5_p outp5 outn5 outn5 outp5 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp6 g6_n g6_p outp6 outn6 outn6 outp6 phi1a_t phi1a_n vbn_cmp vdd vss preamp

* RESIDUE AMPLIFIER AND NEXT STAGE
* Connected as in the stage: the p-side feedback capacitor hangs on res_p.
Xamp sum_n sum_p res_p res_n vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n vcmi vbp vcasp vcasn vbn vdd vss mdac_amp
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi1e_t) v(vin_p_src) v(vin_n_src) v(sum_p) v(sum_n) v(res_p) v(res_n)
+ v(xfront.xcaps_p.top0) v(xfront.xcaps_p.top1) v(xfront.xcaps_p.top2) v(xfront.xcaps_p.top3)
+ v(xfront.xcaps_n.top0) v(xfront.xcaps_n.top1) v(xfront.xcaps_n.top2) v(xfront.xcaps_n.top3)
+ v(xrow.xsampling1.plate_p) v(xrow.xsampling1.bottom_p) v(xrow.xsampling1.plate_n) v(xrow.xsampling1.bottom_n)
+ v(xrow.xsampling2.plate_p) v(xrow.xsampling2.bottom_p) v(xrow.xsampling2.plate_n) v(xrow.xsampling2.bottom_n)
+ v(xrow.xsampling3.plate_p) v(xrow.xsampling3.bottom_p) v(xrow.xsampling3.plate_n) v(xrow.xsampling3.bottom_n)
+ v(xfront.xcmp4.plate_p) v(xfront.xcmp4.bottom_p) v(xfront.xcmp4.plate_n) v(xfront.xcmp4.bottom_n)
+ v(xrow.xsampling5.plate_p) v(xrow.xsampling5.bottom_p) v(xrow.xsampling5.plate_n) v(xrow.xsampling5.bottom_n)
+ v(xrow.xsampling6.plate_p) v(xrow.xsampling6.bottom_p) v(xrow.xsampling6.plate_n) v(xrow.xsampling6.bottom_n)

* TONE RECORD
* The run starts from every node at zero, because the operating point with the amplifier in
* place does not converge at slow_cold. The table keeps the simulator's own time points,
* because the sampling instant is found on the phi1e_t edge.
tran 0.5n $&record_stop uic
wrdata sampling.txt v(phi1e_t) v(vin_p_src) v(vin_n_src) v(sum_p) v(sum_n) v(res_p) v(res_n)
+ v(xfront.xcaps_p.top0) v(xfront.xcaps_p.top1) v(xfront.xcaps_p.top2) v(xfront.xcaps_p.top3)
+ v(xfront.xcaps_n.top0) v(xfront.xcaps_n.top1) v(xfront.xcaps_n.top2) v(xfront.xcaps_n.top3)
+ v(xrow.xsampling1.plate_p) v(xrow.xsampling1.bottom_p) v(xrow.xsampling1.plate_n) v(xrow.xsampling1.bottom_n)
+ v(xrow.xsampling2.plate_p) v(xrow.xsampling2.bottom_p) v(xrow.xsampling2.plate_n) v(xrow.xsampling2.bottom_n)
+ v(xrow.xsampling3.plate_p) v(xrow.xsampling3.bottom_p) v(xrow.xsampling3.plate_n) v(xrow.xsampling3.bottom_n)
+ v(xfront.xcmp4.plate_p) v(xfront.xcmp4.bottom_p) v(xfront.xcmp4.plate_n) v(xfront.xcmp4.bottom_n)
+ v(xrow.xsampling5.plate_p) v(xrow.xsampling5.bottom_p) v(xrow.xsampling5.plate_n) v(xrow.xsampling5.bottom_n)
+ v(xrow.xsampling6.plate_p) v(xrow.xsampling6.bottom_p) v(xrow.xsampling6.plate_n) v(xrow.xsampling6.bottom_n)
.endc
