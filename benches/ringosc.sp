* ringosc: drawn ring at its fastest setting
* ----------------------------------------------------------------------
* ringosc.sp  top rate of the ring, band 0 and no fine load
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd = 1.14
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------
* Band 0 and every fine, proportional and dither control high, tied to
* the rails. The loads and the enable driver have their own supply.
vdd      vdd      0  {vdd}
vload    vdd_load 0  {vdd}
ven      en_n     0  pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n vdd_load 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Ring and its next stages
* ----------------------------------------------------------------------
xring vdd 0 en 0 0 0 0 0 0 0 vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ck_loop ck_out ring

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
let f_high_mhz = 10/(t21-t11)/1e6
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
