* out_buf_tb
* ----------------------------------------------------------------------
* out_buf_tb.sp  duty cycle and edges into 200 fF at 600 MHz
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner and models
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd = 1.2

.include sg13g2_stdcell.spice
.include out_buf.spice

.param tck = 1.6667n

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------
* Gated clock stand-in, device and tile load
* ----------------------------------------------------------------------
Vck   ck_s 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
xinv  ck_i ck_s vdrv 0 sg13g2_inv_1
xbuf  in   ck_i vdrv 0 sg13g2_buf_1

xdut  vdd 0 in out out_buf

* clk_tile load of 200 fF, 11.5 um square
XCload out 0 cap_cmim w=11.5u l=11.5u

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* Duty cycle at mid-rail over cycles 6 to 15, at the input and at the
* output. The figure of the chain is the difference of the two.
.control
set num_threads=1
tran 5p 30n
let vmid = v(vdd)[0]/2
let sum_in = 0
let sum_out = 0
let n = 6
while n <= 15
  meas tran tr_in when v(in)=$&vmid rise=$&n
  meas tran tf_in when v(in)=$&vmid fall=1 td=$&tr_in
  let n1 = n + 1
  meas tran tn_in when v(in)=$&vmid rise=$&n1
  let sum_in = sum_in + (tf_in - tr_in)/(tn_in - tr_in)
  meas tran tr_out when v(out)=$&vmid rise=$&n
  meas tran tf_out when v(out)=$&vmid fall=1 td=$&tr_out
  meas tran tn_out when v(out)=$&vmid rise=$&n1
  let sum_out = sum_out + (tf_out - tr_out)/(tn_out - tr_out)
  let n = n + 1
end
let duty_in_pct = sum_in*10
let duty_out_pct = sum_out*10
let duty_added_pct = duty_out_pct - duty_in_pct
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
meas tran rise_ps trig v(out) val=$&v10 rise=10 targ v(out) val=$&v90 rise=10
meas tran fall_ps trig v(out) val=$&v90 fall=10 targ v(out) val=$&v10 fall=10
meas tran delay_rise_ps trig v(in) val=$&vmid rise=10 targ v(out) val=$&vmid rise=10
meas tran delay_fall_ps trig v(in) val=$&vmid fall=10 targ v(out) val=$&vmid fall=10
meas tran supply_avg avg i(Vdd) from=10n to=26.6667n
let rise_ps = rise_ps*1e12
let fall_ps = fall_ps*1e12
let delay_rise_ps = delay_rise_ps*1e12
let delay_fall_ps = delay_fall_ps*1e12
let power_uw = -supply_avg*v(vdd)[0]*1e6
echo
print duty_in_pct duty_out_pct duty_added_pct
print rise_ps fall_ps delay_rise_ps delay_fall_ps power_uw
.endc

.end
