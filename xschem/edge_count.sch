v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
edge_count.sch  Johnson count of ring edges, captured at restart
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -120 0 0 {name=p9 lab=strobe}
C {opin.sym} -600 -90 0 0 {name=p5 lab=q3}
C {opin.sym} -600 -60 0 0 {name=p6 lab=q2}
C {opin.sym} -600 -30 0 0 {name=p7 lab=q1}
C {opin.sym} -600 0 0 0 {name=p8 lab=q0}
T {clock buffer} -20 -120 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 60 0 0 0 {name=xck VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 100 0 2 0 {name=l2 sig_type=std_logic lab=ck_buf}
T {One gate load on the ring's ck_loop tap. buf_2
drives the four clock pins and about 30 um of wire.} -20 40 0 0 0.25 0.25 {layer=8}
C {capa.sym} 60 240 0 0 {name=Cwck value=6f m=1}
C {lab_pin.sym} 60 210 0 0 {name=l30 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 60 270 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire estimate, 30 um at 0.2 fF/um} 100 230 0 0 0.25 0.25 {layer=8}
T {counter} 400 -120 0 0 0.4 0.4 {}
T {Kit flops with reset. Every path is one flop to the next,
so clock to Q and setup must fit one ring period, 714 ps
at 1.4 GHz. One bit changes on each rising edge of ck.
en low (ring stopped) holds 0000.} 400 -90 0 0 0.25 0.25 {layer=8}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 100 0 0 {name=xq0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 80 0 0 {name=l3 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 100 0 0 {name=l4 sig_type=std_logic lab=c3_n}
C {lab_pin.sym} 430 120 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 80 2 0 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 610 100 2 0 {name=l7 sig_type=std_logic lab=c0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 250 0 0 {name=xq1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 230 0 0 {name=l8 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 250 0 0 {name=l9 sig_type=std_logic lab=c0}
C {lab_pin.sym} 430 270 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 230 2 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 610 250 2 0 {name=l12 sig_type=std_logic lab=c1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 400 0 0 {name=xq2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 380 0 0 {name=l13 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 400 0 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 430 420 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 380 2 0 {name=l16 sig_type=std_logic lab=c2}
C {lab_pin.sym} 610 400 2 0 {name=l17 sig_type=std_logic lab=c2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 550 0 0 {name=xq3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 530 0 0 {name=l18 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 430 550 0 0 {name=l19 sig_type=std_logic lab=c2}
C {lab_pin.sym} 430 570 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 610 530 2 0 {name=l21 sig_type=std_logic lab=c3}
C {lab_pin.sym} 610 550 2 0 {name=l22 sig_type=std_logic lab=c3_n}
T {capture} 1000 -120 0 0 0.4 0.4 {}
T {The count is taken on the falling edge of the divider's
strobe, which follows the second rising ck edge after the
divider first sees restart high. The flops therefore hold
the count after that edge until the same edge of the next
reference period, and ref_clk samples a value that has
been stable for at least a ring cycle at 150 MHz and for
about 19 ns at 1.4 GHz. The strobe falls about eight gate
delays after ck (TSPC stage, nand, two inverters here and
in the divider) and the count changes three after it
(buf_2, clock to Q), so the capture lies in the middle of
a stable count. Its margins, capture delay less count
delay on one side and ring period less that difference
on the other, are measured by edge_count_tb.sp.} 1000 -90 0 0 0.25 0.25 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 160 0 0 {name=xcap VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 160 0 0 {name=l200 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1140 160 2 0 {name=l201 sig_type=std_logic lab=capture}
T {inv_2 keeps the strobe wire's load at one
gate and drives four clock pins sharply} 1000 200 0 0 0.25 0.25 {layer=8}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1320 300 0 0 {name=xp0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1230 280 0 0 {name=l202 sig_type=std_logic lab=capture}
C {lab_pin.sym} 1230 300 0 0 {name=l203 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1230 320 0 0 {name=l204 sig_type=std_logic lab=en}
C {lab_pin.sym} 1410 280 2 0 {name=l205 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1410 300 2 0 {name=l206 sig_type=std_logic lab=q0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1320 450 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1230 430 0 0 {name=l207 sig_type=std_logic lab=capture}
C {lab_pin.sym} 1230 450 0 0 {name=l208 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1230 470 0 0 {name=l209 sig_type=std_logic lab=en}
C {lab_pin.sym} 1410 430 2 0 {name=l210 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1410 450 2 0 {name=l211 sig_type=std_logic lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1320 600 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1230 580 0 0 {name=l212 sig_type=std_logic lab=capture}
C {lab_pin.sym} 1230 600 0 0 {name=l213 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1230 620 0 0 {name=l214 sig_type=std_logic lab=en}
C {lab_pin.sym} 1410 580 2 0 {name=l215 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1410 600 2 0 {name=l216 sig_type=std_logic lab=q2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1320 750 0 0 {name=xp3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1230 730 0 0 {name=l217 sig_type=std_logic lab=capture}
C {lab_pin.sym} 1230 750 0 0 {name=l218 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1230 770 0 0 {name=l219 sig_type=std_logic lab=en}
C {lab_pin.sym} 1410 730 2 0 {name=l220 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1410 750 2 0 {name=l221 sig_type=std_logic lab=q3_n}
T {Kit flops with reset, reset with the counter
while the ring is stopped. The smallest will do,
since the count is stable for most of a cycle.} 1500 300 0 0 0.25 0.25 {layer=8}
T {wire estimates, 10 to 15 um each at 0.2 fF/um} 1600 -120 0 0 0.4 0.4 {}
C {capa.sym} 1600 40 0 0 {name=Cwc0 value=2f m=1}
C {lab_pin.sym} 1600 10 0 0 {name=l59 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1600 70 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1720 40 0 0 {name=Cwc1 value=2f m=1}
C {lab_pin.sym} 1720 10 0 0 {name=l61 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1720 70 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 1840 40 0 0 {name=Cwc2 value=2f m=1}
C {lab_pin.sym} 1840 10 0 0 {name=l63 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1840 70 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 1960 40 0 0 {name=Cwc3 value=2f m=1}
C {lab_pin.sym} 1960 10 0 0 {name=l65 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1960 70 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 2080 40 0 0 {name=Cwstrobe value=2f m=1}
C {lab_pin.sym} 2080 10 0 0 {name=l67 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2080 70 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 2200 40 0 0 {name=Cwcapture value=3f m=1}
C {lab_pin.sym} 2200 10 0 0 {name=l300 sig_type=std_logic lab=capture}
C {lab_pin.sym} 2200 70 0 0 {name=l301 sig_type=std_logic lab=vss}
