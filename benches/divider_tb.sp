* divider_tb
* ----------------------------------------------------------------------
* divider_tb.sp  restart and terminal count at the typical corner
* ----------------------------------------------------------------------
* Netlists of ref_rx, divider and sa_flop are written by xschem beside
* this deck. mode = 0 runs the count checks at 300 to 600 MHz. mode = 1
* runs them at 750 MHz, with the corner block set to mos_ss, cap_wcs,
* res_wcs, vdd = 1.12, vdd_ref = 1.26 and temp 125. mode = 2 finds the
* setup time of restart to the ck edge it arms on.

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd     = 1.20
.param vdd_ref = 1.20
.param mode    = 0
.csparam vddc = 'vdd'
.csparam mode = 'mode'

.include sg13g2_stdcell.spice
.include ref_rx.spice
.include divider.spice
.include sa_flop.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param nsel  = 10
.param fck   = 500e6
.param tdck  = 0
.param tdref = 2n
.param bit0  = 'nsel - 2*floor(nsel/2)'
.param bit1  = 'floor(nsel/2) - 2*floor(nsel/4)'
.param bit2  = 'floor(nsel/4) - 2*floor(nsel/8)'
.param bit3  = 'floor(nsel/8) - 2*floor(nsel/16)'

Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vddref  vdd_ref 0  {vdd_ref}

* reference: the kit inverter inverts, so ref rises when the pulse falls
Vpref   pref    0  pulse({vdd_ref} 0 {tdref} 100p 100p 9.9n 20n)
Xrefdrv ref pref vdd_ref vss sg13g2_inv_1

* ring tap stand-in
Vpck    pck     0  pulse(0 {vdd} {tdck} 60p 60p {0.5/fck-60p} {1/fck})
Xck1    ckn pck vdd vss sg13g2_inv_1
Xck2    ck  ckn vdd vss sg13g2_buf_1
Xckld   ckld ck vdd vss sg13g2_inv_1

* N from the logic through kit inverters
Vn0     nb0 0  {vdd*(1-bit0)}
Vn1     nb1 0  {vdd*(1-bit1)}
Vn2     nb2 0  {vdd*(1-bit2)}
Vn3     nb3 0  {vdd*(1-bit3)}
Xn0     n0 nb0 vdd vss sg13g2_inv_1
Xn1     n1 nb1 vdd vss sg13g2_inv_1
Xn2     n2 nb2 vdd vss sg13g2_inv_1
Xn3     n3 nb3 vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------
Xrx     vdd vss ref ref_clk ref_rx
Xdiv    vdd vss ck ref_clk n3 n2 n1 n0 tc strobe divider
Cstrobe strobe vss 14f
Xsa     vdd vss ref_clk tc early sa_flop
Xbridge refl ref_clk vdd vss sg13g2_inv_1
Xearly1 el1 early vdd vss sg13g2_inv_1
Xearly2 el2 early vdd vss sg13g2_inv_1

.options method=trap

* ----------------------------------------------------------------------
* Runs and checks
* ----------------------------------------------------------------------
* Each case sets N, the ring period and the restart phase phi, the time
* from the restart crossing to the next rising ck crossing at the
* divider pins. cnt is the number of counted rising edges before the
* falling edge that raised tc, taking the edge after the restart as 1;
* cntc is the same for the falling edge that cleared tc after the next
* restart. A restart within 25 ps of a ck edge may count that edge or
* the next one, which moves cnt and cntc together by one.
.control
set num_threads=1
option noinit
let vh = 0.5*vddc
if mode < 2
if mode = 0
  let ncase = 18
  compose nlist values 6 6 6 6 6 6 10 10 10 10 10 10 12 12 12 12 12 12
  compose flist values 300e6 300e6 300e6 300e6 300e6 300e6 500e6 500e6 500e6 500e6 500e6 500e6 600e6 600e6 600e6 600e6 600e6 600e6
  compose plist values 0.10 0.35 0.60 0.85 0 1 0.10 0.35 0.60 0.85 0 1 0.10 0.35 0.60 0.85 0 1
else
  let ncase = 6
  compose nlist values 6 6 6 12 12 12
  compose flist values 750e6 750e6 750e6 750e6 750e6 750e6
  compose plist values 0.35 0 1 0.10 0.60 1
