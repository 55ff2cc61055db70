v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime_latch.sch  static code latch, open while g is high
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=g}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=gb}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=d}
C {opin.sym} -600 -90 0 0 {name=p6 lab=q}
C {opin.sym} -600 -60 0 0 {name=p7 lab=qb}
T {input gate} -20 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 2 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 80 30 2 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 70 2 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 40 100 0 0 {name=l6 sig_type=std_logic lab=gb}
C {lab_pin.sym} 80 130 2 0 {name=l7 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 100 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {q is the storage node} 250 90 0 0 0.25 0.25 {layer=8}
T {output} 540 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 30 2 0 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives a col line (8 elements
and wire) at a moderate rate} 810 -10 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 2 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 100 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 130 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {keeper} 1100 -120 0 0 0.4 0.4 {}
T {clocked keeper, off while open,
so the input gate never fights it} 1100 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 54 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 24 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 54 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1200 84 2 0 {name=l19 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1200 54 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 154 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 124 2 0 {name=l21 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1160 154 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 1200 184 2 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 154 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 254 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 224 2 0 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 254 0 0 {name=l26 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1200 284 2 0 {name=l27 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1200 254 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 354 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 324 2 0 {name=l29 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1160 354 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1200 384 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 354 2 0 {name=l32 sig_type=std_logic lab=vss}
