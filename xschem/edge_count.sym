v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
L 4 -40 -70 -40 -50 {}
T {vdd} -36 -48 0 0 0.2 0.2 {}
B 5 17.5 -72.5 22.5 -67.5 {name=vss dir=inout}
L 4 20 -70 20 -50 {}
T {vss} 24 -48 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ck dir=in}
L 4 -100 -10 -80 -10 {}
T {ck} -76 -17 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
L 4 -100 10 -80 10 {}
T {en} -76 3 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=strobe dir=in}
L 4 -100 30 -80 30 {}
T {strobe} -76 23 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q3 dir=out}
L 4 80 -30 100 -30 {}
T {q3} 76 -37 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=q2 dir=out}
L 4 80 -10 100 -10 {}
T {q2} 76 -17 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=q1 dir=out}
L 4 80 10 100 10 {}
T {q1} 76 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=q0 dir=out}
L 4 80 30 100 30 {}
T {q0} 76 23 0 1 0.2 0.2 {}
T {@symname} -80 55 0 0 0.25 0.25 {}
T {@name} -80 -90 0 0 0.25 0.25 {}
