* clock_gate_tb
* ----------------------------------------------------------------------
* clock_gate_tb.sp  asynchronous enable at twelve phases, no runt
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
.include clock_gate.spice
.include out_buf.spice

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* en toggles every 8 1/12 ck periods, so its rising edges fall at six
* phases of ck and its falling edges at six others.
.param tck = 1.6667n
.param tg  = {(8 + 1/12)*tck}
.param t0  = {10*tck + 0.03*tck}
.param te  = 100p

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------
* Ring tap and logic stand-ins
* ----------------------------------------------------------------------
Vck   ck_s 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
xinv  ck_i ck_s vdrv 0 sg13g2_inv_1
xbuf  ck   ck_i vdrv 0 sg13g2_buf_1

Ven   en_s 0 pwl(0 0
+  {t0+0*tg}  0      {t0+0*tg+te}  {vdd}  {t0+1*tg}  {vdd}  {t0+1*tg+te}  0
+  {t0+2*tg}  0      {t0+2*tg+te}  {vdd}  {t0+3*tg}  {vdd}  {t0+3*tg+te}  0
+  {t0+4*tg}  0      {t0+4*tg+te}  {vdd}  {t0+5*tg}  {vdd}  {t0+5*tg+te}  0
+  {t0+6*tg}  0      {t0+6*tg+te}  {vdd}  {t0+7*tg}  {vdd}  {t0+7*tg+te}  0
+  {t0+8*tg}  0      {t0+8*tg+te}  {vdd}  {t0+9*tg}  {vdd}  {t0+9*tg+te}  0
+  {t0+10*tg} 0      {t0+10*tg+te} {vdd}  {t0+11*tg} {vdd}  {t0+11*tg+te} 0)
xben  en   en_s vdrv 0 sg13g2_buf_1

* ring_en rises 0.2 ns before the first ck edge, as the ring starts
Vren  ren_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbren ring_en ren_s vdrv 0 sg13g2_buf_1

* ----------------------------------------------------------------------
* Device and its real load
* ----------------------------------------------------------------------
xdut  vdd 0 ck en ring_en gck clock_gate
xobuf vdd 0 gck clk_tile out_buf
XCload clk_tile 0 cap_cmim w=11.5u l=11.5u

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* At 600 MHz and at 1.4 GHz: every high pulse of gck at mid-rail lasts
* at least 40 % of the ck period, gck crosses 10 % and 90 % of the
* supply as often as mid-rail (no runt), and it stays low after the last
* disable.
.control
set num_threads=1
let fails = 0
let run = 0
while run < 2
  if run eq 0
    alterparam tck=1.6667n
    let tck = 1.6667e-9
  else
    alterparam tck=714.3p
    let tck = 714.3e-12
  end
  reset
  let tstop = 10*tck + 12*(8 + 1/12)*tck + 10*tck
  tran 5p $&tstop
  let vs = v(vdd)[0]
  let vmid = vs/2
  let np = length(v(gck))
  let above = v(gck) gt vmid
  let rises_mid = mean(above[1,np-1] gt above[0,np-2])*(np-1)
  let above = v(gck) gt 0.1*vs
  let rises_low = mean(above[1,np-1] gt above[0,np-2])*(np-1)
  let above = v(gck) gt 0.9*vs
  let rises_high = mean(above[1,np-1] gt above[0,np-2])*(np-1)
  let shortest = 1
  let n = 1
  while n <= rises_mid
    meas tran tr when v(gck)=$&vmid rise=$&n
    meas tran tf when v(gck)=$&vmid fall=1 td=$&tr
    if tf - tr < shortest
      let shortest = tf - tr
    end
    let n = n + 1
  end
  let tlast = tstop - 5*tck
  meas tran gck_after_last_disable max v(gck) from=$&tlast to=$&tstop
  let fmhz = 1e-6/tck
  let shortest_pct = shortest/tck*100
  echo
  echo "ck at $&fmhz MHz"
  print rises_mid rises_low rises_high shortest_pct gck_after_last_disable
  if shortest_pct < 40
    let fails = fails + 1
  end
  if rises_low ne rises_mid
    let fails = fails + 1
  end
  if rises_high ne rises_mid
    let fails = fails + 1
  end
  if gck_after_last_disable > 0.1*vs
    let fails = fails + 1
  end
  let run = run + 1
end
echo
print fails
.endc

.end
