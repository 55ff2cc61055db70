* ----------------------------------------------------------------------
* jiastride_analog.spice  analog core of the clock generator
* ----------------------------------------------------------------------
* Leaf cells come from the xschem netlists. Wire loads below are
* estimates for a core of about 150 um by 100 um, at 0.2 fF/um. The ring
* carries its wrapper's wire estimates (ring_wires = 1), or none where a
* bench runs the extracted ring (ring_wires = 0).

.include ring_wire.spice

.subckt jiastride_analog vdd vss ref
+ n3 n2 n1 n0
+ bi6 bi5 bi4 bi3 bi2 bi1 bi0
+ fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ fr1 fr0 pg3 pg2 pg1 pg0
+ upd ring_en gate_en
+ ref_clk early ck_loop clk_tile
+ ec3 ec2 ec1 ec0
+ params: ring_wires=1

* ----------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------
xring vdd vss ring_en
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
+ ring_wire wires={ring_wires}

* ----------------------------------------------------------------------
* Frequency detector
* ----------------------------------------------------------------------
xref_rx  vdd vss ref ref_clk ref_rx
xdivider vdd vss ck_loop ref_clk n3 n2 n1 n0 tc strobe divider
xsa_flop vdd vss ref_clk tc early sa_flop

* ----------------------------------------------------------------------
* Ring edge count
* ----------------------------------------------------------------------
* Captured on the ring edge at which the divider's strobe falls, and
* taken by the logic on the next rising edge of ref_clk
xedge_count vdd vss ck_loop ring_en strobe ec3 ec2 ec1 ec0 edge_count

* ----------------------------------------------------------------------
* Code retiming
* ----------------------------------------------------------------------
xretime vdd vss ck_loop upd ring_en
+ bi6 bi5 bi4 bi3 bi2 bi1 bi0
+ fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ fr1 fr0 pg3 pg2 pg1 pg0 early
+ b6 b5 b4 b3 b2 b1 b0
+ fn126 fn125 fn124 fn123 fn122 fn121 fn120 fn119 fn118 fn117 fn116 fn115 fn114 fn113 fn112 fn111
+ fn110 fn109 fn108 fn107 fn106 fn105 fn104 fn103 fn102 fn101 fn100 fn99 fn98 fn97 fn96 fn95
+ fn94 fn93 fn92 fn91 fn90 fn89 fn88 fn87 fn86 fn85 fn84 fn83 fn82 fn81 fn80 fn79
+ fn78 fn77 fn76 fn75 fn74 fn73 fn72 fn71 fn70 fn69 fn68 fn67 fn66 fn65 fn64 fn63
+ fn62 fn61 fn60 fn59 fn58 fn57 fn56 fn55 fn54 fn53 fn52 fn51 fn50 fn49 fn48 fn47
+ fn46 fn45 fn44 fn43 fn42 fn41 fn40 fn39 fn38 fn37 fn36 fn35 fn34 fn33 fn32 fn31
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pn3 pn2 pn1 pn0 dith_n
+ retime

* ----------------------------------------------------------------------
* Clock output
* ----------------------------------------------------------------------
xclock_gate vdd vss ck_out gate_en ring_en gck clock_gate
xout_buf    vdd vss gck clk_tile out_buf

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cw_ck_loop ck_loop vss 12f
cw_ck_out  ck_out  vss 6f
cw_ref_clk ref_clk vss 20f
cw_tc      tc      vss 4f
cw_strobe  strobe  vss 8f
cw_early   early   vss 10f
cw_gck     gck     vss 4f
cw_ring_en ring_en vss 15f
cw_ec3     ec3     vss 10f
cw_ec2     ec2     vss 10f
cw_ec1     ec1     vss 10f
cw_ec0     ec0     vss 10f
.ends jiastride_analog
