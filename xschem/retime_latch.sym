v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
L 4 -40 -60 -40 -40 {}
T {vdd} -36 -38 0 0 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
L 4 20 -60 20 -40 {}
T {vss} 24 -38 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g dir=in}
L 4 -100 -20 -80 -20 {}
T {g} -76 -27 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=gb dir=in}
L 4 -100 0 -80 0 {}
T {gb} -76 -7 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d dir=in}
L 4 -100 20 -80 20 {}
T {d} -76 13 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 76 -27 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 4 80 0 100 0 {}
T {qb} 76 -7 0 1 0.2 0.2 {}
T {@symname} -80 45 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
