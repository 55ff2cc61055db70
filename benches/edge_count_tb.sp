* edge_count_tb
* ----------------------------------------------------------------------
* edge_count_tb.sp  edge count taken by ref_clk at stepped phases
* ----------------------------------------------------------------------
* The netlists of edge_count, divider and sa_flop are written by xschem
* beside this deck. The corner block below is the typical corner. The
* slow corner sets mos_ss, cap_wcs, res_wcs, vdd = 1.14 and temp 125, the
* fast corner mos_ff, cap_bcs, res_bcs, vdd = 1.26 and temp -40. With
* cell = 0 the deck judges the earlier cell, sampled by ref_clk directly,
* whose netlist beside the deck must then wrap it in the same pins with
* the strobe left open. The deck runs
* at 150 MHz, 600 MHz and 1.4 GHz, ends with the number of misreads, and
* exits 1 on a misread or a failed run.

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd = 1.20

.param cell = 1

.include sg13g2_stdcell.spice
.include edge_count.spice
.include divider.spice
.include sa_flop.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The reference period is 20 ns plus 1/phases of a ring period, so its
* rising edge steps through a whole ring cycle in phases periods.
.param fck     = 150e6
.param phases  = 20
.param periods = 'phases + 2'
.param tck0    = 6n
.param tref    = '20n + 1 / (fck * phases)'
.param tref0   = 8n
.param tstop   = 'tref0 + (periods + 1.5) * tref'
.csparam vddc     = 'vdd'
.csparam cellc    = 'cell'
.csparam tck0c    = 'tck0'
.csparam trefc    = 'tref'
.csparam periodsc = 'periods'
.csparam tstopc   = 'tstop'

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ring tap stand-in, as the ring's own output buffer
Vpck pck 0 pulse(0 {vdd} {tck0} 50p 50p {0.5 / fck - 50p} {1 / fck})
Xck1 ckn pck vdd vss sg13g2_inv_1
Xck2 ck  ckn vdd vss sg13g2_inv_2
Cwck ck  vss 12f

* reference receiver stand-in
Vpref pref 0 pulse(0 {vdd} {tref0} 100p 100p {0.5 * tref - 100p} {tref})
Xrf1  refn    pref vdd vss sg13g2_inv_1
Xrf2  ref_clk refn vdd vss sg13g2_inv_4
Cwref ref_clk vss 20f

* ring enable from the logic, released 1 ns ahead of the first edge
Vpen pen 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Xen  en  pen vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Divider, decision flop and counter
* ----------------------------------------------------------------------
* N = 6; only the strobe matters here, and tc loads sa_flop as in the core
Xdiv vdd vss ck ref_clk vss vdd vdd vss tc strobe divider
Xsa  vdd vss ref_clk tc early sa_flop
Xel  el early vdd vss sg13g2_inv_1
Cwtc tc vss 4f
Cwst strobe vss 8f

Xcount vdd vss ck en strobe q3 q2 q1 q0 edge_count
Cw0 q0 vss 10f
Cw1 q1 vss 10f
Cw2 q2 vss 10f
Cw3 q3 vss 10f

* ----------------------------------------------------------------------
* Controller's first flops
* ----------------------------------------------------------------------
* A buffer pair and 30 fF stand in for the controller's clock tree.
Xtr1  rck     ref_clk vdd vss sg13g2_buf_1
Xtr2  clk_ctl rck     vdd vss sg13g2_buf_4
Cwtr  clk_ctl vss 30f

Xs0 s0 s0_n clk_ctl q0 vdd vdd vss sg13g2_dfrbp_1
Xs1 s1 s1_n clk_ctl q1 vdd vdd vss sg13g2_dfrbp_1
Xs2 s2 s2_n clk_ctl q2 vdd vdd vss sg13g2_dfrbp_1
Xs3 s3 s3_n clk_ctl q3 vdd vdd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------
* Each rise of the strobe follows edge k, the first rising ck edge at
* which the divider sees the restart, and E is the number of rising ck
* edges up to and including edge k. The strobe must fall after edge
* k + 1. The value that the controller's flop takes on the next
* reference edge must be the Johnson code of E + 1 (captured cell). The
* earlier cell's value taken on the same reference edge must be that of
* E - 1, the edges before the divider's first counted one, or ctrl and
* divider disagree about the period, which is a misread. Values are read
* half a reference period after the edge that took them. The capture's
* margins are the capture clock's delay after edge k + 1 less the
* count's delay after a ck edge, and one ring period less that.
* The default reltol of 1e-3 keeps the edge times of 1e-4 within 0.5 ps
* at 1.4 GHz and runs eight times faster at 150 MHz.
.options method=trap reltol=1e-3

