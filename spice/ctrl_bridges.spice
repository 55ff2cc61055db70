* ----------------------------------------------------------------------
* ctrl_bridges.spice  the controller's pins and bridges at the analog core
* ----------------------------------------------------------------------
* Included by the decks that co-simulate the controller beside the core's
* nets (ref_clk, early, ec3 to ec0 in; n3 to n0, bi6 to bi0, fi6 to fi0,
* fr1, fr0, pg3 to pg0, upd, ring_en, gate_en and lock out). The deck
* itself holds the d_cosim controller and its register writes, which name
* files under the project's root.

* Logic input pins stand as kit inverter gates on ref_clk, early and the
* edge count.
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
