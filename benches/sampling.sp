* Sampling bench: MDAC against the six comparator sampling networks on a coherent full-scale tone
.include $ROOT/spice/sampling_front.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice

* TONE
* M = 12 cycles in N = 49 conversions at 20 MS/s, 1.0 Vpp differential. The step source is
* zero here and is used by the second run, which measures the time constants.
.param fin={12/49/tper} amp=0.25 step=0 tstep_at={tstart+tper+10n}
Vtone_p tone_p 0 SIN({vcm} {amp} {fin})
Vstep_p vin_p_src tone_p PWL(0 0 {tstep_at} 0 {tstep_at+10p} {step/2})
Rvin_p vin_p_src vin_p 25
Vtone_n tone_n 0 SIN({vcm} {-amp} {fin})
Vstep_n vin_n_src tone_n PWL(0 0 {tstep_at} 0 {tstep_at+10p} {-step/2})
Rvin_n vin_n_src vin_n 25

* CLOCKS AND BIAS
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n phil_t phil_n
+ phi1r_t phi1r_n vdd vss clock_buffers
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias
Xladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss ladder

* DAC SELECTS
* A fixed mid code (D = 0) puts every DAC capacitor on vcm in hold, so each track phase
* starts from a plate at vcm as it would near mid-scale.
Xdac vdd vdd vdd vss vss vss vdd vdd vdd vdd vdd vdd phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic

* DEVICE UNDER TEST
Xfront vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n tap9 tap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_front

* OTHER COMPARATORS
Xsampling1 vin_p vin_n gsub_p gsub_n tap3 tap13 g1_p g1_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling2 vin_p vin_n gsub_p gsub_n tap5 tap11 g2_p g2_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling3 vin_p vin_n gsub_p gsub_n tap7 tap9 g3_p g3_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling5 vin_p vin_n gsub_p gsub_n tap11 tap5 g5_p g5_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling6 vin_p vin_n gsub_p gsub_n tap13 tap3 g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* PREAMP LOADS
* Wired as in the comparator: gates crossed, each auto-zero port on the drain its gate drives.
Xpreamp1 g1_n g1_p outp1 outn1 outn1 outp1 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp2 g2_n g2_p outp2 outn2 outn2 outp2 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp3 g3_n g3_p outp3 outn3 outn3 outp3 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp4 g4_n g4_p outp4 outn4 outn4 outp4 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp5 g5_n g5_p outp5 outn5 outn5 outp5 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp6 g6_n g6_p outp6 outn6 outn6 outp6 phi1a_t phi1a_n vbn_cmp vdd vss preamp

* RESIDUE LOAD
* About 1 kohm to vcm stands for the amplifier output that Cf meets in hold.
Xres_p res_p vcm vss rppd w=1e-6 l=3.6e-6 m=1 b=0
Xres_n res_n vcm vss rppd w=1e-6 l=3.6e-6 m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xfront.xcaps_p.top0) v(xfront.xcaps_p.top1) v(xfront.xcaps_p.top2) v(xfront.xcaps_p.top3) v(sum_p)
+ v(xfront.xcaps_n.top0) v(xfront.xcaps_n.top1) v(xfront.xcaps_n.top2) v(xfront.xcaps_n.top3) v(sum_n)
+ v(xsampling1.plate_p) v(xsampling1.bottom_p) v(xsampling1.plate_n) v(xsampling1.bottom_n)
+ v(xsampling2.plate_p) v(xsampling2.bottom_p) v(xsampling2.plate_n) v(xsampling2.bottom_n)
+ v(xsampling3.plate_p) v(xsampling3.bottom_p) v(xsampling3.plate_n) v(xsampling3.bottom_n)
+ v(xfront.xcmp4.plate_p) v(xfront.xcmp4.bottom_p) v(xfront.xcmp4.plate_n) v(xfront.xcmp4.bottom_n)
+ v(xsampling5.plate_p) v(xsampling5.bottom_p) v(xsampling5.plate_n) v(xsampling5.bottom_n)
+ v(xsampling6.plate_p) v(xsampling6.bottom_p) v(xsampling6.plate_n) v(xsampling6.bottom_n)

* TONE RECORD
* 3 warm-up conversions and 49 recorded, put on a 0.5 ns grid so every sampled value
* (24.5 ns into its conversion) falls on a grid point.
tran 0.5n 2601n
linearize
wrdata sampling.txt v(xfront.xcaps_p.top0) v(xfront.xcaps_p.top1) v(xfront.xcaps_p.top2) v(xfront.xcaps_p.top3) v(sum_p)
+ v(xfront.xcaps_n.top0) v(xfront.xcaps_n.top1) v(xfront.xcaps_n.top2) v(xfront.xcaps_n.top3) v(sum_n)
+ v(xsampling1.plate_p) v(xsampling1.bottom_p) v(xsampling1.plate_n) v(xsampling1.bottom_n)
+ v(xsampling2.plate_p) v(xsampling2.bottom_p) v(xsampling2.plate_n) v(xsampling2.bottom_n)
+ v(xsampling3.plate_p) v(xsampling3.bottom_p) v(xsampling3.plate_n) v(xsampling3.bottom_n)
+ v(xfront.xcmp4.plate_p) v(xfront.xcmp4.bottom_p) v(xfront.xcmp4.plate_n) v(xfront.xcmp4.bottom_n)
+ v(xsampling5.plate_p) v(xsampling5.bottom_p) v(xsampling5.plate_n) v(xsampling5.bottom_n)
+ v(xsampling6.plate_p) v(xsampling6.bottom_p) v(xsampling6.plate_n) v(xsampling6.bottom_n)

* TIME CONSTANTS
* A 100 mV differential step 10 ns into the second track phase, tone off. The time constant
* is the time to 63.2 % of the step across Cu1 and across comparator 1's C_S,signal.
alterparam amp=0
alterparam step=0.1
reset
tran 20p 71n
let mdac = v(xfront.xcaps_p.top1) - v(sum_p) - v(xfront.xcaps_n.top1) + v(sum_n)
let sub = v(xsampling1.plate_p) - v(xsampling1.bottom_p) - v(xsampling1.plate_n) + v(xsampling1.bottom_n)
meas tran mdac_start find mdac at=60.9n
meas tran mdac_end find mdac at=71n
meas tran sub_start find sub at=60.9n
meas tran sub_end find sub at=71n
let mdac_level = mdac_start + 0.632*(mdac_end - mdac_start)
let sub_level = sub_start + 0.632*(sub_end - sub_start)
meas tran mdac_cross when mdac=mdac_level cross=1 from=61n
meas tran sub_cross when sub=sub_level cross=1 from=61n
let tau_mdac_ps = 1e12*(mdac_cross - 61.005e-9)
let tau_sub_ps = 1e12*(sub_cross - 61.005e-9)
let mdac_step_mv = 1000*(mdac_end - mdac_start)
let sub_step_mv = 1000*(sub_end - sub_start)
print tau_mdac_ps tau_sub_ps mdac_step_mv sub_step_mv
.endc
.end
