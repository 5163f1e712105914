v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vin_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vin_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=gate_p}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vtap_p}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vtap_n}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=g_p}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=g_n}
C {devices/iopin.sym} -300 680 0 0 {name=p18 lab=bottom_p}
C {devices/iopin.sym} -300 720 0 0 {name=p19 lab=bottom_n}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vcmi}
C {devices/ipin.sym} -300 600 0 0 {name=p16 lab=phi1a_t}
C {devices/ipin.sym} -300 640 0 0 {name=p17 lab=phi1a_n}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=phi1e_t}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=phi1e_n}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=phi2_t}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=phi2_n}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 560 0 0 {name=p15 lab=vss}
T {SIDE P} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=Min_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 110 0 1 {name=l1 sig_type=std_logic lab=vin_p}
C {devices/lab_pin.sym} 40 140 0 0 {name=l2 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 80 170 0 1 {name=l3 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 80 140 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.6 x the MDAC switch for 0.4 x its capacitance: it makes up for the slower bottom-plate path, tau 94 ps at slow_hot} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 140 0 0 {name=Csig_p model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l5 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 420 170 0 1 {name=l6 sig_type=std_logic lab=plate_p}
T {C_S,signal 100 fF, top plate on the floating node} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=Mdiff l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 110 0 1 {name=l7 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 760 140 0 0 {name=l8 sig_type=std_logic lab=phi1e_t}
C {devices/lab_pin.sym} 800 170 0 1 {name=l9 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 800 140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {bottom_p to bottom_n, its fall sets the sampling instant; 180 ohm at slow_cold, R x 50 fF = 9 ps, equal to an MDAC switch of 18 ohm with 1 pF per side} 810 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 140 0 0 {name=Coff_p model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l11 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l12 sig_type=std_logic lab=bottom_p}
T {C_S,offset 400 fF against about 18 fF at the neutralized preamp gate and 20 fF on the bottom plate, k above 0.7 at every corner} 1170 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=Mtap_np l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 270 0 1 {name=l13 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 40 300 0 0 {name=l14 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 80 330 0 1 {name=l15 sig_type=std_logic lab=vtap_p}
C {devices/lab_pin.sym} 80 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {nmos covers the low taps; even fingers put the smaller drain on the plate} 90 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=Mtap_pp l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l17 sig_type=std_logic lab=vtap_p}
C {devices/lab_pin.sym} 400 300 0 0 {name=l18 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 440 330 0 1 {name=l19 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 440 300 0 1 {name=l20 sig_type=std_logic lab=vtap_p}
T {well on the tap, not vdd: without the body effect the pair conducts in the 0.5 to 0.6 V dead zone, where 1u/2u with the well on vdd measure 70 to 120 kohm at slow_cold} 450 340 0 0 0.2 0.2 {}
T {SIDE N} -40 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 440 0 0 {name=Min_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 410 0 1 {name=l25 sig_type=std_logic lab=vin_n}
C {devices/lab_pin.sym} 40 440 0 0 {name=l26 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 80 470 0 1 {name=l27 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 80 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as Min_p} 90 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 440 0 0 {name=Csig_n model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l29 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 420 470 0 1 {name=l30 sig_type=std_logic lab=plate_n}
T {as Csig_p} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=Mcm_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l31 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 760 440 0 0 {name=l32 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 800 470 0 1 {name=l33 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 800 440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {common mode only, opens with phi1a before Mdiff} 810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 440 0 0 {name=Coff_n model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l35 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l36 sig_type=std_logic lab=bottom_n}
T {as Coff_p} 1170 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 600 0 0 {name=Mtap_nn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 570 0 1 {name=l37 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 40 600 0 0 {name=l38 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 80 630 0 1 {name=l39 sig_type=std_logic lab=vtap_n}
C {devices/lab_pin.sym} 80 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as Mtap_np} 90 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=Mtap_pn l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l41 sig_type=std_logic lab=vtap_n}
C {devices/lab_pin.sym} 400 600 0 0 {name=l42 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 440 630 0 1 {name=l43 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 440 600 0 1 {name=l44 sig_type=std_logic lab=vtap_n}
T {as Mtap_pp} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=Mcm_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l49 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l50 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l51 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l52 sig_type=std_logic lab=vss}
T {common mode only, opens with phi1a before Mdiff} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=Mdum_pp l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 sig_type=std_logic lab=vtap_p}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l55 sig_type=std_logic lab=vtap_p}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l56 sig_type=std_logic lab=vtap_p}
T {dummy on the opposite clock: returns the gate charge that Mtap_pp takes from its well and the tap} 1530 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mdum_pn l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l57 sig_type=std_logic lab=vtap_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l59 sig_type=std_logic lab=vtap_n}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l60 sig_type=std_logic lab=vtap_n}
T {as Mdum_pp} 1530 640 0 0 0.2 0.2 {}
