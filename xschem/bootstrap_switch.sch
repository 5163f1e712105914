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
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cboot model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=boot_bot}
T {1.1 pF, sized to the drawn gate load: with 24.5u the extracted gate sat 23 mV lower than the schematic one at 0.85 V and slow_cold} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=Mcharge l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l3 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 720 0 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 0 0 1 {name=l6 sig_type=std_logic lab=boot_top}
T {recharges Cboot to vdd in hold, 1 ns against 25 ns} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mbot l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l7 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wide: its gate stops a threshold below vdd, and boot_bot must stay near 0 V through the kick} 1100 40 0 0 0.2 0.2 {}
T {CLOCK FILTER} 360 130 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=Rck w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 190 0 0 {name=l11 sig_type=std_logic lab=phi1_t}
C {devices/lab_pin.sym} 400 250 0 0 {name=l12 sig_type=std_logic lab=ck}
T {about 6 kohm: with Cck the edges slow to about 200 ps, so the ringing of phi1_t reaches no gate} 420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 220 0 0 {name=Cck model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 740 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {15 fF: the NOR and Mpulse_a gates on ck make up the rest of the former 27 fF} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=Mck_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l15 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l16 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l18 sig_type=std_logic lab=vss}
T {ckb} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 220 0 0 {name=Mck_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l21 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1440 220 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {ckb} 1440 260 0 0 0.2 0.2 {}
T {DELAYED CLOCK} 360 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=Mdelay_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l23 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 380 440 0 0 {name=l24 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 470 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 440 0 1 {name=l26 sig_type=std_logic lab=vss}
T {weak, with Cdelay sets about 150 ps} 420 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 440 0 0 {name=Mdelay_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 410 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 440 0 0 {name=l28 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 760 470 0 1 {name=l29 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 760 440 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {weak, with Cdelay sets about 150 ps} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 440 0 0 {name=Cdelay model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l31 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l32 sig_type=std_logic lab=vss}
T {27 fF} 1100 480 0 0 0.2 0.2 {}
T {RELEASE OF BOOT_BOT} 360 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=Mrelease_pa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 660 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 690 0 1 {name=l35 sig_type=std_logic lab=release_top}
C {devices/lab_pin.sym} 420 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {NAND of ck and ckd: Mbot lets go after the gate is boosted} 420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 660 0 0 {name=Mrelease_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 630 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 660 0 0 {name=l38 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 760 690 0 1 {name=l39 sig_type=std_logic lab=release_top}
C {devices/lab_pin.sym} 760 660 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {and takes boot_bot at once when phi1 falls} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=Mrelease_casc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l41 sig_type=std_logic lab=release_top}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l43 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascode: bot_on stops a threshold below vdd, so Mbot keeps its limit while boot_bot dips} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 660 0 0 {name=Mrelease_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l45 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l46 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l47 sig_type=std_logic lab=release_mid}
C {devices/lab_pin.sym} 1440 660 0 1 {name=l48 sig_type=std_logic lab=vss}
T {stack of two} 1440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 660 0 0 {name=Mrelease_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l49 sig_type=std_logic lab=release_mid}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l50 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stack of two} 1780 700 0 0 0.2 0.2 {}
T {KICK DRIVER} 360 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=Mkdrive_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 880 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 910 0 1 {name=l55 sig_type=std_logic lab=kick_top}
C {devices/lab_pin.sym} 420 880 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pull-up} 420 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 880 0 0 {name=Mkdrive_casc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 850 0 1 {name=l57 sig_type=std_logic lab=kick_top}
C {devices/lab_pin.sym} 720 880 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 910 0 1 {name=l59 sig_type=std_logic lab=kick_on}
C {devices/lab_pin.sym} 760 880 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode: kick_on stops a threshold below vdd, so Mkick keeps its limit while boot_bot dips} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=Mkdrive_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l61 sig_type=std_logic lab=kick_on}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pull-down} 1100 920 0 0 0.2 0.2 {}
T {GATE PULL-DOWN TIMING} 360 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=Moffdrive_pa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l67 sig_type=std_logic lab=off_top}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {NOR of ck and ckd: the pull-down lets go with the pulse, because kick_on rises too slowly at slow_cold} 420 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1100 0 0 {name=Moffdrive_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l69 sig_type=std_logic lab=off_top}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l70 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l71 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 760 1100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {and waits for ckd when phi1 falls, so that boot_bot is grounded first} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=Moffdrive_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l73 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l74 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pull-down, wide for the load of Moff} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1100 0 0 {name=Moffdrive_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l77 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l78 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1440 1130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {pull-down} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1100 0 0 {name=Mtrack_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l81 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l82 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1780 1130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {track_on} 1780 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=Mtrack_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l86 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l87 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {track_on} 2120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2440 1100 0 0 {name=Coff model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1070 0 0 {name=l89 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 2440 1130 0 0 {name=l90 sig_type=std_logic lab=vss}
T {15 fF: slows off_on and track_on so that the edges of their drivers do not carry them past the rails} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2780 1100 0 0 {name=Ctrack model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1070 0 0 {name=l91 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 2780 1130 0 0 {name=l92 sig_type=std_logic lab=vss}
T {15 fF} 2800 1140 0 0 0.2 0.2 {}
T {TRACK PATH} 360 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=Mtop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l93 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l94 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l95 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l96 sig_type=std_logic lab=boot_top}
T {carries Cboot onto the gate load} 420 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1320 0 0 {name=Mfollow l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1290 0 1 {name=l97 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l98 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 1350 0 1 {name=l99 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 760 1320 0 1 {name=l100 sig_type=std_logic lab=vss}
T {ties Cboot to vin while tracking; wider, it lifts boot_bot while the pulse still holds pgate, and Mtop sees vin + vdd} 760 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1320 0 0 {name=Mpg l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1290 0 1 {name=l101 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l102 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l103 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1100 1320 0 1 {name=l104 sig_type=std_logic lab=vss}
T {holds Mtop on once the gate rises, 4u so that pgate follows boot_bot up against the end of the pulse} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1320 0 0 {name=Mkick l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l105 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1400 1320 0 0 {name=l106 sig_type=std_logic lab=kick_on}
C {devices/lab_pin.sym} 1440 1350 0 1 {name=l107 sig_type=std_logic lab=boot_bot}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l108 sig_type=std_logic lab=vss}
T {joins pgate to boot_bot with Mpg once the pulse ends; kick_on stops 0.45 V above boot_bot at slow_cold, hence 8u} 1440 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1320 0 0 {name=Mpulse_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1290 0 1 {name=l129 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1740 1320 0 0 {name=l130 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1780 1350 0 1 {name=l131 sig_type=std_logic lab=pulse_mid}
C {devices/lab_pin.sym} 1780 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {pulls pgate to vss from the ck edge, so Mtop starts with full gate drive while Mbot still grounds boot_bot} 1780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=Mpulse_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l133 sig_type=std_logic lab=pulse_mid}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l134 sig_type=std_logic lab=release_top}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
T {ends the pulse with the release of Mbot, before boot_top rises with vin} 2120 1360 0 0 0.2 0.2 {}
T {HOLD PATH} 360 1450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1540 0 0 {name=Mpgoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l110 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l111 sig_type=std_logic lab=pgate_top}
C {devices/lab_pin.sym} 420 1540 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {turns Mtop off in hold} 420 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1540 0 0 {name=Mpgoff_casc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1510 0 1 {name=l113 sig_type=std_logic lab=pgate_top}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l115 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 1540 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {cascode: pgate dips with boot_bot at the kick} 760 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=Mcasc l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1510 0 1 {name=l117 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l119 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1100 1540 0 1 {name=l120 sig_type=std_logic lab=vss}
T {cascode keeps vds under vdd when the gate is boosted, wide to hold the gate at 0 V against the plates} 1100 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1540 0 0 {name=Moff l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1510 0 1 {name=l121 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l122 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1440 1570 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1540 0 1 {name=l124 sig_type=std_logic lab=vss}
T {gate pull-down after boot_bot is grounded, so the gate starts from vdd, not vin + vdd} 1440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1540 0 0 {name=Mmid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1510 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1540 0 0 {name=l126 sig_type=std_logic lab=off_on}
C {devices/lab_pin.sym} 1780 1570 0 1 {name=l127 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1780 1540 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {holds gate_mid at vdd while tracking} 1780 1580 0 0 0.2 0.2 {}
