* ringtrial: drawn ring at the band search's trial code for band 0
* ----------------------------------------------------------------------
* ringtrial.sp  band 0 at fine 64, the search's trial code
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd = 1.14
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------
* Band 0 and fine 64: fine lines 0 to 63 on, driven low by kit
* inverters in groups of 16, and the other fine, proportional and dither
* controls high, tied to the rails. The loads and drivers have their own
* supply.
vdd      vdd      0  {vdd}
vload    vdd_load 0  {vdd}
ven      en_n     0  pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n vdd_load 0 sg13g2_inv_1
xfine0   fg0      vdd_load vdd_load 0 sg13g2_inv_4
xfine1   fg1      vdd_load vdd_load 0 sg13g2_inv_4
xfine2   fg2      vdd_load vdd_load 0 sg13g2_inv_4
xfine3   fg3      vdd_load vdd_load 0 sg13g2_inv_4

* ----------------------------------------------------------------------
* Ring and its next stages
* ----------------------------------------------------------------------
xring vdd 0 en 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd fg3 fg3 fg3 fg3 fg3 fg3 fg3 fg3 fg3
+ fg3 fg3 fg3 fg3 fg3 fg3 fg3 fg2 fg2 fg2 fg2 fg2
+ fg2 fg2 fg2 fg2 fg2 fg2 fg2 fg2 fg2 fg2 fg2 fg1
+ fg1 fg1 fg1 fg1 fg1 fg1 fg1 fg1 fg1 fg1 fg1 fg1
+ fg1 fg1 fg1 fg0 fg0 fg0 fg0 fg0 fg0 fg0 fg0 fg0
+ fg0 fg0 fg0 fg0 fg0 fg0 fg0 vdd vdd vdd vdd vdd
+ ck_loop ck_out ring

* ck_loop: divider and retime clocks, about six flop clock inputs
xloop0 loop0 ck_loop vdd_load 0 sg13g2_inv_1
xloop1 loop1 ck_loop vdd_load 0 sg13g2_inv_1
xloop2 loop2 ck_loop vdd_load 0 sg13g2_inv_1
xloop3 loop3 ck_loop vdd_load 0 sg13g2_inv_1
xloop4 loop4 ck_loop vdd_load 0 sg13g2_inv_1
xloop5 loop5 ck_loop vdd_load 0 sg13g2_inv_1

* ck_out: clock gate, about three flop clock inputs
xout0  out0  ck_out  vdd_load 0 sg13g2_inv_1
xout1  out1  ck_out  vdd_load 0 sg13g2_inv_1
xout2  out2  ck_out  vdd_load 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------
.options method=trap reltol=1e-4 trtol=1
.tran 10p 60n

.control
run
let vhalf = mean(v(vdd))/2
meas tran t11 when v(ck_loop)=$&vhalf rise=11
meas tran t21 when v(ck_loop)=$&vhalf rise=21
let f_trial_mhz = 10/(t21-t11)/1e6
echo "f_trial_mhz = $&f_trial_mhz"
.endc
.end
