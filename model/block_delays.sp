* jiastride divider and sa_flop delays for the loop model
* ----------------------------------------------------------------------
* block_delays.sp  terminal count and decision delays at the corner
* ----------------------------------------------------------------------
* The bench script fills in the fields marked with at signs. The kit's
* corner header sets vdd and vdd_ref.

.include @header@
.include @netlist@
.include sg13g2_stdcell.spice
.csparam vddc = 'vdd'

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* N = 10 and the ring tap at 505 MHz, so the tenth falling edge after a
* restart always comes before the next one. Reference rising edges reach
* ref_rx near 2, 22 and 42 ns.
.param tdref = 2n
.param fck   = 505e6

Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vddref  vdd_ref 0  {vdd_ref}

Vpref   pref    0  pulse({vdd_ref} 0 {tdref} 100p 100p 9.9n 20n)
Xrefdrv ref pref vdd_ref vss sg13g2_inv_1

Vpck    pck     0  pulse(0 {vdd} 0.3n 60p 60p {0.5/fck-60p} {1/fck})
Xck1    ckn pck vdd vss sg13g2_inv_1
Xck2    ck  ckn vdd vss sg13g2_buf_1
Xckld   ckld ck vdd vss sg13g2_inv_1

* N = 10 through kit inverters
Vn1     nb1 0  0
Vn3     nb3 0  0
Vn0     nb0 0  {vdd}
Vn2     nb2 0  {vdd}
Xn0     n0 nb0 vdd vss sg13g2_inv_1
Xn1     n1 nb1 vdd vss sg13g2_inv_1
Xn2     n2 nb2 vdd vss sg13g2_inv_1
Xn3     n3 nb3 vdd vss sg13g2_inv_1

* d of the second sa_flop: high at the second reference edge, low at the third
Vpd     pd 0 pwl(0 {vdd} 12n {vdd} 12.06n 0 32n 0 32.06n {vdd})
Xddrv   d pd vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------
* The terminal count is loaded by the sa_flop that samples it, and each
* early by the retime input and the bridge to the logic.
Xrx     vdd vss ref ref_clk ref_rx
Xbridge refl ref_clk vdd vss sg13g2_inv_1
Xdiv    vdd vss ck ref_clk n3 n2 n1 n0 tc strobe divider
Cstrobe strobe vss 14f
Xsa     vdd vss ref_clk tc early sa_flop
Xel1    el1 early vdd vss sg13g2_inv_1
Xel2    el2 early vdd vss sg13g2_inv_1
Xsad    vdd vss ref_clk d decided sa_flop
Xdl1    dl1 decided vdd vss sg13g2_inv_1
Xdl2    dl2 decided vdd vss sg13g2_inv_1

.options method=trap reltol=1e-4

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------
* Each tc edge is timed from the falling ck edge within half a period
* before it, and each early edge from the reference edge that sampled it.
.control
set num_threads=1
let vh = 0.5*vddc
let tp = 1/505e6
tran 5p 50n 0 5p

let tr2 = -1
let tr3 = -1
let tcr = -1
let tcf = -1
let ckr = -1
let ckf = -1
let er = -1
let ef = -1
meas tran tr2 when v(ref_clk)=$&vh rise=2
meas tran tr3 when v(ref_clk)=$&vh rise=3
meas tran tcr when v(tc)=$&vh rise=1 td=$&tr2
meas tran tcf when v(tc)=$&vh fall=1 td=$&tcr
let before = tcr - 0.5*tp
meas tran ckr when v(ck)=$&vh fall=1 td=$&before
let before = tcf - 0.5*tp
meas tran ckf when v(ck)=$&vh fall=1 td=$&before
meas tran er when v(decided)=$&vh rise=1 td=$&tr2
meas tran ef when v(decided)=$&vh fall=1 td=$&tr3

* a failed measure keeps -1, which gives no delay below
let tc_rise  = (tcr - ckr)*1e12
let tc_fall  = (tcf - ckf)*1e12
let sa_rise  = (er - tr2)*1e12
let sa_fall  = (ef - tr3)*1e12
let ok = 1
if tr2 < 0 | tr3 < 0 | tcr < 0 | tcf < 0 | ckr < 0 | ckf < 0 | er < 0 | ef < 0
  let ok = 0
end
if tc_rise <= 0 | tc_fall <= 0 | sa_rise <= 0 | sa_fall <= 0
  let ok = 0
end
if tc_rise > 0.5*tp*1e12 | tc_fall > 0.5*tp*1e12 | sa_rise > 1000 | sa_fall > 1000
  let ok = 0
end
if ok = 1
  echo "delay tc_rise_ps $&tc_rise"
  echo "delay tc_fall_ps $&tc_fall"
  echo "delay early_rise_ps $&sa_rise"
  echo "delay early_fall_ps $&sa_fall"
else
  echo "block delays not measured"
end
quit 0
.endc

.end
