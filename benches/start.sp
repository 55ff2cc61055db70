* start: starts of the stopped ring that move its band
* ----------------------------------------------------------------------
* start.sp  analog core with the drawn ring, started by the logic
* ----------------------------------------------------------------------
* The controller co-simulated here makes five preset starts of a stopped
* ring (tests/cases/start_regs.txt): band 0, fine 80 from reset, where no
* band bit moves, then band 0, fine 80 again after a run at band 127 and
* after a run at band 64, the band search's first trial. Band 0, fine 80 is
* the code of 600 MHz on the drawn ring at slow. Each start presents its
* codes and raises ring_en in the order the controller gives them, so the
* bench reads that order as shipped. jiastride.start_post compares the
* ring's frequency after the two later starts with the fresh start.
* The ring is the extracted layout, which holds its own wiring, so the
* core takes it without the wrapper's estimates (ring_wires = 0).
.include ../spice/jiastride_analog.spice
.csparam supply_echo = {vdd}

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
* As in the whole-loop lock run: both supplies ramp up in 10 ns with reset
* held, and the run starts from zero (uic). The reference comes from a
* kit buffer on the vdd_ref supply, driven through 200 ohm with 100 ps
* edges, and falls at 20 ns and every 20 ns after.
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
+ jiastride_analog ring_wires=0
cload clk_tile 0 200f

* ----------------------------------------------------------------------
* Logic, co-simulated
* ----------------------------------------------------------------------
* Pins and bridges of spice/ctrl_bridges.spice
.include ../spice/ctrl_bridges.spice

aregs [d_rst_n d_standby d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] writes
.model writes d_source input_file="$ROOT/tests/cases/start_regs.txt"

actrl [d_ec3 d_ec2 d_ec1 d_ec0 d_rst_n d_ref_clk d_early d_standby d_we d_a2 d_a1 d_a0
+      d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [d_n3 d_n2 d_n1 d_n0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+      d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r1 d_r0 d_p3 d_p2 d_p1 d_p0
+      d_upd d_ring_en d_gate_en d_lock d_lol d_range_err] ctrl
.model ctrl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/jiastride_ctrl"]

* ----------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------
* Unit-gain copies of the band latch nets of window 5 (nodes 5 and 3) and
* window 2 (nodes 2 and 0), read when a start leaves a band bit on. They
* load nothing.
e_win5    p_win5    0 xcore.xring.x0.win[5]    0 1
e_sgate65 p_sgate65 0 xcore.xring.x0.sgate6[5] 0 1
e_bgate65 p_bgate65 0 xcore.xring.x0.bgate6[5] 0 1
e_bgate62 p_bgate62 0 xcore.xring.x0.bgate6[2] 0 1
e_en_n    p_en_n    0 xcore.xring.x0.en_n      0 1

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The time step is held to 1/20 of a 600 MHz period. reltol 1e-3 with KLU,
* and xtrtol = 7 returns trtol to its default under the XSPICE devices.
.options method=trap reltol=1e-3 klu xtrtol=7
.tran 10p 500n 0 80p uic
.save v(ref_clk) v(ck_loop) v(ring_en) v(upd)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0)
+ v(p_win5) v(p_sgate65) v(p_bgate65) v(p_bgate62) v(p_en_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata start_wave.txt v(ref_clk) v(ck_loop) v(ring_en) v(upd)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0)
+ v(p_win5) v(p_sgate65) v(p_bgate65) v(p_bgate62) v(p_en_n)
echo "supply_v = $&supply_echo"
.endc
.end
