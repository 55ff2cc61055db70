v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime_mod.sch  first-order modulator of the fraction
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=frac_q[1:0]}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=frac_qn[1:0]}
C {opin.sym} -600 -90 0 0 {name=p6 lab=dith_n}
T {divide by 4} -20 -120 0 0 0.4 0.4 {}
T {2-bit Johnson counter, self-starting} -20 -60 0 0 0.25 0.25 {layer=8}
C {retime_tspc.sym} 140 92 0 0 {name=xdiva}
C {lab_pin.sym} 100 42 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 42 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 82 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 40 102 0 0 {name=l4 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 240 82 2 0 {name=l5 sig_type=std_logic lab=div_a}
C {retime_tspc.sym} 140 252 0 0 {name=xdivb}
C {lab_pin.sym} 100 202 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 202 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 242 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 40 262 0 0 {name=l9 sig_type=std_logic lab=ck_quarter}
C {lab_pin.sym} 240 242 2 0 {name=l10 sig_type=std_logic lab=div_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 352 0 0 {name=MPquarter l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 322 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 352 0 0 {name=l12 sig_type=std_logic lab=div_a}
C {lab_pin.sym} 80 382 2 0 {name=l13 sig_type=std_logic lab=ck_quarter}
C {lab_pin.sym} 80 352 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {clock of 3 flops} 250 342 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 452 0 0 {name=MNquarter l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 422 2 0 {name=l15 sig_type=std_logic lab=ck_quarter}
C {lab_pin.sym} 40 452 0 0 {name=l16 sig_type=std_logic lab=div_a}
C {lab_pin.sym} 80 482 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 452 2 0 {name=l18 sig_type=std_logic lab=vss}
T {accumulator} 540 -120 0 0 0.4 0.4 {}
T {acc and carry load on the rising edge of ck_quarter.
The code latches change half a ck period away from it.} 540 -60 0 0 0.25 0.25 {layer=8}
C {retime_tspc.sym} 700 114 0 0 {name=xacc[1:0]}
C {lab_pin.sym} 660 64 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 64 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 104 0 0 {name=l21 sig_type=std_logic lab=ck_quarter}
C {lab_pin.sym} 600 124 0 0 {name=l22 sig_type=std_logic lab=sum_n[1:0]}
C {lab_pin.sym} 800 104 2 0 {name=l23 sig_type=std_logic lab=acc[1:0]}
C {retime_tspc.sym} 700 274 0 0 {name=xcarry}
C {lab_pin.sym} 660 224 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 224 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 264 0 0 {name=l26 sig_type=std_logic lab=ck_quarter}
C {lab_pin.sym} 600 284 0 0 {name=l27 sig_type=std_logic lab=carry_in_n}
C {lab_pin.sym} 800 264 2 0 {name=l28 sig_type=std_logic lab=carry}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 374 0 0 {name=MPacc[1:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 344 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 374 0 0 {name=l30 sig_type=std_logic lab=acc[1:0]}
C {lab_pin.sym} 640 404 2 0 {name=l31 sig_type=std_logic lab=acc_n[1:0]}
C {lab_pin.sym} 640 374 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 474 0 0 {name=MNacc[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 444 2 0 {name=l33 sig_type=std_logic lab=acc_n[1:0]}
C {lab_pin.sym} 600 474 0 0 {name=l34 sig_type=std_logic lab=acc[1:0]}
C {lab_pin.sym} 640 504 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 474 2 0 {name=l36 sig_type=std_logic lab=vss}
T {adder} 1100 -120 0 0 0.4 0.4 {}
T {sum_n[0] = XNOR(acc[0], frac[0])} 1100 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 32 0 0 {name=Msum_n0_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2 2 0 {name=l37 sig_type=std_logic lab=sum_n[0]}
C {lab_pin.sym} 1160 32 0 0 {name=l38 sig_type=std_logic lab=acc[0]}
C {lab_pin.sym} 1200 62 2 0 {name=l39 sig_type=std_logic lab=sum_n0_n1}
C {lab_pin.sym} 1200 32 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 132 0 0 {name=Msum_n0_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 102 2 0 {name=l41 sig_type=std_logic lab=sum_n0_n1}
C {lab_pin.sym} 1160 132 0 0 {name=l42 sig_type=std_logic lab=frac_qn[0]}
C {lab_pin.sym} 1200 162 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 132 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 232 0 0 {name=Msum_n0_n3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 202 2 0 {name=l45 sig_type=std_logic lab=sum_n[0]}
C {lab_pin.sym} 1160 232 0 0 {name=l46 sig_type=std_logic lab=acc_n[0]}
C {lab_pin.sym} 1200 262 2 0 {name=l47 sig_type=std_logic lab=sum_n0_n2}
C {lab_pin.sym} 1200 232 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 332 0 0 {name=Msum_n0_n4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 302 2 0 {name=l49 sig_type=std_logic lab=sum_n0_n2}
C {lab_pin.sym} 1160 332 0 0 {name=l50 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 1200 362 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 332 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 432 0 0 {name=Msum_n0_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 402 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 432 0 0 {name=l54 sig_type=std_logic lab=acc[0]}
C {lab_pin.sym} 1200 462 2 0 {name=l55 sig_type=std_logic lab=sum_n0_p1}
C {lab_pin.sym} 1200 432 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 532 0 0 {name=Msum_n0_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 502 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 532 0 0 {name=l58 sig_type=std_logic lab=frac_qn[0]}
C {lab_pin.sym} 1200 562 2 0 {name=l59 sig_type=std_logic lab=sum_n0_p1}
C {lab_pin.sym} 1200 532 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 632 0 0 {name=Msum_n0_p3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 602 2 0 {name=l61 sig_type=std_logic lab=sum_n0_p1}
C {lab_pin.sym} 1160 632 0 0 {name=l62 sig_type=std_logic lab=acc_n[0]}
C {lab_pin.sym} 1200 662 2 0 {name=l63 sig_type=std_logic lab=sum_n[0]}
C {lab_pin.sym} 1200 632 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 732 0 0 {name=Msum_n0_p4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 702 2 0 {name=l65 sig_type=std_logic lab=sum_n0_p1}
C {lab_pin.sym} 1160 732 0 0 {name=l66 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 1200 762 2 0 {name=l67 sig_type=std_logic lab=sum_n[0]}
C {lab_pin.sym} 1200 732 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {gen = acc[0] AND frac[0]} 1100 772 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 864 0 0 {name=Mgen_n_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 834 2 0 {name=l69 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1160 864 0 0 {name=l70 sig_type=std_logic lab=acc[0]}
C {lab_pin.sym} 1200 894 2 0 {name=l71 sig_type=std_logic lab=gen_n_n1}
C {lab_pin.sym} 1200 864 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 964 0 0 {name=Mgen_n_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 934 2 0 {name=l73 sig_type=std_logic lab=gen_n_n1}
C {lab_pin.sym} 1160 964 0 0 {name=l74 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 1200 994 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 964 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1064 0 0 {name=Mgen_n_p1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1034 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1064 0 0 {name=l78 sig_type=std_logic lab=acc[0]}
C {lab_pin.sym} 1200 1094 2 0 {name=l79 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1200 1064 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1164 0 0 {name=Mgen_n_p2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1134 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1164 0 0 {name=l82 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 1200 1194 2 0 {name=l83 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1200 1164 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1264 0 0 {name=MPgen l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1234 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1264 0 0 {name=l86 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1200 1294 2 0 {name=l87 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1200 1264 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1364 0 0 {name=MNgen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1334 2 0 {name=l89 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1160 1364 0 0 {name=l90 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1200 1394 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1364 2 0 {name=l92 sig_type=std_logic lab=vss}
T {half = acc[1] XOR frac[1]} 1100 1404 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1496 0 0 {name=Mhalf_n_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1466 2 0 {name=l93 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1160 1496 0 0 {name=l94 sig_type=std_logic lab=acc[1]}
C {lab_pin.sym} 1200 1526 2 0 {name=l95 sig_type=std_logic lab=half_n_n1}
C {lab_pin.sym} 1200 1496 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1596 0 0 {name=Mhalf_n_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1566 2 0 {name=l97 sig_type=std_logic lab=half_n_n1}
C {lab_pin.sym} 1160 1596 0 0 {name=l98 sig_type=std_logic lab=frac_qn[1]}
C {lab_pin.sym} 1200 1626 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1596 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1696 0 0 {name=Mhalf_n_n3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1666 2 0 {name=l101 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1160 1696 0 0 {name=l102 sig_type=std_logic lab=acc_n[1]}
C {lab_pin.sym} 1200 1726 2 0 {name=l103 sig_type=std_logic lab=half_n_n2}
C {lab_pin.sym} 1200 1696 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1796 0 0 {name=Mhalf_n_n4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1766 2 0 {name=l105 sig_type=std_logic lab=half_n_n2}
C {lab_pin.sym} 1160 1796 0 0 {name=l106 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 1200 1826 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1796 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1896 0 0 {name=Mhalf_n_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1866 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1896 0 0 {name=l110 sig_type=std_logic lab=acc[1]}
C {lab_pin.sym} 1200 1926 2 0 {name=l111 sig_type=std_logic lab=half_n_p1}
C {lab_pin.sym} 1200 1896 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1996 0 0 {name=Mhalf_n_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1966 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1996 0 0 {name=l114 sig_type=std_logic lab=frac_qn[1]}
C {lab_pin.sym} 1200 2026 2 0 {name=l115 sig_type=std_logic lab=half_n_p1}
C {lab_pin.sym} 1200 1996 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2096 0 0 {name=Mhalf_n_p3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2066 2 0 {name=l117 sig_type=std_logic lab=half_n_p1}
C {lab_pin.sym} 1160 2096 0 0 {name=l118 sig_type=std_logic lab=acc_n[1]}
C {lab_pin.sym} 1200 2126 2 0 {name=l119 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1200 2096 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2196 0 0 {name=Mhalf_n_p4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2166 2 0 {name=l121 sig_type=std_logic lab=half_n_p1}
C {lab_pin.sym} 1160 2196 0 0 {name=l122 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 1200 2226 2 0 {name=l123 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1200 2196 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {adder} 1660 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=MPhalf l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -30 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l126 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1760 30 2 0 {name=l127 sig_type=std_logic lab=half}
C {lab_pin.sym} 1760 0 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 100 0 0 {name=MNhalf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 70 2 0 {name=l129 sig_type=std_logic lab=half}
C {lab_pin.sym} 1720 100 0 0 {name=l130 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1760 130 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 100 2 0 {name=l132 sig_type=std_logic lab=vss}
T {sum_n[1] = XNOR(half, gen)} 1660 140 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 232 0 0 {name=Msum_n1_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 202 2 0 {name=l133 sig_type=std_logic lab=sum_n[1]}
C {lab_pin.sym} 1720 232 0 0 {name=l134 sig_type=std_logic lab=half}
C {lab_pin.sym} 1760 262 2 0 {name=l135 sig_type=std_logic lab=sum_n1_n1}
C {lab_pin.sym} 1760 232 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 332 0 0 {name=Msum_n1_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 302 2 0 {name=l137 sig_type=std_logic lab=sum_n1_n1}
C {lab_pin.sym} 1720 332 0 0 {name=l138 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1760 362 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 332 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 432 0 0 {name=Msum_n1_n3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 402 2 0 {name=l141 sig_type=std_logic lab=sum_n[1]}
C {lab_pin.sym} 1720 432 0 0 {name=l142 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1760 462 2 0 {name=l143 sig_type=std_logic lab=sum_n1_n2}
C {lab_pin.sym} 1760 432 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 532 0 0 {name=Msum_n1_n4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 502 2 0 {name=l145 sig_type=std_logic lab=sum_n1_n2}
C {lab_pin.sym} 1720 532 0 0 {name=l146 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1760 562 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 532 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 632 0 0 {name=Msum_n1_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 602 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 632 0 0 {name=l150 sig_type=std_logic lab=half}
C {lab_pin.sym} 1760 662 2 0 {name=l151 sig_type=std_logic lab=sum_n1_p1}
C {lab_pin.sym} 1760 632 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 732 0 0 {name=Msum_n1_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 702 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 732 0 0 {name=l154 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1760 762 2 0 {name=l155 sig_type=std_logic lab=sum_n1_p1}
C {lab_pin.sym} 1760 732 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 832 0 0 {name=Msum_n1_p3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 802 2 0 {name=l157 sig_type=std_logic lab=sum_n1_p1}
C {lab_pin.sym} 1720 832 0 0 {name=l158 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1760 862 2 0 {name=l159 sig_type=std_logic lab=sum_n[1]}
C {lab_pin.sym} 1760 832 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 932 0 0 {name=Msum_n1_p4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 902 2 0 {name=l161 sig_type=std_logic lab=sum_n1_p1}
C {lab_pin.sym} 1720 932 0 0 {name=l162 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1760 962 2 0 {name=l163 sig_type=std_logic lab=sum_n[1]}
C {lab_pin.sym} 1760 932 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {carry_in_n = NOT(acc[1] AND frac[1] OR gen AND half)} 1660 972 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1064 0 0 {name=Mcarry_in_n_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1034 2 0 {name=l165 sig_type=std_logic lab=carry_in_n}
C {lab_pin.sym} 1720 1064 0 0 {name=l166 sig_type=std_logic lab=acc[1]}
C {lab_pin.sym} 1760 1094 2 0 {name=l167 sig_type=std_logic lab=carry_in_n_n1}
C {lab_pin.sym} 1760 1064 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1164 0 0 {name=Mcarry_in_n_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1134 2 0 {name=l169 sig_type=std_logic lab=carry_in_n_n1}
C {lab_pin.sym} 1720 1164 0 0 {name=l170 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 1760 1194 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1164 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1264 0 0 {name=Mcarry_in_n_n3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1234 2 0 {name=l173 sig_type=std_logic lab=carry_in_n}
C {lab_pin.sym} 1720 1264 0 0 {name=l174 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1760 1294 2 0 {name=l175 sig_type=std_logic lab=carry_in_n_n2}
C {lab_pin.sym} 1760 1264 2 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1364 0 0 {name=Mcarry_in_n_n4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1334 2 0 {name=l177 sig_type=std_logic lab=carry_in_n_n2}
C {lab_pin.sym} 1720 1364 0 0 {name=l178 sig_type=std_logic lab=half}
C {lab_pin.sym} 1760 1394 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1364 2 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1464 0 0 {name=Mcarry_in_n_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1434 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1464 0 0 {name=l182 sig_type=std_logic lab=acc[1]}
C {lab_pin.sym} 1760 1494 2 0 {name=l183 sig_type=std_logic lab=carry_in_n_p1}
C {lab_pin.sym} 1760 1464 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1564 0 0 {name=Mcarry_in_n_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1534 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1564 0 0 {name=l186 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 1760 1594 2 0 {name=l187 sig_type=std_logic lab=carry_in_n_p1}
C {lab_pin.sym} 1760 1564 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1664 0 0 {name=Mcarry_in_n_p3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1634 2 0 {name=l189 sig_type=std_logic lab=carry_in_n_p1}
C {lab_pin.sym} 1720 1664 0 0 {name=l190 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1760 1694 2 0 {name=l191 sig_type=std_logic lab=carry_in_n}
C {lab_pin.sym} 1760 1664 2 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1764 0 0 {name=Mcarry_in_n_p4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1734 2 0 {name=l193 sig_type=std_logic lab=carry_in_n_p1}
C {lab_pin.sym} 1720 1764 0 0 {name=l194 sig_type=std_logic lab=half}
C {lab_pin.sym} 1760 1794 2 0 {name=l195 sig_type=std_logic lab=carry_in_n}
C {lab_pin.sym} 1760 1764 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {output} 2220 -120 0 0 0.4 0.4 {}
T {dith_n = NOT(carry AND (frac_q[1] OR frac_q[0])).
A load of frac 0 drops the unit in the load phase, ahead of the
decoder's lines, so a carry of the whole code (0.75 to 1.00) never
meets the unit that the old fraction set for four ck cycles.
A steady frac 0 never sets carry, so nothing else changes.} 2220 -90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MPdith_c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 70 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l206 sig_type=std_logic lab=carry}
C {lab_pin.sym} 2320 130 2 0 {name=l207 sig_type=std_logic lab=dith_n}
C {lab_pin.sym} 2320 100 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {static drive for the ring load, as before} 2490 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MPdith_f1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 200 0 0 {name=l210 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 2320 230 2 0 {name=l211 sig_type=std_logic lab=dith_n_p1}
C {lab_pin.sym} 2320 200 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {two in series, twice the width} 2490 240 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MPdith_f0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 2 0 {name=l213 sig_type=std_logic lab=dith_n_p1}
C {lab_pin.sym} 2280 300 0 0 {name=l214 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 2320 330 2 0 {name=l215 sig_type=std_logic lab=dith_n}
C {lab_pin.sym} 2320 300 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MNdith_c l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 2 0 {name=l217 sig_type=std_logic lab=dith_n}
C {lab_pin.sym} 2280 400 0 0 {name=l218 sig_type=std_logic lab=carry}
C {lab_pin.sym} 2320 430 2 0 {name=l219 sig_type=std_logic lab=dith_n_n1}
C {lab_pin.sym} 2320 400 2 0 {name=l220 sig_type=std_logic lab=vss}
T {two in series, twice the width} 2490 440 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MNdith_f1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 2 0 {name=l221 sig_type=std_logic lab=dith_n_n1}
C {lab_pin.sym} 2280 500 0 0 {name=l222 sig_type=std_logic lab=frac_q[1]}
C {lab_pin.sym} 2320 530 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 500 2 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MNdith_f0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 2 0 {name=l225 sig_type=std_logic lab=dith_n_n1}
C {lab_pin.sym} 2280 600 0 0 {name=l226 sig_type=std_logic lab=frac_q[0]}
C {lab_pin.sym} 2320 630 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 2 0 {name=l228 sig_type=std_logic lab=vss}
