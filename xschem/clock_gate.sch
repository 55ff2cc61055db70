v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
clock_gate.sch  glitch-free ring clock gate
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -90 0 0 {name=p6 lab=ring_en}
C {opin.sym} -600 -120 0 0 {name=p5 lab=gck}
T {clock phases} -20 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MPck1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 30 2 0 {name=l3 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=MNck1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 70 2 0 {name=l5 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 40 100 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 130 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 200 0 0 {name=MPck2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 170 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 200 0 0 {name=l10 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 230 2 0 {name=l11 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 80 200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {2 flops and the output gate} 250 190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=MNck2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 270 2 0 {name=l13 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 40 300 0 0 {name=l14 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 330 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 400 0 0 {name=MPck3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 370 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 400 0 0 {name=l18 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 80 430 2 0 {name=l19 sig_type=std_logic lab=ck_late}
C {lab_pin.sym} 80 400 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 500 0 0 {name=MNck3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 470 2 0 {name=l21 sig_type=std_logic lab=ck_late}
C {lab_pin.sym} 40 500 0 0 {name=l22 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 80 530 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 2 0 {name=l24 sig_type=std_logic lab=vss}
T {The latch opens on ck_late, after ck_buf has
closed the output gate, so a change of en_lat
never reaches gck inside a high phase.} -20 540 0 0 0.25 0.25 {layer=8}
T {enable synchroniser} 540 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPs1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 30 2 0 {name=l27 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 640 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MPs1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 2 0 {name=l29 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 600 100 0 0 {name=l30 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 640 130 2 0 {name=l31 sig_type=std_logic lab=s1_x}
C {lab_pin.sym} 640 100 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {stage 1, 2-stack} 810 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MNs1_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 2 0 {name=l33 sig_type=std_logic lab=s1_x}
C {lab_pin.sym} 600 200 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 230 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=MPs1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l38 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 640 330 2 0 {name=l39 sig_type=std_logic lab=s1_y}
C {lab_pin.sym} 640 300 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MNs1_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 2 0 {name=l41 sig_type=std_logic lab=s1_y}
C {lab_pin.sym} 600 400 0 0 {name=l42 sig_type=std_logic lab=s1_x}
C {lab_pin.sym} 640 430 2 0 {name=l43 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 640 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {fast y discharge keeps
the qb dip under 0.3 V} 810 390 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=MNs1_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 2 0 {name=l45 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 600 500 0 0 {name=l46 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 640 530 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MPs1_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 600 0 0 {name=l50 sig_type=std_logic lab=s1_y}
C {lab_pin.sym} 640 630 2 0 {name=l51 sig_type=std_logic lab=en_s1n}
C {lab_pin.sym} 640 600 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 700 0 0 {name=MNs1_4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 670 2 0 {name=l53 sig_type=std_logic lab=en_s1n}
C {lab_pin.sym} 600 700 0 0 {name=l54 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 640 730 2 0 {name=l55 sig_type=std_logic lab=s1_c}
C {lab_pin.sym} 640 700 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MNs1_5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 2 0 {name=l57 sig_type=std_logic lab=s1_c}
C {lab_pin.sym} 600 800 0 0 {name=l58 sig_type=std_logic lab=s1_y}
C {lab_pin.sym} 640 830 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 800 2 0 {name=l60 sig_type=std_logic lab=vss}
T {weak on purpose} 810 790 0 0 0.25 0.25 {layer=8}
T {enable synchroniser} 1100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MPs2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l62 sig_type=std_logic lab=en_s1n}
C {lab_pin.sym} 1200 30 2 0 {name=l63 sig_type=std_logic lab=s2_a}
C {lab_pin.sym} 1200 0 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 100 0 0 {name=MPs2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 70 2 0 {name=l65 sig_type=std_logic lab=s2_a}
C {lab_pin.sym} 1160 100 0 0 {name=l66 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1200 130 2 0 {name=l67 sig_type=std_logic lab=s2_x}
C {lab_pin.sym} 1200 100 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=MNs2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 170 2 0 {name=l69 sig_type=std_logic lab=s2_x}
C {lab_pin.sym} 1160 200 0 0 {name=l70 sig_type=std_logic lab=en_s1n}
C {lab_pin.sym} 1200 230 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 200 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 300 0 0 {name=MPs2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 270 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 300 0 0 {name=l74 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1200 330 2 0 {name=l75 sig_type=std_logic lab=s2_y}
C {lab_pin.sym} 1200 300 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=MNs2_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 370 2 0 {name=l77 sig_type=std_logic lab=s2_y}
C {lab_pin.sym} 1160 400 0 0 {name=l78 sig_type=std_logic lab=s2_x}
C {lab_pin.sym} 1200 430 2 0 {name=l79 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1200 400 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 0 {name=MNs2_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 470 2 0 {name=l81 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1160 500 0 0 {name=l82 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1200 530 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 500 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=MPs2_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 570 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 600 0 0 {name=l86 sig_type=std_logic lab=s2_y}
C {lab_pin.sym} 1200 630 2 0 {name=l87 sig_type=std_logic lab=en_s2}
C {lab_pin.sym} 1200 600 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=MNs2_4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 670 2 0 {name=l89 sig_type=std_logic lab=en_s2}
C {lab_pin.sym} 1160 700 0 0 {name=l90 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1200 730 2 0 {name=l91 sig_type=std_logic lab=s2_c}
C {lab_pin.sym} 1200 700 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 800 0 0 {name=MNs2_5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 770 2 0 {name=l93 sig_type=std_logic lab=s2_c}
C {lab_pin.sym} 1160 800 0 0 {name=l94 sig_type=std_logic lab=s2_y}
C {lab_pin.sym} 1200 830 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 800 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 900 0 0 {name=MPen2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 870 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 900 0 0 {name=l98 sig_type=std_logic lab=en_s2}
C {lab_pin.sym} 1200 930 2 0 {name=l99 sig_type=std_logic lab=en_s2n}
C {lab_pin.sym} 1200 900 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {restores qb and
adds hold margin} 1370 890 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1000 0 0 {name=MNen2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 970 2 0 {name=l101 sig_type=std_logic lab=en_s2n}
C {lab_pin.sym} 1160 1000 0 0 {name=l102 sig_type=std_logic lab=en_s2}
C {lab_pin.sym} 1200 1030 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1000 2 0 {name=l104 sig_type=std_logic lab=vss}
T {enable latch} 1660 -120 0 0 0.4 0.4 {}
T {transparent while ck is low} 1660 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 32 0 0 {name=MNlat1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 2 2 0 {name=l105 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1720 32 0 0 {name=l106 sig_type=std_logic lab=ck_late}
C {lab_pin.sym} 1760 62 2 0 {name=l107 sig_type=std_logic lab=en_s2n}
C {lab_pin.sym} 1760 32 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 132 0 0 {name=MPlat1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 102 2 0 {name=l109 sig_type=std_logic lab=en_s2n}
C {lab_pin.sym} 1720 132 0 0 {name=l110 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1760 162 2 0 {name=l111 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1760 132 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 232 0 0 {name=MPlat2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 202 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 232 0 0 {name=l114 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1760 262 2 0 {name=l115 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 1760 232 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 332 0 0 {name=MNlat2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 302 2 0 {name=l117 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 1720 332 0 0 {name=l118 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1760 362 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 332 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 432 0 0 {name=MPlat3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 402 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 432 0 0 {name=l122 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 1760 462 2 0 {name=l123 sig_type=std_logic lab=lat_kp}
C {lab_pin.sym} 1760 432 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 532 0 0 {name=MPlat4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 502 2 0 {name=l125 sig_type=std_logic lab=lat_kp}
C {lab_pin.sym} 1720 532 0 0 {name=l126 sig_type=std_logic lab=ck_late}
C {lab_pin.sym} 1760 562 2 0 {name=l127 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1760 532 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 632 0 0 {name=MNlat4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 602 2 0 {name=l129 sig_type=std_logic lab=en_lat_n}
C {lab_pin.sym} 1720 632 0 0 {name=l130 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 1760 662 2 0 {name=l131 sig_type=std_logic lab=lat_kn}
C {lab_pin.sym} 1760 632 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 732 0 0 {name=MNlat3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 702 2 0 {name=l133 sig_type=std_logic lab=lat_kn}
C {lab_pin.sym} 1720 732 0 0 {name=l134 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 1760 762 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 732 2 0 {name=l136 sig_type=std_logic lab=vss}
T {output gate} 2220 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=Mgck_n_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l137 sig_type=std_logic lab=gck_n}
C {lab_pin.sym} 2280 0 0 0 {name=l138 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 2320 30 2 0 {name=l139 sig_type=std_logic lab=gck_n_n1}
C {lab_pin.sym} 2320 0 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=Mgck_n_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 2 0 {name=l141 sig_type=std_logic lab=gck_n_n1}
C {lab_pin.sym} 2280 100 0 0 {name=l142 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 2320 130 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=Mgck_n_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 200 0 0 {name=l146 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 2320 230 2 0 {name=l147 sig_type=std_logic lab=gck_n}
C {lab_pin.sym} 2320 200 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=Mgck_n_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=l150 sig_type=std_logic lab=en_lat}
C {lab_pin.sym} 2320 330 2 0 {name=l151 sig_type=std_logic lab=gck_n}
C {lab_pin.sym} 2320 300 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MPgck l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l154 sig_type=std_logic lab=gck_n}
C {lab_pin.sym} 2320 430 2 0 {name=l155 sig_type=std_logic lab=gck}
C {lab_pin.sym} 2320 400 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {out_buf first stage} 2490 390 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MNgck l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 2 0 {name=l157 sig_type=std_logic lab=gck}
C {lab_pin.sym} 2280 500 0 0 {name=l158 sig_type=std_logic lab=gck_n}
C {lab_pin.sym} 2320 530 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 500 2 0 {name=l160 sig_type=std_logic lab=vss}
T {reset} 2780 -120 0 0 0.4 0.4 {}
T {ring_en low holds the ring with ck low, so the latch is open and both
flop outputs float (y precharged, clock device off). One small device on
each output then sets en_s1n high and en_s2 low, the latch passes the low
enable, and the first ring edge after ring_en rises finds the gate shut.
A set output sees no fight while ck stays low, and each device only has
to win against leakage over a reset of many ns, so all are near minimum
width to keep the load on the flop outputs small.} 2780 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 200 0 0 {name=MPrst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 170 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 200 0 0 {name=l162 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 2880 230 2 0 {name=l163 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2880 200 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {drives one 0.15u gate} 3050 190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 300 0 0 {name=MNrst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 270 2 0 {name=l165 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2840 300 0 0 {name=l166 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 2880 330 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 300 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 400 0 0 {name=MPs1_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 370 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 400 0 0 {name=l170 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 2880 430 2 0 {name=l171 sig_type=std_logic lab=en_s1n}
C {lab_pin.sym} 2880 400 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {sets stage 1 to en = 0} 3050 390 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 500 0 0 {name=MNs2_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 470 2 0 {name=l173 sig_type=std_logic lab=en_s2}
C {lab_pin.sym} 2840 500 0 0 {name=l174 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2880 530 2 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 500 2 0 {name=l176 sig_type=std_logic lab=vss}
T {sets stage 2 to en = 0} 3050 490 0 0 0.25 0.25 {layer=8}
C {capa.sym} 2880 620 0 0 {name=Cwring_en value=2f m=1}
C {lab_pin.sym} 2880 590 2 0 {name=l177 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 2880 650 2 0 {name=l178 sig_type=std_logic lab=vss}
T {wire estimate, ring_en across the cell} 3050 610 0 0 0.25 0.25 {layer=8}
