* Sampling record: the stage on a coherent full-scale tone, with its next stage
* The deck that includes it sets cycles and record.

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

* STAGE AND ITS LOAD
Xstage vin_p vin_n res_p res_n t1 t2 t3 t4 t5 t6 phi1 phi1a phi1e phi2 phil
+ vrefp vrefn vcm vcmi ibias vdd vss stage
Xnext res_p res_n phi2 phi2_bar phi2e vcm vcmi vdd vss next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SAVED NETS
* The front is flat in its extraction, so its inner nets are saved by their extracted names
* (xfront.xcmp4_plate_p for xfront.xcmp4.plate_p). The decisions and the residue show that the
* stage converts, and measure/sampling.py reads the rest.
save v(xstage.phi1e_t) v(vin_p_src) v(vin_n_src) v(vin_p) v(vin_n) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(xstage.sum_p) v(xstage.sum_n) v(xstage.gsub_p) v(xstage.gsub_n) v(xstage.xfront.gmdac_p) v(xstage.xfront.gmdac_n)
+ v(xstage.xfront.xcaps_p_top0) v(xstage.xfront.xcaps_p_top1) v(xstage.xfront.xcaps_p_top2) v(xstage.xfront.xcaps_p_top3)
+ v(xstage.xfront.xcaps_n_top0) v(xstage.xfront.xcaps_n_top1) v(xstage.xfront.xcaps_n_top2) v(xstage.xfront.xcaps_n_top3)
+ v(xstage.xsub.xrow.xsampling1.plate_p) v(xstage.xsub.xrow.xsampling1.plate_n) v(xstage.xsub.xrow.bottom1_p) v(xstage.xsub.xrow.bottom1_n) v(xstage.xsub.g1_p) v(xstage.xsub.g1_n)
+ v(xstage.xsub.xrow.xsampling2.plate_p) v(xstage.xsub.xrow.xsampling2.plate_n) v(xstage.xsub.xrow.bottom2_p) v(xstage.xsub.xrow.bottom2_n) v(xstage.xsub.g2_p) v(xstage.xsub.g2_n)
+ v(xstage.xsub.xrow.xsampling3.plate_p) v(xstage.xsub.xrow.xsampling3.plate_n) v(xstage.xsub.xrow.bottom3_p) v(xstage.xsub.xrow.bottom3_n) v(xstage.xsub.g3_p) v(xstage.xsub.g3_n)
+ v(xstage.xfront.xcmp4_plate_p) v(xstage.xfront.xcmp4_plate_n) v(xstage.xfront.bottom4_p) v(xstage.xfront.bottom4_n) v(xstage.g4_p) v(xstage.g4_n)
+ v(xstage.xsub.xrow.xsampling5.plate_p) v(xstage.xsub.xrow.xsampling5.plate_n) v(xstage.xsub.xrow.bottom5_p) v(xstage.xsub.xrow.bottom5_n) v(xstage.xsub.g5_p) v(xstage.xsub.g5_n)
+ v(xstage.xsub.xrow.xsampling6.plate_p) v(xstage.xsub.xrow.xsampling6.plate_n) v(xstage.xsub.xrow.bottom6_p) v(xstage.xsub.xrow.bottom6_n) v(xstage.xsub.g6_p) v(xstage.xsub.g6_n)
* TONE RECORD
* The run starts from every node at zero, because the operating point of the whole stage does
* not converge at slow_cold. The table keeps the simulator's own time points, because the
* sampling instant is found on the phi1e_t edge.
tran 0.5n $&record_stop uic
wrdata sampling.txt v(xstage.phi1e_t) v(vin_p_src) v(vin_n_src) v(vin_p) v(vin_n) v(res_p) v(res_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(xstage.sum_p) v(xstage.sum_n) v(xstage.gsub_p) v(xstage.gsub_n) v(xstage.xfront.gmdac_p) v(xstage.xfront.gmdac_n)
+ v(xstage.xfront.xcaps_p_top0) v(xstage.xfront.xcaps_p_top1) v(xstage.xfront.xcaps_p_top2) v(xstage.xfront.xcaps_p_top3)
+ v(xstage.xfront.xcaps_n_top0) v(xstage.xfront.xcaps_n_top1) v(xstage.xfront.xcaps_n_top2) v(xstage.xfront.xcaps_n_top3)
+ v(xstage.xsub.xrow.xsampling1.plate_p) v(xstage.xsub.xrow.xsampling1.plate_n) v(xstage.xsub.xrow.bottom1_p) v(xstage.xsub.xrow.bottom1_n) v(xstage.xsub.g1_p) v(xstage.xsub.g1_n)
+ v(xstage.xsub.xrow.xsampling2.plate_p) v(xstage.xsub.xrow.xsampling2.plate_n) v(xstage.xsub.xrow.bottom2_p) v(xstage.xsub.xrow.bottom2_n) v(xstage.xsub.g2_p) v(xstage.xsub.g2_n)
+ v(xstage.xsub.xrow.xsampling3.plate_p) v(xstage.xsub.xrow.xsampling3.plate_n) v(xstage.xsub.xrow.bottom3_p) v(xstage.xsub.xrow.bottom3_n) v(xstage.xsub.g3_p) v(xstage.xsub.g3_n)
+ v(xstage.xfront.xcmp4_plate_p) v(xstage.xfront.xcmp4_plate_n) v(xstage.xfront.bottom4_p) v(xstage.xfront.bottom4_n) v(xstage.g4_p) v(xstage.g4_n)
+ v(xstage.xsub.xrow.xsampling5.plate_p) v(xstage.xsub.xrow.xsampling5.plate_n) v(xstage.xsub.xrow.bottom5_p) v(xstage.xsub.xrow.bottom5_n) v(xstage.xsub.g5_p) v(xstage.xsub.g5_n)
+ v(xstage.xsub.xrow.xsampling6.plate_p) v(xstage.xsub.xrow.xsampling6.plate_n) v(xstage.xsub.xrow.bottom6_p) v(xstage.xsub.xrow.bottom6_n) v(xstage.xsub.g6_p) v(xstage.xsub.g6_n)
.endc
