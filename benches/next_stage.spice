* Next stage's sampling load, per side: its MDAC (0.5 pF) and its six comparator branches (0.3 pF)
* The plates track the residue while phi2 is high and are held at vcm otherwise, as the next
* stage's own DAC would hold them. Its bottom plates open on phi2e, which sets its sampling instant.
* Its track clocks are phi2 and phi2_bar of benches/clocks.spice.

.subckt next_stage res_p res_n track track_n sample vcm vcmi vdd vss
* TRACK
Xtrack_np res_p track plate_p vss sg13_lv_nmos w=16u l=0.13u ng=4
Xtrack_pp res_p track_n plate_p vdd sg13_lv_pmos w=32u l=0.13u ng=8
Xtrack_nn res_n track plate_n vss sg13_lv_nmos w=16u l=0.13u ng=4
Xtrack_pn res_n track_n plate_n vdd sg13_lv_pmos w=32u l=0.13u ng=8

* HOLD AT VCM
Xrest_np vcm track_n plate_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xrest_pp vcm track plate_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xrest_nn vcm track_n plate_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xrest_pn vcm track plate_n vdd sg13_lv_pmos w=8u l=0.13u ng=2

* SAMPLING CAPACITANCE, 0.8 pF
Xcap_p plate_p bottom_p cap_cmim w=23u l=23u
Xcap_n plate_n bottom_n cap_cmim w=23u l=23u
Xbottom_p bottom_p sample vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8
Xbottom_n bottom_n sample vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends next_stage
