* ref_pull: free-running ring on the analog core against the reference
* ----------------------------------------------------------------------
* ref_pull.sp  ring periods against the reference phase, open loop
* ----------------------------------------------------------------------
* Template of jiastride.ref_pull, which fills in the marked fields and
* runs it in its own folder.
.include @header@
.include sg13g2_stdcell.spice
.include @netlist@
.include @core@

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
* Both supplies ramp up in 10 ns and the run starts from zero (uic). The
* reference comes from a buffer on vdd_ref through 200 ohm with 100 ps
* edges. The held run keeps the source low.
vdd     vdd     0 pwl(0 0 10n {vdd})
vdd_ref vdd_ref 0 pwl(0 0 10n {vdd_ref})
vref_src ref_src 0 @reference@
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
* Every code is held through a kit inverter, so each input below is the
* complement of its bit. retime's latches follow the codes while ring_en
* is low, so the ring starts on them. With the reference running, upd
* toggles 0.5 ns after every falling reference edge, as ctrl drives it in
* the slow gear, and retime loads the same codes again. No fraction and no
* proportional gain, so the dither and kick loads stay off.
vl_en  l_en  0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
vl_upd l_upd 0 @update@

xb_upd     upd     l_upd vdd 0 sg13g2_inv_1
xb_ring_en ring_en l_en vdd 0 sg13g2_inv_1
xb_gate_en gate_en 0    vdd 0 sg13g2_inv_1

xb_b6 bi6 @b6@ vdd 0 sg13g2_inv_1
xb_b5 bi5 @b5@ vdd 0 sg13g2_inv_1
xb_b4 bi4 @b4@ vdd 0 sg13g2_inv_1
xb_b3 bi3 @b3@ vdd 0 sg13g2_inv_1
xb_b2 bi2 @b2@ vdd 0 sg13g2_inv_1
xb_b1 bi1 @b1@ vdd 0 sg13g2_inv_1
xb_b0 bi0 @b0@ vdd 0 sg13g2_inv_1

xb_f6 fi6 @f6@ vdd 0 sg13g2_inv_1
xb_f5 fi5 @f5@ vdd 0 sg13g2_inv_1
xb_f4 fi4 @f4@ vdd 0 sg13g2_inv_1
xb_f3 fi3 @f3@ vdd 0 sg13g2_inv_1
xb_f2 fi2 @f2@ vdd 0 sg13g2_inv_1
xb_f1 fi1 @f1@ vdd 0 sg13g2_inv_1
xb_f0 fi0 @f0@ vdd 0 sg13g2_inv_1

* N = 10
xb_n3 n3  0   vdd 0 sg13g2_inv_1
xb_n2 n2  vdd vdd 0 sg13g2_inv_1
xb_n1 n1  0   vdd 0 sg13g2_inv_1
xb_n0 n0  vdd vdd 0 sg13g2_inv_1
xb_r1 fr1 vdd vdd 0 sg13g2_inv_1
xb_r0 fr0 vdd vdd 0 sg13g2_inv_1
xb_p3 pg3 vdd vdd 0 sg13g2_inv_1
xb_p2 pg2 vdd vdd 0 sg13g2_inv_1
xb_p1 pg1 vdd vdd 0 sg13g2_inv_1
xb_p0 pg0 vdd vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------
* Sense-only copy of a stage node, whose bracketed name the control
* language cannot read
e_stage0 stage0 0 xcore.xring.x0.stage[0] 0 1

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The loop-tolerance run takes the whole-loop decks' reltol and step,
* with trtol at the 1 to which their XSPICE devices cut it.
.options method=trap @tolerance@ trtol=1
.tran @step@ @stop@ 0 @max_step@ uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ref_clk) v(ck_loop) v(stage0)
run
wrdata ref_pull_wave.txt v(ref_clk) v(ck_loop) v(stage0)
quit 0
.endc
.end
