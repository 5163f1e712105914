v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=phi1_t}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=phi1_n}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=phi1a_t}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=phi1a_n}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=phi1r_t}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=phi1r_n}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=phi2_t}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=phi2_n}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vcmi}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=vcasp}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=vcasn}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=vbn}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
T {INPUT STAGE} 0 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtail l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {300 uA at the vbp density, low Vdsat for slow_cold} 40 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Min_p l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {100 uA, weak inversion for gm/Id near 15, bulk on tail for headroom} 440 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Min_n l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {100 uA, weak inversion for gm/Id near 15, bulk on tail for headroom} 840 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Msteer l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=tail}
T {CMFB steering, a third of the tail at cmfb = vcmi, so mirror errors of 30 % still balance} 1240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Msink_p l=0.8u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {140 uA at 2 uA/um, pair share at cmfb = vcmi plus the cascode branch} 1640 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Msink_n l=0.8u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {140 uA at 2 uA/um, pair share at cmfb = vcmi plus the cascode branch} 2040 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mcasn_p l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {40 uA, wide for a low Vgs above the fold node} 40 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=Mcasn_n l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 380 260 0 1 {name=l30 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 420 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {40 uA, wide for a low Vgs above the fold node} 440 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=Mcasp_p l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l33 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 780 260 0 1 {name=l34 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {40 uA, wide for a low Vsg} 840 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=Mcasp_n l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l38 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {40 uA, wide for a low Vsg} 1240 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=Msrc_p l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l41 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {53 uA from vbp, 44 uA for the cascode plus half the null pair} 1640 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=Msrc_n l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l45 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1980 260 0 1 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {53 uA from vbp, 44 uA for the cascode plus half the null pair} 2040 300 0 0 0.18 0.18 {}
T {OUTPUT STAGE} 0 640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mout_p l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 720 0 1 {name=l50 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 20 750 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {second stage; 24u keeps x high enough for Mcasn at +0.25 V swing at slow_hot} 40 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=Mout_n l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 720 0 1 {name=l54 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 420 750 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 720 0 0 {name=l56 sig_type=std_logic lab=vss}
T {second stage; 24u keeps x high enough for Mcasn at +0.25 V swing at slow_hot} 440 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=Mload_p l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 720 0 1 {name=l58 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 820 690 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {about 300 uA at 1 uA/um from vbl, half the vbp density, so it stays saturated at 0.85 V at slow_hot} 840 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=Mload_n l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l62 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {about 300 uA at 1 uA/um from vbl, half the vbp density, so it stays saturated at 0.85 V at slow_hot} 1240 760 0 0 0.18 0.18 {}
T {COMPENSATION} 0 1100 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=Rz_p w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l65 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l66 sig_type=std_logic lab=z_p}
T {zero nulling, about 1/gm2 plus margin} 40 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 1180 0 0 {name=Rz_n w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l67 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 400 1210 0 0 {name=l68 sig_type=std_logic lab=z_n}
T {zero nulling, about 1/gm2 plus margin} 440 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1180 0 0 {name=Cc_p model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l69 sig_type=std_logic lab=z_p}
C {devices/lab_pin.sym} 800 1210 0 0 {name=l70 sig_type=std_logic lab=outp}
T {Miller capacitor, 340 fF, sets the loop crossover with gm1 and beta} 840 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1180 0 0 {name=Cc_n model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l71 sig_type=std_logic lab=z_n}
C {devices/lab_pin.sym} 1200 1210 0 0 {name=l72 sig_type=std_logic lab=outn}
T {Miller capacitor, 340 fF, sets the loop crossover with gm1 and beta} 1240 1220 0 0 0.18 0.18 {}
T {COMMON-MODE FEEDBACK} 0 1560 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 1640 0 0 {name=Csense_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l74 sig_type=std_logic lab=cmfb}
T {CMFB sense, about 100 fF, small load on the output} 40 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1640 0 0 {name=Csense_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1610 0 0 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l76 sig_type=std_logic lab=cmfb}
T {CMFB sense, about 100 fF, small load on the output} 440 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1640 0 0 {name=Cref_p model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1610 0 0 {name=l77 sig_type=std_logic lab=top_ref_p}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l78 sig_type=std_logic lab=bot_ref_p}
T {CMFB refresh, about 390 fF, four sense caps, so a cold start settles within a few cycles} 840 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1640 0 0 {name=Cref_n model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1610 0 0 {name=l79 sig_type=std_logic lab=top_ref_n}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l80 sig_type=std_logic lab=bot_ref_n}
T {CMFB refresh, about 390 fF, four sense caps, so a cold start settles within a few cycles} 1240 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1640 0 0 {name=Mrout_np l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1610 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 1640 0 1 {name=l82 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l83 sig_type=std_logic lab=top_ref_p}
C {devices/lab_pin.sym} 1620 1640 0 0 {name=l84 sig_type=std_logic lab=vss}
T {refresh cap to output in phi1, 2 ns into 390 fF} 1640 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1640 0 0 {name=Mrout_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l85 sig_type=std_logic lab=top_ref_p}
C {devices/lab_pin.sym} 1980 1640 0 1 {name=l86 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 2020 1610 0 0 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1640 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {refresh cap to output in phi1, 2 ns into 390 fF} 2040 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=Mrout_nn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l89 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 1900 0 1 {name=l90 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l91 sig_type=std_logic lab=top_ref_n}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {refresh cap to output in phi1, 2 ns into 390 fF} 40 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=Mrout_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l93 sig_type=std_logic lab=top_ref_n}
C {devices/lab_pin.sym} 380 1900 0 1 {name=l94 sig_type=std_logic lab=phi1_n}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {refresh cap to output in phi1, 2 ns into 390 fF} 440 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=Mrcm_np l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 1900 0 1 {name=l98 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l99 sig_type=std_logic lab=top_ref_p}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {refresh cap to vcm in phi2, 2 ns into 390 fF} 840 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=Mrcm_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l101 sig_type=std_logic lab=top_ref_p}
C {devices/lab_pin.sym} 1180 1900 0 1 {name=l102 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {refresh cap to vcm in phi2, 2 ns into 390 fF} 1240 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=Mrcm_nn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1580 1900 0 1 {name=l106 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l107 sig_type=std_logic lab=top_ref_n}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {refresh cap to vcm in phi2, 2 ns into 390 fF} 1640 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=Mrcm_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l109 sig_type=std_logic lab=top_ref_n}
C {devices/lab_pin.sym} 1980 1900 0 1 {name=l110 sig_type=std_logic lab=phi2_n}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {refresh cap to vcm in phi2, 2 ns into 390 fF} 2040 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=Mrfb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l113 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -20 2160 0 1 {name=l114 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l115 sig_type=std_logic lab=bot_ref_p}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l116 sig_type=std_logic lab=vss}
T {refresh cap to the CMFB node in phi1, low level, 2 ns into 390 fF} 40 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=Mrfb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l117 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 380 2160 0 1 {name=l118 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l119 sig_type=std_logic lab=bot_ref_n}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l120 sig_type=std_logic lab=vss}
T {refresh cap to the CMFB node in phi1, low level, 2 ns into 390 fF} 440 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2160 0 0 {name=Mrcmi_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l121 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l122 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l123 sig_type=std_logic lab=bot_ref_p}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l124 sig_type=std_logic lab=vss}
T {refresh cap to vcmi in phi2, low level, 2 ns into 390 fF} 840 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=Mrcmi_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l125 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1180 2160 0 1 {name=l126 sig_type=std_logic lab=phi2_t}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l127 sig_type=std_logic lab=bot_ref_n}
C {devices/lab_pin.sym} 1220 2160 0 0 {name=l128 sig_type=std_logic lab=vss}
T {refresh cap to vcmi in phi2, low level, 2 ns into 390 fF} 1240 2200 0 0 0.18 0.18 {}
T {CLEAR IN PHI1R} 0 2540 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=Mclr_n l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 2620 0 1 {name=l148 sig_type=std_logic lab=phi1r_t}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l149 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l150 sig_type=std_logic lab=vss}
T {clears the residue left from hold; 1.1 kohm with the pmos at slow_cold} 40 2660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2620 0 0 {name=Mclr_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2590 0 0 {name=l151 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 2620 0 1 {name=l152 sig_type=std_logic lab=phi1r_n}
C {devices/lab_pin.sym} 420 2650 0 0 {name=l153 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 2620 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {the outputs sit at 0.6 V, where the nmos alone is weak} 440 2660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2620 0 0 {name=Mclr_z l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2590 0 0 {name=l155 sig_type=std_logic lab=z_p}
C {devices/lab_pin.sym} 780 2620 0 1 {name=l156 sig_type=std_logic lab=phi1r_t}
C {devices/lab_pin.sym} 820 2650 0 0 {name=l157 sig_type=std_logic lab=z_n}
C {devices/lab_pin.sym} 820 2620 0 0 {name=l158 sig_type=std_logic lab=vss}
T {clears the Miller capacitors with the outputs, so the residue cannot return through Rz} 840 2660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2620 0 0 {name=Mclr_x l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2590 0 0 {name=l159 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 1180 2620 0 1 {name=l160 sig_type=std_logic lab=phi1r_t}
C {devices/lab_pin.sym} 1220 2650 0 0 {name=l161 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1220 2620 0 0 {name=l162 sig_type=std_logic lab=vss}
T {holds the second stage balanced while the outputs clear} 1240 2660 0 0 0.18 0.18 {}
T {WIRE ESTIMATES} 0 3000 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3080 0 0 {name=Cw_outp value=5f m=1}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 3110 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate, output to next stage} 40 3120 0 0 0.18 0.18 {}
C {devices/capa.sym} 400 3080 0 0 {name=Cw_outn value=5f m=1}
C {devices/lab_pin.sym} 400 3050 0 0 {name=l139 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 3110 0 0 {name=l140 sig_type=std_logic lab=vss}
T {wire estimate, output to next stage} 440 3120 0 0 0.18 0.18 {}
C {devices/capa.sym} 800 3080 0 0 {name=Cw_xp value=2f m=1}
C {devices/lab_pin.sym} 800 3050 0 0 {name=l141 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 800 3110 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate, first-stage output} 840 3120 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 3080 0 0 {name=Cw_xn value=2f m=1}
C {devices/lab_pin.sym} 1200 3050 0 0 {name=l143 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1200 3110 0 0 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate, first-stage output} 1240 3120 0 0 0.18 0.18 {}
C {devices/capa.sym} 1600 3080 0 0 {name=Cw_cmfb value=2f m=1}
C {devices/lab_pin.sym} 1600 3050 0 0 {name=l145 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1600 3110 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate, CMFB node} 1640 3120 0 0 0.18 0.18 {}
T {NULL LOOP} 0 3320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=Maux_p l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l163 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} -20 3400 0 1 {name=l164 sig_type=std_logic lab=null_p}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l165 sig_type=std_logic lab=aux_tail}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l166 sig_type=std_logic lab=vss}
T {null pair, gm about a seventh of the main pair: null crossover 65 MHz against 90 MHz for the main loop at typ} 40 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=Maux_n l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l167 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 380 3400 0 1 {name=l168 sig_type=std_logic lab=null_n}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l169 sig_type=std_logic lab=aux_tail}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l170 sig_type=std_logic lab=vss}
T {null pair, gm about a seventh of the main pair: null crossover 65 MHz against 90 MHz for the main loop at typ} 440 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3400 0 0 {name=Maux_tail l=0.8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l171 sig_type=std_logic lab=aux_tail}
C {devices/lab_pin.sym} 780 3400 0 1 {name=l172 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 3430 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l174 sig_type=std_logic lab=vss}
T {15 uA at the sink density, tail near 0.3 V} 840 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3400 0 0 {name=Chold_p model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l175 sig_type=std_logic lab=null_p}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l176 sig_type=std_logic lab=vss}
T {holds the null from the fall of phi1a, 250 fF} 1220 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3400 0 0 {name=Chold_n model=cap_cmim w=12.85u l=12.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3370 0 0 {name=l177 sig_type=std_logic lab=null_n}
C {devices/lab_pin.sym} 1600 3430 0 0 {name=l178 sig_type=std_logic lab=vss}
T {holds the null from the fall of phi1a, 250 fF} 1620 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=Mnull_np l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l179 sig_type=std_logic lab=null_p}
C {devices/lab_pin.sym} -20 3660 0 1 {name=l180 sig_type=std_logic lab=null_t}
C {devices/lab_pin.sym} 20 3690 0 0 {name=l181 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 3660 0 0 {name=l182 sig_type=std_logic lab=vss}
T {closes the null loop from the opposite output; 2.8 kohm with the pmos at slow_cold keeps its pole above 200 MHz} 40 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3660 0 0 {name=Mnull_pp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l183 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 3660 0 1 {name=l184 sig_type=std_logic lab=null_n_clk}
C {devices/lab_pin.sym} 420 3690 0 0 {name=l185 sig_type=std_logic lab=null_p}
C {devices/lab_pin.sym} 420 3660 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {twice the nmos} 440 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3660 0 0 {name=Mnull_nn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l187 sig_type=std_logic lab=null_n}
C {devices/lab_pin.sym} 780 3660 0 1 {name=l188 sig_type=std_logic lab=null_t}
C {devices/lab_pin.sym} 820 3690 0 0 {name=l189 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 3660 0 0 {name=l190 sig_type=std_logic lab=vss}
T {as Mnull_np} 840 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3660 0 0 {name=Mnull_pn l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l191 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 3660 0 1 {name=l192 sig_type=std_logic lab=null_n_clk}
C {devices/lab_pin.sym} 1220 3690 0 0 {name=l193 sig_type=std_logic lab=null_n}
C {devices/lab_pin.sym} 1220 3660 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {twice the nmos} 1240 3700 0 0 0.18 0.18 {}
C {devices/capa.sym} 1600 3660 0 0 {name=Cw_null_p m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 3630 0 0 {name=l195 sig_type=std_logic lab=null_p}
C {devices/lab_pin.sym} 1600 3690 0 0 {name=l196 sig_type=std_logic lab=vss}
T {wire estimate, null gate} 1620 3700 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 3660 0 0 {name=Cw_null_n m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 3630 0 0 {name=l197 sig_type=std_logic lab=null_n}
C {devices/lab_pin.sym} 2000 3690 0 0 {name=l198 sig_type=std_logic lab=vss}
T {wire estimate, null gate} 2020 3700 0 0 0.18 0.18 {}
T {NULL SWITCH CLOCK} 0 3860 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=Mnor_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l199 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} -20 3960 0 1 {name=l200 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 20 3990 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3960 0 0 {name=l202 sig_type=std_logic lab=vss}
T {NOR of phi1a_n and phi1r_t: the null switches close only after the clear, so the gates keep the last null} 40 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3960 0 0 {name=Mnor_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l203 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 380 3960 0 1 {name=l204 sig_type=std_logic lab=phi1r_t}
C {devices/lab_pin.sym} 420 3990 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3960 0 0 {name=l206 sig_type=std_logic lab=vss}
T {second NOR input} 440 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3960 0 0 {name=Mnor_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 3960 0 1 {name=l208 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 820 3990 0 0 {name=l209 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 820 3960 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {weak on purpose: phi1r rises two gates after phi1a, so the slow rise keeps the null switches open until the clear has begun} 840 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3960 0 0 {name=Mnor_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l211 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1180 3960 0 1 {name=l212 sig_type=std_logic lab=phi1r_t}
C {devices/lab_pin.sym} 1220 3990 0 0 {name=l213 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 1220 3960 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {as Mnor_pa; the falling edge stays sharp} 1240 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=Mnclk_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4190 0 0 {name=l215 sig_type=std_logic lab=null_n_clk}
C {devices/lab_pin.sym} -20 4220 0 1 {name=l216 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 20 4250 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4220 0 0 {name=l218 sig_type=std_logic lab=vss}
T {complement for the pmos switches} 40 4260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4220 0 0 {name=Mnclk_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4190 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 4220 0 1 {name=l220 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 420 4250 0 0 {name=l221 sig_type=std_logic lab=null_n_clk}
C {devices/lab_pin.sym} 420 4220 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {twice the nmos for equal edges} 440 4260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4220 0 0 {name=Mtclk_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4190 0 0 {name=l223 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 780 4220 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 4250 0 0 {name=l225 sig_type=std_logic lab=null_t}
C {devices/lab_pin.sym} 820 4220 0 0 {name=l226 sig_type=std_logic lab=vss}
T {always on, stands for the inverter delay so both switch halves open together} 840 4260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4220 0 0 {name=Mtclk_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4190 0 0 {name=l227 sig_type=std_logic lab=null_t}
C {devices/lab_pin.sym} 1180 4220 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 4250 0 0 {name=l229 sig_type=std_logic lab=null_on}
C {devices/lab_pin.sym} 1220 4220 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {pairs with the nmos for both edges} 1240 4260 0 0 0.18 0.18 {}
T {OUTPUT LOAD BIAS} 0 4420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4520 0 0 {name=Mlb_n l=0.8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4490 0 0 {name=l231 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -20 4520 0 1 {name=l232 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 4550 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4520 0 0 {name=l234 sig_type=std_logic lab=vss}
T {15 uA at the sink density from vbn} 40 4560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4520 0 0 {name=Mlb_p l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4490 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 4520 0 1 {name=l236 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 4550 0 0 {name=l237 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 4520 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {diode at 1 uA/um, gate bias of the output loads} 440 4560 0 0 0.18 0.18 {}
