v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sa_flop.sch  StrongARM latch and SR latch for the early decision
------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {layer=4}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=d}
C {opin.sym} 0 -260 0 0 {name=p5 lab=early}
T {Input complement} 240 -380 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MPdb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -310 320 -330 {lab=vdd}
C {lab_pin.sym} 320 -330 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 320 -250 320 -230 {lab=db}
C {lab_pin.sym} 320 -230 2 0 {name=l2 sig_type=std_logic lab=db}
N 320 -280 400 -280 {lab=vdd}
C {lab_pin.sym} 400 -280 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 280 -280 260 -280 {lab=d}
C {lab_pin.sym} 260 -280 0 0 {name=l4 sig_type=std_logic lab=d}
T {full-swing pair for the latch inputs} 490 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNdb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -180 320 -200 {lab=db}
C {lab_pin.sym} 320 -200 2 0 {name=l5 sig_type=std_logic lab=db}
N 320 -120 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 2 0 {name=l6 sig_type=std_logic lab=vss}
N 320 -150 400 -150 {lab=vss}
C {lab_pin.sym} 400 -150 2 0 {name=l7 sig_type=std_logic lab=vss}
N 280 -150 260 -150 {lab=d}
C {lab_pin.sym} 260 -150 0 0 {name=l8 sig_type=std_logic lab=d}
T {StrongARM latch} 800 -380 0 0 0.35 0.35 {layer=4}
T {outl falls when d was high at the rising clk edge.} 800 -350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -258 0 0 {name=MNtail l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -288 880 -308 {lab=tail}
C {lab_pin.sym} 880 -308 2 0 {name=l9 sig_type=std_logic lab=tail}
N 880 -228 880 -208 {lab=vss}
C {lab_pin.sym} 880 -208 2 0 {name=l10 sig_type=std_logic lab=vss}
N 880 -258 960 -258 {lab=vss}
C {lab_pin.sym} 960 -258 2 0 {name=l11 sig_type=std_logic lab=vss}
N 840 -258 820 -258 {lab=clk}
C {lab_pin.sym} 820 -258 0 0 {name=l12 sig_type=std_logic lab=clk}
T {tail 2u, twice an input device} 1050 -268 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -128 0 0 {name=MNinl l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -158 880 -178 {lab=xl}
C {lab_pin.sym} 880 -178 2 0 {name=l13 sig_type=std_logic lab=xl}
N 880 -98 880 -78 {lab=tail}
C {lab_pin.sym} 880 -78 2 0 {name=l14 sig_type=std_logic lab=tail}
N 880 -128 960 -128 {lab=vss}
C {lab_pin.sym} 960 -128 2 0 {name=l15 sig_type=std_logic lab=vss}
N 840 -128 820 -128 {lab=d}
C {lab_pin.sym} 820 -128 0 0 {name=l16 sig_type=std_logic lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2 0 0 {name=MNinr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -28 880 -48 {lab=xr}
C {lab_pin.sym} 880 -48 2 0 {name=l17 sig_type=std_logic lab=xr}
N 880 32 880 52 {lab=tail}
C {lab_pin.sym} 880 52 2 0 {name=l18 sig_type=std_logic lab=tail}
N 880 2 960 2 {lab=vss}
C {lab_pin.sym} 960 2 2 0 {name=l19 sig_type=std_logic lab=vss}
N 840 2 820 2 {lab=db}
C {lab_pin.sym} 820 2 0 0 {name=l20 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 132 0 0 {name=MNxl l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 102 880 82 {lab=outl}
C {lab_pin.sym} 880 82 2 0 {name=l21 sig_type=std_logic lab=outl}
N 880 162 880 182 {lab=xl}
C {lab_pin.sym} 880 182 2 0 {name=l22 sig_type=std_logic lab=xl}
N 880 132 960 132 {lab=vss}
C {lab_pin.sym} 960 132 2 0 {name=l23 sig_type=std_logic lab=vss}
N 840 132 820 132 {lab=outr}
C {lab_pin.sym} 820 132 0 0 {name=l24 sig_type=std_logic lab=outr}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 262 0 0 {name=MNxr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 232 880 212 {lab=outr}
C {lab_pin.sym} 880 212 2 0 {name=l25 sig_type=std_logic lab=outr}
N 880 292 880 312 {lab=xr}
C {lab_pin.sym} 880 312 2 0 {name=l26 sig_type=std_logic lab=xr}
N 880 262 960 262 {lab=vss}
C {lab_pin.sym} 960 262 2 0 {name=l27 sig_type=std_logic lab=vss}
N 840 262 820 262 {lab=outl}
C {lab_pin.sym} 820 262 0 0 {name=l28 sig_type=std_logic lab=outl}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 392 0 0 {name=MPxl l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 362 880 342 {lab=vdd}
C {lab_pin.sym} 880 342 2 0 {name=l29 sig_type=std_logic lab=vdd}
N 880 422 880 442 {lab=outl}
C {lab_pin.sym} 880 442 2 0 {name=l30 sig_type=std_logic lab=outl}
N 880 392 960 392 {lab=vdd}
C {lab_pin.sym} 960 392 2 0 {name=l31 sig_type=std_logic lab=vdd}
N 840 392 820 392 {lab=outr}
C {lab_pin.sym} 820 392 0 0 {name=l32 sig_type=std_logic lab=outr}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 522 0 0 {name=MPxr l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 492 880 472 {lab=vdd}
C {lab_pin.sym} 880 472 2 0 {name=l33 sig_type=std_logic lab=vdd}
N 880 552 880 572 {lab=outr}
C {lab_pin.sym} 880 572 2 0 {name=l34 sig_type=std_logic lab=outr}
N 880 522 960 522 {lab=vdd}
C {lab_pin.sym} 960 522 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 840 522 820 522 {lab=outl}
C {lab_pin.sym} 820 522 0 0 {name=l36 sig_type=std_logic lab=outl}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 652 0 0 {name=MNsh l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 622 880 602 {lab=xl}
C {lab_pin.sym} 880 602 2 0 {name=l37 sig_type=std_logic lab=xl}
N 880 682 880 702 {lab=xr}
C {lab_pin.sym} 880 702 2 0 {name=l38 sig_type=std_logic lab=xr}
N 880 652 960 652 {lab=vss}
C {lab_pin.sym} 960 652 2 0 {name=l39 sig_type=std_logic lab=vss}
N 840 652 820 652 {lab=vdd}
C {lab_pin.sym} 820 652 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {weak, always on: keeps the low output static
for the whole clk-high phase when d changes} 1050 642 0 0 0.22 0.22 {}
T {Precharge} 1360 -380 0 0 0.35 0.35 {layer=4}
T {Inner nodes are precharged too, so no charge} 1360 -350 0 0 0.22 0.22 {}
T {is left from the last decision.} 1360 -328 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -236 0 0 {name=MPpol l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 -266 1440 -286 {lab=vdd}
C {lab_pin.sym} 1440 -286 2 0 {name=l41 sig_type=std_logic lab=vdd}
N 1440 -206 1440 -186 {lab=outl}
C {lab_pin.sym} 1440 -186 2 0 {name=l42 sig_type=std_logic lab=outl}
N 1440 -236 1520 -236 {lab=vdd}
C {lab_pin.sym} 1520 -236 2 0 {name=l43 sig_type=std_logic lab=vdd}
N 1400 -236 1380 -236 {lab=clk}
C {lab_pin.sym} 1380 -236 0 0 {name=l44 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -106 0 0 {name=MPpor l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 -136 1440 -156 {lab=vdd}
C {lab_pin.sym} 1440 -156 2 0 {name=l45 sig_type=std_logic lab=vdd}
N 1440 -76 1440 -56 {lab=outr}
C {lab_pin.sym} 1440 -56 2 0 {name=l46 sig_type=std_logic lab=outr}
N 1440 -106 1520 -106 {lab=vdd}
C {lab_pin.sym} 1520 -106 2 0 {name=l47 sig_type=std_logic lab=vdd}
N 1400 -106 1380 -106 {lab=clk}
C {lab_pin.sym} 1380 -106 0 0 {name=l48 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 24 0 0 {name=MPpxl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 -6 1440 -26 {lab=vdd}
C {lab_pin.sym} 1440 -26 2 0 {name=l49 sig_type=std_logic lab=vdd}
N 1440 54 1440 74 {lab=xl}
C {lab_pin.sym} 1440 74 2 0 {name=l50 sig_type=std_logic lab=xl}
N 1440 24 1520 24 {lab=vdd}
C {lab_pin.sym} 1520 24 2 0 {name=l51 sig_type=std_logic lab=vdd}
N 1400 24 1380 24 {lab=clk}
C {lab_pin.sym} 1380 24 0 0 {name=l52 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 154 0 0 {name=MPpxr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 124 1440 104 {lab=vdd}
C {lab_pin.sym} 1440 104 2 0 {name=l53 sig_type=std_logic lab=vdd}
N 1440 184 1440 204 {lab=xr}
C {lab_pin.sym} 1440 204 2 0 {name=l54 sig_type=std_logic lab=xr}
N 1440 154 1520 154 {lab=vdd}
C {lab_pin.sym} 1520 154 2 0 {name=l55 sig_type=std_logic lab=vdd}
N 1400 154 1380 154 {lab=clk}
C {lab_pin.sym} 1380 154 0 0 {name=l56 sig_type=std_logic lab=clk}
T {SR latch} 1920 -380 0 0 0.35 0.35 {layer=4}
T {Holds early through the precharge phase.} 1920 -350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -258 0 0 {name=MPsa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -288 2000 -308 {lab=vdd}
C {lab_pin.sym} 2000 -308 2 0 {name=l57 sig_type=std_logic lab=vdd}
N 2000 -228 2000 -208 {lab=early}
C {lab_pin.sym} 2000 -208 2 0 {name=l58 sig_type=std_logic lab=early}
N 2000 -258 2080 -258 {lab=vdd}
C {lab_pin.sym} 2080 -258 2 0 {name=l59 sig_type=std_logic lab=vdd}
N 1960 -258 1940 -258 {lab=outl}
C {lab_pin.sym} 1940 -258 0 0 {name=l60 sig_type=std_logic lab=outl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -128 0 0 {name=MPsb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -158 2000 -178 {lab=vdd}
C {lab_pin.sym} 2000 -178 2 0 {name=l61 sig_type=std_logic lab=vdd}
N 2000 -98 2000 -78 {lab=early}
C {lab_pin.sym} 2000 -78 2 0 {name=l62 sig_type=std_logic lab=early}
N 2000 -128 2080 -128 {lab=vdd}
C {lab_pin.sym} 2080 -128 2 0 {name=l63 sig_type=std_logic lab=vdd}
N 1960 -128 1940 -128 {lab=earlyb}
C {lab_pin.sym} 1940 -128 0 0 {name=l64 sig_type=std_logic lab=earlyb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2 0 0 {name=MNsa l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -28 2000 -48 {lab=early}
C {lab_pin.sym} 2000 -48 2 0 {name=l65 sig_type=std_logic lab=early}
N 2000 32 2000 52 {lab=sna}
C {lab_pin.sym} 2000 52 2 0 {name=l66 sig_type=std_logic lab=sna}
N 2000 2 2080 2 {lab=vss}
C {lab_pin.sym} 2080 2 2 0 {name=l67 sig_type=std_logic lab=vss}
N 1960 2 1940 2 {lab=outl}
C {lab_pin.sym} 1940 2 0 0 {name=l68 sig_type=std_logic lab=outl}
T {drives retime and one kit inverter} 2170 -8 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 132 0 0 {name=MNsb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 102 2000 82 {lab=sna}
C {lab_pin.sym} 2000 82 2 0 {name=l69 sig_type=std_logic lab=sna}
N 2000 162 2000 182 {lab=vss}
C {lab_pin.sym} 2000 182 2 0 {name=l70 sig_type=std_logic lab=vss}
N 2000 132 2080 132 {lab=vss}
C {lab_pin.sym} 2080 132 2 0 {name=l71 sig_type=std_logic lab=vss}
N 1960 132 1940 132 {lab=earlyb}
C {lab_pin.sym} 1940 132 0 0 {name=l72 sig_type=std_logic lab=earlyb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 262 0 0 {name=MPra l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 232 2000 212 {lab=vdd}
C {lab_pin.sym} 2000 212 2 0 {name=l73 sig_type=std_logic lab=vdd}
N 2000 292 2000 312 {lab=earlyb}
C {lab_pin.sym} 2000 312 2 0 {name=l74 sig_type=std_logic lab=earlyb}
N 2000 262 2080 262 {lab=vdd}
C {lab_pin.sym} 2080 262 2 0 {name=l75 sig_type=std_logic lab=vdd}
N 1960 262 1940 262 {lab=outr}
C {lab_pin.sym} 1940 262 0 0 {name=l76 sig_type=std_logic lab=outr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 392 0 0 {name=MPrb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 362 2000 342 {lab=vdd}
C {lab_pin.sym} 2000 342 2 0 {name=l77 sig_type=std_logic lab=vdd}
N 2000 422 2000 442 {lab=earlyb}
C {lab_pin.sym} 2000 442 2 0 {name=l78 sig_type=std_logic lab=earlyb}
N 2000 392 2080 392 {lab=vdd}
C {lab_pin.sym} 2080 392 2 0 {name=l79 sig_type=std_logic lab=vdd}
N 1960 392 1940 392 {lab=early}
C {lab_pin.sym} 1940 392 0 0 {name=l80 sig_type=std_logic lab=early}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 522 0 0 {name=MNra l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 492 2000 472 {lab=earlyb}
C {lab_pin.sym} 2000 472 2 0 {name=l81 sig_type=std_logic lab=earlyb}
N 2000 552 2000 572 {lab=rna}
C {lab_pin.sym} 2000 572 2 0 {name=l82 sig_type=std_logic lab=rna}
N 2000 522 2080 522 {lab=vss}
C {lab_pin.sym} 2080 522 2 0 {name=l83 sig_type=std_logic lab=vss}
N 1960 522 1940 522 {lab=outr}
C {lab_pin.sym} 1940 522 0 0 {name=l84 sig_type=std_logic lab=outr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 652 0 0 {name=MNrb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 622 2000 602 {lab=rna}
C {lab_pin.sym} 2000 602 2 0 {name=l85 sig_type=std_logic lab=rna}
N 2000 682 2000 702 {lab=vss}
C {lab_pin.sym} 2000 702 2 0 {name=l86 sig_type=std_logic lab=vss}
N 2000 652 2080 652 {lab=vss}
C {lab_pin.sym} 2080 652 2 0 {name=l87 sig_type=std_logic lab=vss}
N 1960 652 1940 652 {lab=early}
C {lab_pin.sym} 1940 652 0 0 {name=l88 sig_type=std_logic lab=early}
