* jiastride behavioural loop run by a program of register writes
* ----------------------------------------------------------------------
* loop_bench.sp  loop deck template of the model bench
* ----------------------------------------------------------------------
* The bench script fills in every field marked with at signs and writes
* program.hex beside the deck (see model/sequencer.v).

.param vdd_tile  = @vdd@
.param phase_pre = 0.75
.param droop_v   = 0.020
.param deep_v    = 0.060
.param drift_rel = 0.02
.param tref      = 20n

.include @params@

* ----------------------------------------------------------------------
* Supply, drift and reference
* ----------------------------------------------------------------------
* The droop, deep droop and drift levels come from the sequencer. A droop
* edge is the 1 ns edge of its bridge.
btile  vdd     0   v = {vdd_tile} - (droop_v * v(droop) + deep_v * v(deep)) / {vdd_tile}
btrim  trim    0   v = drift_rel * v(drift) / {vdd_tile}
vref   ref_src 0   pulse(0 {vdd_tile} 0 100p 100p {tref/2 - 100p} {tref})
rref   ref_src ref 200
cref   ref     0   5f

* ----------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------
* The ring model sets the time step itself: a point just after every ring
* and reference edge (the reference crosses half supply 50 ps into each
* period), and short steps only through the edges of its code bits.
.model ring_model jiastride_ring_va t0={ring_t0} tb={ring_tb} tb2={ring_tb2} tf={ring_tf}
+                                   tfb={ring_tfb} kv={ring_kv} kv2={ring_kv2} vnom={ring_vnom}
+                                   wp={ring_wp} wd={ring_wd} park={phase_pre}
+                                   tref={tref} tedge=50p lag=@lag@

nring  vdd 0 ring_en band6 band5 band4 band3 band2 band1 band0
+      fine6 fine5 fine4 fine3 fine2 fine1 fine0
+      prop_n3 prop_n2 prop_n1 prop_n0 dith_n ck trim ring_model

* ----------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------
.model to_logic   adc_bridge in_low={vdd_tile/2} in_high={vdd_tile/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd_tile} out_undef={vdd_tile/2}
+                            t_rise=20p t_fall=20p
.model to_supply  dac_bridge out_low=0 out_high={vdd_tile} out_undef=0
+                            t_rise=1n t_fall=1n
.model logic      d_cosim simulation="ivlng" sim_args=["loop_bench.vvp"]

ain    [ref ck] [d_ref_clk d_ck] to_logic

alogic [d_ref_clk d_ck]
+      [d_ring_en d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+       d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_prop_n3 d_prop_n2 d_prop_n1 d_prop_n0 d_dith_n
+       d_gate_en d_lock d_lol d_range_err d_early d_tc d_upd
+       d_int6 d_int5 d_int4 d_int3 d_int2 d_int1 d_int0 d_frac1 d_frac0
+       d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0 d_done d_deep d_droop d_drift
+       d_standby d_rst_n d_reg_we] logic

aout   [d_ring_en d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+       d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_prop_n3 d_prop_n2 d_prop_n1 d_prop_n0 d_dith_n
+       d_gate_en d_lock d_lol d_range_err d_early d_tc d_upd
+       d_int6 d_int5 d_int4 d_int3 d_int2 d_int1 d_int0 d_frac1 d_frac0
+       d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0 d_done d_standby d_rst_n d_reg_we]
+      [ring_en band6 band5 band4 band3 band2 band1 band0
+       fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       prop_n3 prop_n2 prop_n1 prop_n0 dith_n
+       gate_en lock lol range_err early tc upd
+       int6 int5 int4 int3 int2 int1 int0 frac1 frac0
+       step6 step5 step4 step3 step2 step1 step0 done standby rst_n reg_we] from_logic
asupply [d_droop d_deep d_drift] [droop deep drift] to_supply

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* Output is kept on a grid of tstep only, because a run of tens of
* microseconds at the model step would not fit in memory.
.options method=trap interp
.temp 25
.tran @tstep@ @tstop@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ring.osdi
save v(nring#phase) v(vdd) v(lock) v(lol) v(gate_en) v(ring_en) v(range_err) v(done)
+    v(droop) v(deep) v(drift) v(standby) v(rst_n) v(reg_we)
+    v(step6) v(step5) v(step4) v(step3) v(step2) v(step1) v(step0)
+    v(int6) v(int5) v(int4) v(int3) v(int2) v(int1) v(int0) v(frac1) v(frac0)
+    v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)
stop when v(done) > 0.9
run
wrdata @wave@ v(nring#phase) v(vdd) v(lock) v(lol) v(gate_en) v(ring_en) v(range_err) v(done)
+    v(droop) v(deep) v(drift) v(standby) v(rst_n) v(reg_we)
+    v(step6) v(step5) v(step4) v(step3) v(step2) v(step1) v(step0)
+    v(int6) v(int5) v(int4) v(int3) v(int2) v(int1) v(int0) v(frac1) v(frac0)
+    v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)
quit 0
.endc

.end