end
let fails = 0
let ic = 0
while ic < ncase
  let nn = nlist[ic]
  let ff = flist[ic]
  let tp = 1/ff
  alterparam nsel = $&nn
  alterparam fck = $&ff

  * calibration run: restart crossing against the ck crossings
  alterparam tdck = 0
  reset
  tran 5p 8n
  meas tran trc0 when v(ref_clk)=$&vh rise=1
  meas tran eac0 when v(ck)=$&vh rise=1 td=$&trc0
  let phi0 = eac0 - trc0

  * phase: fraction of a period, 0 is 10 ps before a ck edge, 1 is 10 ps after one
  let pf = plist[ic]
  let phi = pf*tp
  if pf = 0
    let phi = 10p
  end
  if pf = 1
    let phi = tp - 10p
  end
  let sh = phi - phi0
  let tdck = sh - tp*floor(sh/tp)
  alterparam tdck = $&tdck
  reset
  tran 5p 86n 0 10p

  let k = 2
  while k < 4
    let k1 = k + 1
    let trk = -1
    let trn = -1
    let ea = -1
    let ean = -1
    let tr_tc = -1
    let tf_tc = -1
    let fn = -1
    let fc = -1
    meas tran trk when v(ref_clk)=$&vh rise=$&k
    meas tran trn when v(ref_clk)=$&vh rise=$&k1
    meas tran ea when v(ck)=$&vh rise=1 td=$&trk
    meas tran ean when v(ck)=$&vh rise=1 td=$&trn
    let t0 = trk + 2*tp
    meas tran tr_tc when v(tc)=$&vh rise=1 td=$&t0
    let t1 = tr_tc - tp
    meas tran fn when v(ck)=$&vh fall=1 td=$&t1
    meas tran tf_tc when v(tc)=$&vh fall=1 td=$&tr_tc
    let t2 = tf_tc - tp
    meas tran fc when v(ck)=$&vh fall=1 td=$&t2
    let phim = ea - trk
    let cnt = (fn - ea)/tp + 0.5
    let cntc = (fc - ean)/tp + 0.5
    let drise = tr_tc - fn
    let dfall = tf_tc - fc
    let near = 0
    if phim < 25p
      let near = 1
    end
    if phim > tp - 25p
      let near = 1
    end
    let ok = 1
    if tr_tc < 0 | tf_tc < 0 | fn < 0 | fc < 0
      let ok = 0
    end
    if drise < 0 | drise > 0.5*tp | dfall < 0 | dfall > 0.5*tp
      let ok = 0
    end
    let ec = abs(cnt - nn)
    let ecc = abs(cntc - 1)
    if near = 0
      if ec > 0.01 | ecc > 0.01
        let ok = 0
      end
    else
      if ec > 1.01 | ecc > 1.01 | abs(ec - ecc) > 0.01
        let ok = 0
      end
    end
    let phips = phim*1e12
    let drps = drise*1e12
    let dfps = dfall*1e12
    if ok = 1
      echo "N $&nn  f $&ff  period $&k  phi_ps $&phips  cnt $&cnt  cntc $&cntc  ck_tc_rise_ps $&drps  ck_tc_fall_ps $&dfps  PASS"
    else
      echo "N $&nn  f $&ff  period $&k  phi_ps $&phips  cnt $&cnt  cntc $&cntc  ck_tc_rise_ps $&drps  ck_tc_fall_ps $&dfps  FAIL"
      let fails = fails + 1
    end
    let k = k + 1
  end
  let ic = ic + 1
end
echo "divider_tb failures $&fails"

else
* restart setup time: bisect how far restart leads the ck edge at
* which the sampler still takes that edge. The second restart is used
* because the sampler starts from an arbitrary state.
let tp = 2n
let lo = -100p
let hi = 150p
let it = 0
let lead = 0
let sh = 0
let tdck = 0
let ts = 0
let arm = 0
let armps = 0
let en = 0
let t0 = 0
let t1 = 0
let cnt = 0
let ok = 0
let trcal = 0
let eacal = 0
alterparam nsel = 6
alterparam fck = 500e6
alterparam tdck = 0
reset
tran 5p 8n
meas tran trc0 when v(ref_clk)=$&vh rise=1
meas tran eac0 when v(ck)=$&vh rise=1 td=$&trc0
let trcal = trc0
let eacal = eac0
while it < 10
  let lead = 0.5*(lo + hi)
  let sh = trcal + lead - eacal
  let tdck = sh - tp*floor(sh/tp)
  alterparam tdck = $&tdck
  reset
  tran 5p 26.5n 0 10p
  let tr = -1
  meas tran tr when v(ref_clk)=$&vh rise=2
  let ts = tr + lead + 0.5*tp
  let vs = -1
  meas tran vs find v(xdiv.rs1) at=$&ts
  if vs > vh
    let hi = lead
  else
    let lo = lead
  end
  let it = it + 1
end
let arm = 0.5*(lo + hi)
let armps = arm*1e12
echo "restart_to_arm_ps $&armps"

* full count with the second restart on the boundary: the sampler may
* take the near edge or the next one, but the whole counter must follow
let sh = trcal + arm - eacal
let tdck = sh - tp*floor(sh/tp)
alterparam tdck = $&tdck
reset
tran 5p 48n 0 10p
meas tran tr when v(ref_clk)=$&vh rise=2
meas tran trn when v(ref_clk)=$&vh rise=3
let en = tr + arm
let t0 = tr + 2*tp
let tr_tc = -1
let tf_tc = -1
let fn = -1
meas tran tr_tc when v(tc)=$&vh rise=1 td=$&t0
let t1 = tr_tc - tp
meas tran fn when v(ck)=$&vh fall=1 td=$&t1
meas tran tf_tc when v(tc)=$&vh fall=1 td=$&tr_tc
let cnt = (fn - en)/tp + 0.5
let ok = 0
if abs(cnt - 6) < 0.01 | abs(cnt - 7) < 0.01
  let ok = 1
end
if tr_tc < 0 | tf_tc < trn
  let ok = 0
end
if ok = 1
  echo "boundary count from the near edge $&cnt  PASS"
else
  echo "boundary count from the near edge $&cnt  FAIL"
end
end
quit
.endc

.end
