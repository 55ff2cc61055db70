* powerup: analog core from a supply ramp, clk_tile edges while gate_en is low
* ----------------------------------------------------------------------
* powerup.sp  power-up of the analog core, gate held shut
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner and models
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp -40
.param vdd     = 1.26
.param vdd_ref = 1.14

.include sg13g2_stdcell.spice
.include ring.spice
.include ref_rx.spice
.include divider.spice
.include sa_flop.spice
.include retime.spice
.include clock_gate.spice
.include out_buf.spice
.include edge_count.spice
.include jiastride_analog.spice

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Both supplies ramp up in 10 ns and the run starts from zero (uic), with
* every source at 0 V. ctrl holds its reset values (band 0, fine 0, upd
* and ring_en low) until it starts the ring. Its first start gives
* ring_en, the band search's first trial (band 64, fine 64) and an upd
* toggle on one falling ref_clk edge. In the chip that edge comes two
* to three reference periods after the reset is released; here it
* comes 12 ns after the supply is up, which the stopped ring's nodes
* need to settle.
.param tramp = 10n
.param ten   = 22n
.param te    = 100p
.param tstop = 62n

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
vdd     vdd     0 pwl(0 0 {tramp} {vdd})
vdd_ref vdd_ref 0 pwl(0 0 {tramp} {vdd_ref})
vref_src ref_src 0 pulse(0 {vdd_ref} 11n 100p 100p 9.9n 20n)
xref_res ref_src ref_drv 0 rppd w=1u l=0.8u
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
XCload clk_tile 0 cap_cmim w=11.5u l=11.5u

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
* Every output comes from a kit buffer on the tile supply, so a bit that
* is low from reset on stays low through the ramp.
vs_start s_start 0 pwl(0 0 {ten} 0 {ten+te} {vdd})

xb_ring_en ring_en s_start vdd 0 sg13g2_buf_1
xb_upd     upd     s_start vdd 0 sg13g2_buf_1
xb_gate_en gate_en 0       vdd 0 sg13g2_buf_1

* band 0 to 64
xb_b6 bi6 s_start vdd 0 sg13g2_buf_1
xb_b5 bi5 0       vdd 0 sg13g2_buf_1
xb_b4 bi4 0       vdd 0 sg13g2_buf_1
xb_b3 bi3 0       vdd 0 sg13g2_buf_1
xb_b2 bi2 0       vdd 0 sg13g2_buf_1
xb_b1 bi1 0       vdd 0 sg13g2_buf_1
xb_b0 bi0 0       vdd 0 sg13g2_buf_1

* fine 0 to 64
xb_f6 fi6 s_start vdd 0 sg13g2_buf_1
xb_f5 fi5 0       vdd 0 sg13g2_buf_1
xb_f4 fi4 0       vdd 0 sg13g2_buf_1
xb_f3 fi3 0       vdd 0 sg13g2_buf_1
xb_f2 fi2 0       vdd 0 sg13g2_buf_1
xb_f1 fi1 0       vdd 0 sg13g2_buf_1
xb_f0 fi0 0       vdd 0 sg13g2_buf_1

* N = 6, no fraction and no proportional gain
xb_n3 n3  0       vdd 0 sg13g2_buf_1
xb_n2 n2  s_start vdd 0 sg13g2_buf_1
xb_n1 n1  s_start vdd 0 sg13g2_buf_1
xb_n0 n0  0       vdd 0 sg13g2_buf_1
xb_r1 fr1 0       vdd 0 sg13g2_buf_1
xb_r0 fr0 0       vdd 0 sg13g2_buf_1
xb_p3 pg3 0       vdd 0 sg13g2_buf_1
xb_p2 pg2 0       vdd 0 sg13g2_buf_1
xb_p1 pg1 0       vdd 0 sg13g2_buf_1
xb_p0 pg0 0       vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.options method=trap
.tran 5p {tstop} 0 10p uic

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* gate_en is low for the whole run, so clk_tile may never rise through
* mid-rail or through 10 % of the supply. The ring must run at least 10
* cycles after ring_en rises, or the run proves nothing.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
save vdd clk_tile ring_en upd gate_en ck_loop xcore.ck_out xcore.gck
+ xcore.xclock_gate.en_s1n xcore.xclock_gate.en_s2 xcore.xclock_gate.en_lat
+ xcore.xretime.load xcore.xretime.change xcore.xretime.upd_s2 xcore.xretime.upd_s3
+ xcore.b6 xcore.b0 xcore.fn63 xcore.fn64
run
wrdata powerup_wave.txt vdd clk_tile ring_en upd gate_en ck_loop xcore.ck_out xcore.gck
+ xcore.xclock_gate.en_s1n xcore.xclock_gate.en_s2 xcore.xclock_gate.en_lat
+ xcore.xretime.load xcore.xretime.change xcore.xretime.upd_s2 xcore.xretime.upd_s3
+ xcore.b6 xcore.b0 xcore.fn63 xcore.fn64

let vs = v(vdd)[length(v(vdd))-1]
let np = length(v(clk_tile))
let above = v(clk_tile) gt vs/2
let clk_tile_edges = mean(above[1,np-1] gt above[0,np-2])*(np-1)
let above = v(clk_tile) gt 0.1*vs
let clk_tile_edges_low = mean(above[1,np-1] gt above[0,np-2])*(np-1)
let above = v(xcore.ck_out) gt vs/2
let ring_edges = mean(above[1,np-1] gt above[0,np-2])*(np-1)
meas tran clk_tile_max max v(clk_tile)
echo
print clk_tile_edges clk_tile_edges_low ring_edges clk_tile_max
let fails = 0
if clk_tile_edges > 0
  let fails = fails + 1
end
if clk_tile_edges_low > 0
  let fails = fails + 1
end
if ring_edges < 10
  let fails = fails + 1
end
print fails
quit 0
.endc

.end
