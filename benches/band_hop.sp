* band_hop: band 63 to 64 and back on transistors, with clk_tile
* ----------------------------------------------------------------------
* band_hop.sp  band hop across the 63/64 carry on the analog core
* ----------------------------------------------------------------------
* Template of jiastride.band_hop, which fills in the marked fields and
* runs it in its own folder.
.include @header@
.include sg13g2_stdcell.spice
.include @netlist@
.include @core@

* ----------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------
* Codes and upd change together 0.5 ns after a falling reference edge,
* as ctrl drives them. U0 loads the lower band with fine 120, U1 hops to
* the band above with fine 100, U2 hops back with fine 120, and U3 lowers
* the fine code to 116, which gives the local fine step.
.param tu0 = @tu0@
.param tu1 = @tu1@
.param tu2 = @tu2@
.param tu3 = @tu3@
.param te  = 50p
.param ten = 12n

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
* Both supplies ramp up in 10 ns and the run starts from zero (uic), as
* the lock bench does. The reference comes from a buffer on vdd_ref
* through 200 ohm with 100 ps edges.
vdd     vdd     0 pwl(0 0 10n {vdd})
vdd_ref vdd_ref 0 pwl(0 0 10n {vdd_ref})
vref_src ref_src 0 pulse(0 {vdd_ref} 10n 100p 100p 9.9n 20n)
rref_src ref_src ref_drv 200
xref_buf ref ref_drv vdd_ref 0 sg13g2_buf_4
cw_ref   ref 0 30f

* ----------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------
xcore vdd 0 ref
+ n3 n2 n1 n0
+ bi6 bi5 bi4 bi3 bi2 bi1 bi0
+ fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ fr1 fr0 pg3 pg2 pg1 pg0
+ upd ring_en gate_en
+ ref_clk early ck_loop clk_tile
+ ec3 ec2 ec1 ec0
+ jiastride_analog
cload clk_tile 0 200f

* Logic input pins on the core's outputs
xpin_ref   pin_ref_n   ref_clk vdd 0 sg13g2_inv_1
xpin_early pin_early_n early   vdd 0 sg13g2_inv_1
xpin_ec3   pin_ec3_n   ec3     vdd 0 sg13g2_inv_1
xpin_ec2   pin_ec2_n   ec2     vdd 0 sg13g2_inv_1
xpin_ec1   pin_ec1_n   ec1     vdd 0 sg13g2_inv_1
xpin_ec0   pin_ec0_n   ec0     vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------
* Every output reaches the core through a kit inverter, so each source
* below holds the complement of its bit. The bits of one code share a
* source where they move together.
vl_upd l_upd 0 pwl(0 {vdd} {tu0} {vdd} {tu0+te} 0 {tu1} 0 {tu1+te} {vdd}
+                  {tu2} {vdd} {tu2+te} 0 {tu3} 0 {tu3+te} {vdd})
vl_up  l_up  0 pwl(0 {vdd} {tu1} {vdd} {tu1+te} 0 {tu2} 0 {tu2+te} {vdd})
vl_dn  l_dn  0 pwl(0 0 {tu1} 0 {tu1+te} {vdd} {tu2} {vdd} {tu2+te} 0)
vl_f4  l_f4  0 pwl(0 0 {tu1} 0 {tu1+te} {vdd} {tu2} {vdd} {tu2+te} 0)
vl_f3  l_f3  0 pwl(0 0 {tu1} 0 {tu1+te} {vdd} {tu2} {vdd} {tu2+te} 0
+                  {tu3} 0 {tu3+te} {vdd})
vl_f2  l_f2  0 pwl(0 {vdd} {tu1} {vdd} {tu1+te} 0 {tu2} 0 {tu2+te} {vdd}
+                  {tu3} {vdd} {tu3+te} 0)
vl_en  l_en  0 pwl(0 {vdd} {ten} {vdd} {ten+te} 0)

xb_upd     upd     l_upd vdd 0 sg13g2_inv_1
xb_ring_en ring_en l_en  vdd 0 sg13g2_inv_1
xb_gate_en gate_en 0     vdd 0 sg13g2_inv_1

* band @band_low@ to @band_high@: a bit is held, set on the hop (l_up) or
* cleared on it (l_dn)
xb_b6 bi6 @in_b6@ vdd 0 sg13g2_inv_1
xb_b5 bi5 @in_b5@ vdd 0 sg13g2_inv_1
xb_b4 bi4 @in_b4@ vdd 0 sg13g2_inv_1
xb_b3 bi3 @in_b3@ vdd 0 sg13g2_inv_1
xb_b2 bi2 @in_b2@ vdd 0 sg13g2_inv_1
xb_b1 bi1 @in_b1@ vdd 0 sg13g2_inv_1
xb_b0 bi0 @in_b0@ vdd 0 sg13g2_inv_1

* fine 120 = 1111000, 100 = 1100100, 116 = 1110100
xb_f6 fi6 0     vdd 0 sg13g2_inv_1
xb_f5 fi5 0     vdd 0 sg13g2_inv_1
xb_f4 fi4 l_f4  vdd 0 sg13g2_inv_1
xb_f3 fi3 l_f3  vdd 0 sg13g2_inv_1
xb_f2 fi2 l_f2  vdd 0 sg13g2_inv_1
xb_f1 fi1 vdd   vdd 0 sg13g2_inv_1
xb_f0 fi0 vdd   vdd 0 sg13g2_inv_1

* N = 6, no fraction and no proportional gain
xb_n3 n3  vdd vdd 0 sg13g2_inv_1
xb_n2 n2  0   vdd 0 sg13g2_inv_1
xb_n1 n1  0   vdd 0 sg13g2_inv_1
xb_n0 n0  vdd vdd 0 sg13g2_inv_1
xb_r1 fr1 vdd vdd 0 sg13g2_inv_1
xb_r0 fr0 vdd vdd 0 sg13g2_inv_1
xb_p3 pg3 vdd vdd 0 sg13g2_inv_1
xb_p2 pg2 vdd vdd 0 sg13g2_inv_1
xb_p1 pg1 vdd vdd 0 sg13g2_inv_1
xb_p0 pg0 vdd vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------
* Sense-only copies of the stage nodes and bank plates, whose bracketed
* names the control language cannot read
@probes@

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.options method=trap reltol=1e-4 trtol=1
.tran 5p @stop@ 0 @max_step@ uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save @saves@
run
wrdata band_hop_wave.txt @saves@
quit 0
.endc
.end
