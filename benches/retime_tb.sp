* retime_tb
* ----------------------------------------------------------------------
* retime_tb.sp  code load, proportional path and dither at typ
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
.include retime.spice

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Codes and upd change together, as ctrl drives them on the falling
* edge of ref_clk. U1 is fine 63 to 64, U2 is fine 64 to 0 with band
* 5 to 6, U3 to U5 step frac from 1 to 3 (U3 also sets pgain to 0101).
* U6 to U9 carry the whole code at 500 MHz: 0.75 to 1.00, back to 0.75,
* to 1.25 and back to 0.75.
.param tck = 2n
.param tu0 = 4n    tu1 = 30n   tu2 = 50n
.param tu3 = 200n  tu4 = 350n  tu5 = 500n
.param tu6 = 660n  tu7 = 730n  tu8 = 800n  tu9 = 870n
.param te  = 100p
.csparam tu6 = 'tu6'
.csparam tu7 = 'tu7'
.csparam tu8 = 'tu8'
.csparam tu9 = 'tu9'

* The ring's own top rate, or 0 for none. The crossings set it from the
* ring's fastest setting measured at the same corner.
.param ftop = 0
.csparam ftop = 'ftop'

* The supply ramps up in 0.5 ns and every run starts from zero (uic), so
* no operating point is needed. ring_en holds the synchroniser set and
* the code latches open until it rises, 0.4 ns before the first ck edge.
Vdd vdd 0 pwl(0 0 0.5n {vdd})

* ----------------------------------------------------------------------
* Ring tap stand-in
* ----------------------------------------------------------------------
Vck    ck_s   0 pulse(0 {vdd} 1.23n 50p 50p {tck/2-50p} {tck})
xckinv ck_i   ck_s vdd 0 sg13g2_inv_1
xckbuf ck     ck_i vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------
* Code and update sources
* ----------------------------------------------------------------------
Vupd   upd_s  0 pwl(0 0 {tu0} 0 {tu0+te} {vdd} {tu1} {vdd} {tu1+te} 0
+                   {tu2} 0 {tu2+te} {vdd} {tu3} {vdd} {tu3+te} 0
+                   {tu4} 0 {tu4+te} {vdd} {tu5} {vdd} {tu5+te} 0
+                   {tu6} 0 {tu6+te} {vdd} {tu7} {vdd} {tu7+te} 0
+                   {tu8} 0 {tu8+te} {vdd} {tu9} {vdd} {tu9+te} 0)
Vfl    fl_s   0 pwl(0 {vdd} {tu1} {vdd} {tu1+te} 0)
Vf0    f0_s   0 pwl(0 {vdd} {tu1} {vdd} {tu1+te} 0 {tu6} 0 {tu6+te} {vdd}
+                   {tu7} {vdd} {tu7+te} 0 {tu8} 0 {tu8+te} {vdd}
+                   {tu9} {vdd} {tu9+te} 0)
Vfh    fh_s   0 pwl(0 0 {tu1} 0 {tu1+te} {vdd} {tu2} {vdd} {tu2+te} 0)
Vb0    b0_s   0 pwl(0 {vdd} {tu2} {vdd} {tu2+te} 0)
Vb1    b1_s   0 pwl(0 0 {tu2} 0 {tu2+te} {vdd})
Vfr0   fr0_s  0 pwl(0 0 {tu3} 0 {tu3+te} {vdd} {tu4} {vdd} {tu4+te} 0
+                   {tu5} 0 {tu5+te} {vdd} {tu6} {vdd} {tu6+te} 0
+                   {tu7} 0 {tu7+te} {vdd})
Vfr1   fr1_s  0 pwl(0 0 {tu4} 0 {tu4+te} {vdd} {tu6} {vdd} {tu6+te} 0
+                   {tu7} 0 {tu7+te} {vdd} {tu8} {vdd} {tu8+te} 0
+                   {tu9} 0 {tu9+te} {vdd})
Vpg    pg_s   0 pwl(0 {vdd} {tu3} {vdd} {tu3+te} 0)
Vearly early_s 0 pulse(0 {vdd} 11.3n {te} {te} 8.5n 17.3n)

