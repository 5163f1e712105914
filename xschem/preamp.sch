v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=azp}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=azn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=phi1a_t}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=phi1a_n}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=vbn_cmp}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
T {INPUT PAIR} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=Minp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 110 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 40 140 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 80 170 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 140 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gm/ID about 12 at 30 uA, gain 3.9 to 4.7 with 0.35 V of load drop; a wider pair adds gate capacitance faster than gain and pulls k under 0.7 at fast_cold} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=Minn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to Minp} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=Mtail l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 110 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 140 0 0 {name=l10 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 800 170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 x the 10 uA bias device, 60 uA; 0.18 V across it at slow_cold, 60 mV above its saturation voltage} 810 180 0 0 0.2 0.2 {}
T {LOADS} -40 210 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 60 280 0 0 {name=Rloadp w=0.5e-6 l=22.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 310 0 1 {name=l14 sig_type=std_logic lab=outp}
T {about 11.7 kohm, 0.35 V at 30 uA: the auto-zero level vdd - 0.35 V still leaves the tail in saturation at slow_cold} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 280 0 0 {name=Rloadn w=0.5e-6 l=22.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 310 0 1 {name=l16 sig_type=std_logic lab=outn}
T {matched to Rloadp} 450 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 280 0 0 {name=Cwoutp m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 780 250 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 310 0 1 {name=l18 sig_type=std_logic lab=vss}
T {wire estimate to the latch} 810 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 280 0 0 {name=Cwoutn m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1140 310 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate to the latch} 1170 320 0 0 0.2 0.2 {}
T {AUTO-ZERO SWITCHES} -40 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 420 0 0 {name=Mazp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 390 0 1 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 40 420 0 0 {name=l22 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 80 450 0 1 {name=l23 sig_type=std_logic lab=azp}
C {devices/lab_pin.sym} 80 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pmos passes the 0.73 to 0.97 V auto-zero level: 2u gives about 5 kohm at 0.73 V at slow_cold, 2 ns with the whole of C_S,offset} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=Mazp_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 1 {name=l25 sig_type=std_logic lab=azp}
C {devices/lab_pin.sym} 400 420 0 0 {name=l26 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 440 450 0 1 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 440 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half-size nmos takes back part of the pmos charge} 450 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 580 0 0 {name=Mazn_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 550 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 40 580 0 0 {name=l30 sig_type=std_logic lab=phi1a_n}
C {devices/lab_pin.sym} 80 610 0 1 {name=l31 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} 80 580 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matched to Mazp_p} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 580 0 0 {name=Mazn_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 550 0 1 {name=l33 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} 400 580 0 0 {name=l34 sig_type=std_logic lab=phi1a_t}
C {devices/lab_pin.sym} 440 610 0 1 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 580 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matched to Mazp_n} 450 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 580 0 0 {name=Cwinp m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 780 550 0 1 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 610 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate at the gate} 810 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 580 0 0 {name=Cwinn m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1140 610 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate at the gate} 1170 620 0 0 0.2 0.2 {}
T {NEUTRALIZATION} -40 670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 740 0 0 {name=Mneup l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 710 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 40 740 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 80 770 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 740 0 1 {name=l44 sig_type=std_logic lab=vss}
T {overlap of half of Minp to the opposite drain cancels the Miller part of Cgd, gate load about 12 fF instead of 21 fF} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 740 0 0 {name=Mneun l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 710 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 740 0 0 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 770 0 1 {name=l47 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 740 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matched to Mneup} 450 780 0 0 0.2 0.2 {}
