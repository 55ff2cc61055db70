v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime_cell.sch  thermometer element, out = NOT(full OR ge AND col)
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=row_vr}
C {iopin.sym} -600 -150 0 0 {name=p4 lab=row_nr}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=ge}
C {ipin.sym} -600 -90 0 0 {name=p6 lab=col}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=full}
C {opin.sym} -600 -30 0 0 {name=p8 lab=out}
T {element} -20 -120 0 0 0.4 0.4 {}
T {AOI21 with its full pull-up and ge pull-down
shared by the row (row_vr, row_nr)} -20 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 54 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 24 2 0 {name=l1 sig_type=std_logic lab=row_vr}
C {lab_pin.sym} 40 54 0 0 {name=l2 sig_type=std_logic lab=ge}
C {lab_pin.sym} 80 84 2 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 54 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 154 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 124 2 0 {name=l5 sig_type=std_logic lab=row_vr}
C {lab_pin.sym} 40 154 0 0 {name=l6 sig_type=std_logic lab=col}
C {lab_pin.sym} 80 184 2 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 154 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 254 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 224 2 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 254 0 0 {name=l10 sig_type=std_logic lab=full}
C {lab_pin.sym} 80 284 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 254 2 0 {name=l12 sig_type=std_logic lab=vss}
T {one ring load gate
and its wire} 250 244 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 354 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 324 2 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 354 0 0 {name=l14 sig_type=std_logic lab=col}
C {lab_pin.sym} 80 384 2 0 {name=l15 sig_type=std_logic lab=row_nr}
C {lab_pin.sym} 80 354 2 0 {name=l16 sig_type=std_logic lab=vss}
