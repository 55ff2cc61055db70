* loop: whole loop on transistors from register writes
* ----------------------------------------------------------------------
* loop.sp  whole-loop deck template of the loop bench
* ----------------------------------------------------------------------
* The loop bench fills in every field marked with at signs and writes the
* register file beside the deck. The analog core, reference, bridges and
* logic pins are those of lock.sp, whose bridges and pins stand in
* spice/ctrl_bridges.spice.
.include @header@
.include @netlist@
.include sg13g2_stdcell.spice
.include @analog@

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
* Both supplies ramp up in 10 ns with reset held, and the run starts from
* zero (uic), because no operating point of the whole loop converges.
vdd     vdd     0 pwl(0 0 10n {vdd})
vdd_ref vdd_ref 0 pwl(0 0 10n {vdd_ref})
vref_src ref_src 0 pulse(0 {vdd_ref} 10n 100p 100p {@ref_high@ - 100p} 20n)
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

* ----------------------------------------------------------------------
* Logic, co-simulated
* ----------------------------------------------------------------------
xpin_ref pin_ref_n ref_clk vdd 0 sg13g2_inv_1
xpin_early pin_early_n early vdd 0 sg13g2_inv_1
xpin_ec3 pin_ec3_n ec3 vdd 0 sg13g2_inv_1
xpin_ec2 pin_ec2_n ec2 vdd 0 sg13g2_inv_1
xpin_ec1 pin_ec1_n ec1 vdd 0 sg13g2_inv_1
xpin_ec0 pin_ec0_n ec0 vdd 0 sg13g2_inv_1
ain [ref_clk early ec3 ec2 ec1 ec0] [d_ref_clk d_early d_ec3 d_ec2 d_ec1 d_ec0] to_logic
* Both thresholds sit at vdd/2, because an unknown band between them lets
* Icarus take 1-x-0 as two edges and step the controller twice.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

aregs [d_rst_n d_standby d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] writes
.model writes d_source input_file="@writes@"

actrl [d_ec3 d_ec2 d_ec1 d_ec0 d_rst_n d_ref_clk d_early d_standby d_we d_a2 d_a1 d_a0
+      d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [d_n3 d_n2 d_n1 d_n0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+      d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r1 d_r0 d_p3 d_p2 d_p1 d_p0
+      d_upd d_ring_en d_gate_en d_lock d_lol d_range_err] ctrl
.model ctrl d_cosim simulation="ivlng" delay=10p
+ sim_args=["@ctrl@"]

* Each logic output reaches the core through a kit inverter, so every edge
* is a real one. The bridge inverts to make up for it.
aout [d_n3 d_n2 d_n1 d_n0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+     d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r1 d_r0 d_p3 d_p2 d_p1 d_p0
+     d_upd d_ring_en d_gate_en d_lock d_lol d_range_err]
+    [l_n3 l_n2 l_n1 l_n0 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0
+     l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_r1 l_r0 l_p3 l_p2 l_p1 l_p0
+     l_upd l_ring_en l_gate_en l_lock l_lol l_range_err] from_logic
.model from_logic dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=50p t_fall=50p

xb_n3 n3 l_n3 vdd 0 sg13g2_inv_1
xb_n2 n2 l_n2 vdd 0 sg13g2_inv_1
xb_n1 n1 l_n1 vdd 0 sg13g2_inv_1
xb_n0 n0 l_n0 vdd 0 sg13g2_inv_1
xb_b6 bi6 l_b6 vdd 0 sg13g2_inv_1
xb_b5 bi5 l_b5 vdd 0 sg13g2_inv_1
xb_b4 bi4 l_b4 vdd 0 sg13g2_inv_1
xb_b3 bi3 l_b3 vdd 0 sg13g2_inv_1
xb_b2 bi2 l_b2 vdd 0 sg13g2_inv_1
xb_b1 bi1 l_b1 vdd 0 sg13g2_inv_1
xb_b0 bi0 l_b0 vdd 0 sg13g2_inv_1
xb_f6 fi6 l_f6 vdd 0 sg13g2_inv_1
xb_f5 fi5 l_f5 vdd 0 sg13g2_inv_1
xb_f4 fi4 l_f4 vdd 0 sg13g2_inv_1
xb_f3 fi3 l_f3 vdd 0 sg13g2_inv_1
xb_f2 fi2 l_f2 vdd 0 sg13g2_inv_1
xb_f1 fi1 l_f1 vdd 0 sg13g2_inv_1
xb_f0 fi0 l_f0 vdd 0 sg13g2_inv_1
xb_r1 fr1 l_r1 vdd 0 sg13g2_inv_1
xb_r0 fr0 l_r0 vdd 0 sg13g2_inv_1
xb_p3 pg3 l_p3 vdd 0 sg13g2_inv_1
xb_p2 pg2 l_p2 vdd 0 sg13g2_inv_1
xb_p1 pg1 l_p1 vdd 0 sg13g2_inv_1
xb_p0 pg0 l_p0 vdd 0 sg13g2_inv_1
xb_upd upd l_upd vdd 0 sg13g2_inv_1
xb_ring_en ring_en l_ring_en vdd 0 sg13g2_inv_1
xb_gate_en gate_en l_gate_en vdd 0 sg13g2_inv_1
xb_lock lock l_lock vdd 0 sg13g2_inv_1
cw_lock lock 0 5f

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The time step is held to 1/50 of the ring period, as in lock.sp. The
* proportional lines at the ring (xcore.pn*) are saved so that the kick
* can be told apart from the integral code on the lines from ctrl. KLU
* saves about a quarter of the time; trtol stays at the 1 that the XSPICE
* devices set, because xtrtol = 7 runs the ring a few tenths of a percent
* slow, against the fitted model (design note on CI on a slower machine).
.options method=trap reltol=2e-3 klu
.tran 10p @stop@ 0 40p uic
.save v(ref_clk) v(ck_loop) v(early) v(ring_en) v(upd)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0) v(fr1) v(fr0)
+ v(pg3) v(pg2) v(pg1) v(pg0)
+ v(xcore.pn3) v(xcore.pn2) v(xcore.pn1) v(xcore.pn0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata @wave@ v(ref_clk) v(ck_loop) v(early) v(ring_en) v(upd)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0) v(fr1) v(fr0)
+ v(pg3) v(pg2) v(pg1) v(pg0)
+ v(xcore.pn3) v(xcore.pn2) v(xcore.pn1) v(xcore.pn0)
quit 0
.endc
.end
