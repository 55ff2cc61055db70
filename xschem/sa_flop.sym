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
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=d dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=early dir=out}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 42 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {d} -55 14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {early} 55 -6 0 1 0.2 0.2 {}
T {@symname} -55 65 0 0 0.25 0.25 {}
T {@name} -55 -38 0 0 0.25 0.25 {}
T {------------------------------------------------------------
sa_flop.sym  StrongARM latch and SR latch for the early decision
------------------------------------------------------------} -60 -140 0 0 0.2 0.2 {hide=true}
