* Stability bench: residue amplifier in hold and in its null loop, CMFB loop, preamp auto-zero loop
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/next_stage.spice

* BENCH CLOCKS
* With phase1 = 0 the cycle starts in hold, so the operating point of the AC runs is the
* hold state; with phase1 = 1 it is the auto-zero state of phi1, after phi1r has ended.
.param tedge=100p tper=50n phase1=0
.param on1={vdd*phase1} off1={vdd*(1-phase1)}
Vphi1 phi1_src 0 PULSE({on1} {off1} {25n-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1 phi1_src phi1 50
Vphi1a phi1a_src 0 PULSE({on1} {off1} {25n-tedge/2} {tedge} {tedge} {22.5n-tedge} {tper})
Rphi1a phi1a_src phi1a 50
Vphi1e phi1e_src 0 PULSE({on1} {off1} {25n-tedge/2} {tedge} {tedge} {23.0n-tedge} {tper})
Rphi1e phi1e_src phi1e 50
Vphi2 phi2_src 0 PULSE({off1} {on1} {23.5n-tedge/2} {tedge} {tedge} {26.5n-tedge} {tper})
Rphi2 phi2_src phi2 50
* The latch stays in reset, as the preamp's load in auto-zero.
Vphil phil_src 0 DC 0
Rphil phil_src phil 50
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers

* BIAS
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias

* INPUT
Vvin_p vin_p_src 0 {vcm}
Rvin_p vin_p_src vin_p 25
Vvin_n vin_n_src 0 {vcm}
Rvin_n vin_n_src vin_n 25

* MDAC WITHOUT THE COMPARATOR
* Wired as in the sampling front. The decisions are held at D = 0 (comparators 1 to 3 high,
* 4 to 6 low, every one ready), so dac_logic sends every capacitor to vcm in phi2.
Xdac vdd vdd vdd vss vss vss vdd vdd vdd vdd vdd vdd phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic
xboot_mdac_p vin_p gmdac_p phi1_t phi1_n vdd vss bootstrap_switch
xboot_mdac_n vin_n gmdac_n phi1_t phi1_n vdd vss bootstrap_switch
xcaps_p vin_p gmdac_p sum_p sum_n res_p vrefp vcm vrefn vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps
xcaps_n vin_n gmdac_n sum_n sum_p res_n vrefn vcm vrefp vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps

* AMPLIFIER
* As in the stage: the p-side feedback capacitor hangs on res_p, so sum_n drives inp.
Xamp ainp ainn res_p res_n vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n
+ vcmi vbp vcasp vcasn vbn vdd vss mdac_amp

* NEXT STAGE
Xnext res_p res_n phi2_t phi2_n phi2_t vcm vcmi vdd vss next_stage

* LOOP PROBES
* A zero-volt source in series with each amplifier input and a current source on the
* network side give the double-injection loop gain, loading included.
.param dm_v=0 dm_i=0
Vprobe_p ainp sum_n DC 0 AC {dm_v}
Vprobe_n ainn sum_p DC 0 AC {-dm_v}
Iprobe_p 0 sum_n DC 0 AC {dm_i}
Iprobe_n 0 sum_p DC 0 AC {-dm_i}

* DC CLOSURE
* In hold the summing nodes and the CMFB node see only capacitors and gates. Large inductors
* close both loops at DC at the levels the switched capacitors hold, and are open at
* every frequency of the AC runs. Each input takes a tenth of the opposite output, so
* the input common mode barely follows the output and cannot starve the tail.
* The transient runs with 1 MH because 1 TH stops its first time point, and over
* 72 ns a 1 MH inductor passes too little charge to move any level.
.param lclose=1e6
.param in_level={vcmi} out_level={vcm} cmfb_level={vcmi} swing=0
Vfix_p fix_p 0 DC {(10*in_level-out_level)/9+swing/18}
Vfix_n fix_n 0 DC {(10*in_level-out_level)/9-swing/18}
Lopen_p res_n tenth_op {lclose}
Rtenth_op tenth_op tenth_p 9e6
Rfix_p fix_p tenth_p 1e6
Lclose_p tenth_p ainp {lclose}
Lopen_n res_p tenth_on {lclose}
Rtenth_on tenth_on tenth_n 9e6
Rfix_n fix_n tenth_n 1e6
Lclose_n tenth_n ainn {lclose}
Lsense_p res_p sense_p {lclose}
Rsense_p sense_p sense_cm 1e6
Lsense_n res_n sense_n {lclose}
Rsense_n sense_n sense_cm 1e6
Vshift_cm shift_cm sense_cm DC {cmfb_level-out_level}
Lclose_cm shift_cm xamp.cmfb {lclose}

* COMMON-MODE INJECTION
* The common-mode loop runs both through the CMFB capacitors and through Cf into the input
* pair, and both paths start at the outputs inside the amplifier. Its loop gain therefore
* comes from the common-mode output impedance as it is, and with the CMFB node and both
* inputs held by large capacitors, which kills both paths.
.param cm_out=0 hold=1e-18
Icm_p 0 res_p DC 0 AC {cm_out}
Icm_n 0 res_n DC 0 AC {cm_out}
Chold_cmfb xamp.cmfb 0 {hold}
Chold_p ainp 0 {hold}
Chold_n ainn 0 {hold}

* NULL-LOOP INJECTION
* The null loop closes inside the amplifier, from each output through its switch onto the
* gate of the null pair, so it has no pin to break. Its loop gain comes from the differential
* output impedance as it is and with both null gates held by large capacitors. Holding the
* gates hangs the switches from the outputs to ground, so the script takes that load back
* out with the current through each holding capacitor and the gate-to-output ratio of the
* closed run.
.param null_out=0 null_hold=1e-18
Inull_p 0 res_p DC 0 AC {null_out}
Inull_n 0 res_n DC 0 AC {-null_out}
Cnull_p xamp.null_p null_sense_p {null_hold}
Vnull_sense_p null_sense_p 0 DC 0
Cnull_n xamp.null_n null_sense_n {null_hold}
Vnull_sense_n null_sense_n 0 DC 0

* NULL GATES IN HOLD
* In hold the null gates see only their capacitors and gates. Each is closed at DC, as the
* summing nodes are, at the level the transient left on it. The closure is opened for the
* runs in phi1, where the switches drive the gates.
.param null_p_level={vcm} null_n_level={vcm} null_close=1
Vnull_level_p null_level_p 0 DC {null_p_level}
Rnull_close_p null_level_p null_close_p {null_close}
Lnull_close_p null_close_p xamp.null_p {lclose}
Vnull_level_n null_level_n 0 DC {null_n_level}
Rnull_close_n null_level_n null_close_n {null_close}
Lnull_close_n null_close_n xamp.null_n {lclose}

* PREAMP IN AUTO-ZERO
* Comparator 4's sampling network and preamp, wired as in the comparator, with a probe
* between each auto-zero port and the drain it returns to. The input switches are driven by
* the sub-ADC path's two bootstrap generators, in track as phi1 sets them.
.param pre_v=0 pre_i=0
xboot_sub_p vin_p gsub_p phi1_t phi1_n vdd vss bootstrap_switch
xboot_sub_n vin_n gsub_n phi1_t phi1_n vdd vss bootstrap_switch
xcmp vin_p vin_n gsub_p gsub_n vtap9 vtap7 g_p g_n bottom_p bottom_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xladder vrefp vrefn tap3 tap5 vtap7 vtap9 tap11 tap13 vss ladder
Xpreamp g_n g_p pre_p pre_n az_p az_n phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xlatch pre_p pre_n phil_t q qb ready vdd vss latch
Vaz_p az_p pre_n DC 0 AC {pre_v}
Vaz_n az_n pre_p DC 0 AC {-pre_v}
Iaz_p 0 pre_n DC 0 AC {pre_i}
Iaz_n 0 pre_p DC 0 AC {-pre_i}

* BOOSTED GATES IN TRACK
* An AC operating point leaves the boot capacitors empty, so the input switches would sit
* below their boosted level, or off, where tracking boosts them on. For the runs in phi1 each
* boosted gate is closed at DC at the level that the transient held in track.
.param gate_close=1e15 gmdac_p_level=0 gmdac_n_level=0 gsub_p_level=0 gsub_n_level=0
Vgate_level_mp gate_level_mp 0 DC {gmdac_p_level}
Rgate_close_mp gate_level_mp gate_close_mp {gate_close}
Lgate_close_mp gate_close_mp gmdac_p {lclose}
Vgate_level_mn gate_level_mn 0 DC {gmdac_n_level}
Rgate_close_mn gate_level_mn gate_close_mn {gate_close}
Lgate_close_mn gate_close_mn gmdac_n {lclose}
Vgate_level_sp gate_level_sp 0 DC {gsub_p_level}
Rgate_close_sp gate_level_sp gate_close_sp {gate_close}
Lgate_close_sp gate_close_sp gsub_p {lclose}
Vgate_level_sn gate_level_sn 0 DC {gsub_n_level}
Rgate_close_sn gate_level_sn gate_close_sn {gate_close}
Lgate_close_sn gate_close_sn gsub_n {lclose}

* The comparator's plates and preamp gates float in hold, where only the amplifier is measured.
* At slow_cold the AC operating points fail with 1e12 ohm. 1e11 ohm is still 150 times the
* impedance of 1 pF at 1 kHz, the lowest frequency read.
.option rshunt=1e11
.nodeset v(res_p)={vcm} v(res_n)={vcm} v(ainp)={vcmi} v(ainn)={vcmi} v(xamp.cmfb)={vcmi} v(q)={vdd} v(qb)=0

.control
set num_threads=1
save v(res_p) v(res_n) v(ainp) v(ainn) v(sum_p) v(sum_n) v(xamp.cmfb) i(vvdd) i(vprobe_p) i(vprobe_n)
+ v(pre_p) v(pre_n) v(az_p) v(az_n) i(vaz_p) i(vaz_n) v(xamp.null_p) v(xamp.null_n)
+ i(vnull_sense_p) i(vnull_sense_n) v(gmdac_p) v(gmdac_n) v(gsub_p) v(gsub_n)

* SETTLED LEVELS FROM A SHORT TRANSIENT
tran 50p 72n
let out_mid = (v(res_p)+v(res_n))/2
let in_mid = (v(ainp)+v(ainn))/2
let out_dm = v(res_p)-v(res_n)
meas tran out_cm avg out_mid from=65n to=72n
meas tran in_cm avg in_mid from=65n to=72n
meas tran cmfb_cm avg v(xamp.cmfb) from=65n to=72n
meas tran out_diff avg out_dm from=65n to=72n
meas tran null_p_held avg v(xamp.null_p) from=65n to=72n
meas tran null_n_held avg v(xamp.null_n) from=65n to=72n
meas tran idd avg i(vvdd) from=22n to=72n
* phi1 runs from 25 ns to 48.5 ns, phi1r ends at 26.5 ns
meas tran gmdac_p_track avg v(gmdac_p) from=40n to=47n
meas tran gmdac_n_track avg v(gmdac_n) from=40n to=47n
meas tran gsub_p_track avg v(gsub_p) from=40n to=47n
meas tran gsub_n_track avg v(gsub_n) from=40n to=47n
echo "tran_gate_track_v = $&gmdac_p_track"
echo "tran_out_cm_v = $&out_cm"
echo "tran_in_cm_v = $&in_cm"
echo "tran_cmfb_v = $&cmfb_cm"
echo "tran_out_diff_v = $&out_diff"
let supply = -1000*idd
echo "supply_ma = $&supply"
alterparam in_level = $&in_cm
alterparam out_level = $&out_cm
alterparam cmfb_level = $&cmfb_cm
alterparam null_p_level = $&null_p_held
alterparam null_n_level = $&null_n_held
alterparam gmdac_p_level = $&gmdac_p_track
alterparam gmdac_n_level = $&gmdac_n_track
alterparam gsub_p_level = $&gsub_p_track
alterparam gsub_n_level = $&gsub_n_track

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alterparam lclose = 1e12
alterparam dm_v = 1
reset
ac dec 40 1k 10G
let vx = v(sum_n)-v(sum_p)
let vy = v(ainp)-v(ainn)
let vo = v(res_p)-v(res_n)
let iyv = -(i(vprobe_p)-i(vprobe_n))
alterparam dm_v = 0
alterparam dm_i = 1
reset
ac dec 40 1k 10G
let iy = -(i(vprobe_p)-i(vprobe_n))
let ix = 2-iy
let vyi = v(ainp)-v(ainn)
let voi = v(res_p)-v(res_n)
set wr_singlescale
set wr_vecnames
wrdata stability_dm.txt ac1.vx ac1.vy ac1.vo ac1.iyv iy ix vyi voi

* GAIN AT +-0.25 V PER SIDE
* The null gates are held by large capacitors here. At 105 C the leakage of the open null
* switches lets the held gates follow the outputs below about 10 kHz, which pulls the gain
* at 1 kHz down by 17 dB, while within one hold phase they move by a fraction of a millivolt.
alterparam dm_i = 0
alterparam dm_v = 1
alterparam swing = 0.5
alterparam null_hold = 1
reset
ac dec 10 1k 10k
wrdata stability_a0.txt v(ainp)-v(ainn) v(res_p)-v(res_n)
alterparam dm_v = 0
alterparam swing = 0
alterparam null_hold = 1e-18

* COMMON-MODE LOOP, OUTPUT IMPEDANCE AS IT IS AND WITH THE LOOP HELD
alterparam cm_out = 1
reset
ac dec 40 1k 10G
let zclosed = (v(res_p)+v(res_n))/2
alterparam hold = 1
reset
ac dec 40 1k 10G
let zheld = (v(res_p)+v(res_n))/2
wrdata stability_cm.txt ac4.zclosed zheld

* PHI1 STATE
alterparam cm_out = 0
alterparam hold = 1e-18
alterparam phase1 = 1
alterparam null_close = 1e15
alterparam gate_close = 1

* NULL LOOP, OUTPUT IMPEDANCE AS IT IS AND WITH THE NULL GATES HELD
alterparam null_out = 1
reset
ac dec 40 1k 10G
let znull = (v(res_p)-v(res_n))/2
let gnull = (v(xamp.null_n)-v(xamp.null_p))/2
alterparam null_hold = 1
reset
ac dec 40 1k 10G
let znull_held = (v(res_p)-v(res_n))/2
let ynull = (i(vnull_sense_n)-i(vnull_sense_p))/(v(res_p)-v(res_n))
wrdata stability_null.txt ac6.znull ac6.gnull znull_held ynull

* PREAMP AUTO-ZERO LOOP
alterparam null_out = 0
alterparam null_hold = 1e-18
alterparam pre_v = 1
reset
ac dec 40 1k 10G
let vx = v(pre_n)-v(pre_p)
let vy = v(az_p)-v(az_n)
alterparam pre_v = 0
alterparam pre_i = 1
reset
ac dec 40 1k 10G
let iy = -(i(vaz_p)-i(vaz_n))
let ix = 2-iy
wrdata stability_preamp.txt ac8.vx ac8.vy iy ix
.endc
