v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
edge_count.sch  Johnson counter of rising ring edges
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=en}
C {opin.sym} -600 -120 0 0 {name=p5 lab=q3}
C {opin.sym} -600 -90 0 0 {name=p6 lab=q2}
C {opin.sym} -600 -60 0 0 {name=p7 lab=q1}
C {opin.sym} -600 -30 0 0 {name=p8 lab=q0}
T {clock buffer} -20 -120 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 60 0 0 0 {name=xck VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 100 0 2 0 {name=l2 sig_type=std_logic lab=ck_buf}
T {One gate load on the ring's ck_loop tap. buf_2
drives the four clock pins and their wire.} -20 40 0 0 0.25 0.25 {layer=8}
T {counter} 400 -120 0 0 0.4 0.4 {}
T {Kit flops with reset. Every path is one flop to the next,
so clock to Q and setup must fit one ring period, 714 ps
at 1.4 GHz (edge_count_tb.sp counts right there at ss,
125 C, 1.14 V). One bit changes on each rising edge of ck,
so a sample taken at any time reads the count before or
after that edge. en low (ring stopped) holds 0000.} 400 -90 0 0 0.25 0.25 {layer=8}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 100 0 0 {name=xq0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 80 0 0 {name=l3 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 100 0 0 {name=l4 sig_type=std_logic lab=q3_n}
C {lab_pin.sym} 430 120 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 80 2 0 {name=l6 sig_type=std_logic lab=q0}
C {lab_pin.sym} 610 100 2 0 {name=l7 sig_type=std_logic lab=q0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 250 0 0 {name=xq1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 230 0 0 {name=l8 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 250 0 0 {name=l9 sig_type=std_logic lab=q0}
C {lab_pin.sym} 430 270 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 230 2 0 {name=l11 sig_type=std_logic lab=q1}
C {lab_pin.sym} 610 250 2 0 {name=l12 sig_type=std_logic lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 400 0 0 {name=xq2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 380 0 0 {name=l13 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 400 0 0 {name=l14 sig_type=std_logic lab=q1}
C {lab_pin.sym} 430 420 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 380 2 0 {name=l16 sig_type=std_logic lab=q2}
C {lab_pin.sym} 610 400 2 0 {name=l17 sig_type=std_logic lab=q2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 550 0 0 {name=xq3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 530 0 0 {name=l18 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 550 0 0 {name=l19 sig_type=std_logic lab=q2}
C {lab_pin.sym} 430 570 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 530 2 0 {name=l21 sig_type=std_logic lab=q3}
C {lab_pin.sym} 610 550 2 0 {name=l22 sig_type=std_logic lab=q3_n}