.control
set num_threads=1
let misreads = 0
let samples  = 0
let strobe_faults = 0
foreach frequency 150e6 600e6 1.4e9
  alterparam fck = $frequency
  reset
  let period = 1 / $frequency
  let tmax   = period / 50
  tran 5p $&tstopc 0 $&tmax
  if length(time) lt 100
    echo "edge_count_tb: run at $frequency Hz failed"
    quit 1
  end
  let half = $&vddc / 2

  * ring tap, count and clock tree delays
  let dck = -1
  meas tran dck trig v(pck) val=$&half rise=1 targ v(ck) val=$&half rise=1
  let dtree = -1
  meas tran dtree trig v(ref_clk) val=$&half rise=2 targ v(clk_ctl) val=$&half rise=2
  if (dck lt 0) or (dtree lt 0)
    echo "edge_count_tb: no ck or clock tree edge at $frequency Hz"
    quit 1
  end
  let dcount = 0
  if $&cellc eq 1
    let dcount = -1
    meas tran dcount trig v(ck) val=$&half rise=1 targ v(xcount.c0) val=$&half rise=1
    if dcount lt 0
      echo "edge_count_tb: no count edge at $frequency Hz"
      quit 1
    end
  end

  let wrong     = 0
  let faults    = 0
  let checked   = 0
  let gap_min   = 1
  let early_min = 1
  let late_min  = 1
  let j = 1
  while j le $&periodsc
    let tr = -1
    meas tran tr when v(ref_clk)=$&half rise=$&j
    let tsr = -1
    meas tran tsr when v(strobe)=$&half rise=1 td=$&tr
    let tsf = -1
    meas tran tsf when v(strobe)=$&half fall=1 td=$&tsr
    if (tr lt 0) or (tsr le tr) or (tsf le tsr)
      let faults = faults + 1
      let j = j + 1
      continue
    end
    let edges  = floor((tsr - $&tck0c - dck) / period) + 1
    let fall_k = floor((tsf - $&tck0c - dck) / period) + 1
    let faults = faults + (fall_k ne edges + 1)
    let tk1    = $&tck0c + dck + edges * period

    * capture clock of the captured cell
    if $&cellc eq 1
      let tcap = -1
      meas tran tcap when v(xcount.capture)=$&half rise=1 td=$&tsr
      if tcap le tsr
        let faults = faults + 1
      else
        let early = tcap - tk1 - dcount
        let late  = period - early
        let early_min = (early lt early_min) ? early : early_min
        let late_min  = (late lt late_min) ? late : late_min
        let gap_min   = (tcap - tr lt gap_min) ? tcap - tr : gap_min
      end
    end

    * the value taken on the next reference edge, or on this one
    let taken = tr + $&trefc * $&cellc
    let tread = taken + 0.5 * $&trefc
    if tread lt $&tstopc
      let b0 = -1
      let b1 = -1
      let b2 = -1
      let b3 = -1
      meas tran b0 find v(s0) at=$&tread
      meas tran b1 find v(s1) at=$&tread
      meas tran b2 find v(s2) at=$&tread
      meas tran b3 find v(s3) at=$&tread
      let m  = (edges - 1 + 2 * $&cellc) % 8
      let e0 = (m le 4) * (0 lt m) + (m gt 4) * (0 ge m - 4)
      let e1 = (m le 4) * (1 lt m) + (m gt 4) * (1 ge m - 4)
      let e2 = (m le 4) * (2 lt m) + (m gt 4) * (2 ge m - 4)
      let e3 = (m le 4) * (3 lt m) + (m gt 4) * (3 ge m - 4)
      let bad = ((b0 gt half) ne e0) + ((b1 gt half) ne e1) + ((b2 gt half) ne e2) + ((b3 gt half) ne e3)
      let bad = bad + (b0 lt -0.5) + (b1 lt -0.5) + (b2 lt -0.5) + (b3 lt -0.5)
      let wrong   = wrong + (bad gt 0)
      let checked = checked + 1
      if bad gt 0
        let phase = (tr - $&tck0c - dck) / period
        let phase = phase - floor(phase)
        echo "misread at $frequency Hz, reference edge $&j, $&phase cycle after a rising ck edge"
      end
    end
    let j = j + 1
  end

  echo "fck = $frequency Hz: misreads $&wrong of $&checked, strobe faults $&faults, clock tree $&dtree s"
  if $&cellc eq 1
    echo "fck = $frequency Hz: capture $&early_min s after the count settles and $&late_min s before it changes, at least $&gap_min s after ref_clk"
  end
  let misreads = misreads + wrong
  let samples  = samples + checked
  let strobe_faults = strobe_faults + faults
end
echo "edge_count_samples = $&samples"
echo "edge_count_strobe_faults = $&strobe_faults"
echo "edge_count_misreads = $&misreads"
if (misreads gt 0) or (strobe_faults gt 0) or (samples lt 60)
  quit 1
end
quit 0
.endc
.end
