v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -40 160 -40 {}
L 4 160 -40 160 40 {}
L 4 160 40 -160 40 {}
L 4 -160 40 -160 -40 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
L 4 -120 -60 -120 -40 {}
T {vdd} -116 -38 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vss dir=inout}
L 4 -60 -60 -60 -40 {}
T {vss} -56 -38 0 0 0.2 0.2 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=load dir=in}
L 4 -180 -20 -160 -20 {}
T {load} -156 -27 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=load_n dir=in}
L 4 -180 0 -160 0 {}
T {load_n} -156 -7 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=fine_in[6:0] dir=in}
L 4 -180 20 -160 20 {}
T {fine_in[6:0]} -156 13 0 0 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=fine_n[126:0] dir=out}
L 4 160 -20 180 -20 {}
T {fine_n[126:0]} 156 -27 0 1 0.2 0.2 {}
T {@symname} -160 45 0 0 0.25 0.25 {}
T {@name} -160 -80 0 0 0.25 0.25 {}
