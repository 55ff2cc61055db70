* ----------------------------------------------------------------------
* ring_wire.spice  ring with its estimated wire loads
* ----------------------------------------------------------------------
* The ring's leaf schematic is the source for layout versus schematic and
* holds no ideal element, so the wire estimates of its floorplan stand
* here, on the inner nets of the instance by hierarchical name (x0.net).
* Only benches of the schematic use this level. It keeps the estimates
* until the ring is drawn, and the extracted ring then takes its place.
* wires = 0 drops them, where the ring instance is the extracted layout,
* which holds its own wiring.

.subckt ring_wire vdd vss en
+ b6 b5 b4 b3 b2 b1 b0
+ fn126 fn125 fn124 fn123 fn122 fn121 fn120 fn119 fn118 fn117 fn116 fn115 fn114 fn113 fn112 fn111
+ fn110 fn109 fn108 fn107 fn106 fn105 fn104 fn103 fn102 fn101 fn100 fn99 fn98 fn97 fn96 fn95
+ fn94 fn93 fn92 fn91 fn90 fn89 fn88 fn87 fn86 fn85 fn84 fn83 fn82 fn81 fn80 fn79
+ fn78 fn77 fn76 fn75 fn74 fn73 fn72 fn71 fn70 fn69 fn68 fn67 fn66 fn65 fn64 fn63
+ fn62 fn61 fn60 fn59 fn58 fn57 fn56 fn55 fn54 fn53 fn52 fn51 fn50 fn49 fn48 fn47
+ fn46 fn45 fn44 fn43 fn42 fn41 fn40 fn39 fn38 fn37 fn36 fn35 fn34 fn33 fn32 fn31
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pn3 pn2 pn1 pn0 dith_n ck_loop ck_out
+ params: cnode=18.5f wires=1

x0 vdd vss en
+ b6 b5 b4 b3 b2 b1 b0
+ fn126 fn125 fn124 fn123 fn122 fn121 fn120 fn119 fn118 fn117 fn116 fn115 fn114 fn113 fn112 fn111
+ fn110 fn109 fn108 fn107 fn106 fn105 fn104 fn103 fn102 fn101 fn100 fn99 fn98 fn97 fn96 fn95
+ fn94 fn93 fn92 fn91 fn90 fn89 fn88 fn87 fn86 fn85 fn84 fn83 fn82 fn81 fn80 fn79
+ fn78 fn77 fn76 fn75 fn74 fn73 fn72 fn71 fn70 fn69 fn68 fn67 fn66 fn65 fn64 fn63
+ fn62 fn61 fn60 fn59 fn58 fn57 fn56 fn55 fn54 fn53 fn52 fn51 fn50 fn49 fn48 fn47
+ fn46 fn45 fn44 fn43 fn42 fn41 fn40 fn39 fn38 fn37 fn36 fn35 fn34 fn33 fn32 fn31
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pn3 pn2 pn1 pn0 dith_n ck_loop ck_out
+ ring

* Ring nodes, from the floorplan (design note on the ring's floorplan)
cnode0   x0.stage[0]  vss  {wires*cnode}
cnode1   x0.stage[1]  vss  {wires*cnode}
cnode2   x0.stage[2]  vss  {wires*cnode}
cnode3   x0.stage[3]  vss  {wires*cnode}
cnode4   x0.stage[4]  vss  {wires*cnode}
cnode5   x0.stage[5]  vss  {wires*cnode}
cnode6   x0.stage[6]  vss  {wires*cnode}
* Band lines, past the seven banks (about 100 um)
cband0   x0.band_n[0] vss  {wires*10f}
cband1   x0.band_n[1] vss  {wires*10f}
cband2   x0.band_n[2] vss  {wires*10f}
cband3   x0.band_n[3] vss  {wires*10f}
cband4   x0.band_n[4] vss  {wires*10f}
cband5   x0.band_n[5] vss  {wires*10f}
cband6   x0.band_n[6] vss  {wires*10f}
* Windows, along the leading node's bank (about 45 um)
cwin6    x0.win[6]    vss  {wires*3f}
cwin5    x0.win[5]    vss  {wires*3f}
cwin2    x0.win[2]    vss  {wires*3f}
cwin1    x0.win[1]    vss  {wires*3f}
cwinn6   x0.win_n[6]  vss  {wires*3f}
cwinn5   x0.win_n[5]  vss  {wires*3f}
cwinn2   x0.win_n[2]  vss  {wires*3f}
cwinn1   x0.win_n[1]  vss  {wires*3f}
* Window taps, Metal2 at 0.15 fF/um, 4 um to each gate in the own slice
ctap0    x0.tap[0]    vss  {wires*0.6f}
ctap1    x0.tap[1]    vss  {wires*1.2f}
ctap2    x0.tap[2]    vss  {wires*0.6f}
ctap3    x0.tap[3]    vss  {wires*0.6f}
ctap4    x0.tap[4]    vss  {wires*0.6f}
ctap5    x0.tap[5]    vss  {wires*0.6f}
ctap6    x0.tap[6]    vss  {wires*0.6f}
* Clock taps to their buffers at the bottom right, Metal2 (21.5 and 24.5 um)
cctap3   x0.ctap[3]   vss  {wires*3.2f}
cctap5   x0.ctap[5]   vss  {wires*3.7f}
* Close lines, Metal2 at 0.15 fF/um from the close buffer in the far
* tap's slice to the window (25, 39, 25 and 28 um)
cclose6  x0.wclose[6] vss  {wires*3.8f}
cclose5  x0.wclose[5] vss  {wires*5.9f}
cclose2  x0.wclose[2] vss  {wires*3.8f}
cclose1  x0.wclose[1] vss  {wires*4.2f}
* en_n to the four windows
cen     x0.en_n      vss  {wires*10f}
* Paired switch gates, Metal2 between the two nodes' switches (up to 100 um)
cgate0_2 x0.bgate0[2] vss  {wires*15f}
cgate0_5 x0.bgate0[5] vss  {wires*15f}
cgate0_6 x0.bgate0[6] vss  {wires*15f}
cgate1_2 x0.bgate1[2] vss  {wires*15f}
cgate1_5 x0.bgate1[5] vss  {wires*15f}
cgate1_6 x0.bgate1[6] vss  {wires*15f}
cgate2_2 x0.bgate2[2] vss  {wires*15f}
cgate2_5 x0.bgate2[5] vss  {wires*15f}
cgate2_6 x0.bgate2[6] vss  {wires*15f}
cgate3_2 x0.bgate3[2] vss  {wires*15f}
cgate3_5 x0.bgate3[5] vss  {wires*15f}
cgate3_6 x0.bgate3[6] vss  {wires*15f}
cgate4_2 x0.bgate4[2] vss  {wires*15f}
cgate4_5 x0.bgate4[5] vss  {wires*15f}
cgate4_6 x0.bgate4[6] vss  {wires*15f}
cgate5_2 x0.bgate5[2] vss  {wires*15f}
cgate5_5 x0.bgate5[5] vss  {wires*15f}
cgate5_6 x0.bgate5[6] vss  {wires*15f}
cgate6_2 x0.bgate6[2] vss  {wires*15f}
cgate6_5 x0.bgate6[5] vss  {wires*15f}
cgate6_6 x0.bgate6[6] vss  {wires*15f}

.ends ring_wire
