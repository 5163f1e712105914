v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=tap3}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=tap5}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=tap7}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=tap9}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=tap11}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=tap13}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {RESISTOR STRING} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 60 140 0 0 {name=Runit1 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 110 0 1 {name=l1 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 60 170 0 1 {name=l2 sig_type=std_logic lab=vrefn}
T {390 ohm unit, 80 uA through 16 units: the middle taps look back into 1.46 kohm, so the plates are back on their taps by phil at slow_cold} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=Runit2 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 110 0 1 {name=l3 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 420 170 0 1 {name=l4 sig_type=std_logic lab=tap1}
T {as Runit1} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 140 0 0 {name=Runit3 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 110 0 1 {name=l5 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 780 170 0 1 {name=l6 sig_type=std_logic lab=tap2}
T {as Runit1} 810 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 140 0 0 {name=Runit4 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l7 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l8 sig_type=std_logic lab=tap3}
T {as Runit1} 1170 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 140 0 0 {name=Runit5 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l9 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l10 sig_type=std_logic lab=tap4}
T {as Runit1} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1860 140 0 0 {name=Runit6 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 110 0 1 {name=l11 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1860 170 0 1 {name=l12 sig_type=std_logic lab=tap5}
T {as Runit1} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 140 0 0 {name=Runit7 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l13 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l14 sig_type=std_logic lab=tap6}
T {as Runit1} 2250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 140 0 0 {name=Runit8 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2580 110 0 1 {name=l15 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l16 sig_type=std_logic lab=tap7}
T {as Runit1} 2610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 300 0 0 {name=Runit9 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 270 0 1 {name=l17 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 60 330 0 1 {name=l18 sig_type=std_logic lab=tap8}
T {as Runit1} 90 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=Runit10 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 420 330 0 1 {name=l20 sig_type=std_logic lab=tap9}
T {as Runit1} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 300 0 0 {name=Runit11 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 270 0 1 {name=l21 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 780 330 0 1 {name=l22 sig_type=std_logic lab=tap10}
T {as Runit1} 810 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 300 0 0 {name=Runit12 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l23 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 1140 330 0 1 {name=l24 sig_type=std_logic lab=tap11}
T {as Runit1} 1170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=Runit13 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l25 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l26 sig_type=std_logic lab=tap12}
T {as Runit1} 1530 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1860 300 0 0 {name=Runit14 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l27 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l28 sig_type=std_logic lab=tap13}
T {as Runit1} 1890 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 300 0 0 {name=Runit15 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l29 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l30 sig_type=std_logic lab=tap14}
T {as Runit1} 2250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 300 0 0 {name=Runit16 w=4e-6 l=5.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2580 270 0 1 {name=l31 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2580 330 0 1 {name=l32 sig_type=std_logic lab=tap15}
T {as Runit1} 2610 340 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 4900 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 5000 0 0 {name=Cw_tap3 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 4970 0 0 {name=lw0a sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 5030 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {to two sampling networks} 20 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 5000 0 0 {name=Cw_tap5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 4970 0 0 {name=lw1a sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 200 5030 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {as tap3} 220 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 5000 0 0 {name=Cw_tap7 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 4970 0 0 {name=lw2a sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 400 5030 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {as tap3} 420 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 5000 0 0 {name=Cw_tap9 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 4970 0 0 {name=lw3a sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 600 5030 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {as tap3} 620 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 5000 0 0 {name=Cw_tap11 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 4970 0 0 {name=lw4a sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 800 5030 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {as tap3} 820 5040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 5000 0 0 {name=Cw_tap13 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1000 4970 0 0 {name=lw5a sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 1000 5030 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {as tap3} 1020 5040 0 0 0.2 0.2 {}
