# Band hop: band switches turn while their nodes are high

## 1 Bench

The band hop bench (`benches/band_hop.sp`, run by `python3 -m jiastride.band_hop`) runs the analog core of `spice/jiastride_analog.spice` with clk_tile into 200 fF, a 50 MHz reference and N = 6. Every code bit and the update toggle come from kit inverters, and they change 0.5 ns after a falling reference edge, as ctrl drives them. Four updates are made: band 63 with fine 120, the hop to band 64 with fine 100, the hop back to band 63 with fine 120, and fine 116, which gives the local fine step. Each code is held for whole reference periods, enough for at least 15 ring cycles at the corner's estimated frequency.

The bench judges every pulse of clk_tile from two ring cycles before each load to four after it against the median high and low time of the steady cycles before the hop. A pulse is a runt when it is shorter than 40 % of the steady half period, when it does not come within 10 % of its rail, or when it falls back by more than 25 % of the supply inside its flat part. A hop can change a half period by the band step and the fine change (a few per cent), and the clock gate's shortest pulse is 48 % of the period, so 40 % flags only a pulse that the ring did not make. The flat part of a steady pulse already rings by 130 to 150 mV at typ, which sets the 25 % bound.

The frequency of each code is the mean over the steady cycles, which start four cycles after the load. The hop's frequency step is given in fine units of the step from fine 120 to 116 on band 63.

## 2 Failure

In the ring cell as first built, retime drove each band line straight to the switches of that bit on all seven stage nodes, so every switch of a bit turned at the same instant. At typ (run `build/band_hop/typ`, schematic, 2395 s) the band lines moved about 0.1 to 0.7 ns after the load strobe, while stages 0, 2 and 4 (and 5 or 6 for some bits) were high. In all, 27 of the 49 switches turned while their node was high on the hop up and 28 on the hop down.

A switch that turns on over a high node pulls the node down by the charge of its floating plate, which the node's swing had lifted to about +1.1 V. Stage 2, which held high throughout the hop up, fell from 1.20 to 0.78 V. No runt reached clk_tile (shortest half period 92 % of the steady one), but the period of the hop cycle moved by -4.2 % on the hop up and +5.8 % on the hop down. The small bits switched within 0.1 ns of each other and bit 6 over 0.5 ns, so for part of that cycle the ring carried almost no band load on the hop up and almost all of it on the hop down.

A switch that turns off over a high node leaves its capacitor charged to the supply. The next fall of the node drives the plate below ground, where the off switch conducts and clamps it at about -0.35 V. The off capacitance then depends on the node's level at the instant of the hop. Back on band 63 with fine 120 after the two hops, the ring ran 0.072 % (1.8 fine units) slower than before them.

## 3 Design

### 3.1 Trial of a fix

In a trial copy of the ring cell, each node had its own gate line for every band bit, fed from band[b] through a transmission gate whose PMOS gate is the node and whose NMOS gate is the node's tap. The gate opens only while the node is low, so each switch turns in its own node's low phase, whatever the phase of the retime load. The ports of ring and retime are unchanged. The 49 gates add 98 devices to the ring, an estimated 3 fF of PMOS gate on every node and 2 fF of NMOS gate on every tap, with widths that follow the switch gate each line carries (0.15 um on bits 0 to 3, up to 0.5 um and 1.0 um on bit 6).

The results of the bench with the trial cell are given in Table 1 (schematic, run folders `build/band_hop_fix/<corner>`).

| Figure | typ | slow | fast |
|---|---|---|---|
| Frequency, band 63 fine 120 | 276.86 MHz | 182.54 MHz | 414.97 MHz |
| Frequency, band 64 fine 100 | 275.41 MHz | 181.13 MHz | 414.06 MHz |
| Fine step at band 63 (fine 116 to 120) | 0.0397 % | 0.0336 % | 0.0485 % |
| Hop up, in fine units (positive is faster) | -13.2 | -23.0 | -4.5 |
| Hop down, in fine units | +13.3 | +23.1 | +4.5 |
| Band 63 after both hops against before | +0.0001 % | -0.0036 % | +0.0005 % |
| Runts on clk_tile, hop up / down | 0 / 0 | 0 / 0 | 0 / 0 |
| Shortest half period, hop up / down | 95.4 / 99.3 % | 95.0 / 99.1 % | 97.3 / 99.3 % |
| Longest half period, hop up / down | 100.6 / 105.8 % | 100.9 / 102.9 % | 102.3 / 107.3 % |
| Largest period step, hop up / down | -2.1 / +2.6 % | -2.4 / +1.2 % | +1.3 / +3.3 % |
| Switch gates that moved through 0.2 to 0.8 of the supply while their node was above mid-rail, hop up / down | 2 / 2 | 2 / 1 | 2 / 2 |
| Wall time | 2386 s | 2593 s | 2342 s |

