* Stability bench: residue amplifier in hold, CMFB loop, preamp auto-zero loop
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/next_stage.spice

* BIAS
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias

* CLOCKS
* The cycle starts in hold, so the operating point of the AC runs is the hold state.
Vphi2t phi2t_src 0 PULSE({vdd} 0 {23.5n-tedge/2} {tedge} {tedge} {26.5n-tedge} {tper})
Rphi2t phi2t_src phi2_t 50
Vphi2n phi2n_src 0 PULSE(0 {vdd} {23.5n-tedge/2} {tedge} {tedge} {26.5n-tedge} {tper})
Rphi2n phi2n_src phi2_n 50
Vphi1t phi1t_src 0 PULSE(0 {vdd} {25n-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1t phi1t_src phi1_t 50
Vphi1n phi1n_src 0 PULSE({vdd} 0 {25n-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1n phi1n_src phi1_n 50

* AMPLIFIER
Xamp ainp ainn outp outn vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n vcmi vbp vcasp vcasn vbn vdd vss mdac_amp

* HOLD NETWORK, P SIDE
* Cf from outn, three DAC capacitors to a reference, bottom-plate switch to vcmi
Xcf_p topf_p netp cap_cmim w=12.85u l=12.85u
Xtgf_np outn phi2_t topf_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtgf_pp outn phi2_n topf_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xsmp_np vcm phi1_t topf_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xsmp_pp vcm phi1_n topf_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xdac1_p dtop1_p netp cap_cmim w=12.85u l=12.85u
Xdac2_p dtop2_p netp cap_cmim w=12.85u l=12.85u
Xdac3_p dtop3_p netp cap_cmim w=12.85u l=12.85u
Xtg1_np vcm vdd dtop1_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg1_pp vcm vss dtop1_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xtg2_np vrefp vdd dtop2_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg2_pp vrefp vss dtop2_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xtg3_np vrefn vdd dtop3_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg3_pp vrefn vss dtop3_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xbot_p netp phi1_t vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
Cw_sump netp 0 5f

* HOLD NETWORK, N SIDE
Xcf_n topf_n netn cap_cmim w=12.85u l=12.85u
Xtgf_nn outp phi2_t topf_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtgf_pn outp phi2_n topf_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xsmp_nn vcm phi1_t topf_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xsmp_pn vcm phi1_n topf_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xdac1_n dtop1_n netn cap_cmim w=12.85u l=12.85u
Xdac2_n dtop2_n netn cap_cmim w=12.85u l=12.85u
Xdac3_n dtop3_n netn cap_cmim w=12.85u l=12.85u
Xtg1_nn vcm vdd dtop1_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg1_pn vcm vss dtop1_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xtg2_nn vrefn vdd dtop2_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg2_pn vrefn vss dtop2_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xtg3_nn vrefp vdd dtop3_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtg3_pn vrefp vss dtop3_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xbot_n netn phi1_t vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
Cw_sumn netn 0 5f

* NEXT STAGE
* It tracks for the whole run, as it does in hold.
Xnext outp outn phi2_t phi2_n phi2_t vcm vcmi vdd vss next_stage

* LOOP PROBES
* A zero-volt source in series with each amplifier input and a current source on the
* network side give the double-injection loop gain, loading included.
.param dm_v=0 dm_i=0
Vprobe_p ainp netp DC 0 AC {dm_v}
Vprobe_n ainn netn DC 0 AC {-dm_v}
Iprobe_p 0 netp DC 0 AC {dm_i}
Iprobe_n 0 netn DC 0 AC {-dm_i}

* DC CLOSURE
* The summing nodes and the CMFB node see only capacitors and gates. Large inductors
* close both loops at DC at the levels the switched capacitors hold, and are open at
* every frequency of the AC runs. Each input takes a tenth of the opposite output, so
* the input common mode barely follows the output and cannot starve the tail.
* The transient runs with 1 MH because 1 TH stops its first time point, and over
* 222 ns a 1 MH inductor passes too little charge to move any level.
.param lclose=1e6
.param in_level={vcmi} out_level={vcm} cmfb_level={vcmi} swing=0
Vfix_p fix_p 0 DC {(10*in_level-out_level)/9+swing/18}
Vfix_n fix_n 0 DC {(10*in_level-out_level)/9-swing/18}
Lopen_p outn tenth_op {lclose}
Rtenth_op tenth_op tenth_p 9e6
Rfix_p fix_p tenth_p 1e6
Lclose_p tenth_p ainp {lclose}
Lopen_n outp tenth_on {lclose}
Rtenth_on tenth_on tenth_n 9e6
Rfix_n fix_n tenth_n 1e6
Lclose_n tenth_n ainn {lclose}
Lsense_p outp sense_p {lclose}
Rsense_p sense_p sense_cm 1e6
Lsense_n outn sense_n {lclose}
Rsense_n sense_n sense_cm 1e6
Vshift_cm shift_cm sense_cm DC {cmfb_level-out_level}
Lclose_cm shift_cm xamp.cmfb {lclose}

* COMMON-MODE INJECTION
* The common-mode loop runs both through the CMFB capacitors and through Cf into the input
* pair, and both paths start at the outputs inside the amplifier. Its loop gain therefore
* comes from the common-mode output impedance as it is, and with the CMFB node and both
* inputs held by large capacitors, which kills both paths.
.param cm_out=0 hold=1e-18
Icm_p 0 outp DC 0 AC {cm_out}
Icm_n 0 outn DC 0 AC {cm_out}
Chold_cmfb xamp.cmfb 0 {hold}
Chold_p ainp 0 {hold}
Chold_n ainn 0 {hold}
.nodeset v(outp)={vcm} v(outn)={vcm} v(ainp)={vcmi} v(ainn)={vcmi} v(xamp.cmfb)={vcmi}

* PREAMP IN AUTO-ZERO
* Each auto-zero port is tied to its own drain through a probe, with the latch in reset
* as the output load. Each gate carries C_S,offset to the bottom plate of C_S,signal, which
* its bottom-plate switch holds at vcmi during auto-zero.
.param pre_v=0 pre_i=0
Vphi1a_t phi1a_t_src 0 DC {vdd}
Rphi1a_t phi1a_t_src phi1a_t 50
Vphi1a_n phi1a_n_src 0 DC 0
Rphi1a_n phi1a_n_src phi1a_n 50
Vphil_t phil_t_src 0 DC 0
Rphil_t phil_t_src phil_t 50
Xpreamp gate_p gate_n pre_p pre_n az_p az_n phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xlatch pre_p pre_n phil_t q qb ready vdd vss latch
.nodeset v(q)={vdd} v(qb)=0
Xoffset_p gate_p bottom_p cap_cmim w=9.95u l=9.95u
Xsignal_p bottom_p vcmi cap_cmim w=8.11u l=8.11u
Xoffset_n gate_n bottom_n cap_cmim w=9.95u l=9.95u
Xsignal_n bottom_n vcmi cap_cmim w=8.11u l=8.11u
Xbottom_p bottom_p vdd vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
Xbottom_n bottom_n vdd vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
Vaz_p az_p pre_n DC 0 AC {pre_v}
Vaz_n az_n pre_p DC 0 AC {-pre_v}
Iaz_p 0 pre_n DC 0 AC {pre_i}
Iaz_n 0 pre_p DC 0 AC {-pre_i}

.control
set num_threads=1
save v(outp) v(outn) v(ainp) v(ainn) v(netp) v(netn) v(xamp.cmfb) i(vvdd) i(vprobe_p) i(vprobe_n) v(pre_p) v(pre_n) v(az_p) v(az_n) i(vaz_p) i(vaz_n)

* SETTLED LEVELS FROM A SHORT TRANSIENT
tran 50p 222n
let out_mid = (v(outp)+v(outn))/2
let in_mid = (v(ainp)+v(ainn))/2
let out_dm = v(outp)-v(outn)
meas tran out_cm avg out_mid from=215n to=222n
meas tran in_cm avg in_mid from=215n to=222n
meas tran cmfb_cm avg v(xamp.cmfb) from=215n to=222n
meas tran out_diff avg out_dm from=215n to=222n
meas tran idd avg i(vvdd) from=215n to=222n
echo "tran_out_cm_v = $&out_cm"
echo "tran_in_cm_v = $&in_cm"
echo "tran_cmfb_v = $&cmfb_cm"
echo "tran_out_diff_v = $&out_diff"
let supply = -1000*idd
echo "supply_ma = $&supply"
alterparam in_level = $&in_cm
alterparam out_level = $&out_cm
alterparam cmfb_level = $&cmfb_cm

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alterparam lclose = 1e12
alterparam dm_v = 1
reset
ac dec 40 1k 10G
let vx = v(netp)-v(netn)
let vy = v(ainp)-v(ainn)
let vo = v(outp)-v(outn)
let iyv = -(i(vprobe_p)-i(vprobe_n))
alterparam dm_v = 0
alterparam dm_i = 1
reset
ac dec 40 1k 10G
let iy = -(i(vprobe_p)-i(vprobe_n))
let ix = 2-iy
let vyi = v(ainp)-v(ainn)
let voi = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata stability_dm.txt ac1.vx ac1.vy ac1.vo ac1.iyv iy ix vyi voi

* GAIN AT +-0.25 V PER SIDE
alterparam dm_i = 0
alterparam dm_v = 1
alterparam swing = 0.5
reset
ac dec 10 1k 10k
wrdata stability_a0.txt v(ainp)-v(ainn) v(outp)-v(outn)
alterparam dm_v = 0
alterparam swing = 0

* COMMON-MODE LOOP, OUTPUT IMPEDANCE AS IT IS AND WITH THE LOOP HELD
alterparam cm_out = 1
reset
ac dec 40 1k 10G
let zclosed = (v(outp)+v(outn))/2
alterparam hold = 1
reset
ac dec 40 1k 10G
let zheld = (v(outp)+v(outn))/2
wrdata stability_cm.txt ac4.zclosed zheld

* PREAMP AUTO-ZERO LOOP
alterparam cm_out = 0
alterparam hold = 1e-18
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
wrdata stability_preamp.txt ac6.vx ac6.vy iy ix
.endc
