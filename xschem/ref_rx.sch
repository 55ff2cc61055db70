v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ref_rx.sch  Schmitt-input receiver for the 50 MHz reference
------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {layer=4}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=ref}
C {opin.sym} 0 -290 0 0 {name=p4 lab=ref_clk}
T {Schmitt trigger} 240 -380 0 0 0.35 0.35 {layer=4}
T {Feedback devices at half the stack width set} 240 -350 0 0 0.22 0.22 {}
T {the thresholds about 120 mV either side of} 240 -328 0 0 0.22 0.22 {}
T {the inverter's, for about 240 mV of hysteresis.} 240 -306 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -214 0 0 {name=MPs1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -244 320 -264 {lab=vdd}
C {lab_pin.sym} 320 -264 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 320 -184 320 -164 {lab=sp}
C {lab_pin.sym} 320 -164 2 0 {name=l2 sig_type=std_logic lab=sp}
N 320 -214 400 -214 {lab=vdd}
C {lab_pin.sym} 400 -214 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 280 -214 260 -214 {lab=ref}
C {lab_pin.sym} 260 -214 0 0 {name=l4 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -84 0 0 {name=MPs2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -114 320 -134 {lab=sp}
C {lab_pin.sym} 320 -134 2 0 {name=l5 sig_type=std_logic lab=sp}
N 320 -54 320 -34 {lab=sb}
C {lab_pin.sym} 320 -34 2 0 {name=l6 sig_type=std_logic lab=sb}
N 320 -84 400 -84 {lab=vdd}
C {lab_pin.sym} 400 -84 2 0 {name=l7 sig_type=std_logic lab=vdd}
N 280 -84 260 -84 {lab=ref}
C {lab_pin.sym} 260 -84 0 0 {name=l8 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 46 0 0 {name=MPsf l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 16 320 -4 {lab=sp}
C {lab_pin.sym} 320 -4 2 0 {name=l9 sig_type=std_logic lab=sp}
N 320 76 320 96 {lab=vss}
C {lab_pin.sym} 320 96 2 0 {name=l10 sig_type=std_logic lab=vss}
N 320 46 400 46 {lab=vdd}
C {lab_pin.sym} 400 46 2 0 {name=l11 sig_type=std_logic lab=vdd}
N 280 46 260 46 {lab=sb}
C {lab_pin.sym} 260 46 0 0 {name=l12 sig_type=std_logic lab=sb}
T {sets the falling threshold} 490 36 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 176 0 0 {name=MNs2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 146 320 126 {lab=sb}
C {lab_pin.sym} 320 126 2 0 {name=l13 sig_type=std_logic lab=sb}
N 320 206 320 226 {lab=sn}
C {lab_pin.sym} 320 226 2 0 {name=l14 sig_type=std_logic lab=sn}
N 320 176 400 176 {lab=vss}
C {lab_pin.sym} 400 176 2 0 {name=l15 sig_type=std_logic lab=vss}
N 280 176 260 176 {lab=ref}
C {lab_pin.sym} 260 176 0 0 {name=l16 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 306 0 0 {name=MNs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 276 320 256 {lab=sn}
C {lab_pin.sym} 320 256 2 0 {name=l17 sig_type=std_logic lab=sn}
N 320 336 320 356 {lab=vss}
C {lab_pin.sym} 320 356 2 0 {name=l18 sig_type=std_logic lab=vss}
N 320 306 400 306 {lab=vss}
C {lab_pin.sym} 400 306 2 0 {name=l19 sig_type=std_logic lab=vss}
N 280 306 260 306 {lab=ref}
C {lab_pin.sym} 260 306 0 0 {name=l20 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 436 0 0 {name=MNsf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 406 320 386 {lab=vdd}
C {lab_pin.sym} 320 386 2 0 {name=l21 sig_type=std_logic lab=vdd}
N 320 466 320 486 {lab=sn}
C {lab_pin.sym} 320 486 2 0 {name=l22 sig_type=std_logic lab=sn}
N 320 436 400 436 {lab=vss}
C {lab_pin.sym} 400 436 2 0 {name=l23 sig_type=std_logic lab=vss}
N 280 436 260 436 {lab=sb}
C {lab_pin.sym} 260 436 0 0 {name=l24 sig_type=std_logic lab=sb}
T {sets the rising threshold} 490 426 0 0 0.22 0.22 {}
T {Output driver} 800 -380 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -280 0 0 {name=MPo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -310 880 -330 {lab=vdd}
C {lab_pin.sym} 880 -330 2 0 {name=l25 sig_type=std_logic lab=vdd}
N 880 -250 880 -230 {lab=ref_clk}
C {lab_pin.sym} 880 -230 2 0 {name=l26 sig_type=std_logic lab=ref_clk}
N 880 -280 960 -280 {lab=vdd}
C {lab_pin.sym} 960 -280 2 0 {name=l27 sig_type=std_logic lab=vdd}
N 840 -280 820 -280 {lab=sb}
C {lab_pin.sym} 820 -280 0 0 {name=l28 sig_type=std_logic lab=sb}
T {about 10 fF: sa_flop clk, divider restart,
one kit inverter} 1050 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -150 0 0 {name=MNo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -180 880 -200 {lab=ref_clk}
C {lab_pin.sym} 880 -200 2 0 {name=l29 sig_type=std_logic lab=ref_clk}
N 880 -120 880 -100 {lab=vss}
C {lab_pin.sym} 880 -100 2 0 {name=l30 sig_type=std_logic lab=vss}
N 880 -150 960 -150 {lab=vss}
C {lab_pin.sym} 960 -150 2 0 {name=l31 sig_type=std_logic lab=vss}
N 840 -150 820 -150 {lab=sb}
C {lab_pin.sym} 820 -150 0 0 {name=l32 sig_type=std_logic lab=sb}
