* Model bench, noise block: residue amplifier noise in the hold configuration, with a resistor check
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/next_stage.spice

* BENCH CLOCKS
* The cycle starts in hold, so the operating point of the noise run is the hold state. The
* latch strobe does not reach this block, so phil stays low.
.param tedge=100p tper=50n
Vphi1 phi1_src 0 PULSE(0 {vdd} {25n-tedge/2} {tedge} {tedge} {23.5n-tedge} {tper})
Rphi1 phi1_src phi1 50
Vphi1a phi1a_src 0 PULSE(0 {vdd} {25n-tedge/2} {tedge} {tedge} {22.5n-tedge} {tper})
Rphi1a phi1a_src phi1a 50
Vphi1e phi1e_src 0 PULSE(0 {vdd} {25n-tedge/2} {tedge} {tedge} {23.0n-tedge} {tper})
Rphi1e phi1e_src phi1e 50
Vphi2 phi2_src 0 PULSE({vdd} 0 {23.5n-tedge/2} {tedge} {tedge} {26.5n-tedge} {tper})
Rphi2 phi2_src phi2 50
Vphil phil_src 0 DC 0
Rphil phil_src phil 50
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n
+ phi2_t phi2_n phil_t phil_n phi1r_t phi1r_n vdd vss clock_buffers

* BIAS AND INPUT
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias
Vvin_p vin_p_src 0 {vcm}
Rvin_p vin_p_src vin_p 25
Vvin_n vin_n_src 0 {vcm}
Rvin_n vin_n_src vin_n 25

* MDAC PATH
* D = 0: comparators 1 to 3 set and 4 to 6 clear, so dac_logic puts every capacitor on vcm.
xboot_mdac_p vin_p gmdac_p phi1_t phi1_n vdd vss bootstrap_switch
xboot_mdac_n vin_n gmdac_n phi1_t phi1_n vdd vss bootstrap_switch
xcaps_p vin_p gmdac_p sum_p sum_n res_p vrefp vcm vrefn vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps
xcaps_n vin_n gmdac_n sum_n sum_p res_n vrefn vcm vrefp vcmi
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss mdac_caps
Vset set_src 0 {vdd}
Rset set_src set 50
Vclear clear_src 0 0
Rclear clear_src clear 50
Xdac set set set clear clear clear set set set set set set phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic
Xamp sum_n sum_p res_p res_n vcm phi1_t phi1_n phi1a_t phi1a_n phi1r_t phi1r_n phi2_t phi2_n
+ vcmi vbp vcasp vcasn vbn vdd vss mdac_amp
Xnext res_p res_n phi2_t phi2_n phi2_t vcm vcmi vdd vss next_stage

* DC CLOSURE
* In hold the summing nodes, the CMFB node and the held null gates see only capacitors and
* gates, so the operating point has no level for them. Large inductors set each at the
* level that a short transient leaves, as in the stability bench, and are open at every
* frequency of the noise run. Each input takes a tenth of the opposite output, so the input
* common mode barely follows the output.
.param lclose=1e6
.param in_level={vcmi} out_level={vcm} cmfb_level={vcmi} null_p_level={vcm} null_n_level={vcm}
Vfix_p fix_p 0 DC {(10*in_level-out_level)/9}
Vfix_n fix_n 0 DC {(10*in_level-out_level)/9}
Lopen_p res_n tenth_op {lclose}
Rtenth_op tenth_op tenth_p 9e6
Rfix_p fix_p tenth_p 1e6
Lclose_p tenth_p sum_n {lclose}
Lopen_n res_p tenth_on {lclose}
Rtenth_on tenth_on tenth_n 9e6
Rfix_n fix_n tenth_n 1e6
Lclose_n tenth_n sum_p {lclose}
Lsense_p res_p sense_p {lclose}
Rsense_p sense_p sense_cm 1e6
Lsense_n res_n sense_n {lclose}
Rsense_n sense_n sense_cm 1e6
Vshift_cm shift_cm sense_cm DC {cmfb_level-out_level}
Lclose_cm shift_cm xamp.cmfb {lclose}
Vnull_level_p null_level_p 0 DC {null_p_level}
Rnull_close_p null_level_p null_close_p 1
Lnull_close_p null_close_p xamp.null_p {lclose}
Vnull_level_n null_level_n 0 DC {null_n_level}
Rnull_close_n null_level_n null_close_n 1
Lnull_close_n null_close_n xamp.null_n {lclose}

* NOISE INPUT
Vnoise_input noise_input 0 DC 0 AC 1
Rnoise_input noise_input 0 1k

* RESISTOR CHECK
* One rppd unit of the nulling resistor's size on a noiseless current: its output noise must
* be 4kTR, or the kit's resistors are silent and the amplifier figure is low.
Icheck 0 rcheck DC 10u
XRcheck rcheck 0 vss rppd w=1e-6 l=3e-6 m=1 b=0

* KLU breaks .noise, so this deck names the sparse solver.
.option sparse
.option rshunt=1e11
.nodeset v(res_p)={vcm} v(res_n)={vcm} v(sum_p)={vcmi} v(sum_n)={vcmi} v(xamp.cmfb)={vcmi}

.control
set num_threads=1
save v(res_p) v(res_n) v(sum_p) v(sum_n) v(xamp.cmfb) v(xamp.null_p) v(xamp.null_n) v(rcheck)

* SETTLED LEVELS FROM A SHORT TRANSIENT
tran 50p 72n
let out_mid = (v(res_p)+v(res_n))/2
let in_mid = (v(sum_p)+v(sum_n))/2
meas tran out_cm avg out_mid from=65n to=72n
meas tran in_cm avg in_mid from=65n to=72n
meas tran cmfb_cm avg v(xamp.cmfb) from=65n to=72n
meas tran null_p_held avg v(xamp.null_p) from=65n to=72n
meas tran null_n_held avg v(xamp.null_n) from=65n to=72n
alterparam in_level = $&in_cm
alterparam out_level = $&out_cm
alterparam cmfb_level = $&cmfb_cm
alterparam null_p_level = $&null_p_held
alterparam null_n_level = $&null_n_held
alterparam lclose = 1e12
reset

* AMPLIFIER NOISE AT THE RESIDUE
* The spectrum goes to the script, which integrates it. The noise input is a spare source,
* because the noise analysis does not converge on a source without an AC value.
noise v(res_p,res_n) vnoise_input dec 20 1k 10G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt onoise_spectrum

* SAMPLING CAPACITANCE OF THE P SIDE
print @c.xcaps_p.xcu0.c1[capacitance] @c.xcaps_p.xcu1.c1[capacitance]
print @c.xcaps_p.xcu2.c1[capacitance] @c.xcaps_p.xcu3.c1[capacitance]

* RESISTOR NOISE
op
let check_resistance = v(rcheck)/10u
print check_resistance
noise v(rcheck) vnoise_input lin 3 1meg 3meg
print noise3.onoise_spectrum[1]
.endc
.end
