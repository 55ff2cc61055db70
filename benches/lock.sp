* lock: whole loop on transistors from preset codes
* ----------------------------------------------------------------------
* lock.sp  whole-loop lock on transistors with the logic
* ----------------------------------------------------------------------
.include ../spice/jiastride_analog.spice
.param divide_ratio = 10
.param stop_time = 960n
.param ref_high = 9.85n
.csparam ratio_echo = {divide_ratio}
.csparam supply_echo = {vdd}

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
* Both supplies ramp up in 10 ns with reset held, and the run starts from
* zero (uic), as at power-up, because no operating point of the whole
* loop converges.
* The reference comes from a buffer on the vdd_ref supply, driven through
* 200 ohm with 100 ps edges, as from a clock tree in the other domain.
* Its high time of 9.85 ns sets the ring's start, which follows a falling
* edge, so that the first slow-gear decision falls about 0.025 ring cycle
* late of the lock phase. The controller gives the presets a period before
* ring_en, so the ring runs on them from its first edge, whose delay after
* ring_en moved 0.078 cycle later when the codes stopped arriving with
* ring_en (design note on the start of a stopped ring). Starts 0.12 and
* 0.18 cycle off took 11 periods and more than 15 periods longer (design
* note on the slow-gear start).
vdd     vdd     0 pwl(0 0 10n {vdd})
vdd_ref vdd_ref 0 pwl(0 0 10n {vdd_ref})
vref_src ref_src 0 pulse(0 {vdd_ref} 10n 100p 100p {ref_high - 100p} 20n)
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
* Pins and bridges of spice/ctrl_bridges.spice
.include ../spice/ctrl_bridges.spice

aregs [d_rst_n d_standby d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] writes
.model writes d_source input_file="$ROOT/tests/cases/lock_regs.txt"

actrl [d_ec3 d_ec2 d_ec1 d_ec0 d_rst_n d_ref_clk d_early d_standby d_we d_a2 d_a1 d_a0
+      d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [d_n3 d_n2 d_n1 d_n0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+      d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r1 d_r0 d_p3 d_p2 d_p1 d_p0
+      d_upd d_ring_en d_gate_en d_lock d_lol d_range_err] ctrl
.model ctrl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/jiastride_ctrl"]

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The time step is held to 1/50 of the ring period for the frequency
* decisions. The controller gives the presets at 120 ns and starts the
* ring at 140 ns, and lock can be asserted at 820 ns at the earliest,
* after 32 slow-gear decisions. The XSPICE devices
* cut trtol to 1, and xtrtol = 7 returns it to its default; with KLU the
* run takes under half the time. The ring then runs a few tenths of a
* percent slow, which moves the lock code and the mean error but not
* lock_ok (design note on CI on a slower machine).
.options method=trap reltol=2e-3 klu xtrtol=7
.tran 10p {stop_time} 0 40p uic
.save v(ref_clk) v(ck_loop) v(lock) v(clk_tile) v(early) v(upd)
+ v(ec3) v(ec2) v(ec1) v(ec0)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0) v(fr1) v(fr0)
+ v(pg3) v(pg2) v(pg1) v(pg0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata lock_wave.txt v(ref_clk) v(ck_loop) v(lock) v(clk_tile) v(early) v(upd)
+ v(ec3) v(ec2) v(ec1) v(ec0)
+ v(bi6) v(bi5) v(bi4) v(bi3) v(bi2) v(bi1) v(bi0)
+ v(fi6) v(fi5) v(fi4) v(fi3) v(fi2) v(fi1) v(fi0) v(fr1) v(fr0)
+ v(pg3) v(pg2) v(pg1) v(pg0)
echo "divide_ratio = $&ratio_echo"
echo "supply_v = $&supply_echo"
.endc
.end
