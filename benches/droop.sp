* droop  ring period stretch after a 60 mV supply step
* ----------------------------------------------------------------------
* droop.sp  ring on a stepped supply, template of the droop bench
* ----------------------------------------------------------------------
* Fields between at signs are filled by jiastride.droop, which runs one
* copy for each setting and measures the waveform it writes.
.include @HEADER@
.include @NETLIST@
.include @WIRE@
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------
.param droop=@DROOP@ tedge=1n
.param tstep=@TSTEP@ tstop=@TSTOP@ tmax=@TMAX@

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
* The step comes through the tile grid, modelled as an rsil of about
* 1.6 ohm, into 10 pF of MIM decoupling beside the ring. The time constant
* is near 16 ps, so the ring sees the full 1 ns edge. The rsil is 40 um
* wide, because the ring's current peaks exceed the kit's current density
* limit at 10 um.
vsupply  vdd_src  0    pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd-droop})
xgrid    vdd_src  vdd  0  rsil w=40u l=8u
xdecap0  vdd      0    cap_cmim w=41u l=41u
xdecap1  vdd      0    cap_cmim w=41u l=41u
xdecap2  vdd      0    cap_cmim w=41u l=41u
xdecap3  vdd      0    cap_cmim w=41u l=41u

* ----------------------------------------------------------------------
* Enable and control levels
* ----------------------------------------------------------------------
* Every control comes from a kit inverter on the stepped supply, as the
* retime outputs do, so its high level follows the droop. Lines of one
* level share an inv_4, 16 lines at most, because 127 static inverters
* would cost more than the ring.
ven      en_n     0    pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n  vdd 0 sg13g2_inv_1
@BANDS@

* fine 64: lines 0 to 63 loaded (low), 64 to 126 and the proportional
* and dither loads off (high)
xd_lo0   lo0      vdd   vdd 0 sg13g2_inv_4
xd_lo1   lo1      vdd   vdd 0 sg13g2_inv_4
xd_lo2   lo2      vdd   vdd 0 sg13g2_inv_4
xd_lo3   lo3      vdd   vdd 0 sg13g2_inv_4
xd_hi0   hi0      0     vdd 0 sg13g2_inv_4
xd_hi1   hi1      0     vdd 0 sg13g2_inv_4
xd_hi2   hi2      0     vdd 0 sg13g2_inv_4
xd_hi3   hi3      0     vdd 0 sg13g2_inv_4
xd_hi4   hi4      0     vdd 0 sg13g2_inv_4

* ----------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------
xring vdd 0 en
+ band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3 hi3
+ hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2 hi2
+ hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1 hi1
+ hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0 hi0
+ lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3 lo3
+ lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2
+ lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1
+ lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0 lo0
+ hi4 hi4 hi4 hi4 hi4 ck_loop ck_out ring_wire

* ck_loop: divider and retime clocks, about six flop clock inputs
xloop0 loop0 ck_loop vdd 0 sg13g2_inv_1
xloop1 loop1 ck_loop vdd 0 sg13g2_inv_1
xloop2 loop2 ck_loop vdd 0 sg13g2_inv_1
xloop3 loop3 ck_loop vdd 0 sg13g2_inv_1
xloop4 loop4 ck_loop vdd 0 sg13g2_inv_1
xloop5 loop5 ck_loop vdd 0 sg13g2_inv_1
cw_ck_loop ck_loop 0 12f

* ck_out: clock gate, about three flop clock inputs
xout0  out0  ck_out  vdd 0 sg13g2_inv_1
xout1  out1  ck_out  vdd 0 sg13g2_inv_1
xout2  out2  ck_out  vdd 0 sg13g2_inv_1
cw_ck_out  ck_out  0 6f

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* reltol 1e-3 reads the ring 0.15 % slower than 1e-4 at typ, but the
* stretch, a ratio of periods in one run, within 0.01 points, in half
* the time.
.options method=trap reltol=1e-3 trtol=1
.tran {tmax} {tstop}
.save v(ck_loop) v(vdd) v(vdd_src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata @WAVE@ v(ck_loop) v(vdd) v(vdd_src)
quit 0
.endc
.end
