v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band[6:0] dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=fine_n[126:0] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=prop_n[3:0] dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=dith_n dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ck_loop dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ck_out dir=out}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {vss} 5 122 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {band[6:0]} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {fine_n[126:0]} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {prop_n[3:0]} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {dith_n} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ck_loop} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {ck_out} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 145 0 0 0.25 0.25 {}
T {@name} -75 -38 0 0 0.25 0.25 {}
