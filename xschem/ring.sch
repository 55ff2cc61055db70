v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring.sch  seven-stage ring with band, fine and taps
------------------------------------------------------------} 0 -1400 0 0 0.4 0.4 {layer=4}
C {iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1170 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1140 0 0 {name=p3 lab=en}
C {ipin.sym} 40 -1110 0 0 {name=p4 lab=band[6:0]}
C {ipin.sym} 40 -1080 0 0 {name=p5 lab=fine_n[126:0]}
C {ipin.sym} 40 -1050 0 0 {name=p6 lab=prop_n[3:0]}
C {ipin.sym} 40 -1020 0 0 {name=p7 lab=dith_n}
C {opin.sym} 40 -990 0 0 {name=p8 lab=ck_loop}
C {opin.sym} 40 -960 0 0 {name=p9 lab=ck_out}
T {Ring stages} 440 -1250 0 0 0.35 0.35 {layer=4}
T {L = 0.15u. A bare ring at L = 0.26u runs only 715 MHz at ss, 125 C, 1.12 V,} 440 -1220 0 0 0.25 0.25 {}
T {so band 0 could not clear 660 MHz there once the banks are attached.} 440 -1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1110 0 0 {name=MPN1 l=0.15u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -1140 520 -1160 {lab=vdd}
C {lab_pin.sym} 520 -1160 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 520 -1080 520 -1060 {lab=stage[0]}
C {lab_pin.sym} 520 -1060 2 0 {name=l2 sig_type=std_logic lab=stage[0]}
N 480 -1110 460 -1110 {lab=stage[6]}
C {lab_pin.sym} 460 -1110 0 0 {name=l3 sig_type=std_logic lab=stage[6]}
N 520 -1110 540 -1110 {lab=vdd}
C {lab_pin.sym} 540 -1110 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1110 0 0 {name=MPN2 l=0.15u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -1140 680 -1160 {lab=vdd}
C {lab_pin.sym} 680 -1160 2 0 {name=l5 sig_type=std_logic lab=vdd}
N 680 -1080 680 -1060 {lab=stage[0]}
C {lab_pin.sym} 680 -1060 2 0 {name=l6 sig_type=std_logic lab=stage[0]}
N 640 -1110 620 -1110 {lab=en}
C {lab_pin.sym} 620 -1110 0 0 {name=l7 sig_type=std_logic lab=en}
N 680 -1110 700 -1110 {lab=vdd}
C {lab_pin.sym} 700 -1110 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -970 0 0 {name=MNN1 l=0.15u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -1000 520 -1020 {lab=stage[0]}
C {lab_pin.sym} 520 -1020 2 0 {name=l9 sig_type=std_logic lab=stage[0]}
N 520 -940 520 -920 {lab=nand_mid}
C {lab_pin.sym} 520 -920 2 0 {name=l10 sig_type=std_logic lab=nand_mid}
N 480 -970 460 -970 {lab=stage[6]}
C {lab_pin.sym} 460 -970 0 0 {name=l11 sig_type=std_logic lab=stage[6]}
N 520 -970 540 -970 {lab=vss}
C {lab_pin.sym} 540 -970 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -830 0 0 {name=MNN2 l=0.15u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -860 520 -880 {lab=nand_mid}
C {lab_pin.sym} 520 -880 2 0 {name=l13 sig_type=std_logic lab=nand_mid}
N 520 -800 520 -780 {lab=vss}
C {lab_pin.sym} 520 -780 2 0 {name=l14 sig_type=std_logic lab=vss}
N 480 -830 460 -830 {lab=en}
C {lab_pin.sym} 460 -830 0 0 {name=l15 sig_type=std_logic lab=en}
N 520 -830 540 -830 {lab=vss}
C {lab_pin.sym} 540 -830 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NAND stage. The series NMOS are twice the stage width for equal pull-down.} 440 -750 0 0 0.25 0.25 {}
T {en = 0 holds stage[0] high, so every node rests at a known level} 440 -730 0 0 0.25 0.25 {}
T {(odd stages low). The en device sits at the rail, away from the output.} 440 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1110 0 0 {name=MP[6:1] l=0.15u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -1140 920 -1160 {lab=vdd}
C {lab_pin.sym} 920 -1160 2 0 {name=l17 sig_type=std_logic lab=vdd}
N 920 -1080 920 -1060 {lab=stage[6:1]}
C {lab_pin.sym} 920 -1060 2 0 {name=l18 sig_type=std_logic lab=stage[6:1]}
N 880 -1110 860 -1110 {lab=stage[5:0]}
C {lab_pin.sym} 860 -1110 0 0 {name=l19 sig_type=std_logic lab=stage[5:0]}
N 920 -1110 940 -1110 {lab=vdd}
C {lab_pin.sym} 940 -1110 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -970 0 0 {name=MN[6:1] l=0.15u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -1000 920 -1020 {lab=stage[6:1]}
C {lab_pin.sym} 920 -1020 2 0 {name=l21 sig_type=std_logic lab=stage[6:1]}
N 920 -940 920 -920 {lab=vss}
C {lab_pin.sym} 920 -920 2 0 {name=l22 sig_type=std_logic lab=vss}
N 880 -970 860 -970 {lab=stage[5:0]}
C {lab_pin.sym} 860 -970 0 0 {name=l23 sig_type=std_logic lab=stage[5:0]}
N 920 -970 940 -970 {lab=vss}
C {lab_pin.sym} 940 -970 2 0 {name=l24 sig_type=std_logic lab=vss}
T {Inverter stages 1 to 6. 6.4u / 3.2u puts band 0 near 710 MHz at} 840 -890 0 0 0.25 0.25 {}
T {ss, 125 C, 1.12 V. ng = 2 shares the drain and halves its load on the node.} 840 -870 0 0 0.25 0.25 {}
C {capa.sym} 1260 -1040 0 0 {name=CW[6:0] m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1260 -1070 1260 -1090 {lab=stage[6:0]}
C {lab_pin.sym} 1260 -1090 2 0 {name=l25 sig_type=std_logic lab=stage[6:0]}
N 1260 -1010 1260 -990 {lab=vss}
C {lab_pin.sym} 1260 -990 2 0 {name=l26 sig_type=std_logic lab=vss}
T {Wire estimate, 12 fF a node (ideal C).} 1200 -950 0 0 0.25 0.25 {}
T {Removed once the ring is drawn.} 1200 -930 0 0 0.25 0.25 {}
T {Band bank} 440 -630 0 0 0.35 0.35 {layer=4}
T {One binary bank on each node. Unit 3.03 fF (1.37u square), each bit sized by area and edge for} 440 -600 0 0 0.25 0.25 {}
T {2^b units. The full bank switches about 5.2 times the band-0 node capacitance, so band 127 with every fine load} 440 -580 0 0 0.25 0.25 {}
T {falls below 270 MHz at ff, -40 C, 1.26 V with 10 % less MIM (249 MHz), while band 0 stays above 660 MHz at ss (713 MHz).} 440 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=CB0[6:0] model=cap_cmim w=1.37e-6 l=1.37e-6 m=1 spiceprefix=X}
N 500 -530 500 -550 {lab=stage[6:0]}
C {lab_pin.sym} 500 -550 2 0 {name=l27 sig_type=std_logic lab=stage[6:0]}
N 500 -470 500 -450 {lab=bank0[6:0]}
C {lab_pin.sym} 500 -450 2 0 {name=l28 sig_type=std_logic lab=bank0[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=MB0[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -390 500 -410 {lab=bank0[6:0]}
C {lab_pin.sym} 500 -410 2 0 {name=l29 sig_type=std_logic lab=bank0[6:0]}
N 500 -330 500 -310 {lab=vss}
C {lab_pin.sym} 500 -310 2 0 {name=l30 sig_type=std_logic lab=vss}
N 460 -360 440 -360 {lab=band[0]}
C {lab_pin.sym} 440 -360 0 0 {name=l31 sig_type=std_logic lab=band[0]}
N 500 -360 520 -360 {lab=vss}
C {lab_pin.sym} 520 -360 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 -500 0 0 {name=CB1[6:0] model=cap_cmim w=1.96e-6 l=1.96e-6 m=1 spiceprefix=X}
N 740 -530 740 -550 {lab=stage[6:0]}
C {lab_pin.sym} 740 -550 2 0 {name=l33 sig_type=std_logic lab=stage[6:0]}
N 740 -470 740 -450 {lab=bank1[6:0]}
C {lab_pin.sym} 740 -450 2 0 {name=l34 sig_type=std_logic lab=bank1[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -360 0 0 {name=MB1[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -390 740 -410 {lab=bank1[6:0]}
C {lab_pin.sym} 740 -410 2 0 {name=l35 sig_type=std_logic lab=bank1[6:0]}
N 740 -330 740 -310 {lab=vss}
C {lab_pin.sym} 740 -310 2 0 {name=l36 sig_type=std_logic lab=vss}
N 700 -360 680 -360 {lab=band[1]}
C {lab_pin.sym} 680 -360 0 0 {name=l37 sig_type=std_logic lab=band[1]}
N 740 -360 760 -360 {lab=vss}
C {lab_pin.sym} 760 -360 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 -500 0 0 {name=CB2[6:0] model=cap_cmim w=2.79e-6 l=2.79e-6 m=1 spiceprefix=X}
N 980 -530 980 -550 {lab=stage[6:0]}
C {lab_pin.sym} 980 -550 2 0 {name=l39 sig_type=std_logic lab=stage[6:0]}
N 980 -470 980 -450 {lab=bank2[6:0]}
C {lab_pin.sym} 980 -450 2 0 {name=l40 sig_type=std_logic lab=bank2[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -360 0 0 {name=MB2[6:0] l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -390 980 -410 {lab=bank2[6:0]}
C {lab_pin.sym} 980 -410 2 0 {name=l41 sig_type=std_logic lab=bank2[6:0]}
N 980 -330 980 -310 {lab=vss}
C {lab_pin.sym} 980 -310 2 0 {name=l42 sig_type=std_logic lab=vss}
N 940 -360 920 -360 {lab=band[2]}
C {lab_pin.sym} 920 -360 0 0 {name=l43 sig_type=std_logic lab=band[2]}
N 980 -360 1000 -360 {lab=vss}
C {lab_pin.sym} 1000 -360 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -500 0 0 {name=CB3[6:0] model=cap_cmim w=3.97e-6 l=3.97e-6 m=1 spiceprefix=X}
N 1220 -530 1220 -550 {lab=stage[6:0]}
C {lab_pin.sym} 1220 -550 2 0 {name=l45 sig_type=std_logic lab=stage[6:0]}
N 1220 -470 1220 -450 {lab=bank3[6:0]}
C {lab_pin.sym} 1220 -450 2 0 {name=l46 sig_type=std_logic lab=bank3[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -360 0 0 {name=MB3[6:0] l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -390 1220 -410 {lab=bank3[6:0]}
C {lab_pin.sym} 1220 -410 2 0 {name=l47 sig_type=std_logic lab=bank3[6:0]}
N 1220 -330 1220 -310 {lab=vss}
C {lab_pin.sym} 1220 -310 2 0 {name=l48 sig_type=std_logic lab=vss}
N 1180 -360 1160 -360 {lab=band[3]}
C {lab_pin.sym} 1160 -360 0 0 {name=l49 sig_type=std_logic lab=band[3]}
N 1220 -360 1240 -360 {lab=vss}
C {lab_pin.sym} 1240 -360 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 -500 0 0 {name=CB4[6:0] model=cap_cmim w=5.635e-6 l=5.635e-6 m=1 spiceprefix=X}
N 1460 -530 1460 -550 {lab=stage[6:0]}
C {lab_pin.sym} 1460 -550 2 0 {name=l51 sig_type=std_logic lab=stage[6:0]}
N 1460 -470 1460 -450 {lab=bank4[6:0]}
C {lab_pin.sym} 1460 -450 2 0 {name=l52 sig_type=std_logic lab=bank4[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -360 0 0 {name=MB4[6:0] l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -390 1460 -410 {lab=bank4[6:0]}
C {lab_pin.sym} 1460 -410 2 0 {name=l53 sig_type=std_logic lab=bank4[6:0]}
N 1460 -330 1460 -310 {lab=vss}
C {lab_pin.sym} 1460 -310 2 0 {name=l54 sig_type=std_logic lab=vss}
N 1420 -360 1400 -360 {lab=band[4]}
C {lab_pin.sym} 1400 -360 0 0 {name=l55 sig_type=std_logic lab=band[4]}
N 1460 -360 1480 -360 {lab=vss}
C {lab_pin.sym} 1480 -360 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 -500 0 0 {name=CB5[6:0] model=cap_cmim w=7.995e-6 l=7.995e-6 m=1 spiceprefix=X}
N 1700 -530 1700 -550 {lab=stage[6:0]}
C {lab_pin.sym} 1700 -550 2 0 {name=l57 sig_type=std_logic lab=stage[6:0]}
N 1700 -470 1700 -450 {lab=bank5[6:0]}
C {lab_pin.sym} 1700 -450 2 0 {name=l58 sig_type=std_logic lab=bank5[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -360 0 0 {name=MB5[6:0] l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -390 1700 -410 {lab=bank5[6:0]}
C {lab_pin.sym} 1700 -410 2 0 {name=l59 sig_type=std_logic lab=bank5[6:0]}
N 1700 -330 1700 -310 {lab=vss}
C {lab_pin.sym} 1700 -310 2 0 {name=l60 sig_type=std_logic lab=vss}
N 1660 -360 1640 -360 {lab=band[5]}
C {lab_pin.sym} 1640 -360 0 0 {name=l61 sig_type=std_logic lab=band[5]}
N 1700 -360 1720 -360 {lab=vss}
C {lab_pin.sym} 1720 -360 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1940 -500 0 0 {name=CB6[6:0] model=cap_cmim w=11.325e-6 l=11.325e-6 m=1 spiceprefix=X}
N 1940 -530 1940 -550 {lab=stage[6:0]}
C {lab_pin.sym} 1940 -550 2 0 {name=l63 sig_type=std_logic lab=stage[6:0]}
N 1940 -470 1940 -450 {lab=bank6[6:0]}
C {lab_pin.sym} 1940 -450 2 0 {name=l64 sig_type=std_logic lab=bank6[6:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -360 0 0 {name=MB6[6:0] l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 -390 1940 -410 {lab=bank6[6:0]}
C {lab_pin.sym} 1940 -410 2 0 {name=l65 sig_type=std_logic lab=bank6[6:0]}
N 1940 -330 1940 -310 {lab=vss}
C {lab_pin.sym} 1940 -310 2 0 {name=l66 sig_type=std_logic lab=vss}
N 1900 -360 1880 -360 {lab=band[6]}
C {lab_pin.sym} 1880 -360 0 0 {name=l67 sig_type=std_logic lab=band[6]}
N 1940 -360 1960 -360 {lab=vss}
C {lab_pin.sym} 1960 -360 2 0 {name=l68 sig_type=std_logic lab=vss}
T {Switch width doubles with the bit, so every bit has about the same RC (9 to 14 ps at typ) and the} 440 -280 0 0 0.25 0.25 {}
T {bank stays binary. Even finger counts put the shared drain on the capacitor side, halving} 440 -260 0 0 0.25 0.25 {}
T {the junction that loads the node through the MIM while the bit is off.} 440 -240 0 0 0.25 0.25 {}
T {Fine, proportional and dither loads} 440 -100 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MF[126:0] l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -30 520 -50 {lab=fine_n[126:0]}
C {lab_pin.sym} 520 -50 2 0 {name=l69 sig_type=std_logic lab=fine_n[126:0]}
N 520 30 520 50 {lab=fine_n[126:0]}
C {lab_pin.sym} 520 50 2 0 {name=l70 sig_type=std_logic lab=fine_n[126:0]}
N 480 0 460 0 {lab=stage[0],18*stage[6:0]}
C {lab_pin.sym} 460 0 0 0 {name=l71 sig_type=std_logic lab=stage[0],18*stage[6:0]}
N 520 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 2 0 {name=l72 sig_type=std_logic lab=vss}
T {Element i loads stage[i mod 7] (19 on stage[0], 18 elsewhere). Gate on the node, source and} 440 90 0 0 0.25 0.25 {}
T {drain on the control line, so the channel forms only while the control is low.} 440 110 0 0 0.25 0.25 {}
T {0.6u x 0.22u switches about 0.7 fF, a step near 0.1 % at 600 MHz (typ).} 440 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MPR3 l=0.22u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -30 1220 -50 {lab=prop_n[3]}
C {lab_pin.sym} 1220 -50 2 0 {name=l73 sig_type=std_logic lab=prop_n[3]}
N 1220 30 1220 50 {lab=prop_n[3]}
C {lab_pin.sym} 1220 50 2 0 {name=l74 sig_type=std_logic lab=prop_n[3]}
N 1180 0 1160 0 {lab=stage[1]}
C {lab_pin.sym} 1160 0 0 0 {name=l75 sig_type=std_logic lab=stage[1]}
N 1220 0 1240 0 {lab=vss}
C {lab_pin.sym} 1240 0 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MPR2 l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -30 1480 -50 {lab=prop_n[2]}
C {lab_pin.sym} 1480 -50 2 0 {name=l77 sig_type=std_logic lab=prop_n[2]}
N 1480 30 1480 50 {lab=prop_n[2]}
C {lab_pin.sym} 1480 50 2 0 {name=l78 sig_type=std_logic lab=prop_n[2]}
N 1440 0 1420 0 {lab=stage[2]}
C {lab_pin.sym} 1420 0 0 0 {name=l79 sig_type=std_logic lab=stage[2]}
N 1480 0 1500 0 {lab=vss}
C {lab_pin.sym} 1500 0 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 0 {name=MPR1 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1740 -30 1740 -50 {lab=prop_n[1]}
C {lab_pin.sym} 1740 -50 2 0 {name=l81 sig_type=std_logic lab=prop_n[1]}
N 1740 30 1740 50 {lab=prop_n[1]}
C {lab_pin.sym} 1740 50 2 0 {name=l82 sig_type=std_logic lab=prop_n[1]}
N 1700 0 1680 0 {lab=stage[4]}
C {lab_pin.sym} 1680 0 0 0 {name=l83 sig_type=std_logic lab=stage[4]}
N 1740 0 1760 0 {lab=vss}
C {lab_pin.sym} 1760 0 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MPR0 l=0.22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -30 2000 -50 {lab=prop_n[0]}
C {lab_pin.sym} 2000 -50 2 0 {name=l85 sig_type=std_logic lab=prop_n[0]}
N 2000 30 2000 50 {lab=prop_n[0]}
C {lab_pin.sym} 2000 50 2 0 {name=l86 sig_type=std_logic lab=prop_n[0]}
N 1960 0 1940 0 {lab=stage[5]}
C {lab_pin.sym} 1940 0 0 0 {name=l87 sig_type=std_logic lab=stage[5]}
N 2000 0 2020 0 {lab=vss}
C {lab_pin.sym} 2020 0 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MDI l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 -30 2260 -50 {lab=dith_n}
C {lab_pin.sym} 2260 -50 2 0 {name=l89 sig_type=std_logic lab=dith_n}
N 2260 30 2260 50 {lab=dith_n}
C {lab_pin.sym} 2260 50 2 0 {name=l90 sig_type=std_logic lab=dith_n}
N 2220 0 2200 0 {lab=stage[3]}
C {lab_pin.sym} 2200 0 0 0 {name=l91 sig_type=std_logic lab=stage[3]}
N 2260 0 2280 0 {lab=vss}
C {lab_pin.sym} 2280 0 2 0 {name=l92 sig_type=std_logic lab=vss}
T {2, 1, 1/2 and 1/4 units and the dither unit, by width at the fine length. The 1/4 unit is} 1140 90 0 0 0.25 0.25 {}
T {the narrowest device (0.15u), which sets the unit width at 0.6u. They sit on the nodes that} 1140 110 0 0 0.25 0.25 {}
T {carry 18 fine elements, away from the NAND stage.} 1140 130 0 0 0.25 0.25 {}
T {Taps} 440 300 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MTP[6:0] l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 370 520 350 {lab=vdd}
C {lab_pin.sym} 520 350 2 0 {name=l93 sig_type=std_logic lab=vdd}
N 520 430 520 450 {lab=tap[6:0]}
C {lab_pin.sym} 520 450 2 0 {name=l94 sig_type=std_logic lab=tap[6:0]}
N 480 400 460 400 {lab=stage[6:0]}
C {lab_pin.sym} 460 400 0 0 {name=l95 sig_type=std_logic lab=stage[6:0]}
N 520 400 540 400 {lab=vdd}
C {lab_pin.sym} 540 400 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 540 0 0 {name=MTN[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 510 520 490 {lab=tap[6:0]}
C {lab_pin.sym} 520 490 2 0 {name=l97 sig_type=std_logic lab=tap[6:0]}
N 520 570 520 590 {lab=vss}
C {lab_pin.sym} 520 590 2 0 {name=l98 sig_type=std_logic lab=vss}
N 480 540 460 540 {lab=stage[6:0]}
C {lab_pin.sym} 460 540 0 0 {name=l99 sig_type=std_logic lab=stage[6:0]}
N 520 540 540 540 {lab=vss}
C {lab_pin.sym} 540 540 2 0 {name=l100 sig_type=std_logic lab=vss}
T {Every node carries one identical tap inverter, so the seven loads match. Five are dummies.} 440 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MCP0 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 370 920 350 {lab=vdd}
C {lab_pin.sym} 920 350 2 0 {name=l101 sig_type=std_logic lab=vdd}
N 920 430 920 450 {lab=ck_loop}
C {lab_pin.sym} 920 450 2 0 {name=l102 sig_type=std_logic lab=ck_loop}
N 880 400 860 400 {lab=tap[3]}
C {lab_pin.sym} 860 400 0 0 {name=l103 sig_type=std_logic lab=tap[3]}
N 920 400 940 400 {lab=vdd}
C {lab_pin.sym} 940 400 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MCN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 510 920 490 {lab=ck_loop}
C {lab_pin.sym} 920 490 2 0 {name=l105 sig_type=std_logic lab=ck_loop}
N 920 570 920 590 {lab=vss}
C {lab_pin.sym} 920 590 2 0 {name=l106 sig_type=std_logic lab=vss}
N 880 540 860 540 {lab=tap[3]}
C {lab_pin.sym} 860 540 0 0 {name=l107 sig_type=std_logic lab=tap[3]}
N 920 540 940 540 {lab=vss}
C {lab_pin.sym} 940 540 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MCP1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 370 1180 350 {lab=vdd}
C {lab_pin.sym} 1180 350 2 0 {name=l109 sig_type=std_logic lab=vdd}
N 1180 430 1180 450 {lab=ck_out}
C {lab_pin.sym} 1180 450 2 0 {name=l110 sig_type=std_logic lab=ck_out}
N 1140 400 1120 400 {lab=tap[5]}
C {lab_pin.sym} 1120 400 0 0 {name=l111 sig_type=std_logic lab=tap[5]}
N 1180 400 1200 400 {lab=vdd}
C {lab_pin.sym} 1200 400 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 540 0 0 {name=MCN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 510 1180 490 {lab=ck_out}
C {lab_pin.sym} 1180 490 2 0 {name=l113 sig_type=std_logic lab=ck_out}
N 1180 570 1180 590 {lab=vss}
C {lab_pin.sym} 1180 590 2 0 {name=l114 sig_type=std_logic lab=vss}
N 1140 540 1120 540 {lab=tap[5]}
C {lab_pin.sym} 1120 540 0 0 {name=l115 sig_type=std_logic lab=tap[5]}
N 1180 540 1200 540 {lab=vss}
C {lab_pin.sym} 1200 540 2 0 {name=l116 sig_type=std_logic lab=vss}
T {ck_loop from stage[3] and ck_out from stage[5]. Both nodes are low while en = 0, so the clocks} 440 660 0 0 0.25 0.25 {}
T {rest low and the first edge after en rises is a rising one. Sized for six to eight flop clock inputs.} 440 680 0 0 0.25 0.25 {}
