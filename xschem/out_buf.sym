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
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vdd dir=inout}
L 4 -40 -40 -40 -20 {}
T {vdd} -36 -18 0 0 0.2 0.2 {}
B 5 17.5 -42.5 22.5 -37.5 {name=vss dir=inout}
L 4 20 -40 20 -20 {}
T {vss} 24 -18 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -76 -7 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 76 -7 0 1 0.2 0.2 {}
T {@symname} -80 25 0 0 0.25 0.25 {}
T {@name} -80 -60 0 0 0.25 0.25 {}
