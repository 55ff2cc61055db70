v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
retime.sch  ring-clocked code register and decoder
--------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -150 0 0 {name=p4 lab=upd}
C {ipin.sym} -600 150 0 0 {name=p14 lab=ring_en}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=band_in[6:0]}
C {ipin.sym} -600 -90 0 0 {name=p6 lab=fine_in[6:0]}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=frac[1:0]}
C {ipin.sym} -600 -30 0 0 {name=p8 lab=pgain[3:0]}
C {ipin.sym} -600 0 0 0 {name=p9 lab=early}
C {opin.sym} -600 30 0 0 {name=p10 lab=band[6:0]}
C {opin.sym} -600 60 0 0 {name=p11 lab=fine_n[126:0]}
C {opin.sym} -600 90 0 0 {name=p12 lab=prop_n[3:0]}
C {opin.sym} -600 120 0 0 {name=p13 lab=dith_n}
T {clock buffer} -20 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MPck1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 30 2 0 {name=l3 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {ck_buf and the load gate} 250 -10 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=MNck1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 70 2 0 {name=l5 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 40 100 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 130 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 200 0 0 {name=MPck2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 170 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 200 0 0 {name=l10 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 230 2 0 {name=l11 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 80 200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {6 flop clocks, about 15 fF} 250 190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=MNck2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 270 2 0 {name=l13 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 40 300 0 0 {name=l14 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 80 330 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 2 0 {name=l16 sig_type=std_logic lab=vss}
T {update synchroniser} 540 -120 0 0 0.4 0.4 {}
T {upd toggles with the codes. Two flops resolve it,
a third keeps the last value seen.} 540 -60 0 0 0.25 0.25 {layer=8}
T {reset} 540 900 0 0 0.4 0.4 {}
T {ring_en low holds the ring with ck low, so every flop output floats
(y precharged, clock device off) and one small PMOS sets it with no fight.
Set upd_s2 = 1 and upd_s3 = 0 make change high, so load is high and the
code latches and the decoder follow ctrl's codes for as long as ring_en
is low. The first rising edge closes them, and the settings shift through
to upd_s2 = 0, upd_s3 = 1, which loads once more in the first low phase.
The codes ctrl gives with ring_en may race the first edge, but from the
second ring cycle on the ring runs on them, never on power-up codes.
Each device only has to win against leakage over a reset of many ns, so
all are at minimum width to keep the flop outputs light.} 540 960 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1234 0 0 {name=MPs1_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1204 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1234 0 0 {name=l179 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 640 1264 2 0 {name=l180 sig_type=std_logic lab=upd_s1n}
C {lab_pin.sym} 640 1234 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1334 0 0 {name=MPs2_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1304 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1334 0 0 {name=l183 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 640 1364 2 0 {name=l184 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 640 1334 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1434 0 0 {name=MPs3_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1404 2 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1434 0 0 {name=l187 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 640 1464 2 0 {name=l188 sig_type=std_logic lab=upd_s3n}
C {lab_pin.sym} 640 1434 2 0 {name=l189 sig_type=std_logic lab=vdd}
C {capa.sym} 620 1560 0 0 {name=Cwring_en value=3f m=1}
C {lab_pin.sym} 620 1530 0 0 {name=l190 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 620 1590 0 0 {name=l191 sig_type=std_logic lab=vss}
T {wire estimate, ring_en to the three flops} 700 1550 0 0 0.25 0.25 {layer=8}
C {retime_tspc.sym} 700 114 0 0 {name=xsync1}
C {lab_pin.sym} 660 64 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 64 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 104 0 0 {name=l19 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 600 124 0 0 {name=l20 sig_type=std_logic lab=upd}
C {lab_pin.sym} 800 104 2 0 {name=l21 sig_type=std_logic lab=upd_s1n}
C {retime_tspc.sym} 700 274 0 0 {name=xsync2}
C {lab_pin.sym} 660 224 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 224 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 264 0 0 {name=l24 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 600 284 0 0 {name=l25 sig_type=std_logic lab=upd_s1n}
C {lab_pin.sym} 800 264 2 0 {name=l26 sig_type=std_logic lab=upd_s2}
C {retime_tspc.sym} 700 434 0 0 {name=xsync3}
C {lab_pin.sym} 660 384 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 384 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 424 0 0 {name=l29 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 600 444 0 0 {name=l30 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 800 424 2 0 {name=l31 sig_type=std_logic lab=upd_s3n}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 534 0 0 {name=MPs2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 504 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 534 0 0 {name=l33 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 640 564 2 0 {name=l34 sig_type=std_logic lab=upd_s2n}
C {lab_pin.sym} 640 534 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 634 0 0 {name=MNs2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 604 2 0 {name=l36 sig_type=std_logic lab=upd_s2n}
C {lab_pin.sym} 600 634 0 0 {name=l37 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 640 664 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 634 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 734 0 0 {name=MPs3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 704 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 734 0 0 {name=l41 sig_type=std_logic lab=upd_s3n}
C {lab_pin.sym} 640 764 2 0 {name=l42 sig_type=std_logic lab=upd_s3}
C {lab_pin.sym} 640 734 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 834 0 0 {name=MNs3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 804 2 0 {name=l44 sig_type=std_logic lab=upd_s3}
C {lab_pin.sym} 600 834 0 0 {name=l45 sig_type=std_logic lab=upd_s3n}
C {lab_pin.sym} 640 864 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 834 2 0 {name=l47 sig_type=std_logic lab=vss}
T {load strobe} 1100 -120 0 0 0.4 0.4 {}
T {change is high for the ck cycle after a toggle.
load is high for the low half of that cycle, so the
latches change after the falling edge, while the
flops above are quiet.} 1100 -60 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 98 0 0 {name=Mchange_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 68 2 0 {name=l48 sig_type=std_logic lab=change}
C {lab_pin.sym} 1160 98 0 0 {name=l49 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 1200 128 2 0 {name=l50 sig_type=std_logic lab=change_n1}
C {lab_pin.sym} 1200 98 2 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 198 0 0 {name=Mchange_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 168 2 0 {name=l52 sig_type=std_logic lab=change_n1}
C {lab_pin.sym} 1160 198 0 0 {name=l53 sig_type=std_logic lab=upd_s3}
C {lab_pin.sym} 1200 228 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 198 2 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 298 0 0 {name=Mchange_n3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 268 2 0 {name=l56 sig_type=std_logic lab=change}
C {lab_pin.sym} 1160 298 0 0 {name=l57 sig_type=std_logic lab=upd_s2n}
C {lab_pin.sym} 1200 328 2 0 {name=l58 sig_type=std_logic lab=change_n2}
C {lab_pin.sym} 1200 298 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 398 0 0 {name=Mchange_n4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 368 2 0 {name=l60 sig_type=std_logic lab=change_n2}
C {lab_pin.sym} 1160 398 0 0 {name=l61 sig_type=std_logic lab=upd_s3n}
C {lab_pin.sym} 1200 428 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 398 2 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 498 0 0 {name=Mchange_p1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 468 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 498 0 0 {name=l65 sig_type=std_logic lab=upd_s2}
C {lab_pin.sym} 1200 528 2 0 {name=l66 sig_type=std_logic lab=change_p1}
C {lab_pin.sym} 1200 498 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 598 0 0 {name=Mchange_p2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 568 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 598 0 0 {name=l69 sig_type=std_logic lab=upd_s3}
C {lab_pin.sym} 1200 628 2 0 {name=l70 sig_type=std_logic lab=change_p1}
C {lab_pin.sym} 1200 598 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 698 0 0 {name=Mchange_p3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 668 2 0 {name=l72 sig_type=std_logic lab=change_p1}
C {lab_pin.sym} 1160 698 0 0 {name=l73 sig_type=std_logic lab=upd_s2n}
C {lab_pin.sym} 1200 728 2 0 {name=l74 sig_type=std_logic lab=change}
C {lab_pin.sym} 1200 698 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 798 0 0 {name=Mchange_p4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 768 2 0 {name=l76 sig_type=std_logic lab=change_p1}
C {lab_pin.sym} 1160 798 0 0 {name=l77 sig_type=std_logic lab=upd_s3n}
C {lab_pin.sym} 1200 828 2 0 {name=l78 sig_type=std_logic lab=change}
C {lab_pin.sym} 1200 798 2 0 {name=l79 sig_type=std_logic lab=vdd}
T {35 latches and wire, about 40 fF} 1100 838 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 930 0 0 {name=Mload_n_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 900 2 0 {name=l80 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1160 930 0 0 {name=l81 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 1200 960 2 0 {name=l82 sig_type=std_logic lab=load_n_n1}
C {lab_pin.sym} 1200 930 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1030 0 0 {name=Mload_n_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1000 2 0 {name=l84 sig_type=std_logic lab=load_n_n1}
C {lab_pin.sym} 1160 1030 0 0 {name=l85 sig_type=std_logic lab=change}
C {lab_pin.sym} 1200 1060 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1030 2 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1130 0 0 {name=Mload_n_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1100 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1130 0 0 {name=l89 sig_type=std_logic lab=ck_inv}
C {lab_pin.sym} 1200 1160 2 0 {name=l90 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1200 1130 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1230 0 0 {name=Mload_n_p2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1200 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1230 0 0 {name=l93 sig_type=std_logic lab=change}
C {lab_pin.sym} 1200 1260 2 0 {name=l94 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1200 1230 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1330 0 0 {name=MPload l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1300 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1330 0 0 {name=l97 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1200 1360 2 0 {name=l98 sig_type=std_logic lab=load}
C {lab_pin.sym} 1200 1330 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1430 0 0 {name=MNload l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1400 2 0 {name=l100 sig_type=std_logic lab=load}
C {lab_pin.sym} 1160 1430 0 0 {name=l101 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1200 1460 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1430 2 0 {name=l103 sig_type=std_logic lab=vss}
C {capa.sym} 1180 1530 0 0 {name=Cwload value=20f m=1}
C {lab_pin.sym} 1180 1500 0 0 {name=l104 sig_type=std_logic lab=load}
C {lab_pin.sym} 1180 1560 0 0 {name=l105 sig_type=std_logic lab=vss}
T {wire estimate, 35 latches} 1300 1520 0 0 0.25 0.25 {layer=8}
C {capa.sym} 1180 1630 0 0 {name=Cwloadn value=20f m=1}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1180 1660 0 0 {name=l107 sig_type=std_logic lab=vss}
T {wire estimate, 35 latches} 1300 1620 0 0 0.25 0.25 {layer=8}
T {code latches} 1660 -120 0 0 0.4 0.4 {}
T {static, so the codes hold while the ring is stopped} 1660 -60 0 0 0.25 0.25 {layer=8}
C {retime_latch.sym} 1820 102 0 0 {name=xband[6:0]}
C {lab_pin.sym} 1780 42 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 42 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 82 0 0 {name=l110 sig_type=std_logic lab=load}
C {lab_pin.sym} 1720 102 0 0 {name=l111 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1720 122 0 0 {name=l112 sig_type=std_logic lab=band_in[6:0]}
C {lab_pin.sym} 1920 82 2 0 {name=l113 sig_type=std_logic lab=band_q[6:0]}
C {lab_pin.sym} 1920 102 2 0 {name=l114 sig_type=std_logic lab=band_qn[6:0]}
C {retime_latch.sym} 1820 282 0 0 {name=xfrac[1:0]}
C {lab_pin.sym} 1780 222 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 222 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 262 0 0 {name=l117 sig_type=std_logic lab=load}
C {lab_pin.sym} 1720 282 0 0 {name=l118 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1720 302 0 0 {name=l119 sig_type=std_logic lab=frac[1:0]}
C {lab_pin.sym} 1920 262 2 0 {name=l120 sig_type=std_logic lab=frac_q[1:0]}
C {lab_pin.sym} 1920 282 2 0 {name=l121 sig_type=std_logic lab=frac_qn[1:0]}
C {retime_latch.sym} 1820 462 0 0 {name=xpgain[3:0]}
C {lab_pin.sym} 1780 402 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 402 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 442 0 0 {name=l124 sig_type=std_logic lab=load}
C {lab_pin.sym} 1720 462 0 0 {name=l125 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1720 482 0 0 {name=l126 sig_type=std_logic lab=pgain[3:0]}
C {lab_pin.sym} 1920 442 2 0 {name=l127 sig_type=std_logic lab=pgain_q[3:0]}
C {lab_pin.sym} 1920 462 2 0 {name=l128 sig_type=std_logic lab=pgain_qn[3:0]}
T {band drivers} 2220 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPband[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l130 sig_type=std_logic lab=band_qn[6:0]}
C {lab_pin.sym} 2320 30 2 0 {name=l131 sig_type=std_logic lab=band[6:0]}
C {lab_pin.sym} 2320 0 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {band switch gate and wire} 2490 -10 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MNband[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 2 0 {name=l133 sig_type=std_logic lab=band[6:0]}
C {lab_pin.sym} 2280 100 0 0 {name=l134 sig_type=std_logic lab=band_qn[6:0]}
C {lab_pin.sym} 2320 130 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 2 0 {name=l136 sig_type=std_logic lab=vss}
T {proportional path} 2780 -120 0 0 0.4 0.4 {}
C {retime_tspc.sym} 2940 60 0 0 {name=xearly}
C {lab_pin.sym} 2900 10 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 10 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 50 0 0 {name=l139 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 2840 70 0 0 {name=l140 sig_type=std_logic lab=early}
C {lab_pin.sym} 3040 50 2 0 {name=l141 sig_type=std_logic lab=early_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 160 0 0 {name=MPearly l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 130 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 160 0 0 {name=l143 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 2880 190 2 0 {name=l144 sig_type=std_logic lab=early_q}
C {lab_pin.sym} 2880 160 2 0 {name=l145 sig_type=std_logic lab=vdd}
T {four NAND inputs} 3050 150 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 260 0 0 {name=MNearly l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 230 2 0 {name=l146 sig_type=std_logic lab=early_q}
C {lab_pin.sym} 2840 260 0 0 {name=l147 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 2880 290 2 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 260 2 0 {name=l149 sig_type=std_logic lab=vss}
T {prop_n[i] = NAND(early_q, pgain_q[i]),
sized like a fine element driver} 2780 300 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 414 0 0 {name=Mprop_n_n1[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 384 2 0 {name=l150 sig_type=std_logic lab=prop_n[3:0]}
C {lab_pin.sym} 2840 414 0 0 {name=l151 sig_type=std_logic lab=early_q}
C {lab_pin.sym} 2880 444 2 0 {name=l152 sig_type=std_logic lab=prop_n_n1[3:0]}
C {lab_pin.sym} 2880 414 2 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 514 0 0 {name=Mprop_n_n2[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 484 2 0 {name=l154 sig_type=std_logic lab=prop_n_n1[3:0]}
C {lab_pin.sym} 2840 514 0 0 {name=l155 sig_type=std_logic lab=pgain_q[3:0]}
C {lab_pin.sym} 2880 544 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 514 2 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 614 0 0 {name=Mprop_n_p1[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 584 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 614 0 0 {name=l159 sig_type=std_logic lab=early_q}
C {lab_pin.sym} 2880 644 2 0 {name=l160 sig_type=std_logic lab=prop_n[3:0]}
C {lab_pin.sym} 2880 614 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 714 0 0 {name=Mprop_n_p2[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 684 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 714 0 0 {name=l163 sig_type=std_logic lab=pgain_q[3:0]}
C {lab_pin.sym} 2880 744 2 0 {name=l164 sig_type=std_logic lab=prop_n[3:0]}
C {lab_pin.sym} 2880 714 2 0 {name=l165 sig_type=std_logic lab=vdd}
T {decoder and modulator} 3340 -120 0 0 0.4 0.4 {}
C {retime_dec.sym} 3580 70 0 0 {name=xdec}
C {lab_pin.sym} 3460 10 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 10 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 50 0 0 {name=l168 sig_type=std_logic lab=load}
C {lab_pin.sym} 3400 70 0 0 {name=l169 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 3400 90 0 0 {name=l170 sig_type=std_logic lab=fine_in[6:0]}
C {lab_pin.sym} 3760 50 2 0 {name=l171 sig_type=std_logic lab=fine_n[126:0]}
C {retime_mod.sym} 3540 250 0 0 {name=xmod}
C {lab_pin.sym} 3460 190 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 190 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 230 0 0 {name=l174 sig_type=std_logic lab=ck_buf}
C {lab_pin.sym} 3400 250 0 0 {name=l175 sig_type=std_logic lab=frac_q[1:0]}
C {lab_pin.sym} 3400 270 0 0 {name=l176 sig_type=std_logic lab=frac_qn[1:0]}
C {lab_pin.sym} 3680 230 2 0 {name=l177 sig_type=std_logic lab=dith_n}
