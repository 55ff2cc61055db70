* sa_flop_tb
* ----------------------------------------------------------------------
* sa_flop_tb.sp  decision and clock-to-early delay at the typical corner
* ----------------------------------------------------------------------
* Netlists of ref_rx and sa_flop are written by xschem beside this deck.
* At the slow corner the corner block becomes mos_ss, cap_wcs, res_wcs,
* vdd = 1.14, vdd_ref = 1.26 and temp 125.

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd     = 1.20
.param vdd_ref = 1.20
.csparam vddc = 'vdd'

.include sg13g2_stdcell.spice
.include ref_rx.spice
.include sa_flop.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Clock edge k (k = 1 .. 6) reaches the sa_flop pin near te(k), and d
* changes 200 ps before or after it at the pin. skew is trimmed by the
* first run so that the d offsets measure 200 ps.
.param tdref = 2n
.param trx   = 150p
.param skew  = 0
.param tr    = 60p
.param off   = 200p
.param te2   = 'tdref + 20n + trx + skew'
.param te3   = 'tdref + 40n + trx + skew'
.param te4   = 'tdref + 60n + trx + skew'
.param te5   = 'tdref + 80n + trx + skew'
.param te6   = 'tdref + 100n + trx + skew'

Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vddref  vdd_ref 0  {vdd_ref}

Vpref   pref    0  pulse({vdd_ref} 0 {tdref} 100p 100p 9.9n 20n)
Xrefdrv ref pref vdd_ref vss sg13g2_inv_1
Xrx     vdd vss ref clk ref_rx
Xrestld rl  clk vdd vss sg13g2_inv_1
Xbridge bl  clk vdd vss sg13g2_inv_1

* d sequence at the edges: 2 rise before, 3 fall before, 4 rise after,
* 5 fall after, 6 rise after
Vpd     pd 0 pwl(0 {vdd}
+ 'te2-off' {vdd} 'te2-off+tr' 0
+ 'te3-off' 0     'te3-off+tr' {vdd}
+ 'te4+off' {vdd} 'te4+off+tr' 0
+ 'te5+off' 0     'te5+off+tr' {vdd}
+ 'te6+off' {vdd} 'te6+off+tr' 0)
Xddrv   d pd vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------
Xsa     vdd vss clk d early sa_flop
Xretld  el1 early vdd vss sg13g2_inv_1
Xbrld   el2 early vdd vss sg13g2_inv_1

.options method=trap

* ----------------------------------------------------------------------
* Runs and checks
* ----------------------------------------------------------------------
* early is checked 1 ns after each edge and 0.2 ns before the next one
.control
set num_threads=1
let vh = 0.5*vddc

* trim the d offsets
tran 5p 25n
meas tran tc2 when v(clk)=$&vh rise=2
meas tran td2 when v(d)=$&vh rise=1
let skew = -200p - (td2 - tc2)
alterparam skew = $&skew
reset
tran 5p 124n 0 20p

let fails = 0
let want = vector(6)
compose want values 0 1 0 0 1 0
let k = 2
while k < 7
  let tk = -1
  meas tran tk when v(clk)=$&vh rise=$&k
  let t1 = tk + 1n
  let t2 = tk + 19.8n
  let v1 = -1
  let v2 = -1
  meas tran v1 find v(early) at=$&t1
  meas tran v2 find v(early) at=$&t2
  let td = -1
  let tt = tk - 1n
  meas tran td when v(d)=$&vh cross=1 td=$&tt
  let offps = (td - tk)*1e12
  let w = want[k-1]
  let ok = 1
  if tk < 0 | td < 0
    let ok = 0
  end
  if w = 1
    if v1 < 0.8*vddc | v2 < 0.8*vddc
      let ok = 0
    end
  else
    if v1 > 0.2*vddc | v2 > 0.2*vddc
      let ok = 0
    end
  end
  if ok = 1
    echo "edge $&k  d_offset_ps $&offps  early $&v1 held $&v2  want $&w  PASS"
  else
    echo "edge $&k  d_offset_ps $&offps  early $&v1 held $&v2  want $&w  FAIL"
    let fails = fails + 1
  end
  let k = k + 1
end

* clock to early at the decisions that move early
let tc2 = -1
let tc3 = -1
let ter = -1
let tef = -1
meas tran tc2 when v(clk)=$&vh rise=2
meas tran tc3 when v(clk)=$&vh rise=3
meas tran ter when v(early)=$&vh rise=1 td=$&tc2
meas tran tef when v(early)=$&vh fall=1 td=$&tc3
let dr = (ter - tc2)*1e12
let df = (tef - tc3)*1e12
if dr > 1000 | df > 1000 | dr <= 0 | df <= 0
  let fails = fails + 1
end
echo "clk_to_early_rise_ps $&dr  clk_to_early_fall_ps $&df"
echo "sa_flop_tb failures $&fails"
quit
.endc

.end
