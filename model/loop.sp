* jiastride behavioural loop
* ----------------------------------------------------------------------
* loop.sp  behavioural loop at the typical corner
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------
* phase_pre is the ring phase, in cycles, held while ring_en is low. It
* sets the phase error at the first decision after the start.
.param vdd_tile  = 1.20
.param nsel      = 10
.param band_pre  = 25
.param fine_pre  = 52
.param gear_pre  = 3
.param phase_pre = 0.75
.param tstop     = 2.2u
.param tmax      = 2p

.include params_typ.inc

* ----------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------
.param tref = 20n

vtile  vdd     0   {vdd_tile}
vref   ref_src 0   pulse(0 {vdd_tile} 0 100p 100p {tref/2 - 100p} {tref})
rref   ref_src ref 200
cref   ref     0   5f

* ----------------------------------------------------------------------
* Register writes
* ----------------------------------------------------------------------
* Each write holds for one reference period from a falling edge, so
* the controller samples it on the rising edge in the middle.
*   slot  from      addr  data
*   1     90 ns     0     N
*   2     110 ns    1     run = 0
*   3     130 ns    2     band preset
*   4     150 ns    3     fine preset
*   5     170 ns    1     run, preset, gear
.param ctl_run = {1 + 2 + 4 * gear_pre}
.func  bit(x, i) {floor(x / pow(2, i)) - 2 * floor(x / pow(2, i + 1))}

.subckt write_bit out d1=0 d2=0 d3=0 d4=0 d5=0
vbit out 0 pwl(0 0 90n 0 90.1n {d1} 110n {d1} 110.1n {d2} 130n {d2} 130.1n {d3}
+              150n {d3} 150.1n {d4} 170n {d4} 170.1n {d5} 190n {d5} 190.1n 0)
.ends

vrst   rst_n   0   pwl(0 0 30n 0 30.1n {vdd_tile})
vstby  standby 0   0
xwe    reg_we  write_bit d1={vdd_tile} d2={vdd_tile} d3={vdd_tile} d4={vdd_tile} d5={vdd_tile}
xa2    addr2   write_bit
xa1    addr1   write_bit d3={vdd_tile} d4={vdd_tile}
xa0    addr0   write_bit d2={vdd_tile} d4={vdd_tile} d5={vdd_tile}
xd7    wd7     write_bit
xd6    wd6     write_bit d3={vdd_tile * bit(band_pre, 6)} d4={vdd_tile * bit(fine_pre, 6)}
xd5    wd5     write_bit d3={vdd_tile * bit(band_pre, 5)} d4={vdd_tile * bit(fine_pre, 5)}
xd4    wd4     write_bit d3={vdd_tile * bit(band_pre, 4)} d4={vdd_tile * bit(fine_pre, 4)}
xd3    wd3     write_bit d1={vdd_tile * bit(nsel, 3)} d3={vdd_tile * bit(band_pre, 3)}
+                        d4={vdd_tile * bit(fine_pre, 3)} d5={vdd_tile * bit(ctl_run, 3)}
xd2    wd2     write_bit d1={vdd_tile * bit(nsel, 2)} d3={vdd_tile * bit(band_pre, 2)}
+                        d4={vdd_tile * bit(fine_pre, 2)} d5={vdd_tile * bit(ctl_run, 2)}
xd1    wd1     write_bit d1={vdd_tile * bit(nsel, 1)} d3={vdd_tile * bit(band_pre, 1)}
+                        d4={vdd_tile * bit(fine_pre, 1)} d5={vdd_tile * bit(ctl_run, 1)}
xd0    wd0     write_bit d1={vdd_tile * bit(nsel, 0)} d3={vdd_tile * bit(band_pre, 0)}
+                        d4={vdd_tile * bit(fine_pre, 0)} d5={vdd_tile * bit(ctl_run, 0)}

* ----------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------
.model ring_model jiastride_ring_va t0={ring_t0} tb={ring_tb} tb2={ring_tb2} tf={ring_tf}
+                                   tfb={ring_tfb} kv={ring_kv} kv2={ring_kv2} vnom={ring_vnom}
+                                   wp={ring_wp} wd={ring_wd} park={phase_pre}

