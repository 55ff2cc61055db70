v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -40 140 -40 {}
L 4 140 -40 140 40 {}
L 4 140 40 -140 40 {}
L 4 -140 40 -140 -40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -100 -40 {}
T {vdd} -96 -38 0 0 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vss dir=inout}
L 4 -40 -60 -40 -40 {}
T {vss} -36 -38 0 0 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=row_vr dir=inout}
L 4 20 -60 20 -40 {}
T {row_vr} 24 -38 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=row_nr dir=inout}
L 4 80 -60 80 -40 {}
T {row_nr} 84 -38 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=ge dir=in}
L 4 -160 -20 -140 -20 {}
T {ge} -136 -27 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=col dir=in}
L 4 -160 0 -140 0 {}
T {col} -136 -7 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=full dir=in}
L 4 -160 20 -140 20 {}
T {full} -136 13 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=out dir=out}
L 4 140 -20 160 -20 {}
T {out} 136 -27 0 1 0.2 0.2 {}
T {@symname} -140 45 0 0 0.25 0.25 {}
T {@name} -140 -80 0 0 0.25 0.25 {}
