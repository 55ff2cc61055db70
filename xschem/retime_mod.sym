v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -80 -40 {}
T {vdd} -76 -38 0 0 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vss dir=inout}
L 4 -20 -60 -20 -40 {}
T {vss} -16 -38 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ck dir=in}
L 4 -140 -20 -120 -20 {}
T {ck} -116 -27 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=frac_q[1:0] dir=in}
L 4 -140 0 -120 0 {}
T {frac_q[1:0]} -116 -7 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=frac_qn[1:0] dir=in}
L 4 -140 20 -120 20 {}
T {frac_qn[1:0]} -116 13 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=dith_n dir=out}
L 4 120 -20 140 -20 {}
T {dith_n} 116 -27 0 1 0.2 0.2 {}
T {@symname} -120 45 0 0 0.25 0.25 {}
T {@name} -120 -80 0 0 0.25 0.25 {}
