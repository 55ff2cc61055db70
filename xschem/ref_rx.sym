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
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ref_clk dir=out}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {vss} 5 22 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ref} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {ref_clk} 55 -6 0 1 0.2 0.2 {}
T {@symname} -55 45 0 0 0.25 0.25 {}
T {@name} -55 -38 0 0 0.25 0.25 {}
T {------------------------------------------------------------
ref_rx.sym  Schmitt-input receiver for the 50 MHz reference
------------------------------------------------------------} -60 -140 0 0 0.2 0.2 {hide=true}
