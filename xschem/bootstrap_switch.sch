v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 0 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 100 40 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} 100 80 0 0 {name=p3 lab=phi1_t}
C {devices/ipin.sym} 100 120 0 0 {name=p4 lab=phi1_n}
C {devices/iopin.sym} 100 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 100 200 0 0 {name=p6 lab=vss}
T {BOOT CAPACITOR} 360 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cboot model=cap_cmim w=24.5u l=24.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=boot_bot}
T {900 fF, ten times the gate load of four 10u switches} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=Mcharge l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l5 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 760 0 0 1 {name=l6 sig_type=std_logic lab=boot_top}
T {recharges Cboot to vdd in hold, 1 ns against 25 ns} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mbot l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l7 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {strong so boot_top drops before gate falls} 1120 40 0 0 0.2 0.2 {}
T {LATE RELEASE OF BOOT_BOT} 360 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=Mdelay1_n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l11 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l12 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 420 250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 220 0 1 {name=l14 sig_type=std_logic lab=vss}
T {long, sets about 100 ps} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 220 0 0 {name=Mdelay1_p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 250 0 1 {name=l15 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 720 220 0 0 {name=l16 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 760 190 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 220 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {long, sets about 100 ps} 780 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=Mdelay2_n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l19 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l20 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l22 sig_type=std_logic lab=vss}
T {long, sets about 100 ps} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 220 0 0 {name=Mdelay2_p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l23 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l24 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 220 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {long, sets about 100 ps} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=Mrelease1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l27 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 380 440 0 0 {name=l28 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 420 470 0 1 {name=l29 sig_type=std_logic lab=release_mid}
C {devices/lab_pin.sym} 420 440 0 1 {name=l30 sig_type=std_logic lab=vss}
T {stack of two driving Mbot} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 440 0 0 {name=Mrelease2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 410 0 1 {name=l31 sig_type=std_logic lab=release_mid}
C {devices/lab_pin.sym} 720 440 0 0 {name=l32 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 760 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {stack of two driving Mbot} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=Mrelease3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l35 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l36 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {turns Mbot on at once in hold} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 440 0 0 {name=Mrelease4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 470 0 1 {name=l39 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1400 440 0 0 {name=l40 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1440 410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 440 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1460 480 0 0 0.2 0.2 {}
T {TRACK PATH} 360 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=Mtop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 660 0 0 {name=l44 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 630 0 1 {name=l45 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 420 660 0 1 {name=l46 sig_type=std_logic lab=boot_top}
T {carries Cboot onto the gate load} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 660 0 0 {name=Mfollow l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 630 0 1 {name=l47 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 660 0 0 {name=l48 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 690 0 1 {name=l49 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 760 660 0 1 {name=l50 sig_type=std_logic lab=vss}
T {ties Cboot to vin while tracking} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=Mpg l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l51 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l52 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l53 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l54 sig_type=std_logic lab=vss}
T {holds Mtop on, full vdd drive} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 660 0 0 {name=Mkick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l55 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l56 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l57 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1440 660 0 1 {name=l58 sig_type=std_logic lab=vss}
T {starts Mtop at the phi1 edge} 1460 700 0 0 0.2 0.2 {}
T {HOLD PATH} 360 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=Mpgoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 1 {name=l59 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 880 0 0 {name=l60 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 420 850 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 880 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {turns Mtop off in hold} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 880 0 0 {name=Mcasc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 850 0 1 {name=l63 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 880 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 910 0 1 {name=l65 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 760 880 0 1 {name=l66 sig_type=std_logic lab=vss}
T {cascode keeps vds under vdd when gate is boosted} 780 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l67 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l68 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l70 sig_type=std_logic lab=vss}
T {gate pull-down, its edge is not the sampling instant} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 880 0 0 {name=Mmid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 910 0 1 {name=l71 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l72 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {holds gate_mid at vdd while tracking} 1460 920 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 360 1010 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l75 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate} 420 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 1100 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l77 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 760 1140 0 0 0.2 0.2 {}
