* edge_count_tb
* ----------------------------------------------------------------------
* edge_count_tb.sp  edge counter and its synchroniser on a ring clock
* ----------------------------------------------------------------------
* The netlist of edge_count is written by xschem beside this deck. The
* corner block below is the typical corner. The slow corner sets mos_ss,
* cap_wcs, res_wcs, vdd = 1.14 and temp 125, the fast corner mos_ff,
* cap_bcs, res_bcs, vdd = 1.26 and temp -40. The deck runs at 150 MHz
* and at 1.4 GHz and ends with the number of failed checks, and exits 1
* on a failed check or a failed run.

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd = 1.20

.include sg13g2_stdcell.spice
.include edge_count.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The sample clock is a whole number of ring periods plus 1/16 of one, at
* least 2 ns, so successive samples step through every phase of the ring
* cycle, edges included.
.param fck    = 150e6
.param tck0   = 6n
.param edges  = 64
.param tsmp   = '(ceil(2e-9 * fck) + 0.0625) / fck'
.param tsmp0  = 'tck0 + 0.3n'
.param tstop  = 'tck0 + (edges + 0.5) / fck + 2 * tsmp'
.csparam vddc   = 'vdd'
.csparam tck0c  = 'tck0'
.csparam edgesc = 'edges'
.csparam tsmpc  = 'tsmp'
.csparam tsmp0c = 'tsmp0'
.csparam tstopc = 'tstop'

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ring tap stand-in, as the ring's own output buffer
Vpck pck 0 pulse(0 {vdd} {tck0} 50p 50p {0.5 / fck - 50p} {1 / fck})
Xck1 ckn pck vdd vss sg13g2_inv_1
Xck2 ck  ckn vdd vss sg13g2_inv_2
Cwck ck  vss 12f

* ring enable from the logic, released 1 ns ahead of the first edge
Vpen pen 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Xen  en  pen vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------
Xcount vdd vss ck en q3 q2 q1 q0 edge_count

* ----------------------------------------------------------------------
* Synchroniser and logic pins
* ----------------------------------------------------------------------
* Two kit flops a bit on an asynchronous sample clock stand in for the
* controller's synchroniser on ref_clk. Each output also drives a logic
* input pin and its wire.
Vpsmp psmp 0 pulse(0 {vdd} {tsmp0} 50p 50p {0.5 * tsmp - 50p} {tsmp})
Xsmp1 smpn psmp vdd vss sg13g2_inv_1
Xsmp2 smp  smpn vdd vss sg13g2_inv_1

Xm0 m0 m0_n smp q0 vdd vdd vss sg13g2_dfrbp_1
Xm1 m1 m1_n smp q1 vdd vdd vss sg13g2_dfrbp_1
Xm2 m2 m2_n smp q2 vdd vdd vss sg13g2_dfrbp_1
Xm3 m3 m3_n smp q3 vdd vdd vss sg13g2_dfrbp_1
Xs0 s0 s0_n smp m0 vdd vdd vss sg13g2_dfrbp_1
Xs1 s1 s1_n smp m1 vdd vdd vss sg13g2_dfrbp_1
Xs2 s2 s2_n smp m2 vdd vdd vss sg13g2_dfrbp_1
Xs3 s3 s3_n smp m3 vdd vdd vss sg13g2_dfrbp_1

Xp0 p0 q0 vdd vss sg13g2_inv_1
Xp1 p1 q1 vdd vss sg13g2_inv_1
Xp2 p2 q2 vdd vss sg13g2_inv_1
Xp3 p3 q3 vdd vss sg13g2_inv_1
Cw0 q0 vss 10f
Cw1 q1 vss 10f
Cw2 q2 vss 10f
Cw3 q3 vss 10f

* ----------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------
* The count is read 0.95 ring period after each edge of the stand-in
* source and must equal the number of edges since en rose, modulo 8. A
* synchronised sample, read 0.6 sample period after the edge that
* brought it out, must be a Johnson code within one of the number of
* edges before the edge that took it.
.options method=trap reltol=1e-4

.control
set num_threads=1
let failures = 0
let checks   = 0
foreach frequency 150e6 1.4e9
  alterparam fck = $frequency
  reset
  let period = 1 / $frequency
  let step   = 5e-12
  let tmax   = period / 50
  tran $&step $&tstopc 0 $&tmax
  if length(time) lt 100
    echo "edge_count_tb: run at $frequency Hz failed"
    quit 1
  end
  linearize v(q0) v(q1) v(q2) v(q3) v(s0) v(s1) v(s2) v(s3)
  let half = $&vddc / 2

  * count after every edge
  let count_fail = 0
  let k = 1
  while k le $&edgesc
    let i  = floor(($&tck0c + (k - 0.05) * period) / step + 0.5)
    let m  = k % 8
    let e0 = (m le 4) * (0 lt m) + (m gt 4) * (0 ge m - 4)
    let e1 = (m le 4) * (1 lt m) + (m gt 4) * (1 ge m - 4)
    let e2 = (m le 4) * (2 lt m) + (m gt 4) * (2 ge m - 4)
    let e3 = (m le 4) * (3 lt m) + (m gt 4) * (3 ge m - 4)
    let b0 = v(q0)[i] gt half
    let b1 = v(q1)[i] gt half
    let b2 = v(q2)[i] gt half
    let b3 = v(q3)[i] gt half
    let wrong = (b0 ne e0) + (b1 ne e1) + (b2 ne e2) + (b3 ne e3)
    let count_fail = count_fail + (wrong gt 0)
    let k = k + 1
  end

  * synchronised samples
  let sync_fail = 0
  let sync_off  = 0
  let samples   = 0
  let j = 0
  let t_read = $&tsmp0c + 1.6 * $&tsmpc
  while t_read lt $&tstopc - 2 * step
    let t_take = $&tsmp0c + j * $&tsmpc
    let i  = floor(t_read / step + 0.5)
    let b0 = v(s0)[i] gt half
    let b1 = v(s1)[i] gt half
    let b2 = v(s2)[i] gt half
    let b3 = v(s3)[i] gt half
    let ones  = b0 + b1 + b2 + b3
    let value = b0 * ones + (1 - b0) * ((8 - ones) % 8)
    let e0 = (value le 4) * (0 lt value) + (value gt 4) * (0 ge value - 4)
    let e1 = (value le 4) * (1 lt value) + (value gt 4) * (1 ge value - 4)
    let e2 = (value le 4) * (2 lt value) + (value gt 4) * (2 ge value - 4)
    let e3 = (value le 4) * (3 lt value) + (value gt 4) * (3 ge value - 4)
    let invalid = (b0 ne e0) + (b1 ne e1) + (b2 ne e2) + (b3 ne e3)
    let passed  = floor((t_take - $&tck0c - 25e-12) / period) + 1
    let passed  = passed * (passed gt 0)
    let offset  = (value - passed % 8 + 8) % 8
    let bad     = (invalid gt 0) + ((offset ne 0) * (offset ne 1) * (offset ne 7))
    let sync_fail = sync_fail + (bad gt 0)
    let sync_off  = sync_off + (offset ne 0)
    let samples   = samples + 1
    let j = j + 1
    let t_read = t_read + $&tsmpc
  end

  echo "fck = $frequency Hz: count wrong after $&count_fail of $&edgesc edges, sample invalid or off by more than one in $&sync_fail of $&samples, off by one in $&sync_off"
  let failures = failures + count_fail + sync_fail
  let checks   = checks + $&edgesc + samples
end
echo "edge_count_checks = $&checks"
echo "edge_count_failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
