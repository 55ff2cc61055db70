v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime_tspc.sch  TSPC flop, rising edge, inverted output
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=d}
C {opin.sym} -600 -120 0 0 {name=p5 lab=qb}
T {TSPC flop} -20 -120 0 0 0.4 0.4 {}
T {qb is dynamic while clk is low.
Follow it with a gate input, never a pass gate.} -20 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 54 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 24 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 54 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 84 2 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 54 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 154 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 124 2 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 40 154 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 184 2 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 154 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {stage 1, 2-stack} 250 144 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 254 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 224 2 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 254 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 284 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 254 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 354 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 324 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 354 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 384 2 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 354 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 454 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 424 2 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 454 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 484 2 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 454 2 0 {name=l20 sig_type=std_logic lab=vss}
T {fast y discharge keeps
the qb dip under 0.3 V} 250 444 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 554 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 524 2 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 40 554 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 584 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 554 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 654 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 624 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 654 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 684 2 0 {name=l27 sig_type=std_logic lab=qb}
C {lab_pin.sym} 80 654 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 754 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 724 2 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 40 754 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 784 2 0 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 80 754 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 854 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 824 2 0 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 40 854 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 884 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 854 2 0 {name=l36 sig_type=std_logic lab=vss}
T {weak on purpose} 250 844 0 0 0.25 0.25 {layer=8}