Vren   ren_s  0 pwl(0 0 0.7n 0 {0.7n+te} {vdd})
xbren  ring_en ren_s  vdd 0 sg13g2_buf_1
xbupd  upd    upd_s   vdd 0 sg13g2_buf_1
xbi0   bi0    b0_s    vdd 0 sg13g2_buf_1
xbi1   bi1    b1_s    vdd 0 sg13g2_buf_1
xbi2   bi2    vdd     vdd 0 sg13g2_buf_1
xbi3   bi3    0       vdd 0 sg13g2_buf_1
xbi4   bi4    0       vdd 0 sg13g2_buf_1
xbi5   bi5    0       vdd 0 sg13g2_buf_1
xbi6   bi6    0       vdd 0 sg13g2_buf_1
xfi0   fi0    f0_s    vdd 0 sg13g2_buf_1
xfi1   fi1    fl_s    vdd 0 sg13g2_buf_1
xfi2   fi2    fl_s    vdd 0 sg13g2_buf_1
xfi3   fi3    fl_s    vdd 0 sg13g2_buf_1
xfi4   fi4    fl_s    vdd 0 sg13g2_buf_1
xfi5   fi5    fl_s    vdd 0 sg13g2_buf_1
xfi6   fi6    fh_s    vdd 0 sg13g2_buf_1
xfr0   fr0    fr0_s   vdd 0 sg13g2_buf_1
xfr1   fr1    fr1_s   vdd 0 sg13g2_buf_1
xpg0   pg0    vdd     vdd 0 sg13g2_buf_1
xpg1   pg1    pg_s    vdd 0 sg13g2_buf_1
xpg2   pg2    vdd     vdd 0 sg13g2_buf_1
xpg3   pg3    pg_s    vdd 0 sg13g2_buf_1
xbear  early  early_s vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xdut vdd 0 ck upd ring_en bi6 bi5 bi4 bi3 bi2 bi1 bi0 fi6 fi5 fi4 fi3 fi2 fi1 fi0
+ fr1 fr0 pg3 pg2 pg1 pg0 early b6 b5 b4 b3 b2 b1 b0
+ fn126 fn125 fn124 fn123 fn122 fn121 fn120 fn119 fn118 fn117 fn116 fn115 fn114 fn113 fn112 fn111
+ fn110 fn109 fn108 fn107 fn106 fn105 fn104 fn103 fn102 fn101 fn100 fn99 fn98 fn97 fn96 fn95
+ fn94 fn93 fn92 fn91 fn90 fn89 fn88 fn87 fn86 fn85 fn84 fn83 fn82 fn81 fn80 fn79
+ fn78 fn77 fn76 fn75 fn74 fn73 fn72 fn71 fn70 fn69 fn68 fn67 fn66 fn65 fn64 fn63
+ fn62 fn61 fn60 fn59 fn58 fn57 fn56 fn55 fn54 fn53 fn52 fn51 fn50 fn49 fn48 fn47
+ fn46 fn45 fn44 fn43 fn42 fn41 fn40 fn39 fn38 fn37 fn36 fn35 fn34 fn33 fn32 fn31
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pn3 pn2 pn1 pn0 dn retime

* ----------------------------------------------------------------------
* Ring load stand-in
* ----------------------------------------------------------------------
* One small NMOS gate for each fine, proportional and dither line, and a
* band switch gate for each band bit.
.subckt fine_load16 n15 n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 vss
XM15 vss n15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 vss n14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 vss n13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 vss n12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 vss n11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 vss n10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9  vss n9  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8  vss n8  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7  vss n7  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6  vss n6  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5  vss n5  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4  vss n4  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3  vss n3  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2  vss n2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM1  vss n1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM0  vss n0  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

