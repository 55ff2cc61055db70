v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
out_buf.sch  tapered clock driver for clk_tile
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=in}
C {opin.sym} -600 -150 0 0 {name=p4 lab=out}
T {inverter chain} -20 -120 0 0 0.4 0.4 {}
T {fanout 3 a stage, 7 into the 200 fF load} -20 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 32 0 0 {name=MP1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 32 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 62 2 0 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 32 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {about 1 fF on gck} 250 22 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 132 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 102 2 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 40 132 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 162 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 132 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 232 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 202 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 232 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 262 2 0 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 80 232 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 332 0 0 {name=MN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 302 2 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 40 332 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 362 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 332 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 432 0 0 {name=MP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 402 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 432 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 80 462 2 0 {name=l19 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 80 432 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 532 0 0 {name=MN3 l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 502 2 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 40 532 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 80 562 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 532 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 632 0 0 {name=MP4 l=0.13u w=17.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 602 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 632 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 80 662 2 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 632 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {200 fF in about 90 ps (typ)} 250 622 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 732 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 702 2 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 732 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 80 762 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 732 2 0 {name=l32 sig_type=std_logic lab=vss}
T {P/N ratio 2.2 balances rise and fall} -20 772 0 0 0.25 0.25 {layer=8}
