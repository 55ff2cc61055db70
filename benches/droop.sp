* droop  ring period stretch after a 60 mV supply step
* ----------------------------------------------------------------------
* droop.sp  ring on a stepped supply, template of the droop bench
* ----------------------------------------------------------------------
* Fields between at signs are filled by jiastride.droop, which runs one
* copy for each setting and measures the waveform it writes.
.include @HEADER@
.include @NETLIST@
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
* retime outputs do, so its high level follows the droop.
ven      en_n     0    pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n  vdd 0 sg13g2_inv_1
@CONTROLS@

* ----------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------
xring vdd 0 en
+ band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ fine_n[126] fine_n[125] fine_n[124] fine_n[123] fine_n[122] fine_n[121] fine_n[120] fine_n[119] fine_n[118] fine_n[117]
+ fine_n[116] fine_n[115] fine_n[114] fine_n[113] fine_n[112] fine_n[111] fine_n[110] fine_n[109] fine_n[108] fine_n[107]
+ fine_n[106] fine_n[105] fine_n[104] fine_n[103] fine_n[102] fine_n[101] fine_n[100] fine_n[99] fine_n[98] fine_n[97]
+ fine_n[96] fine_n[95] fine_n[94] fine_n[93] fine_n[92] fine_n[91] fine_n[90] fine_n[89] fine_n[88] fine_n[87]
+ fine_n[86] fine_n[85] fine_n[84] fine_n[83] fine_n[82] fine_n[81] fine_n[80] fine_n[79] fine_n[78] fine_n[77]
+ fine_n[76] fine_n[75] fine_n[74] fine_n[73] fine_n[72] fine_n[71] fine_n[70] fine_n[69] fine_n[68] fine_n[67]
+ fine_n[66] fine_n[65] fine_n[64] fine_n[63] fine_n[62] fine_n[61] fine_n[60] fine_n[59] fine_n[58] fine_n[57]
+ fine_n[56] fine_n[55] fine_n[54] fine_n[53] fine_n[52] fine_n[51] fine_n[50] fine_n[49] fine_n[48] fine_n[47]
+ fine_n[46] fine_n[45] fine_n[44] fine_n[43] fine_n[42] fine_n[41] fine_n[40] fine_n[39] fine_n[38] fine_n[37]
+ fine_n[36] fine_n[35] fine_n[34] fine_n[33] fine_n[32] fine_n[31] fine_n[30] fine_n[29] fine_n[28] fine_n[27]
+ fine_n[26] fine_n[25] fine_n[24] fine_n[23] fine_n[22] fine_n[21] fine_n[20] fine_n[19] fine_n[18] fine_n[17]
+ fine_n[16] fine_n[15] fine_n[14] fine_n[13] fine_n[12] fine_n[11] fine_n[10] fine_n[9] fine_n[8] fine_n[7]
+ fine_n[6] fine_n[5] fine_n[4] fine_n[3] fine_n[2] fine_n[1] fine_n[0]
+ prop_n[3] prop_n[2] prop_n[1] prop_n[0] dith_n ck_loop ck_out ring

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
