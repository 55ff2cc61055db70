* ----------------------------------------------------------------------
* ring_stage.spice  ring stages, taps and inverters, trial cells
* ----------------------------------------------------------------------

* Inverter stage 1 to 6 with its window tap
.subckt ring_stage in out tap vdd vss
XMP  out in  vdd vdd sg13_lv_pmos w=6.4u l=0.15u ng=2 m=1
XMN  out in  vss vss sg13_lv_nmos w=3.2u l=0.15u ng=2 m=1
XMTP tap out vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTN tap out vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
.ends ring_stage

* NAND stage 0 with its window tap
.subckt ring_stage0 in en out tap vdd vss
XMPN1 out in       vdd vdd sg13_lv_pmos w=6.4u l=0.15u ng=2 m=1
XMPN2 out en       vdd vdd sg13_lv_pmos w=6.4u l=0.15u ng=2 m=1
XMNN1 out in  nand_mid vss sg13_lv_nmos w=6.4u l=0.15u ng=2 m=1
XMNN2 nand_mid en  vss vss sg13_lv_nmos w=6.4u l=0.15u ng=2 m=1
XMTP  tap out      vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMTN  tap out      vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
.ends ring_stage0

* band_n driver size
.subckt ring_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends ring_inv

* Clock tap and clock buffer
.subckt ring_clock in ck vdd vss
XMCTP ctap in   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMCTN ctap in   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCP  ck   ctap vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
XMCN  ck   ctap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends ring_clock
