v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcasp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vcasn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vbn_cmp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {INPUT DIODE} 0 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdiode l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {takes the 20 uA bias current, 5 uA/um} 40 40 0 0 0.18 0.18 {}
T {PMOS REFERENCE} 0 380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Mmir_p l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 460 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 490 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 460 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the pmos reference} 40 500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=Mvbp l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 460 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 460 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos reference at 2 uA/um, matches the amplifier sources} 440 500 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 460 0 0 {name=Cdec_vbp model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 490 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {holds vbp against coupling from the output loads} 840 500 0 0 0.18 0.18 {}
T {AMPLIFIER NMOS REFERENCE} 0 840 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mmir_n l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 920 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 890 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {10 uA} 40 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=Mvbn l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 890 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 920 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 950 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 920 0 0 {name=l22 sig_type=std_logic lab=vss}
T {2 uA/um, same density and L as the fold sinks} 440 960 0 0 0.18 0.18 {}
T {CASCODE GATES} 0 1300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=Mmir_casn l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l23 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -20 1380 0 1 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {10 uA} 40 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1380 0 0 {name=Mvcasn l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l27 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 380 1380 0 1 {name=l28 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l30 sig_type=std_logic lab=vss}
T {narrow diode, one Vdsat above a cascode Vgs} 440 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1380 0 0 {name=Mmir_casp l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l31 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 780 1380 0 1 {name=l32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l34 sig_type=std_logic lab=vss}
T {10 uA} 840 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=Mvcasp l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l35 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1180 1380 0 1 {name=l36 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {narrow diode, one Vdsat below a cascode Vsg} 1240 1420 0 0 0.18 0.18 {}
T {COMPARATOR PREAMP TAIL} 0 1760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=Mmir_cmp l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l39 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} -20 1840 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {10 uA} 40 1880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1840 0 0 {name=Mvbn_cmp l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l43 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 380 1840 0 1 {name=l44 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1840 0 0 {name=l46 sig_type=std_logic lab=vss}
T {preamp tail reference, 4u/1u at 10 uA: the low current density keeps the tails saturated at slow_cold} 440 1880 0 0 0.18 0.18 {}
T {WIRE ESTIMATES} -40 4900 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 5000 0 0 {name=Cw_vbn_cmp m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 4970 0 0 {name=lw0a sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 0 5030 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {to six preamps} 20 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 5000 0 0 {name=Cw_vbp m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 4970 0 0 {name=lw1a sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 5030 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {to the amplifier} 220 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 5000 0 0 {name=Cw_vbn m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 4970 0 0 {name=lw2a sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 5030 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {to the amplifier} 420 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 5000 0 0 {name=Cw_vcasp m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 4970 0 0 {name=lw3a sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 600 5030 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {to the amplifier} 620 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 5000 0 0 {name=Cw_vcasn m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 4970 0 0 {name=lw4a sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 800 5030 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {to the amplifier} 820 5040 0 0 0.2 0.2 {}
