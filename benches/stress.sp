* Stress bench: terminal voltages of the bootstrap generators in their real use at fast_cold
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
.option seed=1 reltol=1e-4 method=gear
.param vdd=1.32 vcm=0.6 vrefp=0.85 vrefn=0.35

.include $ROOT/build/xschem/bootstrap_switch.spice
.include $ROOT/build/xschem/mdac_caps.spice
.include $ROOT/build/xschem/cmp_sampling.spice
.include $ROOT/build/xschem/clock_buffers.spice
.include $ROOT/build/xschem/dac_logic.spice
.include $ROOT/build/xschem/ladder.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/spice/sampling_front.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clocks.spice

* INPUT
* A full-scale 5 MHz tone puts each side at 0.85 V and 0.35 V on the phi1 edges, so both the
* highest boosted gate and the lowest boot plate are met within seven conversions.
.param fin=5e6 amp=0.25
Vtone_p vin_p_src 0 SIN({vcm} {amp} {fin} {tstart+23.5n-0.25/fin})
Rvin_p vin_p_src vin_p 25
Vtone_n vin_n_src 0 SIN({vcm} {-amp} {fin} {tstart+23.5n-0.25/fin})
Rvin_n vin_n_src vin_n 25

* CLOCKS AND LOADS
* The MDAC generators drive the four input devices of mdac_caps and the sub-ADC generators the six
* comparator sampling networks. A fixed mid code holds the DAC plates at vcm in hold. The residue
* amplifier is left out, because it loads no generator.
Xclocks phi1 phi1a phi1e phi2 phil phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n phil_t phil_n
+ phi1r_t phi1r_n vdd vss clock_buffers
Xladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss ladder
Xdac vdd vdd vdd vss vss vss vdd vdd vdd vdd vdd vdd phi2_t
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vdd vss dac_logic
Xfront vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n tap9 tap7
+ hi1 hi1_n mid1 mid1_n lo1 lo1_n hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n
+ vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss sampling_front
Xsampling1 vin_p vin_n gsub_p gsub_n tap3 tap13 g1_p g1_n bottom1_p bottom1_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling2 vin_p vin_n gsub_p gsub_n tap5 tap11 g2_p g2_n bottom2_p bottom2_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling3 vin_p vin_n gsub_p gsub_n tap7 tap9 g3_p g3_n bottom3_p bottom3_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling5 vin_p vin_n gsub_p gsub_n tap11 tap5 g5_p g5_n bottom5_p bottom5_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Xsampling6 vin_p vin_n gsub_p gsub_n tap13 tap3 g6_p g6_n bottom6_p bottom6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling

* PREAMP LOADS
Xbias ibias vbp vcasp vcasn vbn vbn_cmp vdd vss bias
Xpreamp1 g1_n g1_p outp1 outn1 outn1 outp1 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp2 g2_n g2_p outp2 outn2 outn2 outp2 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp3 g3_n g3_p outp3 outn3 outn3 outp3 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp4 g4_n g4_p outp4 outn4 outn4 outp4 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp5 g5_n g5_p outp5 outn5 outn5 outp5 phi1a_t phi1a_n vbn_cmp vdd vss preamp
Xpreamp6 g6_n g6_p outp6 outn6 outn6 outp6 phi1a_t phi1a_n vbn_cmp vdd vss preamp

.control
set num_threads=1
set generators = ( xfront.xboot_mdac_p xfront.xboot_mdac_n xfront.xboot_sub_p xfront.xboot_sub_n )
set inputs = ( vin_p vin_n vin_p vin_n )
set outputs = ( xfront.gmdac_p xfront.gmdac_n gsub_p gsub_n )

* SAVED NODES
save phi1_t phi1_n vdd vss vin_p vin_n xfront.gmdac_p xfront.gmdac_n gsub_p gsub_n
foreach x $generators
  save {$x}.boot_bot {$x}.boot_top {$x}.bot_on {$x}.ck {$x}.ckb {$x}.ckd {$x}.gate_mid {$x}.kick_on {$x}.kick_top {$x}.off_on {$x}.off_top {$x}.pgate {$x}.pgate_top {$x}.release_mid {$x}.release_top {$x}.track_on {$x}.pulse_mid