The return error is gone and the period steps of the hop cycle are halved. The osc bench at typ and 1.14 V with the trial cell (`signoff sim`, schematic) read a band overlap of 4.199 % and a fine range of 5.414 %, against 4.17 % and 5.40 % before, and at fast 3.808 % and 4.669 %, against 3.84 % and 4.67 %. In the hop bench band 63 with fine 120 runs 0.93 % slower than in the ring cell.

The trial cell was not taken into the ring. The whole-loop lock bench at typ with it (`signoff sim`, schematic) read lock_ok = 0, because the bench's preset start (band 25, fine 58 at N = 10) is placed for the present ring and the trial ring runs about 1 % slower there. The model bench with it met every row at typ and fast, but the worst wake at fast took 1.98 us against 2 us (1.90 us with the present ring). At every corner the band lines changed just as stage 6 left its low phase, and at typ the gate lines of bits 5 and 6 on that node reached only 0.6 to 0.7 V before the transmission gate closed, held there through the high phase and finished at the next low phase, which is the count in Table 1. The gate line of an off bit floated while its node was high, and the switch's own gate-drain overlap lifted it by up to 0.2 V each cycle.

### 3.2 Node-gated latches

The ring cell now takes the trial's gating with three changes: a window that closes two stages before the node rises, a latch with a keeper on every gate line, and windows held open while the ring is stopped. Each band switch now has its own gate line bgate<b>[j], driven by an inverter from a latch. The latch follows band[b] through a pass gate only while the window of its node is open, so a switch turns in its own node's low phase whatever the phase of the retime load. The ports of ring and retime are unchanged. The added parts are listed in Table 2.

| Part | Count | Devices | Sizes (W / L in um) | Load it adds |
|---|---|---|---|---|
| band inverter (band to band_n) | 7, one a bit | 14 | 1.0 / 0.13 P, 0.5 / 0.13 N | 2.6 fF on each band line, against up to 90 fF of switch gates before |
| en inverter (en to en_n) | 1 | 2 | 0.6 / 0.13 P, 0.3 / 0.13 N | one gate on en |
| window AOI and inverter (win_n, win) | 7, one a node | 56 | AOI 0.6 P, 0.45 N series, 0.3 N; inverter 0.6 / 0.3 | two window inputs on every tap, about 5 fF |
| pass gate into sgate | 49 | 98 | 0.3 / 0.13 N and P | |
| clocked keeper from bgate to sgate | 49 | 196 | 0.3 / 0.13 P, 0.15 / 0.13 N | |
| gate driver (sgate to bgate) | 49 | 98 | bits 0 to 3 0.3 / 0.15, bit 4 0.6 / 0.3, bit 5 1.2 / 0.6, bit 6 2.4 / 1.2 | |

The window of node j is open while stage[j] and stage[j-2] are both low, or while en is low. It is an AOI gate on tap[j], tap[j-2] and en_n, followed by an inverter. It opens as stage[j] falls and closes as stage[j-2] rises, which is two stage delays before stage[j] rises, so a line that moves as the window closes still has those two stage delays to settle while the node is low. The pass gate closes an estimated 90 ps after stage[j-2] rises at typ (tap, AOI and inverter, not measured). At band 63 two stage delays are 516 ps at typ and 344 ps at fast, and at 600 MHz, the fastest served code, 238 ps. The window is about five stage delays long.

