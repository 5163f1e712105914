v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=phi1}
C {devices/ipin.sym} 100 40 0 0 {name=p2 lab=phi1a}
C {devices/ipin.sym} 100 80 0 0 {name=p3 lab=phi1e}
C {devices/ipin.sym} 100 120 0 0 {name=p4 lab=phi2}
C {devices/ipin.sym} 100 160 0 0 {name=p5 lab=phil}
C {devices/opin.sym} 100 200 0 0 {name=p6 lab=phi1_t}
C {devices/opin.sym} 100 240 0 0 {name=p7 lab=phi1_n}
C {devices/opin.sym} 100 280 0 0 {name=p8 lab=phi1a_t}
C {devices/opin.sym} 100 320 0 0 {name=p9 lab=phi1a_n}
C {devices/opin.sym} 100 360 0 0 {name=p10 lab=phi1e_t}
C {devices/opin.sym} 100 400 0 0 {name=p11 lab=phi1e_n}
C {devices/opin.sym} 100 440 0 0 {name=p12 lab=phi2_t}
C {devices/opin.sym} 100 480 0 0 {name=p13 lab=phi2_n}
C {devices/opin.sym} 100 520 0 0 {name=p14 lab=phil_t}
C {devices/opin.sym} 100 560 0 0 {name=p15 lab=phil_n}
C {devices/opin.sym} 100 680 0 0 {name=p18 lab=phi1r_t}
C {devices/opin.sym} 100 720 0 0 {name=p19 lab=phi1r_n}
C {devices/iopin.sym} 100 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} 100 640 0 0 {name=p17 lab=vss}
T {PHI1 CHAIN} 360 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNphi1_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small input, 50 ohm source} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MPphi1_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 1 {name=l5 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 720 0 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNphi1_t1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l9 sig_type=std_logic lab=phi1_t1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {taper of about three} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=MPphi1_t1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l13 sig_type=std_logic lab=phi1_t1}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l14 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MNphi1_t2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l17 sig_type=std_logic lab=phi1_t2}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=phi1_t1}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {taper of about three} 1800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPphi1_t2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=phi1_t2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=phi1_t1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNphi1_t3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l25 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 380 220 0 0 {name=l26 sig_type=std_logic lab=phi1_t2}
C {devices/lab_pin.sym} 420 250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {drives four boot generators and the amplifier output short} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 220 0 0 {name=MPphi1_t3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 250 0 1 {name=l29 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 720 220 0 0 {name=l30 sig_type=std_logic lab=phi1_t2}
C {devices/lab_pin.sym} 760 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MNphi1_delay l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l33 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l35 sig_type=std_logic lab=phi1_d}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {always on, stands for one inverter delay} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 220 0 0 {name=MPphi1_delay l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l37 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l39 sig_type=std_logic lab=phi1_d}
C {devices/lab_pin.sym} 1440 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 220 0 0 {name=MNphi1_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 190 0 1 {name=l41 sig_type=std_logic lab=phi1_n2}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l42 sig_type=std_logic lab=phi1_d}
C {devices/lab_pin.sym} 1780 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {taper of about three} 1800 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MPphi1_n2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l45 sig_type=std_logic lab=phi1_n2}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=phi1_d}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MNphi1_n3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l49 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 380 440 0 0 {name=l50 sig_type=std_logic lab=phi1_n2}
C {devices/lab_pin.sym} 420 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same as the true output} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 440 0 0 {name=MPphi1_n3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 470 0 1 {name=l53 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 720 440 0 0 {name=l54 sig_type=std_logic lab=phi1_n2}
C {devices/lab_pin.sym} 760 410 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 480 0 0 0.2 0.2 {}
T {PHI1A CHAIN} 360 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MNphi1a_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l57 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 380 660 0 0 {name=l58 sig_type=std_logic lab=phi1a}
C {devices/lab_pin.sym} 420 690 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 660 0 1 {name=l60 sig_type=std_logic lab=vss}
T {small input, 50 ohm source} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 660 0 0 {name=MPphi1a_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 690 0 1 {name=l61 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 720 660 0 0 {name=l62 sig_type=std_logic lab=phi1a}
C {devices/lab_pin.sym} 760 630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=MNphi1a_t1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l65 sig_type=std_logic lab=phi1a_t1}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l66 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l68 sig_type=std_logic lab=vss}
T {taper of about three} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 660 0 0 {name=MPphi1a_t1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l69 sig_type=std_logic lab=phi1a_t1}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l70 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 660 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 1460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 660 0 0 {name=MNphi1a_t2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l73 sig_type=std_logic lab=phi1a_t2}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l74 sig_type=std_logic lab=phi1a_t1}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l76 sig_type=std_logic lab=vss}
T {taper of about three} 1800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MPphi1a_t2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l77 sig_type=std_logic lab=phi1a_t2}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l78 sig_type=std_logic lab=phi1a_t1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MNphi1a_t3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 1 {name=l81 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 380 880 0 0 {name=l82 sig_type=std_logic lab=phi1a_t2}
C {devices/lab_pin.sym} 420 910 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 880 0 1 {name=l84 sig_type=std_logic lab=vss}
T {drives twelve auto-zero switches} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 880 0 0 {name=MPphi1a_t3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 910 0 1 {name=l85 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 720 880 0 0 {name=l86 sig_type=std_logic lab=phi1a_t2}
C {devices/lab_pin.sym} 760 850 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 880 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=MNphi1a_delay l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l89 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l91 sig_type=std_logic lab=phi1a_d}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l92 sig_type=std_logic lab=vss}
T {always on, stands for one inverter delay} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 880 0 0 {name=MPphi1a_delay l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 910 0 1 {name=l93 sig_type=std_logic lab=phi1a_b}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l95 sig_type=std_logic lab=phi1a_d}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1460 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 880 0 0 {name=MNphi1a_n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 850 0 1 {name=l97 sig_type=std_logic lab=phi1a_n2}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l98 sig_type=std_logic lab=phi1a_d}
C {devices/lab_pin.sym} 1780 910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {taper of about three} 1800 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MPphi1a_n2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l101 sig_type=std_logic lab=phi1a_n2}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l102 sig_type=std_logic lab=phi1a_d}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MNphi1a_n3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l105 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l106 sig_type=std_logic lab=phi1a_n2}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same as the true output} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1100 0 0 {name=MPphi1a_n3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l109 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l110 sig_type=std_logic lab=phi1a_n2}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 1140 0 0 0.2 0.2 {}
T {PHI1E CHAIN} 360 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MNphi1e_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l113 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l114 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l116 sig_type=std_logic lab=vss}
T {small input, 50 ohm source} 440 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1320 0 0 {name=MPphi1e_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1350 0 1 {name=l117 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l118 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 760 1290 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1320 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1320 0 0 {name=MNphi1e_t1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1290 0 1 {name=l121 sig_type=std_logic lab=phi1e_t1}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l122 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1320 0 1 {name=l124 sig_type=std_logic lab=vss}
T {taper of about three} 1120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1320 0 0 {name=MPphi1e_t1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1350 0 1 {name=l125 sig_type=std_logic lab=phi1e_t1}
C {devices/lab_pin.sym} 1400 1320 0 0 {name=l126 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 1460 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1320 0 0 {name=MNphi1e_t2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1290 0 1 {name=l129 sig_type=std_logic lab=phi1e_t2}
C {devices/lab_pin.sym} 1740 1320 0 0 {name=l130 sig_type=std_logic lab=phi1e_t1}
C {devices/lab_pin.sym} 1780 1350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {taper of about three} 1800 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=MPphi1e_t2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l133 sig_type=std_logic lab=phi1e_t2}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l134 sig_type=std_logic lab=phi1e_t1}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MNphi1e_t3 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l137 sig_type=std_logic lab=phi1e_t}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l138 sig_type=std_logic lab=phi1e_t2}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1540 0 1 {name=l140 sig_type=std_logic lab=vss}
T {drives two 300u MDAC and twelve 30u comparator bottom-plate switches} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1540 0 0 {name=MPphi1e_t3 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l141 sig_type=std_logic lab=phi1e_t}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l142 sig_type=std_logic lab=phi1e_t2}
C {devices/lab_pin.sym} 760 1510 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1540 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=MNphi1e_delay l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1510 0 1 {name=l145 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l147 sig_type=std_logic lab=phi1e_d}
C {devices/lab_pin.sym} 1100 1540 0 1 {name=l148 sig_type=std_logic lab=vss}
T {always on, stands for one inverter delay} 1120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1540 0 0 {name=MPphi1e_delay l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1570 0 1 {name=l149 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1510 0 1 {name=l151 sig_type=std_logic lab=phi1e_d}
C {devices/lab_pin.sym} 1440 1540 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1540 0 0 {name=MNphi1e_n2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1510 0 1 {name=l153 sig_type=std_logic lab=phi1e_n2}
C {devices/lab_pin.sym} 1740 1540 0 0 {name=l154 sig_type=std_logic lab=phi1e_d}
C {devices/lab_pin.sym} 1780 1570 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1540 0 1 {name=l156 sig_type=std_logic lab=vss}
T {taper of about three} 1800 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=MPphi1e_n2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l157 sig_type=std_logic lab=phi1e_n2}
C {devices/lab_pin.sym} 2080 1540 0 0 {name=l158 sig_type=std_logic lab=phi1e_d}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1540 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MNphi1e_n3 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l161 sig_type=std_logic lab=phi1e_n}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l162 sig_type=std_logic lab=phi1e_n2}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l164 sig_type=std_logic lab=vss}
T {same as the true output} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1760 0 0 {name=MPphi1e_n3 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1790 0 1 {name=l165 sig_type=std_logic lab=phi1e_n}
C {devices/lab_pin.sym} 720 1760 0 0 {name=l166 sig_type=std_logic lab=phi1e_n2}
C {devices/lab_pin.sym} 760 1730 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1760 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 1800 0 0 0.2 0.2 {}
T {PHI2 CHAIN} 360 1890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=MNphi2_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l169 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l170 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 420 2010 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1980 0 1 {name=l172 sig_type=std_logic lab=vss}
T {small input, 50 ohm source} 440 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1980 0 0 {name=MPphi2_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2010 0 1 {name=l173 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l174 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 760 1950 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1980 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1980 0 0 {name=MNphi2_t1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l177 sig_type=std_logic lab=phi2_t1}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l178 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1100 2010 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1980 0 1 {name=l180 sig_type=std_logic lab=vss}
T {taper of about three} 1120 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1980 0 0 {name=MPphi2_t1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2010 0 1 {name=l181 sig_type=std_logic lab=phi2_t1}
C {devices/lab_pin.sym} 1400 1980 0 0 {name=l182 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1440 1950 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1980 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 1460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1980 0 0 {name=MNphi2_t2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1950 0 1 {name=l185 sig_type=std_logic lab=phi2_t2}
C {devices/lab_pin.sym} 1740 1980 0 0 {name=l186 sig_type=std_logic lab=phi2_t1}
C {devices/lab_pin.sym} 1780 2010 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1980 0 1 {name=l188 sig_type=std_logic lab=vss}
T {taper of about three} 1800 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=MPphi2_t2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2010 0 1 {name=l189 sig_type=std_logic lab=phi2_t2}
C {devices/lab_pin.sym} 2080 1980 0 0 {name=l190 sig_type=std_logic lab=phi2_t1}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1980 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNphi2_t3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l193 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l194 sig_type=std_logic lab=phi2_t2}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l196 sig_type=std_logic lab=vss}
T {drives Cf and threshold gates, DAC logic, CMFB switches} 440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2200 0 0 {name=MPphi2_t3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2230 0 1 {name=l197 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l198 sig_type=std_logic lab=phi2_t2}
C {devices/lab_pin.sym} 760 2170 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2200 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2200 0 0 {name=MNphi2_delay l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2170 0 1 {name=l201 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l203 sig_type=std_logic lab=phi2_d}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=l204 sig_type=std_logic lab=vss}
T {always on, stands for one inverter delay} 1120 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2200 0 0 {name=MPphi2_delay l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2230 0 1 {name=l205 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1400 2200 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 2170 0 1 {name=l207 sig_type=std_logic lab=phi2_d}
C {devices/lab_pin.sym} 1440 2200 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1460 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2200 0 0 {name=MNphi2_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2170 0 1 {name=l209 sig_type=std_logic lab=phi2_n2}
C {devices/lab_pin.sym} 1740 2200 0 0 {name=l210 sig_type=std_logic lab=phi2_d}
C {devices/lab_pin.sym} 1780 2230 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {taper of about three} 1800 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MPphi2_n2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l213 sig_type=std_logic lab=phi2_n2}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l214 sig_type=std_logic lab=phi2_d}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2420 0 0 {name=MNphi2_n3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2390 0 1 {name=l217 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 380 2420 0 0 {name=l218 sig_type=std_logic lab=phi2_n2}
C {devices/lab_pin.sym} 420 2450 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2420 0 1 {name=l220 sig_type=std_logic lab=vss}
T {same as the true output} 440 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2420 0 0 {name=MPphi2_n3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2450 0 1 {name=l221 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 720 2420 0 0 {name=l222 sig_type=std_logic lab=phi2_n2}
C {devices/lab_pin.sym} 760 2390 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2420 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 2460 0 0 0.2 0.2 {}
T {PHIL CHAIN} 360 2550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=MNphil_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2610 0 1 {name=l225 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 380 2640 0 0 {name=l226 sig_type=std_logic lab=phil}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2640 0 1 {name=l228 sig_type=std_logic lab=vss}
T {small input, 50 ohm source} 440 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2640 0 0 {name=MPphil_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2670 0 1 {name=l229 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 720 2640 0 0 {name=l230 sig_type=std_logic lab=phil}
C {devices/lab_pin.sym} 760 2610 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2640 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2640 0 0 {name=MNphil_t1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2610 0 1 {name=l233 sig_type=std_logic lab=phil_t1}
C {devices/lab_pin.sym} 1060 2640 0 0 {name=l234 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 1100 2670 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2640 0 1 {name=l236 sig_type=std_logic lab=vss}
T {taper of about three} 1120 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2640 0 0 {name=MPphil_t1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2670 0 1 {name=l237 sig_type=std_logic lab=phil_t1}
C {devices/lab_pin.sym} 1400 2640 0 0 {name=l238 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 1440 2610 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2640 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 1460 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2640 0 0 {name=MNphil_t2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2610 0 1 {name=l241 sig_type=std_logic lab=phil_t2}
C {devices/lab_pin.sym} 1740 2640 0 0 {name=l242 sig_type=std_logic lab=phil_t1}
C {devices/lab_pin.sym} 1780 2670 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2640 0 1 {name=l244 sig_type=std_logic lab=vss}
T {taper of about three} 1800 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2640 0 0 {name=MPphil_t2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l245 sig_type=std_logic lab=phil_t2}
C {devices/lab_pin.sym} 2080 2640 0 0 {name=l246 sig_type=std_logic lab=phil_t1}
C {devices/lab_pin.sym} 2120 2610 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2640 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MNphil_t3 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l249 sig_type=std_logic lab=phil_t}
C {devices/lab_pin.sym} 380 2860 0 0 {name=l250 sig_type=std_logic lab=phil_t2}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2860 0 1 {name=l252 sig_type=std_logic lab=vss}
T {drives six StrongARM clock inputs} 440 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2860 0 0 {name=MPphil_t3 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2890 0 1 {name=l253 sig_type=std_logic lab=phil_t}
C {devices/lab_pin.sym} 720 2860 0 0 {name=l254 sig_type=std_logic lab=phil_t2}
C {devices/lab_pin.sym} 760 2830 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2860 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2860 0 0 {name=MNphil_delay l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2830 0 1 {name=l257 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 1060 2860 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2890 0 1 {name=l259 sig_type=std_logic lab=phil_d}
C {devices/lab_pin.sym} 1100 2860 0 1 {name=l260 sig_type=std_logic lab=vss}
T {always on, stands for one inverter delay} 1120 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2860 0 0 {name=MPphil_delay l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2890 0 1 {name=l261 sig_type=std_logic lab=phil_b}
C {devices/lab_pin.sym} 1400 2860 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 2830 0 1 {name=l263 sig_type=std_logic lab=phil_d}
C {devices/lab_pin.sym} 1440 2860 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1460 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2860 0 0 {name=MNphil_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2830 0 1 {name=l265 sig_type=std_logic lab=phil_n2}
C {devices/lab_pin.sym} 1740 2860 0 0 {name=l266 sig_type=std_logic lab=phil_d}
C {devices/lab_pin.sym} 1780 2890 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2860 0 1 {name=l268 sig_type=std_logic lab=vss}
T {taper of about three} 1800 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=MPphil_n2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2890 0 1 {name=l269 sig_type=std_logic lab=phil_n2}
C {devices/lab_pin.sym} 2080 2860 0 0 {name=l270 sig_type=std_logic lab=phil_d}
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2860 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 2140 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3080 0 0 {name=MNphil_n3 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3050 0 1 {name=l273 sig_type=std_logic lab=phil_n}
C {devices/lab_pin.sym} 380 3080 0 0 {name=l274 sig_type=std_logic lab=phil_n2}
C {devices/lab_pin.sym} 420 3110 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3080 0 1 {name=l276 sig_type=std_logic lab=vss}
T {same as the true output} 440 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3080 0 0 {name=MPphil_n3 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3110 0 1 {name=l277 sig_type=std_logic lab=phil_n}
C {devices/lab_pin.sym} 720 3080 0 0 {name=l278 sig_type=std_logic lab=phil_n2}
C {devices/lab_pin.sym} 760 3050 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 3080 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 780 3120 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 360 3210 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 3300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l281 sig_type=std_logic lab=phi1e_t}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l282 sig_type=std_logic lab=vss}
T {wire estimate} 420 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 3300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 3270 0 0 {name=l283 sig_type=std_logic lab=phi1e_n}
C {devices/lab_pin.sym} 740 3330 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire estimate} 760 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 3300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1080 3270 0 0 {name=l285 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 1080 3330 0 0 {name=l286 sig_type=std_logic lab=vss}
T {wire estimate} 1100 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 3300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l287 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 1420 3330 0 0 {name=l288 sig_type=std_logic lab=vss}
T {wire estimate} 1440 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 3300 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1760 3270 0 0 {name=l289 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 1760 3330 0 0 {name=l290 sig_type=std_logic lab=vss}
T {wire estimate} 1780 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3300 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l291 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l292 sig_type=std_logic lab=vss}
T {wire estimate} 2120 3340 0 0 0.2 0.2 {}
