* fine  ring frequency over a held sequence of band and fine codes
* ----------------------------------------------------------------------
* fine.sp  deck template of the fine-step bench
* ----------------------------------------------------------------------
* The bench script fills in every field marked with at signs. Each fine
* line and band bit is driven from a source that steps at the start of a
* hold, through a kit resistor near the output resistance of the kit
* inverter that retime drives it with. Inverters held static for the
* whole run would cost twice the ring's transistor count.

.include @header@
.include @netlist@
.include @wire@
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------
vdd      vdd      0  {vdd}
ven      en_n     0  pwl(0 {vdd} 1n {vdd} 1.08n 0)
xen      en       en_n vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------
* prop_n and dith_n stay high (unloaded)
xrprop3  vdd prop_n[3] 0 rppd w=1u l=4u
xrprop2  vdd prop_n[2] 0 rppd w=1u l=4u
xrprop1  vdd prop_n[1] 0 rppd w=1u l=4u
xrprop0  vdd prop_n[0] 0 rppd w=1u l=4u
xrdith   vdd dith_n    0 rppd w=1u l=4u

@band_drivers@

@fine_drivers@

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
+ prop_n[3] prop_n[2] prop_n[1] prop_n[0] dith_n ck_loop ck_out ring_wire


* ck_loop: divider and retime clocks, about six flop clock inputs
xloop0   loop0    ck_loop vdd 0 sg13g2_inv_1
xloop1   loop1    ck_loop vdd 0 sg13g2_inv_1
xloop2   loop2    ck_loop vdd 0 sg13g2_inv_1
xloop3   loop3    ck_loop vdd 0 sg13g2_inv_1
xloop4   loop4    ck_loop vdd 0 sg13g2_inv_1
xloop5   loop5    ck_loop vdd 0 sg13g2_inv_1

* ck_out: clock gate, about three flop clock inputs
xout0    out0     ck_out  vdd 0 sg13g2_inv_1
xout1    out1     ck_out  vdd 0 sg13g2_inv_1
xout2    out2     ck_out  vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* A fine step is near 0.1 %, so trap integration runs with reltol 2e-4.
* trtol stays at its default of 7, which halves the time points: a step
* is the difference of two holds of one run, so the frequency bias that
* trtol and reltol add cancels. Against reltol 1e-4 the sweep takes a
* quarter fewer time points, reads 0.07 % slow and moves its steps by
* 0.003 % rms, less than two runs at 1e-4 part by (design note on CI on
* a slower machine).
.options method=trap reltol=2e-4
.tran @tmax@ @tstop@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save @probes@
run
wrdata @wave@ @probes@
quit 0
.endc
.end