xld7 0     fn126 fn125 fn124 fn123 fn122 fn121 fn120 fn119 fn118 fn117 fn116 fn115 fn114 fn113 fn112 0 fine_load16
xld6 fn111 fn110 fn109 fn108 fn107 fn106 fn105 fn104 fn103 fn102 fn101 fn100 fn99 fn98 fn97 fn96 0 fine_load16
xld5 fn95  fn94  fn93  fn92  fn91  fn90  fn89  fn88  fn87  fn86  fn85  fn84  fn83 fn82 fn81 fn80 0 fine_load16
xld4 fn79  fn78  fn77  fn76  fn75  fn74  fn73  fn72  fn71  fn70  fn69  fn68  fn67 fn66 fn65 fn64 0 fine_load16
xld3 fn63  fn62  fn61  fn60  fn59  fn58  fn57  fn56  fn55  fn54  fn53  fn52  fn51 fn50 fn49 fn48 0 fine_load16
xld2 fn47  fn46  fn45  fn44  fn43  fn42  fn41  fn40  fn39  fn38  fn37  fn36  fn35 fn34 fn33 fn32 0 fine_load16
xld1 fn31  fn30  fn29  fn28  fn27  fn26  fn25  fn24  fn23  fn22  fn21  fn20  fn19 fn18 fn17 fn16 0 fine_load16
xld0 fn15  fn14  fn13  fn12  fn11  fn10  fn9   fn8   fn7   fn6   fn5   fn4   fn3  fn2  fn1  fn0  0 fine_load16

XMlp3 0 pn3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMlp2 0 pn2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlp1 0 pn1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlp0 0 pn0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMld  0 dn  0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlb6 0 b6  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb5 0 b5  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb4 0 b4  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb3 0 b3  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb2 0 b2  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb1 0 b1  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMlb0 0 b0  0 0 sg13_lv_nmos w=2u   l=0.13u ng=1 m=1

