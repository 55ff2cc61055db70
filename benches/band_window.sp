* band_window: band latch windows against the nodes they protect
* ----------------------------------------------------------------------
* band_window.sp  band latch window timing at fine 0
* ----------------------------------------------------------------------
* Template of jiastride.band_window, which fills in the marked fields and
* runs it in its own folder.
.include @header@
.include sg13g2_stdcell.spice
.include @netlist@
.include @wire@

* ----------------------------------------------------------------------
* Supplies, enable and codes
* ----------------------------------------------------------------------
* The enable and band drivers have their own supply, so the ring's
* supply current is its own. Band bit 0 flips every @toggle@ through a
* kit inverter, a time that no ring period divides, so its moves fall at
* every phase of the ring cycle and the band alternates between @band@ and
* @band_odd@. The other band bits, the fine lines, the proportional lines
* and dither are held.
vdd      vdd      0  {vdd}
vload    vdd_load 0  {vdd}
ven      en_n     0  pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n vdd_load 0 sg13g2_inv_1
vtog     band0_n  0  pulse(0 {vdd} 2n 80p 80p {@toggle@-80p} {2*@toggle@})
xtog     band0    band0_n vdd_load 0 sg13g2_inv_1
vlow     code_low 0  0
vhigh_c  code_high 0 {vdd}
vhigh    fine_off 0  {vdd}

* ----------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------
xring vdd 0 en
+ @b6@ @b5@ @b4@ @b3@ @b2@ @b1@ band0
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off ck_loop ck_out ring_wire cnode=@node_wire@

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
* Probes
* ----------------------------------------------------------------------
* Sense-only copies of the ring's inner nets, whose bracketed names the
* control language cannot read
@probes@

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.options method=trap reltol=1e-4 trtol=1
.tran @max_step@ @stop@ 0 @max_step@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save @saves@
run
wrdata band_window_wave.txt @saves@
quit 0
.endc
.end
