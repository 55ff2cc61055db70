v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vdd dir=inout}
L 4 -40 -50 -40 -30 {}
T {vdd} -36 -28 0 0 0.2 0.2 {}
B 5 17.5 -52.5 22.5 -47.5 {name=vss dir=inout}
L 4 20 -50 20 -30 {}
T {vss} 24 -28 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ck dir=in}
L 4 -100 -10 -80 -10 {}
T {ck} -76 -17 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
L 4 -100 10 -80 10 {}
T {en} -76 3 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ring_en dir=in}
L 4 80 10 100 10 {}
T {ring_en} 76 3 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=gck dir=out}
L 4 80 -10 100 -10 {}
T {gck} 76 -17 0 1 0.2 0.2 {}
T {@symname} -80 35 0 0 0.25 0.25 {}
T {@name} -80 -70 0 0 0.25 0.25 {}
