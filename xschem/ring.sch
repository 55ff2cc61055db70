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
T {Inverter stages 1 to 6. 6.4u / 3.2u puts band 0 at 641 MHz at ss, 125 C, 1.12 V} 840 -890 0 0 0.25 0.25 {}
T {with the layout estimate, above the 630 MHz that 600 MHz needs with 5 % margin.} 840 -870 0 0 0.25 0.25 {}
T {ng = 2 shares the drain and halves its load on the node.} 840 -850 0 0 0.25 0.25 {}
C {capa.sym} 1260 -1040 0 0 {name=CW[6:0] m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 1260 -1070 1260 -1090 {lab=stage[6:0]}
C {lab_pin.sym} 1260 -1090 2 0 {name=l25 sig_type=std_logic lab=stage[6:0]}
N 1260 -1010 1260 -990 {lab=vss}
C {lab_pin.sym} 1260 -990 2 0 {name=l26 sig_type=std_logic lab=vss}
T {Layout estimate, 20 fF a node (ideal C), from the floorplan: 18 fF of top-plate strap, MIM bottom} 1200 -950 0 0 0.25 0.25 {}
T {plates, hop, fine strap and gate poly, and 2 fF for vias and jogs. Removed once the ring is drawn.} 1200 -930 0 0 0.25 0.25 {}
T {Band bank} 440 -630 0 0 0.35 0.35 {layer=4}
T {One binary bank on each node. Unit 3.03 fF (1.37u square), each bit sized by area and edge for} 440 -600 0 0 0.25 0.25 {}
T {2^b units. The full bank switches about 4.8 times the band-0 node capacitance, so band 127 with every fine load} 440 -580 0 0 0.25 0.25 {}
T {falls below 270 MHz at ff, -40 C, 1.26 V with 10 % less MIM (245 MHz), while band 0 stays above 630 MHz at ss, 1.12 V (641 MHz).} 440 -560 0 0 0.25 0.25 {}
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
N 460 -360 440 -360 {lab=bgate0[6:0]}
C {lab_pin.sym} 440 -360 0 0 {name=l31 sig_type=std_logic lab=bgate0[6:0]}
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
N 700 -360 680 -360 {lab=bgate1[6:0]}
C {lab_pin.sym} 680 -360 0 0 {name=l37 sig_type=std_logic lab=bgate1[6:0]}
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
N 940 -360 920 -360 {lab=bgate2[6:0]}
C {lab_pin.sym} 920 -360 0 0 {name=l43 sig_type=std_logic lab=bgate2[6:0]}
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
N 1180 -360 1160 -360 {lab=bgate3[6:0]}
C {lab_pin.sym} 1160 -360 0 0 {name=l49 sig_type=std_logic lab=bgate3[6:0]}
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
N 1420 -360 1400 -360 {lab=bgate4[6:0]}
C {lab_pin.sym} 1400 -360 0 0 {name=l55 sig_type=std_logic lab=bgate4[6:0]}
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
N 1660 -360 1640 -360 {lab=bgate5[6:0]}
C {lab_pin.sym} 1640 -360 0 0 {name=l61 sig_type=std_logic lab=bgate5[6:0]}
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
N 1900 -360 1880 -360 {lab=bgate6[6:0]}
C {lab_pin.sym} 1880 -360 0 0 {name=l67 sig_type=std_logic lab=bgate6[6:0]}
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
T {Band switch gates} 440 800 0 0 0.35 0.35 {layer=4}
T {Each switch gate bgate<b>[j] is driven by its own inverter from a latch that follows band[b] only while} 440 830 0 0 0.25 0.25 {}
T {stage[j] and stage[j-2] are both low. The window opens as stage[j] falls and closes as stage[j-2] rises,} 440 850 0 0 0.25 0.25 {}
T {two stage delays before stage[j] rises, so a switch turns only in its own node's low phase and has settled} 440 870 0 0 0.25 0.25 {}
T {before the node rises. A switch turned off in the low phase leaves its plate at ground, so no clamped} 440 890 0 0 0.25 0.25 {}
T {charge and no memory of the hop remain. The latch keeps every gate driven while the window is shut.} 440 910 0 0 0.25 0.25 {}
T {Junction areas follow the kit's pre-layout rule (as = ad = w x 0.34u, ps = pd = 2 (w + 0.34u) at ng = 1).} 440 940 0 0 0.25 0.25 {}
T {The ring nodes carry no new device. Each tap gains two window gate inputs, about 5 fF, which delays ck_loop and ck_out by 23 to 25 ps at typ.} 440 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1120 0 0 {name=MBP[6:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 1090 520 1070 {lab=vdd}
C {lab_pin.sym} 520 1070 2 0 {name=l201 sig_type=std_logic lab=vdd}
N 520 1150 520 1170 {lab=band_n[6:0]}
C {lab_pin.sym} 520 1170 2 0 {name=l202 sig_type=std_logic lab=band_n[6:0]}
N 480 1120 460 1120 {lab=band[6:0]}
C {lab_pin.sym} 460 1120 0 0 {name=l203 sig_type=std_logic lab=band[6:0]}
N 520 1120 540 1120 {lab=vdd}
C {lab_pin.sym} 540 1120 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1260 0 0 {name=MBN[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1230 520 1210 {lab=band_n[6:0]}
C {lab_pin.sym} 520 1210 2 0 {name=l205 sig_type=std_logic lab=band_n[6:0]}
N 520 1290 520 1310 {lab=vss}
C {lab_pin.sym} 520 1310 2 0 {name=l206 sig_type=std_logic lab=vss}
N 480 1260 460 1260 {lab=band[6:0]}
C {lab_pin.sym} 460 1260 0 0 {name=l207 sig_type=std_logic lab=band[6:0]}
N 520 1260 540 1260 {lab=vss}
C {lab_pin.sym} 540 1260 2 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 700 1190 0 0 {name=CWB[6:0] m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 700 1160 700 1140 {lab=band_n[6:0]}
C {lab_pin.sym} 700 1140 2 0 {name=l209 sig_type=std_logic lab=band_n[6:0]}
N 700 1220 700 1240 {lab=vss}
C {lab_pin.sym} 700 1240 2 0 {name=l210 sig_type=std_logic lab=vss}
T {One inverter a bit for all seven nodes. band_n runs past the seven banks (about 100 um, 10 fF} 440 1350 0 0 0.25 0.25 {}
T {estimated) and seven latch inputs. 1.0u / 0.5u flips it in about 50 ps at typ and loads band[b]} 440 1370 0 0 0.25 0.25 {}
T {with 2.6 fF where the seven switch gates of the bit loaded it before (up to 90 fF on bit 6).} 440 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1120 0 0 {name=MWPC[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 1090 1120 1070 {lab=vdd}
C {lab_pin.sym} 1120 1070 2 0 {name=l211 sig_type=std_logic lab=vdd}
N 1120 1150 1120 1170 {lab=win_p[6:0]}
C {lab_pin.sym} 1120 1170 2 0 {name=l212 sig_type=std_logic lab=win_p[6:0]}
N 1080 1120 1060 1120 {lab=7*en_n}
C {lab_pin.sym} 1060 1120 0 0 {name=l213 sig_type=std_logic lab=7*en_n}
N 1120 1120 1140 1120 {lab=vdd}
C {lab_pin.sym} 1140 1120 2 0 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1260 0 0 {name=MWPA[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 1230 1120 1210 {lab=win_p[6:0]}
C {lab_pin.sym} 1120 1210 2 0 {name=l215 sig_type=std_logic lab=win_p[6:0]}
N 1120 1290 1120 1310 {lab=win_n[6:0]}
C {lab_pin.sym} 1120 1310 2 0 {name=l216 sig_type=std_logic lab=win_n[6:0]}
N 1080 1260 1060 1260 {lab=tap[6:0]}
C {lab_pin.sym} 1060 1260 0 0 {name=l217 sig_type=std_logic lab=tap[6:0]}
N 1120 1260 1140 1260 {lab=vdd}
C {lab_pin.sym} 1140 1260 2 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1260 0 0 {name=MWPB[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1230 1320 1210 {lab=win_p[6:0]}
C {lab_pin.sym} 1320 1210 2 0 {name=l219 sig_type=std_logic lab=win_p[6:0]}
N 1320 1290 1320 1310 {lab=win_n[6:0]}
C {lab_pin.sym} 1320 1310 2 0 {name=l220 sig_type=std_logic lab=win_n[6:0]}
N 1280 1260 1260 1260 {lab=tap[4:0],tap[6:5]}
C {lab_pin.sym} 1260 1260 0 0 {name=l221 sig_type=std_logic lab=tap[4:0],tap[6:5]}
N 1320 1260 1340 1260 {lab=vdd}
C {lab_pin.sym} 1340 1260 2 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MWNA[6:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1370 1120 1350 {lab=win_n[6:0]}
C {lab_pin.sym} 1120 1350 2 0 {name=l223 sig_type=std_logic lab=win_n[6:0]}
N 1120 1430 1120 1450 {lab=win_mid[6:0]}
C {lab_pin.sym} 1120 1450 2 0 {name=l224 sig_type=std_logic lab=win_mid[6:0]}
N 1080 1400 1060 1400 {lab=tap[6:0]}
C {lab_pin.sym} 1060 1400 0 0 {name=l225 sig_type=std_logic lab=tap[6:0]}
N 1120 1400 1140 1400 {lab=vss}
C {lab_pin.sym} 1140 1400 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1540 0 0 {name=MWNB[6:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1510 1120 1490 {lab=win_mid[6:0]}
C {lab_pin.sym} 1120 1490 2 0 {name=l227 sig_type=std_logic lab=win_mid[6:0]}
N 1120 1570 1120 1590 {lab=vss}
C {lab_pin.sym} 1120 1590 2 0 {name=l228 sig_type=std_logic lab=vss}
N 1080 1540 1060 1540 {lab=tap[4:0],tap[6:5]}
C {lab_pin.sym} 1060 1540 0 0 {name=l229 sig_type=std_logic lab=tap[4:0],tap[6:5]}
N 1120 1540 1140 1540 {lab=vss}
C {lab_pin.sym} 1140 1540 2 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MWNC[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1370 1320 1350 {lab=win_n[6:0]}
C {lab_pin.sym} 1320 1350 2 0 {name=l231 sig_type=std_logic lab=win_n[6:0]}
N 1320 1430 1320 1450 {lab=vss}
C {lab_pin.sym} 1320 1450 2 0 {name=l232 sig_type=std_logic lab=vss}
N 1280 1400 1260 1400 {lab=7*en_n}
C {lab_pin.sym} 1260 1400 0 0 {name=l233 sig_type=std_logic lab=7*en_n}
N 1320 1400 1340 1400 {lab=vss}
C {lab_pin.sym} 1340 1400 2 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1120 0 0 {name=MWIP[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 1090 1570 1070 {lab=vdd}
C {lab_pin.sym} 1570 1070 2 0 {name=l235 sig_type=std_logic lab=vdd}
N 1570 1150 1570 1170 {lab=win[6:0]}
C {lab_pin.sym} 1570 1170 2 0 {name=l236 sig_type=std_logic lab=win[6:0]}
N 1530 1120 1510 1120 {lab=win_n[6:0]}
C {lab_pin.sym} 1510 1120 0 0 {name=l237 sig_type=std_logic lab=win_n[6:0]}
N 1570 1120 1590 1120 {lab=vdd}
C {lab_pin.sym} 1590 1120 2 0 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1260 0 0 {name=MWIN[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 1230 1570 1210 {lab=win[6:0]}
C {lab_pin.sym} 1570 1210 2 0 {name=l239 sig_type=std_logic lab=win[6:0]}
N 1570 1290 1570 1310 {lab=vss}
C {lab_pin.sym} 1570 1310 2 0 {name=l240 sig_type=std_logic lab=vss}
N 1530 1260 1510 1260 {lab=win_n[6:0]}
C {lab_pin.sym} 1510 1260 0 0 {name=l241 sig_type=std_logic lab=win_n[6:0]}
N 1570 1260 1590 1260 {lab=vss}
C {lab_pin.sym} 1590 1260 2 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 1090 1820 1070 {lab=vdd}
C {lab_pin.sym} 1820 1070 2 0 {name=l243 sig_type=std_logic lab=vdd}
N 1820 1150 1820 1170 {lab=en_n}
C {lab_pin.sym} 1820 1170 2 0 {name=l244 sig_type=std_logic lab=en_n}
N 1780 1120 1760 1120 {lab=en}
C {lab_pin.sym} 1760 1120 0 0 {name=l245 sig_type=std_logic lab=en}
N 1820 1120 1840 1120 {lab=vdd}
C {lab_pin.sym} 1840 1120 2 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1260 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 1230 1820 1210 {lab=en_n}
C {lab_pin.sym} 1820 1210 2 0 {name=l247 sig_type=std_logic lab=en_n}
N 1820 1290 1820 1310 {lab=vss}
C {lab_pin.sym} 1820 1310 2 0 {name=l248 sig_type=std_logic lab=vss}
N 1780 1260 1760 1260 {lab=en}
C {lab_pin.sym} 1760 1260 0 0 {name=l249 sig_type=std_logic lab=en}
N 1820 1260 1840 1260 {lab=vss}
C {lab_pin.sym} 1840 1260 2 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1190 0 0 {name=CWW[6:0] m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2000 1160 2000 1140 {lab=win[6:0]}
C {lab_pin.sym} 2000 1140 2 0 {name=l251 sig_type=std_logic lab=win[6:0]}
N 2000 1220 2000 1240 {lab=vss}
C {lab_pin.sym} 2000 1240 2 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1190 0 0 {name=CWN[6:0] m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2100 1160 2100 1140 {lab=win_n[6:0]}
C {lab_pin.sym} 2100 1140 2 0 {name=l253 sig_type=std_logic lab=win_n[6:0]}
N 2100 1220 2100 1240 {lab=vss}
C {lab_pin.sym} 2100 1240 2 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1190 0 0 {name=CWE m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 2200 1160 2200 1140 {lab=en_n}
C {lab_pin.sym} 2200 1140 2 0 {name=l255 sig_type=std_logic lab=en_n}
N 2200 1220 2200 1240 {lab=vss}
C {lab_pin.sym} 2200 1240 2 0 {name=l256 sig_type=std_logic lab=vss}
T {Window of node j: AOI of tap[j], tap[j-2] and en_n, so win is high while both nodes are low or while the} 1040 1630 0 0 0.25 0.25 {}
T {ring is stopped. The taps, not the nodes, drive it, so the ring nodes see no new gate. The series devices} 1040 1650 0 0 0.25 0.25 {}
T {are 1.5 to 2 times the single ones and keep both edges near 40 ps at typ into seven pass gates, seven} 1040 1670 0 0 0.25 0.25 {}
T {keepers and 3 fF of wire along the node's bank (45 um estimated). win closes within about 90 ps of} 1040 1690 0 0 0.25 0.25 {}
T {stage[j-2] rising, inside the two stage delays (238 ps at 600 MHz, the fastest served code) before stage[j] rises.} 1040 1710 0 0 0.25 0.25 {}
T {While en is low the nodes stand still, so every latch follows band, as the direct lines did, and a wake} 1040 1730 0 0 0.25 0.25 {}
T {starts on the written code. en_n runs to all seven nodes (10 fF estimated).} 1040 1750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1840 0 0 {name=MSN[48:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1810 520 1790 {lab=7*band_n[6],7*band_n[5],7*band_n[4],7*band_n[3],7*band_n[2],7*band_n[1],7*band_n[0]}
C {lab_pin.sym} 520 1790 2 0 {name=l257 sig_type=std_logic lab=7*band_n[6],7*band_n[5],7*band_n[4],7*band_n[3],7*band_n[2],7*band_n[1],7*band_n[0]}
N 520 1870 520 1890 {lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
C {lab_pin.sym} 520 1890 2 0 {name=l258 sig_type=std_logic lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
N 480 1840 460 1840 {lab=7*win[6:0]}
C {lab_pin.sym} 460 1840 0 0 {name=l259 sig_type=std_logic lab=7*win[6:0]}
N 520 1840 540 1840 {lab=vss}
C {lab_pin.sym} 540 1840 2 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1840 0 0 {name=MSP[48:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1810 820 1790 {lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
C {lab_pin.sym} 820 1790 2 0 {name=l261 sig_type=std_logic lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
N 820 1870 820 1890 {lab=7*band_n[6],7*band_n[5],7*band_n[4],7*band_n[3],7*band_n[2],7*band_n[1],7*band_n[0]}
C {lab_pin.sym} 820 1890 2 0 {name=l262 sig_type=std_logic lab=7*band_n[6],7*band_n[5],7*band_n[4],7*band_n[3],7*band_n[2],7*band_n[1],7*band_n[0]}
N 780 1840 760 1840 {lab=7*win_n[6:0]}
C {lab_pin.sym} 760 1840 0 0 {name=l263 sig_type=std_logic lab=7*win_n[6:0]}
N 820 1840 840 1840 {lab=vdd}
C {lab_pin.sym} 840 1840 2 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1840 0 0 {name=MKP[48:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 1810 1120 1790 {lab=vdd}
C {lab_pin.sym} 1120 1790 2 0 {name=l265 sig_type=std_logic lab=vdd}
N 1120 1870 1120 1890 {lab=keep_p6[6:0],keep_p5[6:0],keep_p4[6:0],keep_p3[6:0],keep_p2[6:0],keep_p1[6:0],keep_p0[6:0]}
C {lab_pin.sym} 1120 1890 2 0 {name=l266 sig_type=std_logic lab=keep_p6[6:0],keep_p5[6:0],keep_p4[6:0],keep_p3[6:0],keep_p2[6:0],keep_p1[6:0],keep_p0[6:0]}
N 1080 1840 1060 1840 {lab=bgate6[6:0],bgate5[6:0],bgate4[6:0],bgate3[6:0],bgate2[6:0],bgate1[6:0],bgate0[6:0]}
C {lab_pin.sym} 1060 1840 0 0 {name=l267 sig_type=std_logic lab=bgate6[6:0],bgate5[6:0],bgate4[6:0],bgate3[6:0],bgate2[6:0],bgate1[6:0],bgate0[6:0]}
N 1120 1840 1140 1840 {lab=vdd}
C {lab_pin.sym} 1140 1840 2 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1980 0 0 {name=MKPC[48:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 1950 1120 1930 {lab=keep_p6[6:0],keep_p5[6:0],keep_p4[6:0],keep_p3[6:0],keep_p2[6:0],keep_p1[6:0],keep_p0[6:0]}
C {lab_pin.sym} 1120 1930 2 0 {name=l269 sig_type=std_logic lab=keep_p6[6:0],keep_p5[6:0],keep_p4[6:0],keep_p3[6:0],keep_p2[6:0],keep_p1[6:0],keep_p0[6:0]}
N 1120 2010 1120 2030 {lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
C {lab_pin.sym} 1120 2030 2 0 {name=l270 sig_type=std_logic lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
N 1080 1980 1060 1980 {lab=7*win[6:0]}
C {lab_pin.sym} 1060 1980 0 0 {name=l271 sig_type=std_logic lab=7*win[6:0]}
N 1120 1980 1140 1980 {lab=vdd}
C {lab_pin.sym} 1140 1980 2 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2120 0 0 {name=MKNC[48:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 2090 1120 2070 {lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
C {lab_pin.sym} 1120 2070 2 0 {name=l273 sig_type=std_logic lab=sgate6[6:0],sgate5[6:0],sgate4[6:0],sgate3[6:0],sgate2[6:0],sgate1[6:0],sgate0[6:0]}
N 1120 2150 1120 2170 {lab=keep_n6[6:0],keep_n5[6:0],keep_n4[6:0],keep_n3[6:0],keep_n2[6:0],keep_n1[6:0],keep_n0[6:0]}
C {lab_pin.sym} 1120 2170 2 0 {name=l274 sig_type=std_logic lab=keep_n6[6:0],keep_n5[6:0],keep_n4[6:0],keep_n3[6:0],keep_n2[6:0],keep_n1[6:0],keep_n0[6:0]}
N 1080 2120 1060 2120 {lab=7*win_n[6:0]}
C {lab_pin.sym} 1060 2120 0 0 {name=l275 sig_type=std_logic lab=7*win_n[6:0]}
N 1120 2120 1140 2120 {lab=vss}
C {lab_pin.sym} 1140 2120 2 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2260 0 0 {name=MKN[48:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 2230 1120 2210 {lab=keep_n6[6:0],keep_n5[6:0],keep_n4[6:0],keep_n3[6:0],keep_n2[6:0],keep_n1[6:0],keep_n0[6:0]}
C {lab_pin.sym} 1120 2210 2 0 {name=l277 sig_type=std_logic lab=keep_n6[6:0],keep_n5[6:0],keep_n4[6:0],keep_n3[6:0],keep_n2[6:0],keep_n1[6:0],keep_n0[6:0]}
N 1120 2290 1120 2310 {lab=vss}
C {lab_pin.sym} 1120 2310 2 0 {name=l278 sig_type=std_logic lab=vss}
N 1080 2260 1060 2260 {lab=bgate6[6:0],bgate5[6:0],bgate4[6:0],bgate3[6:0],bgate2[6:0],bgate1[6:0],bgate0[6:0]}
C {lab_pin.sym} 1060 2260 0 0 {name=l279 sig_type=std_logic lab=bgate6[6:0],bgate5[6:0],bgate4[6:0],bgate3[6:0],bgate2[6:0],bgate1[6:0],bgate0[6:0]}
N 1120 2260 1140 2260 {lab=vss}
C {lab_pin.sym} 1140 2260 2 0 {name=l280 sig_type=std_logic lab=vss}
T {Latch of each switch. The pass gate at 0.3u / 0.3u (about 3 kohm) sets sgate within 30 ps through the} 440 2350 0 0 0.25 0.25 {}
T {bit-6 driver's 8 fF of gate. The keeper is a clocked inverter from bgate back to sgate, off while the} 440 2370 0 0 0.25 0.25 {}
T {window is open, so band_n never fights it. It is on while the window is shut and restores a level that} 440 2390 0 0 0.25 0.25 {}
T {the closing window left part way within about 100 ps, still ahead of the node's rise. Minimum widths, as} 440 2410 0 0 0.25 0.25 {}
T {it only holds sgate against the driver's Miller charge. sgate and bgate are local wires of a few um} 440 2430 0 0 0.25 0.25 {}
T {(under 0.5 fF, not drawn).} 440 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2480 0 0 {name=MDP0[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 2450 520 2430 {lab=vdd}
C {lab_pin.sym} 520 2430 2 0 {name=l281 sig_type=std_logic lab=vdd}
N 520 2510 520 2530 {lab=bgate0[6:0]}
C {lab_pin.sym} 520 2530 2 0 {name=l282 sig_type=std_logic lab=bgate0[6:0]}
N 480 2480 460 2480 {lab=sgate0[6:0]}
C {lab_pin.sym} 460 2480 0 0 {name=l283 sig_type=std_logic lab=sgate0[6:0]}
N 520 2480 540 2480 {lab=vdd}
C {lab_pin.sym} 540 2480 2 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2620 0 0 {name=MDN0[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2590 520 2570 {lab=bgate0[6:0]}
C {lab_pin.sym} 520 2570 2 0 {name=l285 sig_type=std_logic lab=bgate0[6:0]}
N 520 2650 520 2670 {lab=vss}
C {lab_pin.sym} 520 2670 2 0 {name=l286 sig_type=std_logic lab=vss}
N 480 2620 460 2620 {lab=sgate0[6:0]}
C {lab_pin.sym} 460 2620 0 0 {name=l287 sig_type=std_logic lab=sgate0[6:0]}
N 520 2620 540 2620 {lab=vss}
C {lab_pin.sym} 540 2620 2 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2480 0 0 {name=MDP1[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 2450 780 2430 {lab=vdd}
C {lab_pin.sym} 780 2430 2 0 {name=l289 sig_type=std_logic lab=vdd}
N 780 2510 780 2530 {lab=bgate1[6:0]}
C {lab_pin.sym} 780 2530 2 0 {name=l290 sig_type=std_logic lab=bgate1[6:0]}
N 740 2480 720 2480 {lab=sgate1[6:0]}
C {lab_pin.sym} 720 2480 0 0 {name=l291 sig_type=std_logic lab=sgate1[6:0]}
N 780 2480 800 2480 {lab=vdd}
C {lab_pin.sym} 800 2480 2 0 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2620 0 0 {name=MDN1[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2590 780 2570 {lab=bgate1[6:0]}
C {lab_pin.sym} 780 2570 2 0 {name=l293 sig_type=std_logic lab=bgate1[6:0]}
N 780 2650 780 2670 {lab=vss}
C {lab_pin.sym} 780 2670 2 0 {name=l294 sig_type=std_logic lab=vss}
N 740 2620 720 2620 {lab=sgate1[6:0]}
C {lab_pin.sym} 720 2620 0 0 {name=l295 sig_type=std_logic lab=sgate1[6:0]}
N 780 2620 800 2620 {lab=vss}
C {lab_pin.sym} 800 2620 2 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2480 0 0 {name=MDP2[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 2450 1040 2430 {lab=vdd}
C {lab_pin.sym} 1040 2430 2 0 {name=l297 sig_type=std_logic lab=vdd}
N 1040 2510 1040 2530 {lab=bgate2[6:0]}
C {lab_pin.sym} 1040 2530 2 0 {name=l298 sig_type=std_logic lab=bgate2[6:0]}
N 1000 2480 980 2480 {lab=sgate2[6:0]}
C {lab_pin.sym} 980 2480 0 0 {name=l299 sig_type=std_logic lab=sgate2[6:0]}
N 1040 2480 1060 2480 {lab=vdd}
C {lab_pin.sym} 1060 2480 2 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2620 0 0 {name=MDN2[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 2590 1040 2570 {lab=bgate2[6:0]}
C {lab_pin.sym} 1040 2570 2 0 {name=l301 sig_type=std_logic lab=bgate2[6:0]}
N 1040 2650 1040 2670 {lab=vss}
C {lab_pin.sym} 1040 2670 2 0 {name=l302 sig_type=std_logic lab=vss}
N 1000 2620 980 2620 {lab=sgate2[6:0]}
C {lab_pin.sym} 980 2620 0 0 {name=l303 sig_type=std_logic lab=sgate2[6:0]}
N 1040 2620 1060 2620 {lab=vss}
C {lab_pin.sym} 1060 2620 2 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2480 0 0 {name=MDP3[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 2450 1300 2430 {lab=vdd}
C {lab_pin.sym} 1300 2430 2 0 {name=l305 sig_type=std_logic lab=vdd}
N 1300 2510 1300 2530 {lab=bgate3[6:0]}
C {lab_pin.sym} 1300 2530 2 0 {name=l306 sig_type=std_logic lab=bgate3[6:0]}
N 1260 2480 1240 2480 {lab=sgate3[6:0]}
C {lab_pin.sym} 1240 2480 0 0 {name=l307 sig_type=std_logic lab=sgate3[6:0]}
N 1300 2480 1320 2480 {lab=vdd}
C {lab_pin.sym} 1320 2480 2 0 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2620 0 0 {name=MDN3[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 2590 1300 2570 {lab=bgate3[6:0]}
C {lab_pin.sym} 1300 2570 2 0 {name=l309 sig_type=std_logic lab=bgate3[6:0]}
N 1300 2650 1300 2670 {lab=vss}
C {lab_pin.sym} 1300 2670 2 0 {name=l310 sig_type=std_logic lab=vss}
N 1260 2620 1240 2620 {lab=sgate3[6:0]}
C {lab_pin.sym} 1240 2620 0 0 {name=l311 sig_type=std_logic lab=sgate3[6:0]}
N 1300 2620 1320 2620 {lab=vss}
C {lab_pin.sym} 1320 2620 2 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2480 0 0 {name=MDP4[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 2450 1560 2430 {lab=vdd}
C {lab_pin.sym} 1560 2430 2 0 {name=l313 sig_type=std_logic lab=vdd}
N 1560 2510 1560 2530 {lab=bgate4[6:0]}
C {lab_pin.sym} 1560 2530 2 0 {name=l314 sig_type=std_logic lab=bgate4[6:0]}
N 1520 2480 1500 2480 {lab=sgate4[6:0]}
C {lab_pin.sym} 1500 2480 0 0 {name=l315 sig_type=std_logic lab=sgate4[6:0]}
N 1560 2480 1580 2480 {lab=vdd}
C {lab_pin.sym} 1580 2480 2 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2620 0 0 {name=MDN4[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 2590 1560 2570 {lab=bgate4[6:0]}
C {lab_pin.sym} 1560 2570 2 0 {name=l317 sig_type=std_logic lab=bgate4[6:0]}
N 1560 2650 1560 2670 {lab=vss}
C {lab_pin.sym} 1560 2670 2 0 {name=l318 sig_type=std_logic lab=vss}
N 1520 2620 1500 2620 {lab=sgate4[6:0]}
C {lab_pin.sym} 1500 2620 0 0 {name=l319 sig_type=std_logic lab=sgate4[6:0]}
N 1560 2620 1580 2620 {lab=vss}
C {lab_pin.sym} 1580 2620 2 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2480 0 0 {name=MDP5[6:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 2450 1820 2430 {lab=vdd}
C {lab_pin.sym} 1820 2430 2 0 {name=l321 sig_type=std_logic lab=vdd}
N 1820 2510 1820 2530 {lab=bgate5[6:0]}
C {lab_pin.sym} 1820 2530 2 0 {name=l322 sig_type=std_logic lab=bgate5[6:0]}
N 1780 2480 1760 2480 {lab=sgate5[6:0]}
C {lab_pin.sym} 1760 2480 0 0 {name=l323 sig_type=std_logic lab=sgate5[6:0]}
N 1820 2480 1840 2480 {lab=vdd}
C {lab_pin.sym} 1840 2480 2 0 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2620 0 0 {name=MDN5[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 2590 1820 2570 {lab=bgate5[6:0]}
C {lab_pin.sym} 1820 2570 2 0 {name=l325 sig_type=std_logic lab=bgate5[6:0]}
N 1820 2650 1820 2670 {lab=vss}
C {lab_pin.sym} 1820 2670 2 0 {name=l326 sig_type=std_logic lab=vss}
N 1780 2620 1760 2620 {lab=sgate5[6:0]}
C {lab_pin.sym} 1760 2620 0 0 {name=l327 sig_type=std_logic lab=sgate5[6:0]}
N 1820 2620 1840 2620 {lab=vss}
C {lab_pin.sym} 1840 2620 2 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2480 0 0 {name=MDP6[6:0] l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 2450 2080 2430 {lab=vdd}
C {lab_pin.sym} 2080 2430 2 0 {name=l329 sig_type=std_logic lab=vdd}
N 2080 2510 2080 2530 {lab=bgate6[6:0]}
C {lab_pin.sym} 2080 2530 2 0 {name=l330 sig_type=std_logic lab=bgate6[6:0]}
N 2040 2480 2020 2480 {lab=sgate6[6:0]}
C {lab_pin.sym} 2020 2480 0 0 {name=l331 sig_type=std_logic lab=sgate6[6:0]}
N 2080 2480 2100 2480 {lab=vdd}
C {lab_pin.sym} 2100 2480 2 0 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 2620 0 0 {name=MDN6[6:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 2590 2080 2570 {lab=bgate6[6:0]}
C {lab_pin.sym} 2080 2570 2 0 {name=l333 sig_type=std_logic lab=bgate6[6:0]}
N 2080 2650 2080 2670 {lab=vss}
C {lab_pin.sym} 2080 2670 2 0 {name=l334 sig_type=std_logic lab=vss}
N 2040 2620 2020 2620 {lab=sgate6[6:0]}
C {lab_pin.sym} 2020 2620 0 0 {name=l335 sig_type=std_logic lab=sgate6[6:0]}
N 2080 2620 2100 2620 {lab=vss}
C {lab_pin.sym} 2100 2620 2 0 {name=l336 sig_type=std_logic lab=vss}
T {Gate drivers. The switch gate is 0.3 fF on bit 0 and doubles with the bit to about 19 fF on bit 6; the} 440 2710 0 0 0.25 0.25 {}
T {minimum inverter serves bits 0 to 3 and the width doubles from bit 4, so every gate moves in 30 to 60 ps} 440 2730 0 0 0.25 0.25 {}
T {at typ, a fraction of the window. The drivers hold every gate at a rail, on or off, in both phases.} 440 2750 0 0 0.25 0.25 {}
