v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 0 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} 100 40 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} 100 80 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} 100 1280 0 0 {name=p33 lab=sum_x}
C {devices/iopin.sym} 100 120 0 0 {name=p4 lab=res}
C {devices/iopin.sym} 100 160 0 0 {name=p5 lab=vrefp}
C {devices/iopin.sym} 100 200 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} 100 240 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} 100 280 0 0 {name=p8 lab=vcmi}
C {devices/ipin.sym} 100 320 0 0 {name=p9 lab=hi1}
C {devices/ipin.sym} 100 360 0 0 {name=p10 lab=hi1_n}
C {devices/ipin.sym} 100 400 0 0 {name=p11 lab=mid1}
C {devices/ipin.sym} 100 440 0 0 {name=p12 lab=mid1_n}
C {devices/ipin.sym} 100 480 0 0 {name=p13 lab=lo1}
C {devices/ipin.sym} 100 520 0 0 {name=p14 lab=lo1_n}
C {devices/ipin.sym} 100 560 0 0 {name=p15 lab=hi2}
C {devices/ipin.sym} 100 600 0 0 {name=p16 lab=hi2_n}
C {devices/ipin.sym} 100 640 0 0 {name=p17 lab=mid2}
C {devices/ipin.sym} 100 680 0 0 {name=p18 lab=mid2_n}
C {devices/ipin.sym} 100 720 0 0 {name=p19 lab=lo2}
C {devices/ipin.sym} 100 760 0 0 {name=p20 lab=lo2_n}
C {devices/ipin.sym} 100 800 0 0 {name=p21 lab=hi3}
C {devices/ipin.sym} 100 840 0 0 {name=p22 lab=hi3_n}
C {devices/ipin.sym} 100 880 0 0 {name=p23 lab=mid3}
C {devices/ipin.sym} 100 920 0 0 {name=p24 lab=mid3_n}
C {devices/ipin.sym} 100 960 0 0 {name=p25 lab=lo3}
C {devices/ipin.sym} 100 1000 0 0 {name=p26 lab=lo3_n}
C {devices/ipin.sym} 100 1320 0 0 {name=p34 lab=phi1a_t}
C {devices/ipin.sym} 100 1360 0 0 {name=p35 lab=phi1a_n}
C {devices/ipin.sym} 100 1040 0 0 {name=p27 lab=phi1e_t}
C {devices/ipin.sym} 100 1080 0 0 {name=p28 lab=phi1e_n}
C {devices/ipin.sym} 100 1120 0 0 {name=p29 lab=phi2_t}
C {devices/ipin.sym} 100 1160 0 0 {name=p30 lab=phi2_n}
C {devices/iopin.sym} 100 1200 0 0 {name=p31 lab=vdd}
C {devices/iopin.sym} 100 1240 0 0 {name=p32 lab=vss}
T {UNIT CAPACITORS} 360 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cu0 model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=top0}
T {Cu = 250 fF, Metal5 plate on the driven side} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=Cu1 model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 30 0 0 {name=l4 sig_type=std_logic lab=top1}
T {Cu = 250 fF} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=Cu2 model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l5 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l6 sig_type=std_logic lab=top2}
T {Cu = 250 fF} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 0 0 0 {name=Cu3 model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l7 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l8 sig_type=std_logic lab=top3}
T {Cu = 250 fF} 1440 40 0 0 0.2 0.2 {}
T {INPUT SWITCHES} 360 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=Min0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 220 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 250 0 1 {name=l11 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 420 220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ron about 80 ohm at slow_cold, 20 ps with Cu} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=Min1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 190 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 220 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 250 0 1 {name=l15 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 760 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Ron about 80 ohm at slow_cold, 20 ps with Cu} 780 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=Min2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l19 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Ron about 80 ohm at slow_cold, 20 ps with Cu} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 220 0 0 {name=Min3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l23 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1440 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Ron about 80 ohm at slow_cold, 20 ps with Cu} 1460 260 0 0 0.2 0.2 {}
T {BOTTOM-PLATE SWITCHES} 360 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=Mdiff l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l25 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 380 440 0 0 {name=l26 sig_type=std_logic lab=phi1e_t}
C {devices/lab_pin.sym} 420 470 0 1 {name=l27 sig_type=std_logic lab=sum_x}
C {devices/lab_pin.sym} 420 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half of the switch between the summing nodes; the other side holds the other half, 20 ohm together at slow_cold, 10 ps with 0.5 pF} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=Mdummy l=0.39u w=16.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=ld1 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 760 440 0 0 {name=ld2 sig_type=std_logic lab=phi1e_n}
C {devices/lab_pin.sym} 800 470 0 1 {name=ld3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 800 440 0 1 {name=ld4 sig_type=std_logic lab=vss}
T {gate area of one Mdiff half, shorted, on the complement: takes back the half of the channel charge that each node gets, which holds the hold common mode at vcmi and cancels the part of the split that follows the input. Three times the length and sixteen fingers, because the kit draws its 2 nm length mismatch for each finger whatever its width: on a 0.13u dummy it was stored as 0.5 mV of offset, and with two fingers the dummy pair still gave 0.65 of the 0.82 mV offset of the worst of 30 draws} 820 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 440 0 0 {name=Mcm l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l115 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l116 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l117 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l118 sig_type=std_logic lab=vss}
T {sets the common mode; opens 0.5 ns before Mdiff, which shares its charge between the sides} 1160 480 0 0 0.2 0.2 {}
T {FEEDBACK CAPACITOR TO OUTPUT} 360 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=Mfb_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l29 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 380 660 0 0 {name=l30 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 420 690 0 1 {name=l31 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 420 660 0 1 {name=l32 sig_type=std_logic lab=vss}
T {2.1 kohm at 0.6 V at slow_cold with the pmos, a pole near 300 MHz inside the loop} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 660 0 0 {name=Mfb_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 690 0 1 {name=l33 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 720 660 0 0 {name=l34 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 760 630 0 1 {name=l35 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 760 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {carries the upper half of the residue swing} 780 700 0 0 0.2 0.2 {}
T {DAC CAPACITOR 1} 360 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=Mhi1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 1 {name=l37 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 380 880 0 0 {name=l38 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 420 910 0 1 {name=l39 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 880 0 1 {name=l40 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 880 0 0 {name=Mhi1_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 910 0 1 {name=l41 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 720 880 0 0 {name=l42 sig_type=std_logic lab=hi1_n}
C {devices/lab_pin.sym} 760 850 0 1 {name=l43 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 760 880 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=Mmid1_n l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l45 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l46 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2.8 kohm at 0.6 V at slow_cold with the pmos, 0.7 ns with Cu} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 880 0 0 {name=Mmid1_p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 910 0 1 {name=l49 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l50 sig_type=std_logic lab=mid1_n}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {twice the nmos, the pair is in its dead zone at vcm} 1460 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=Mlo1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l53 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l54 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l55 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1100 0 0 {name=Mlo1_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l57 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l58 sig_type=std_logic lab=lo1_n}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l59 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 760 1100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 1140 0 0 0.2 0.2 {}
T {DAC CAPACITOR 2} 360 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=Mhi2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l61 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l62 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l63 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l64 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1320 0 0 {name=Mhi2_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1350 0 1 {name=l65 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l66 sig_type=std_logic lab=hi2_n}
C {devices/lab_pin.sym} 760 1290 0 1 {name=l67 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 760 1320 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1320 0 0 {name=Mmid2_n l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1290 0 1 {name=l69 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l70 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 1320 0 1 {name=l72 sig_type=std_logic lab=vss}
T {2.8 kohm at 0.6 V at slow_cold with the pmos, 0.7 ns with Cu} 1120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1320 0 0 {name=Mmid2_p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1350 0 1 {name=l73 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1400 1320 0 0 {name=l74 sig_type=std_logic lab=mid2_n}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {twice the nmos, the pair is in its dead zone at vcm} 1460 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=Mlo2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l77 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l78 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l79 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 420 1540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1540 0 0 {name=Mlo2_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l81 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l82 sig_type=std_logic lab=lo2_n}
C {devices/lab_pin.sym} 760 1510 0 1 {name=l83 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 760 1540 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 1580 0 0 0.2 0.2 {}
T {DAC CAPACITOR 3} 360 1670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=Mhi3_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l85 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l86 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l87 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l88 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1760 0 0 {name=Mhi3_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1790 0 1 {name=l89 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 720 1760 0 0 {name=l90 sig_type=std_logic lab=hi3_n}
C {devices/lab_pin.sym} 760 1730 0 1 {name=l91 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 760 1760 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1760 0 0 {name=Mmid3_n l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l93 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l94 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 1760 0 1 {name=l96 sig_type=std_logic lab=vss}
T {2.8 kohm at 0.6 V at slow_cold with the pmos, 0.7 ns with Cu} 1120 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1760 0 0 {name=Mmid3_p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1790 0 1 {name=l97 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1400 1760 0 0 {name=l98 sig_type=std_logic lab=mid3_n}
C {devices/lab_pin.sym} 1440 1730 0 1 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1440 1760 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {twice the nmos, the pair is in its dead zone at vcm} 1460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=Mlo3_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l101 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l102 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 420 2010 0 1 {name=l103 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 420 1980 0 1 {name=l104 sig_type=std_logic lab=vss}
T {settles Cu in far under 1 ns} 440 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1980 0 0 {name=Mlo3_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2010 0 1 {name=l105 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l106 sig_type=std_logic lab=lo3_n}
C {devices/lab_pin.sym} 760 1950 0 1 {name=l107 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 760 1980 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {twice the nmos, needed at vrefp} 780 2020 0 0 0.2 0.2 {}
