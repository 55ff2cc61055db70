v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=restart dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=n[3:0] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=tc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=strobe dir=out}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ck} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {restart} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {n[3:0]} -55 34 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {tc} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {strobe} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 85 0 0 0.25 0.25 {}
T {@name} -55 -38 0 0 0.25 0.25 {}
T {------------------------------------------------------------
divider.sym  TSPC counter with restart arming and retimed tc
------------------------------------------------------------} -60 -140 0 0 0.2 0.2 {hide=true}
