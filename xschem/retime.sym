v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -80 160 -80 {}
L 4 160 -80 160 80 {}
L 4 160 80 -160 80 {}
L 4 -160 80 -160 -80 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vdd dir=inout}
L 4 -120 -100 -120 -80 {}
T {vdd} -116 -78 0 0 0.2 0.2 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vss dir=inout}
L 4 -60 -100 -60 -80 {}
T {vss} -56 -78 0 0 0.2 0.2 {}
B 5 -182.5 -62.5 -177.5 -57.5 {name=ck dir=in}
L 4 -180 -60 -160 -60 {}
T {ck} -156 -67 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=upd dir=in}
L 4 -180 -40 -160 -40 {}
T {upd} -156 -47 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=ring_en dir=in}
L 4 0 -100 0 -80 {}
T {ring_en} 4 -78 0 0 0.2 0.2 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=band_in[6:0] dir=in}
L 4 -180 -20 -160 -20 {}
T {band_in[6:0]} -156 -27 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=fine_in[6:0] dir=in}
L 4 -180 0 -160 0 {}
T {fine_in[6:0]} -156 -7 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=frac[1:0] dir=in}
L 4 -180 20 -160 20 {}
T {frac[1:0]} -156 13 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=pgain[3:0] dir=in}
L 4 -180 40 -160 40 {}
T {pgain[3:0]} -156 33 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=early dir=in}
L 4 -180 60 -160 60 {}
T {early} -156 53 0 0 0.2 0.2 {}
B 5 177.5 -62.5 182.5 -57.5 {name=band[6:0] dir=out}
L 4 160 -60 180 -60 {}
T {band[6:0]} 156 -67 0 1 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=fine_n[126:0] dir=out}
L 4 160 -40 180 -40 {}
T {fine_n[126:0]} 156 -47 0 1 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=prop_n[3:0] dir=out}
L 4 160 -20 180 -20 {}
T {prop_n[3:0]} 156 -27 0 1 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=dith_n dir=out}
L 4 160 0 180 0 {}
T {dith_n} 156 -7 0 1 0.2 0.2 {}
T {@symname} -160 85 0 0 0.25 0.25 {}
T {@name} -160 -120 0 0 0.25 0.25 {}
