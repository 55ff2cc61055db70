v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime_cell0.sch  bottom-row element, out = NOT(full OR col)
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=row_vr}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=col}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=full}
C {opin.sym} -600 -90 0 0 {name=p6 lab=out}
T {element} -20 -120 0 0 0.4 0.4 {}
T {row 0 is always reached (ge high)} -20 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 32 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2 2 0 {name=l1 sig_type=std_logic lab=row_vr}
C {lab_pin.sym} 40 32 0 0 {name=l2 sig_type=std_logic lab=col}
C {lab_pin.sym} 80 62 2 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 32 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 132 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 102 2 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 132 0 0 {name=l6 sig_type=std_logic lab=full}
C {lab_pin.sym} 80 162 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 132 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 232 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 202 2 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 232 0 0 {name=l10 sig_type=std_logic lab=col}
C {lab_pin.sym} 80 262 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 232 2 0 {name=l12 sig_type=std_logic lab=vss}
