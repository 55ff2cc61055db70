* ----------------------------------------------------------------------
* ring_wire.spice  ring with its estimated wire loads
* ----------------------------------------------------------------------
* The ring's leaf schematic is the source for layout versus schematic and
* holds no ideal element, so the wire estimates of its floorplan stand
* here, on the inner nets of the instance by hierarchical name (x0.net).
* Only benches of the schematic use this level. It keeps the estimates
* until the ring is drawn, and the extracted ring then takes its place.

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
+ params: cnode=18.5f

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
cnode0   x0.stage[0]  vss  {cnode}
cnode1   x0.stage[1]  vss  {cnode}
cnode2   x0.stage[2]  vss  {cnode}
cnode3   x0.stage[3]  vss  {cnode}
cnode4   x0.stage[4]  vss  {cnode}
cnode5   x0.stage[5]  vss  {cnode}
cnode6   x0.stage[6]  vss  {cnode}
* Band lines, past the seven banks (about 100 um)
cband0   x0.band_n[0] vss  10f
cband1   x0.band_n[1] vss  10f
cband2   x0.band_n[2] vss  10f
cband3   x0.band_n[3] vss  10f
cband4   x0.band_n[4] vss  10f
cband5   x0.band_n[5] vss  10f
cband6   x0.band_n[6] vss  10f
* Windows, along the lead node's bank (about 45 um)
cwin0    x0.win[0]    vss  3f
cwin1    x0.win[1]    vss  3f
cwin3    x0.win[3]    vss  3f
cwin4    x0.win[4]    vss  3f
cwinn0   x0.win_n[0]  vss  3f
cwinn1   x0.win_n[1]  vss  3f
cwinn3   x0.win_n[3]  vss  3f
cwinn4   x0.win_n[4]  vss  3f
* en_n to the four windows
cen     x0.en_n      vss  10f
* Paired switch gates, Metal2 across the spine to the twin (up to 100 um)
cgate0_0 x0.bgate0[0] vss  15f
cgate0_1 x0.bgate0[1] vss  15f
cgate0_4 x0.bgate0[4] vss  15f
cgate1_0 x0.bgate1[0] vss  15f
cgate1_1 x0.bgate1[1] vss  15f
cgate1_4 x0.bgate1[4] vss  15f
cgate2_0 x0.bgate2[0] vss  15f
cgate2_1 x0.bgate2[1] vss  15f
cgate2_4 x0.bgate2[4] vss  15f
cgate3_0 x0.bgate3[0] vss  15f
cgate3_1 x0.bgate3[1] vss  15f
cgate3_4 x0.bgate3[4] vss  15f
cgate4_0 x0.bgate4[0] vss  15f
cgate4_1 x0.bgate4[1] vss  15f
cgate4_4 x0.bgate4[4] vss  15f
cgate5_0 x0.bgate5[0] vss  15f
cgate5_1 x0.bgate5[1] vss  15f
cgate5_4 x0.bgate5[4] vss  15f
cgate6_0 x0.bgate6[0] vss  15f
cgate6_1 x0.bgate6[1] vss  15f
cgate6_4 x0.bgate6[4] vss  15f

.ends ring_wire