* ----------------------------------------------------------------------
* Runs and checks
* ----------------------------------------------------------------------
* Three ring rates: 500 MHz with the four dither windows and the carries
* of the whole code, then 150 MHz and 1.4 GHz over U1 and U2, and the
* ring's top rate where it is set.
* A changing code line must cross mid-rail exactly once, and all lines
* of an update must cross after the same falling edge of ck and before
* the next one. A line that must hold may not reach mid-rail. Failures
* are counted for each rate.
.control
set num_threads=1
let run = 0
let runs = 3 + (ftop gt 0)
while run < runs
  let fails = 0
  if run eq 0
    alterparam tck=2n
    set tstop = 940n
    set tstep = 40p
    let tck = 2e-9
  end
  if run eq 1
    alterparam tck=6.6667n
    set tstop = 72n
    set tstep = 40p
    let tck = 6.6667e-9
  end
  if run eq 2
    alterparam tck=714.3p
    set tstop = 72n
    set tstep = 14p
    let tck = 714.3e-12
  end
  if run eq 3
    let tck = 1/ftop
    let tstep_top = tck/50
    alterparam tck=$&tck
    set tstop = 72n
    set tstep = $&tstep_top
  end
  reset
  save ck early vdd dn pn0 pn1 pn2 pn3 b0 b1 b2 b3 b4 b5 b6
  let i = 0
  while i < 127
    save fn$&i
    let i = i + 1
  end
  tran $tstep $tstop 0 $tstep uic
  let vmid = v(vdd)[length(v(vdd))-1]/2
  let fmhz = 1e-6/tck
  echo
  echo "ck at $&fmhz MHz"
  meas tran tf0 when v(ck)=$&vmid fall=1

  * code updates U1 and U2
  let nu = 1
  while nu <= 2
    let ta = 10e-9 + 20e-9*nu
    let tb = ta + 19.5e-9
    let tfirst = 1
    let tlast = 0
    let kmin = 1e6
    let kmax = -1
    let hold = 0
    let nchg = 0
    let i = 0
    while i < 134
      if i < 127
        let chg = (nu eq 1)*(i eq 63) + (nu eq 2)*(i lt 64)
        let vlo = -1
        let vhi = -1
        let v0 = -1
        meas tran vlo min v(fn$&i) from=$&ta to=$&tb
        meas tran vhi max v(fn$&i) from=$&ta to=$&tb
        meas tran v0 find v(fn$&i) at=$&ta
      else
        let j = i - 127
        let chg = (nu eq 2)*(j lt 2)
        meas tran vlo min v(b$&j) from=$&ta to=$&tb
        meas tran vhi max v(b$&j) from=$&ta to=$&tb
        meas tran v0 find v(b$&j) at=$&ta
      end
      if chg
        let nchg = nchg + 1
        let tx = -1
        if i < 127
          meas tran tx when v(fn$&i)=$&vmid cross=1 from=$&ta to=$&tb
        else
          meas tran tx when v(b$&j)=$&vmid cross=1 from=$&ta to=$&tb
        end
        if tx < 0
          let fails = fails + 1
        else
          let ty = tx + 300e-12
          let va = -1
          let vb = -1
          if i < 127
            meas tran va min v(fn$&i) from=$&ty to=$&tb
            meas tran vb max v(fn$&i) from=$&ty to=$&tb
          else
            meas tran va min v(b$&j) from=$&ty to=$&tb
            meas tran vb max v(b$&j) from=$&ty to=$&tb
          end
          if v0 < vmid
            if va < vmid
              let fails = fails + 1
            end
          else
            if vb > vmid
              let fails = fails + 1
            end
          end
          let k = floor((tx - tf0)/tck)
          if k < kmin
            let kmin = k
          end
          if k > kmax
            let kmax = k
          end
          if tx < tfirst
            let tfirst = tx
          end
          if tx > tlast
            let tlast = tx
          end
        end
      else
        let dev = vhi - vlo
        if dev > hold
          let hold = dev
        end
        if dev > vmid
          let fails = fails + 1
        end
      end
      let i = i + 1
    end
    let edge_to_first_ps = (tfirst - tf0 - kmin*tck)*1e12
    let edge_to_last_ps = (tlast - tf0 - kmin*tck)*1e12
    let spread_ps = (tlast - tfirst)*1e12
    let held_swing_mv = hold*1e3
    let periods_spanned = kmax - kmin
    echo "update U$&nu: $&nchg lines changed"
    print edge_to_first_ps edge_to_last_ps spread_ps periods_spanned held_swing_mv
    if kmax ne kmin
      let fails = fails + 1
    end
    let nu = nu + 1
  end

  * proportional path, early toggles 3 to 7: prop_n changes once, after
  * the rising ck edge that takes early and before the edge after it. The
  * flop clock lags the ck pin by about 0.1 ns, so a toggle just after a
  * pin edge may still be taken by that edge.
  let worst_delay_ps = 0
  let taken_early = 0
  let n = 3
  while n <= 7
    let tearly = -1
    meas tran tearly when v(early)=$&vmid cross=$&n
    let tr = -1
    meas tran tr when v(ck)=$&vmid rise=1 td=$&tearly
    let b = 0
    while b < 4
      let tp = -1
      meas tran tp when v(pn$&b)=$&vmid cross=1 td=$&tearly
      if tp > tr + tck
        let fails = fails + 1
      end
      let tcap = tr
      if tp < tr
        let tcap = tr - tck
        if b eq 0
          let taken_early = taken_early + 1
        end
      end
      let d = (tp - tcap)*1e12
      if d > worst_delay_ps
        let worst_delay_ps = d
      end
      let tp2 = tp + 200e-12
      let vpn = -1
      let vea = -1
      meas tran vpn find v(pn$&b) at=$&tp2
      meas tran vea find v(early) at=$&tp2
      if (vpn gt vmid) eq (vea gt vmid)
        let fails = fails + 1
      end
      let b = b + 1
    end
    let n = n + 1
  end
  echo "prop_n after the rising ck edge that takes early"
  print worst_delay_ps taken_early

  * dither duty over 64 ck cycles, 500 MHz only
  if run eq 0
    let pmin3 = -1
    let pmin1 = -1
    meas tran pmin3 min v(pn3) from=212n to=645n
    meas tran pmin1 min v(pn1) from=212n to=645n
    if pmin3 < vmid
      let fails = fails + 1
    end
    if pmin1 < vmid
      let fails = fails + 1
    end
    let f = 0
    while f < 4
      if f eq 0
        let t1 = 60e-9
      else
        let t1 = 62e-9 + 150e-9*f
      end
      let t2 = t1 + 64*tck
      let av = -1
      meas tran av avg v(dn) from=$&t1 to=$&t2
      let duty = 1 - av/(2*vmid)
      let err = duty - f/4
      echo "frac $&f: dith_n low for $&duty of 64 ck cycles"
      if abs(err) > 0.01
        let fails = fails + 1
      end
      let f = f + 1
    end
  end
  * carries of the whole code, 500 MHz only. The load is counted in
  * units, every fine line and the dither unit below mid-rail. The idle
  * lines all dip by about 10 mV when a line moves, which a sum of the
  * voltages would count as a whole unit.
  * After each load it may not pass the larger of the old and new whole
  * codes with their units, and from four ck cycles after the load the
  * mean over 16 ck cycles (four modulator cycles) must be the new code.
  * U6 and U8 load while the old unit is on, or the case proves nothing.
  if run eq 0
    let units = v(dn) lt vmid
    let i = 0
    while i < 127
      let units = units + (v(fn$&i) lt vmid)
      let i = i + 1
    end
    let nu = 6
    while nu <= 9
      if nu eq 6
        let tu = tu6
        let code_old = 0.75
        let code_new = 1
        let bound = 1
      end
      if nu eq 7
        let tu = tu7
        let code_old = 1
        let code_new = 0.75
        let bound = 1
      end
      if nu eq 8
        let tu = tu8
        let code_old = 0.75
        let code_new = 1.25
        let bound = 2
      end
      if nu eq 9
        let tu = tu9
        let code_old = 1.25
        let code_new = 0.75
        let bound = 2
      end
      let tend = tu + 70e-9 - 1e-9
      let tline = -1
      meas tran tline when v(fn0)=$&vmid cross=1 from=$&tu to=$&tend
      if tline < 0
        let fails = fails + 1
        echo "carry U$&nu: line 1 never moved"
      else
        let peak_units = -1
        meas tran peak_units max units from=$&tu to=$&tend
        let tm1 = tline + 4*tck
        let tm2 = tm1 + 16*tck
        let mean_units = -1
        meas tran mean_units avg units from=$&tm1 to=$&tm2
        let tpre = tline - 500e-12
        let unit_before = -1
        meas tran unit_before find v(dn) at=$&tpre
        let unit_on_before = unit_before lt vmid
        echo "carry U$&nu: $&code_old to $&code_new, bound $&bound units"
        print peak_units mean_units unit_on_before
        if (peak_units < -0.5) + (mean_units < -0.5) + (unit_before < -0.5)
          let fails = fails + 1
          echo "carry U$&nu: a measure failed"
        end
        if peak_units > bound + 0.5
          let fails = fails + 1
        end
        if abs(mean_units - code_new) > 0.05
          let fails = fails + 1
        end
        if (nu eq 6) + (nu eq 8)
          if unit_on_before eq 0
            let fails = fails + 1
          end
        end
      end
      let nu = nu + 1
    end
  end
  echo "failures at $&fmhz MHz"
  print fails
  let run = run + 1
end
.endc

.end