end

* SEVEN CONVERSIONS
* The operating point of the whole bench no longer converges, even on the generator that gave
* 1.359 V, so the run starts from zero with uic. The figures leave the first conversion out.
tran 10p 351n uic

* WORST TERMINAL PAIRS
* The generator's own devices only, from the second conversion on, so the start from the
* operating point is left out. Its switch devices and their substrate are not counted.
let worst_vgs = 0
let worst_vgd = 0
let worst_vds = 0
set worst_vgs_at = none
set worst_vgd_at = none
set worst_vds_at = none
let k = 1
while k <= 4
  set x = $generators[$&k]
  set vin = $inputs[$&k]
  set gate = $outputs[$&k]
  set names = ( mcharge mbot mck_n mck_p mdelay_n mdelay_p mrelease_pa mrelease_pb mrelease_casc mrelease_na mrelease_nb mkdrive_p mkdrive_casc mkdrive_n moffdrive_pa moffdrive_pb moffdrive_na moffdrive_nb mtrack_n mtrack_p mtop mfollow mpg mkick mpgoff mpgoff_casc mcasc moff mmid mpulse_a mpulse_b )
  set drains = ( vdd {$x}.boot_bot {$x}.ckb {$x}.ckb {$x}.ckd {$x}.ckd {$x}.release_top {$x}.release_top {$x}.release_top {$x}.bot_on {$x}.release_mid {$x}.kick_top {$x}.kick_top {$x}.kick_on {$x}.off_top {$x}.off_on {$x}.off_on {$x}.off_on {$x}.track_on {$x}.track_on $gate $vin {$x}.pgate {$x}.pgate {$x}.pgate_top {$x}.pgate $gate {$x}.gate_mid {$x}.gate_mid {$x}.pgate {$x}.pulse_mid )
  set gates = ( $gate {$x}.bot_on {$x}.ck {$x}.ck {$x}.ckb {$x}.ckb {$x}.ck {$x}.ckd vdd {$x}.ck {$x}.ckd {$x}.ckb vdd {$x}.ckb {$x}.ck {$x}.ckd {$x}.ck {$x}.ckd {$x}.off_on {$x}.off_on {$x}.pgate $gate $gate {$x}.kick_on {$x}.track_on vss vdd {$x}.off_on {$x}.off_on {$x}.ck {$x}.release_top )
  set sources = ( {$x}.boot_top vss vss vdd vss vdd vdd vdd {$x}.bot_on {$x}.release_mid vss vdd {$x}.kick_on vss vdd {$x}.off_top vss vss vss vdd {$x}.boot_top {$x}.boot_bot {$x}.boot_bot {$x}.boot_bot vdd {$x}.pgate_top {$x}.gate_mid vss vdd {$x}.pulse_mid vss )
  let i = 1
  while i <= $#names
    let pair_gs = abs(v($gates[$&i]) - v($sources[$&i]))
    let pair_gd = abs(v($gates[$&i]) - v($drains[$&i]))
    let pair_ds = abs(v($drains[$&i]) - v($sources[$&i]))
    meas tran vgs max pair_gs from=51n
    meas tran vgd max pair_gd from=51n
    meas tran vds max pair_ds from=51n
    echo $x $names[$&i] vgs $&vgs vgd $&vgd vds $&vds
    if vgs > worst_vgs
      let worst_vgs = vgs
      set worst_vgs_at = {$x}.$names[$&i]
    end
    if vgd > worst_vgd
      let worst_vgd = vgd
      set worst_vgd_at = {$x}.$names[$&i]
    end
    if vds > worst_vds
      let worst_vds = vds
      set worst_vds_at = {$x}.$names[$&i]
    end
    let i = i + 1
  end
  let k = k + 1
end
echo stress_vgs_v = $&worst_vgs at $worst_vgs_at
echo stress_vgd_v = $&worst_vgd at $worst_vgd_at
echo stress_vds_v = $&worst_vds at $worst_vds_at
.endc
.end
