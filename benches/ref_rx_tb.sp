* ref_rx_tb
* ----------------------------------------------------------------------
* ref_rx_tb.sp  hysteresis and ref to ref_clk delay at the typical corner
* ----------------------------------------------------------------------
* Netlists of ref_rx, divider and sa_flop are written by xschem beside
* this deck. The slow corner uses mos_ss, cap_wcs, res_wcs, vdd = 1.14,
* vdd_ref = 1.26 and temp 125; the fast corner mos_ff, cap_bcs, res_bcs,
* vdd = 1.26, vdd_ref = 1.14 and temp -40.

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd     = 1.20
.param vdd_ref = 1.20
.csparam vddc    = 'vdd'
.csparam vddrefc = 'vdd_ref'

.include sg13g2_stdcell.spice
.include ref_rx.spice
.include divider.spice
.include sa_flop.spice

Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vddref  vdd_ref 0  {vdd_ref}

* ----------------------------------------------------------------------
* Delay: driver on vdd_ref, real loads
* ----------------------------------------------------------------------
* One reference pulse with 100 ps edges; ref rises at 10 ns and falls
* at 20 ns.
Vpref   pref    0  pwl(0 {vdd_ref} 10n {vdd_ref} 10.1n 0 20n 0 20.1n {vdd_ref})
Xrefdrv ref pref vdd_ref vss sg13g2_inv_1
Xrx     vdd vss ref ref_clk ref_rx

* divider and sa_flop held static, so only their input loads count
Vstat   stat    0  0
Xckdrv  ck stat vdd vss sg13g2_inv_1
Xtcdrv  tcs stat vdd vss sg13g2_inv_1
Xdiv    vdd vss ck ref_clk vss vss vss vss tc strobe divider
Cstrobe strobe vss 14f
Xsa     vdd vss ref_clk tcs early sa_flop
Xbridge bl ref_clk vdd vss sg13g2_inv_1
Xearly1 el1 early vdd vss sg13g2_inv_1
Xearly2 el2 early vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Hysteresis: slow ramp through a kit resistor of about 1 kOhm
* ----------------------------------------------------------------------
* The second receiver carries kit inverter inputs of about the same
* gate width as the real loads above.
Vramp   rsrc    0  pwl(0 0 50n 0 1.05u {vdd_ref} 1.1u {vdd_ref} 2.1u 0)
Xrs     rsrc refh vss rppd w=0.5e-6 l=2e-6
Xrxh    vdd vss refh ref_clkh ref_rx
Xhld1   hl1 ref_clkh vdd vss sg13g2_inv_2
Xhld2   hl2 ref_clkh vdd vss sg13g2_inv_1

.options method=trap

* ----------------------------------------------------------------------
* Runs and checks
* ----------------------------------------------------------------------
.control
set num_threads=1
let vh = 0.5*vddc
let vrh = 0.5*vddrefc
tran 10p 2.12u 0 2n

let fails = 0
let tpr = -1
let tpf = -1
meas tran tpr trig v(ref) val=$&vrh rise=1 targ v(ref_clk) val=$&vh rise=1
meas tran tpf trig v(ref) val=$&vrh fall=1 targ v(ref_clk) val=$&vh fall=1
let dr = tpr*1e12
let df = tpf*1e12
if tpr <= 0 | tpf <= 0
  let fails = fails + 1
end
echo "ref_to_ref_clk_rise_ps $&dr  ref_to_ref_clk_fall_ps $&df"

let vup = -1
let vdn = -1
meas tran vup find v(refh) when v(ref_clkh)=$&vh rise=1
meas tran vdn find v(refh) when v(ref_clkh)=$&vh fall=1
let hyst = (vup - vdn)*1000
let vupm = vup*1000
let vdnm = vdn*1000
if vup < 0 | vdn < 0 | hyst < 100
  let fails = fails + 1
  echo "threshold_rise_mv $&vupm  threshold_fall_mv $&vdnm  hysteresis_mv $&hyst  FAIL"
else
  echo "threshold_rise_mv $&vupm  threshold_fall_mv $&vdnm  hysteresis_mv $&hyst  PASS"
end
echo "ref_rx_tb failures $&fails"
quit
.endc

.end
