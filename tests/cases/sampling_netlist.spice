* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option seed=1 reltol=1e-4

.subckt cmp_sampling vin_p vin_n gate_p gate_n vtap_p vtap_n g_p g_n bottom_p bottom_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t
+ phi2_n vdd vss
XMin_p vin_p gate_p plate_p vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XCsig_p bottom_p plate_p cap_cmim w=8u l=8u m=1
XMdiff bottom_p phi1e_t bottom_n vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XCoff_p g_p bottom_p cap_cmim w=16u l=16u m=1
XMin_n vin_n gate_n plate_n vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XCsig_n bottom_n plate_n cap_cmim w=8u l=8u m=1
XCoff_n g_n bottom_n cap_cmim w=16u l=16u m=1
.ends

.subckt sampling_row vin_p vin_n gate_p gate_n tap3 tap5 tap7 tap9 tap11 tap13 g1_p g1_n g2_p g2_n g3_p g3_n
+ g5_p g5_n g6_p g6_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss
xsampling1 vin_p vin_n gate_p gate_n tap3 tap13 g1_p g1_n bottom1_p bottom1_n vcmi phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling
Cwire_vin_p vin_p vss {5*wire_pitch*wire_per_um}
Cwire_bottom1_p bottom1_p vss 5f
Cwire_bottom1_n bottom1_n vss 5f
.ends sampling_row

* sampling_front, flat as extracted
.subckt sampling_front vin_p vin_n sum_p sum_n res_p res_n gsub_p gsub_n g4_p g4_n vtap9 vtap7 hi1 hi1_n mid1 mid1_n lo1 lo1_n
+ hi2 hi2_n mid2 mid2_n lo2 lo2_n hi3 hi3_n mid3 mid3_n lo3 lo3_n vrefp vrefn vcm vcmi phi1_t phi1_n phi1a_t phi1a_n phi1e_t
+ phi1e_n phi2_t phi2_n vdd vss
X0 sum_p xcaps_p_top0 cap_cmim l=12u w=12u
X1 sum_p xcaps_p_top1 cap_cmim l=12u w=12u
X2 sum_p xcaps_p_top2 cap_cmim l=12u w=12u
X3 sum_p xcaps_p_top3 cap_cmim l=12u w=12u
X4 sum_n xcaps_n_top0 cap_cmim l=12u w=12u
X5 sum_n xcaps_n_top1 cap_cmim l=12u w=12u
X6 sum_n xcaps_n_top2 cap_cmim l=12u w=12u
X7 sum_n xcaps_n_top3 cap_cmim l=12u w=12u
X8 bottom4_p xcmp4_plate_p cap_cmim l=8u w=8u
X9 bottom4_n xcmp4_plate_n cap_cmim l=8u w=8u
X10 g4_p bottom4_p cap_cmim l=16u w=16u
X11 g4_n bottom4_n cap_cmim l=16u w=16u
X12 bottom4_n phi1e_t bottom4_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw0 bottom4_n bottom4_p 5e-14
Cw1 bottom4_p vss 3.5e-14
Cw2 bottom4_n vss 3.5e-14
Cw3 bottom4_p xcmp4_plate_p 1e-15
Cw4 bottom4_p xcmp4_plate_n 2e-15
Cw5 bottom4_n xcmp4_plate_n 1e-15
Cw6 bottom4_n xcmp4_plate_p 2e-15
Cw7 bottom4_p vin_p 2e-16
Cw8 bottom4_n vin_n 2e-16
Cw9 sum_p vss 1.5e-13
Cw10 sum_n vss 1.5e-13
Cw11 sum_n sum_p 2e-14
Cw12 sum_p xcaps_p_top0 1e-15
Cw13 sum_p xcaps_p_top1 1e-15
Cw14 sum_p xcaps_p_top2 1e-15
Cw15 sum_p xcaps_p_top3 1e-15
Cw16 sum_n xcaps_n_top0 1e-15
Cw17 sum_n xcaps_n_top1 1e-15
Cw18 sum_n xcaps_n_top2 1e-15
Cw19 sum_n xcaps_n_top3 1e-15
Cw20 sum_p xcaps_n_top0 4e-16
Cw21 sum_n xcaps_p_top0 4e-16
Cw22 sum_p phi1e_t 2e-15
Cw23 sum_n phi1e_t 2e-15
.ends
