v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -30 110 -30 {}
L 4 110 -30 110 30 {}
L 4 110 30 -110 30 {}
L 4 -110 30 -110 -30 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=vdd dir=inout}
L 4 -70 -50 -70 -30 {}
T {vdd} -66 -28 0 0 0.2 0.2 {}
B 5 -12.5 -52.5 -7.5 -47.5 {name=vss dir=inout}
L 4 -10 -50 -10 -30 {}
T {vss} -6 -28 0 0 0.2 0.2 {}
B 5 47.5 -52.5 52.5 -47.5 {name=row_nr dir=inout}
L 4 50 -50 50 -30 {}
T {row_nr} 54 -28 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=ge dir=in}
L 4 -130 -10 -110 -10 {}
T {ge} -106 -17 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=col dir=in}
L 4 -130 10 -110 10 {}
T {col} -106 3 0 0 0.2 0.2 {}
B 5 127.5 -12.5 132.5 -7.5 {name=out dir=out}
L 4 110 -10 130 -10 {}
T {out} 106 -17 0 1 0.2 0.2 {}
T {@symname} -110 35 0 0 0.25 0.25 {}
T {@name} -110 -70 0 0 0.25 0.25 {}