vtrim  trim 0 0
nring  vdd 0 ring_en band6 band5 band4 band3 band2 band1 band0
+      fine6 fine5 fine4 fine3 fine2 fine1 fine0
+      prop_n3 prop_n2 prop_n1 prop_n0 dith_n ck trim ring_model

* ----------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------
.model to_logic   adc_bridge in_low={vdd_tile/2} in_high={vdd_tile/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd_tile} out_undef={vdd_tile/2}
+                            t_rise=20p t_fall=20p
.model logic      d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"]

ain    [rst_n ref ck standby reg_we addr2 addr1 addr0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0]
+      [d_rst_n d_ref_clk d_ck d_standby d_reg_we d_addr2 d_addr1 d_addr0
+       d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0] to_logic

alogic [d_rst_n d_ref_clk d_ck d_standby d_reg_we d_addr2 d_addr1 d_addr0
+       d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0]
+      [d_ring_en d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+       d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_prop_n3 d_prop_n2 d_prop_n1 d_prop_n0 d_dith_n
+       d_gate_en d_lock d_lol d_range_err d_early d_tc d_upd
+       d_int6 d_int5 d_int4 d_int3 d_int2 d_int1 d_int0 d_frac1 d_frac0] logic

aout   [d_ring_en d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+       d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_prop_n3 d_prop_n2 d_prop_n1 d_prop_n0 d_dith_n
+       d_gate_en d_lock d_lol d_range_err d_early d_tc d_upd
+       d_int6 d_int5 d_int4 d_int3 d_int2 d_int1 d_int0 d_frac1 d_frac0]
+      [ring_en band6 band5 band4 band3 band2 band1 band0
+       fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       prop_n3 prop_n2 prop_n1 prop_n0 dith_n
+       gate_en lock lol range_err early tc upd
+       int6 int5 int4 int3 int2 int1 int0 frac1 frac0] from_logic

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The bridges see an edge only at a time point, so the step is held at
* a thousandth of the ring period to bound that jitter.
.options method=trap
.temp 25
.tran {tmax} {tstop} 0 {tmax}
.csparam nsel = {nsel}

.control
set num_threads=1
* ring.osdi and loop_logic.vvp are built in the working directory:
*   openvaf -o ring.osdi model/ring.va
*   iverilog -g2012 -I rtl -s jiastride_loop_logic -o loop_logic.vvp
*            model/blocks.v rtl/jiastride_ctrl.sv rtl/jiastride_ctrl_cosim.sv
pre_osdi ring.osdi
save v(ref) v(ck) v(nring#phase) v(ring_en) v(lock) v(lol) v(gate_en) v(early)
+    v(int6) v(int5) v(int4) v(int3) v(int2) v(int1) v(int0) v(frac1) v(frac0)
+    v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)
run

* start, lock and hold
let tref     = 20n
let ftarget  = nsel * 50e6
let hold     = 16 * tref
let t_start  = -1
let t_lock   = -1
let lock_ok  = 0
meas tran t_start when v(ring_en)=0.6 rise=1 td=180n
meas tran t_lock  when v(lock)=0.6    rise=1 td=180n
let t_end    = time[length(time) - 1]

if t_lock > 0
  let lock_periods = floor((t_lock - t_start) / tref)
  let lock_time_us = 1e6 * t_lock
  echo lock_periods = $&lock_periods
  echo lock_time_us = $&lock_time_us
  if t_lock + hold < t_end
    let t_held = t_lock + hold
    let t_after = t_lock + 1n
    meas tran lock_min min v(lock) from=$&t_after to=$&t_end
    meas tran phase_a  find v(nring#phase) at=$&t_lock
    meas tran phase_b  find v(nring#phase) at=$&t_held
    let lock_error_pct = 100 * ((phase_b - phase_a) / hold / ftarget - 1)
    echo lock_error_pct = $&lock_error_pct
    if lock_min > 0.6
      let lock_ok = 1
    end
  else
    echo lock asserted too late to check the hold
  end
end
echo lock_ok = $&lock_ok
.endc

.end