While en is low the ring nodes stand still (stage[0] high, odd nodes low), and every window is open, so the latches follow band as the direct lines did. A code written in standby is then in every node's bank at the wake, and the first cycle runs on it. A window that opened only in the node's low phase would leave nodes 0, 1, 2, 4 and 6 on the code from before standby (at power-up, every bit on) until their first low phase after the wake, and the slow-gear start of the lock bench depends on that first cycle to a few hundredths of a cycle. A bit written off in standby over a high node keeps the clamped plate of section 2 until it is next switched on, as before.

The keeper is a clocked inverter from bgate back to sgate, off while the window is open and on while it is shut. band_n never fights it, and a level that the closing window left part way is restored within an estimated 100 ps, inside the two stage delays. The gate driver keeps every switch gate at a rail in both phases, so the gate of an off bit no longer floats while its node is high.

The ring nodes carry no new device. Each tap drives two window inputs, about 5 fF, which delays ck_loop by 23 ps (rising) and 25 ps (falling) and ck_out by 23 ps from their stage nodes at typ, band 25 and fine 58 (`ring_tune.sp` with the delays added, run folders `build/preset/old/tapdelay` and `build/preset/new2/tapdelay`, schematic, 147 and 137 ps before); the dummy taps keep the seven node loads matched. The wire estimates are 10 fF on each band_n and on en_n (about 100 um past the seven banks) and 3 fF on each win and win_n (45 um along a node's bank); sgate and bgate are local (under 0.5 fF, not drawn). Junction areas follow the kit's pre-layout rule from w and ng. The added cells are the same for every node, so the bank of each node is drawn once and repeated.

### 3.3 Attempts

A first draft of the cell had windows on tap[j] and tap[j-2] alone and a plain keeper inverter (0.15 / 0.5 um) in place of the clocked one. A ring_tune run at typ, band 25 and fine 56 to 60 (run folders `build/preset/new/f56` to `f60`, schematic) showed every gate line at the written code. It was changed before any hop run, for two reasons found on reading the draft. While the ring is stopped only nodes 3 and 5 have both nodes low, so the other five banks would have started a wake on the code from before standby, at power-up every bit on. A level left part way by the closing window would have been restored by the weak keeper over an estimated 400 ps, longer than the two stage delays at typ. Section 3.2 is the second design, and the only one run in the benches below.

## 4 Use

The cell needs no change in ctrl, retime or the core. A band code reaches every node's bank within one ring cycle of the retime load, each node in its own low phase, so the cycle that carries the load can run with the new fine code and part of the old band. That cycle's period can then move by up to the hop's fine change (20 units, about 0.8 % at typ), against -4.2 % and +5.8 % with the direct lines. A code written while the ring is stopped is in every bank at the wake.

## 5 Results

### 5.1 Band hop

The results of the band hop bench with the node-gated cell are given in Table 3 (schematic, `python3 -m jiastride.band_hop --corners typ,slow,fast --jobs 3`, run folders `build/band_hop_gated/<corner>`). A switch is counted as moving while its node is high when its gate line passes from 0.2 to 0.8 of the supply while the node is above mid-rail.

| Figure | typ | slow | fast |
|---|---|---|---|
| Frequency, band 63 fine 120 | 279.52 MHz | 184.09 MHz | 419.52 MHz |
| Frequency, band 64 fine 100 | 277.96 MHz | 182.63 MHz | 418.40 MHz |
| Fine step at band 63 (fine 116 to 120) | 0.0395 % | 0.0334 % | 0.0486 % |
| Hop up, in fine units (positive is faster) | -14.1 | -23.8 | -5.5 |
| Hop down, in fine units | +14.1 | +23.8 | +5.3 |
| 63/64 band step, in fine units | 34.1 | 43.8 | 25.4 |
| Band 63 after both hops against before | -0.0067 % | -0.0058 % | -0.0109 % |
| Runts on clk_tile, hop up / down | 0 / 0 | 0 / 0 | 0 / 0 |
| Shortest half period, hop up / down | 99.8 / 99.4 % | 99.9 / 99.2 % | 99.8 / 99.7 % |
| Longest half period, hop up / down | 100.6 / 100.1 % | 100.8 / 100.0 % | 100.3 / 100.3 % |
| Largest period step, hop up / down | +0.56 / -0.55 % | +0.80 / -0.79 % | +0.27 / -0.26 % |
| Switches that moved while their node was high, hop up / down | 0 / 0 | 0 / 0 | 0 / 0 |
| Highest node voltage while a switch gate moved | 0.02 V | 0.02 V | 0.03 V |
| Wall time | 1862 s | 2203 s | 1853 s |

No switch moves while its node is high, and the highest node voltage during any gate movement is 30 mV, so every switch turns at the bottom of its node's low phase. The largest period step is now the hop's own frequency step, reached over two cycles. The 63/64 step is found as 20 fine units less the hop, so it takes the fine step at fine 116 to 120 as the unit. In the band 63 segments the ring runs 0.96 % faster at typ than the trial cell did (279.52 against 276.86 MHz), because the nodes carry no new gate.

Band 63 returns within 0.011 % (0.22 fine units at fast), against 0.072 % (1.8 units) with the direct lines. The rest is a smaller form of the same memory. An on switch carries its share of the node current, so its plate swings by about ±50 mV around ground, and the plate of a bit switched off keeps the level of that instant. At typ the bit-6 plates reached -0.043 to -0.027 V at their lowest after the hop back, against -0.036 to -0.005 V before the hops, when the bit had been off since the supply ramp.

### 5.2 Tuning range

The osc bench with the node-gated cell at 1.14 V gave the figures in Table 4 (schematic, `python3 -m jiastride.osc` with the corner's signoff header, run folders `build/osc_gated/<corner>`; the same runs under `signoff sim` at typ and fast ran past their 10-minute limit and gave no value while eight to ten simulations shared the machine, section 7). The figures before the change are those of the CI run in the README.

| Figure at 1.14 V | typ | slow | fast | Before (typ / slow / fast) |
|---|---|---|---|---|
| Lowest frequency (f_low) | 147.05 MHz | 105.68 MHz | 205.58 MHz | 147.0 / 105.7 / 205.5 MHz |
| Highest frequency (f_high) | 941.29 MHz | 741.00 MHz | 1188.30 MHz | 937.6 / 738.2 / 1183.3 MHz |
| Least band overlap (overlap_min) | 4.175 % | 4.370 % | 3.848 % | 4.17 / 4.41 / 3.84 % |
| Least fine range (fine_range_min) | 5.400 % | 6.477 % | 4.677 % | 5.40 / 6.47 / 4.67 % |
| Wall time, one core | 7.7 min | 5.8 min | 8.9 min | |

Every row stays met with the same margins. At the supplies of the two reach rows the highest frequency at slow and 1.12 V was 715.03 MHz (712.3 MHz before) and the lowest at fast and 1.26 V 249.49 MHz (249.4 MHz before), run folders `build/osc_gated/slow_1.12` and `build/osc_gated/fast_1.26`. f_high rises by 0.4 to 0.6 %, in the direction of the 0.1 % of section 5.3; the cause was not traced. The stage-0 plates of off bits still reach -0.33 to -0.39 V in this bench. It starts from an operating point with en low, where stage 0 rests high over plates at 0 V, and bits that stay off from there keep that clamp; the bench does not tell them apart from bits switched off later.

### 5.3 Preset of the lock bench

The lock bench's preset start was placed 1.6 fine units fast of the lock point at band 25 and N = 10, with the ring started from standby (design note on the slow-gear start). The same rule was applied to the new ring from a short run of the ring cell alone: `ring_tune.sp` at typ and 1.2 V, band 25, started from zero with a 10 ns supply ramp (uic) as the lock bench is, and en raised at 15 ns (run folders `build/preset/old/uic58` and `build/preset/new2/uic58`, schematic). The results are given in Table 5.

| Ring | Fine 56 | Fine 58 | Fine 60 |
|---|---|---|---|
| Direct band lines, started from zero | | 501.338 MHz | |
| Node-gated, started from zero | | 501.811 MHz | |
| Direct band lines, from the operating point | 501.092 MHz | 500.405 MHz | 499.693 MHz |
| Node-gated, from the operating point | 501.588 MHz | 500.885 MHz | 500.169 MHz |

The fine step there is 0.355 MHz (0.071 %) a unit for both rings. At the same codes the node-gated ring runs 0.094 % faster from zero and 0.096 % faster from the operating point, 1.3 fine units; the cause was not traced. The preset that keeps the start 1.6 units fast is therefore fine 59.3, and fine 59 was taken (tests/cases/lock_regs.txt), 0.3 units faster than the old start. Band 25, N = 10 and the reference's high time of 9.55 ns are unchanged. The start from the operating point reads 0.19 % slower than the start from zero on the direct lines, the clamped plates of section 2 on the nodes that rest high.

The whole-loop lock bench at typ with the new ring and fine 59 (`signoff sim ... lock --corner typ`, run folder `build/signoff/ring-lock`, schematic, 44 minutes) gave lock_ok = 1, lock at 0.800 us (the earliest the window allows), lock held for 7 periods to the end of the run and a mean error of 0.0118 %.

### 5.4 Faults

Both ring fault patches still apply to the new ring.sch (`git apply --check`), because the new devices follow the fine bank in the file and the switch gates change only their labels. ring_fine_half_width was applied to a scratch copy (`build/fault_half_width`), its netlist made, and the osc bench run at slow and 1.14 V on it (`build/fault_half_width/run_slow`): fine_range_min read 3.423 % against the limit of 4 % (3.42 % on the ring before the change), so the fault is still caught, with an overlap of 1.221 %. ring_fine_min_length was not run.

## 6 Band step of the controller

ctrl moves the fine code by 20 units on a hop (BAND_STEP), and its new calibration measures the step instead. The band step in fine units of the node-gated ring is given in Table 6. The 63/64 step comes from the band hop bench (Table 3, unit the fine step at fine 116 to 120 on band 63, at 1.20, 1.14 and 1.26 V). The mean step comes from the osc bench at 1.14 V (Table 4), as the fine-0 frequency ratio of the first and last measured serving bands a code, over the mean fine unit of the serving bands (their fine range over 127 codes).

| Band step in fine units | typ | slow | fast |
|---|---|---|---|
| 63/64 carry (band hop bench) | 34.1 | 43.8 | 25.4 |
| Mean over the serving bands (osc bench) | 29.2 (bands 10 to 52) | 33.4 (bands 2 to 32) | 23.7 (bands 23 to 82) |
| Carries against the local mean step (osc bench) | 1.07 to 1.19 | 1.14 to 1.23 | 1.03 to 1.13 |

The fine element is a MOS gate, whose capacitance follows process and temperature, and the band unit a MIM capacitor, so the ratio moves with the corner. The figures of the trial cell (Table 1) were 33, 43 and 25 units at the carry.

## 7 Open points

The osc bench took 5.8 to 8.9 minutes a supply on one core (Table 4) against 2.7 to 4.2 minutes before (README, bench times), close to its 10-minute limit, and the same runs under `signoff sim` at typ and fast did not finish in 10 minutes while eight to ten simulations shared the machine. The cell adds 464 devices and 232 nodes to the ring's 264 devices. The fine bench, run the same way (`python3 -m jiastride.fine_bench`, run folders `build/fine_gated/typ` and `build/fine_gated/fast`, schematic), read a largest fine step of 0.0942 % at typ and 0.0798 % at fast (0.0955 % and 0.0761 % before, limit 0.15 %) and took 12.5 and 14.7 minutes on one core, against 8.8 and 9.3 minutes before and its 15-minute limit. Both benches are at risk of their limits in CI until the limits or the cell's simulation cost change.

In the three hop runs the band lines changed as stage 6 rose, the instant at which the window of node 1 closes, and node 1 took the new code in that window each time (its gates moved with those of node 3). A change of retime's timing moves that race, which the clocked keeper is meant to settle within about 100 ps. No run shows it, and win and sgate were not saved.

The cycle that carries a load can run with the new fine code and part of the old band (section 4). At fast the hop cycle moved by -0.137 % on the hop up before the +0.27 % step, and by +0.148 % on the hop down.

Band 63 returns 0.006 to 0.011 % slow after the two hops (section 5.1). The lock bench ran at typ only, and the model bench, whose worst wake at fast took 1.98 us with the trial cell, was not run with this cell. ring_fine_min_length was not run on the new cell.
