v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=ready}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {INPUT PAIR AND CLOCK} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=Minp l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 110 0 1 {name=l1 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 40 140 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 80 170 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 140 0 1 {name=l4 sig_type=std_logic lab=vss}
T {4 um2 per side, the cross pairs still set half the offset} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=Minn l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to Minp} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=Mclk l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 110 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 140 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {strobe, sized for a 0.5 ns decision} 810 180 0 0 0.2 0.2 {}
T {REGENERATION} -40 210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 280 0 0 {name=Mxa_n l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 1 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 40 280 0 0 {name=l14 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 310 0 1 {name=l15 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 80 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross pair, longer than minimum for matching} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=Mxb_n l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 1 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 400 280 0 0 {name=l18 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 310 0 1 {name=l19 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 440 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to Mxa_n} 450 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 280 0 0 {name=Mxa_p l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 280 0 0 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 310 0 1 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 800 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross pair, restores the losing side} 810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 280 0 0 {name=Mxb_p l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1160 310 0 1 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1160 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to Mxa_p} 1170 320 0 0 0.2 0.2 {}
T {RESET} -40 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 420 0 0 {name=Mra l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 420 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 450 0 1 {name=l31 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {precharge, 1 ns is plenty} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=Mrb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 420 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 450 0 1 {name=l35 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 440 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as Mra} 450 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=Mrdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 390 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 420 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 450 0 1 {name=l39 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 800 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {precharge of the pair drains clears the last decision} 810 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 0 0 {name=Mrdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l43 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as Mrdp} 1170 460 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} -40 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 560 0 0 {name=Mpdecide_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 530 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 560 0 0 {name=l46 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 590 0 1 {name=l47 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 80 560 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {one equal load on each side, so the held state cannot bias the next decision} 90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=Mndecide_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 1 {name=l49 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 400 560 0 0 {name=l50 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 590 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sets the trip point with Mpdecide_p} 450 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=Mpdecide_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 530 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 560 0 0 {name=l54 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 590 0 1 {name=l55 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 800 560 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {trip point near 0.45 V, below the common dip of xa and xb} 810 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 560 0 0 {name=Mndecide_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l57 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l58 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1160 590 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sets the trip point with Mpdecide_n} 1170 600 0 0 0.2 0.2 {}
T {HOLDING LATCH AND READY} -40 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 860 0 0 {name=Mpq_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 830 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 860 0 0 {name=l62 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 80 890 0 1 {name=l63 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 80 860 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {holds q through reset and auto-zero} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 860 0 0 {name=Mpq_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l65 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 400 860 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 890 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 860 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {stacked pmos at twice the nmos width} 450 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=Mnq_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 1 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 760 860 0 0 {name=l70 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 800 890 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 860 0 1 {name=l72 sig_type=std_logic lab=vss}
T {small logic, light load} 810 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 860 0 0 {name=Mnq_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1160 890 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 860 0 1 {name=l76 sig_type=std_logic lab=vss}
T {small logic, light load} 1170 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1020 0 0 {name=Mpqb_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 990 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l78 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 80 1050 0 1 {name=l79 sig_type=std_logic lab=mid_qb}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {as the q gate} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Mpqb_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 990 0 1 {name=l81 sig_type=std_logic lab=mid_qb}
C {devices/lab_pin.sym} 400 1020 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l83 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 1020 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {stacked pmos at twice the nmos width} 450 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1020 0 0 {name=Mnqb_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 990 0 1 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 760 1020 0 0 {name=l86 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l88 sig_type=std_logic lab=vss}
T {small logic, light load} 810 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1020 0 0 {name=Mnqb_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 990 0 1 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l90 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1160 1050 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1020 0 1 {name=l92 sig_type=std_logic lab=vss}
T {small logic, light load} 1170 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1180 0 0 {name=Mpready_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1180 0 0 {name=l94 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l95 sig_type=std_logic lab=mid_ready}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {low once either side has decided} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1180 0 0 {name=Mpready_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l97 sig_type=std_logic lab=mid_ready}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l98 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 440 1210 0 1 {name=l99 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 440 1180 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {stacked pmos at twice the nmos width} 450 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1180 0 0 {name=Mnready_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l101 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l102 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {small logic, light load} 810 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1180 0 0 {name=Mnready_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1150 0 1 {name=l105 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l106 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1160 1210 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1180 0 1 {name=l108 sig_type=std_logic lab=vss}
T {small logic, light load} 1170 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1340 0 0 {name=Mpready l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1310 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1340 0 0 {name=l110 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 80 1370 0 1 {name=l111 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {slow pmos makes ready rise after q has settled} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1340 0 0 {name=Mnready l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l113 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l114 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sets the trip point with Mpready} 450 1380 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 4900 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 5000 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 4970 0 0 {name=lw0a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 5030 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {to the DAC logic} 20 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 5000 0 0 {name=Cw_qb m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 4970 0 0 {name=lw1a sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 200 5030 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {as q} 220 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 5000 0 0 {name=Cw_ready m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 4970 0 0 {name=lw2a sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 400 5030 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {to the DAC logic} 420 5040 0 0 0.2 0.2 {}
