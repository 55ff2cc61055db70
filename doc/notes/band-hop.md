# Band hop: band switches turn while their nodes are high

## 1 Bench

The band hop bench (`benches/band_hop.sp`, run by `python3 -m jiastride.band_hop`) runs the analog core of `spice/jiastride_analog.spice` with clk_tile into 200 fF, a 50 MHz reference and N = 6. Every code bit and the update toggle come from kit inverters, and they change 0.5 ns after a falling reference edge, as ctrl drives them. Four updates are made: band 63 with fine 120, the hop to band 64 with fine 100, the hop back to band 63 with fine 120, and fine 116, which gives the local fine step. Each code is held for whole reference periods, enough for at least 15 ring cycles at the corner's estimated frequency.

The bench judges every pulse of clk_tile from two ring cycles before each load to four after it against the median high and low time of the steady cycles before the hop. A pulse is a runt when it is shorter than 40 % of the steady half period, when it does not come within 10 % of its rail, or when it falls back by more than 25 % of the supply inside its flat part. A hop can change a half period by the band step and the fine change (a few per cent), and the clock gate's shortest pulse is 48 % of the period, so 40 % flags only a pulse that the ring did not make. The flat part of a steady pulse already rings by 130 to 150 mV at typ, which sets the 25 % bound.

The frequency of each code is the mean over the steady cycles, which start four cycles after the load. The hop's frequency step is given in fine units of the step from fine 120 to 116 on band 63.

## 2 Failure

In the ring cell retime drives each band line straight to the switches of that bit on all seven stage nodes, so every switch of a bit turns at the same instant. At typ (run `build/band_hop/typ`, schematic, 2395 s) the band lines moved about 0.1 to 0.7 ns after the load strobe, while stages 0, 2 and 4 (and 5 or 6 for some bits) were high. In all, 27 of the 49 switches turned while their node was high on the hop up and 28 on the hop down.

A switch that turns on over a high node pulls the node down by the charge of its floating plate, which the node's swing had lifted to about +1.1 V. Stage 2, which held high throughout the hop up, fell from 1.20 to 0.78 V. No runt reached clk_tile (shortest half period 92 % of the steady one), but the period of the hop cycle moved by -4.2 % on the hop up and +5.8 % on the hop down. The small bits switched within 0.1 ns of each other and bit 6 over 0.5 ns, so for part of that cycle the ring carried almost no band load on the hop up and almost all of it on the hop down.

A switch that turns off over a high node leaves its capacitor charged to the supply. The next fall of the node drives the plate below ground, where the off switch conducts and clamps it at about -0.35 V. The off capacitance then depends on the node's level at the instant of the hop. Back on band 63 with fine 120 after the two hops, the ring ran 0.072 % (1.8 fine units) slower than before them.

## 3 Trial of a fix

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

The trial cell was not taken into the ring. The whole-loop lock bench at typ with it (`signoff sim`, schematic) read lock_ok = 0, because the bench's preset start (band 25, fine 58 at N = 10) is placed for the present ring and the trial ring runs about 1 % slower there. The model bench with it met every row at typ and fast, but the worst wake at fast took 1.98 us against 2 us (1.90 us with the present ring). Both must be settled before the cell changes, together with the open points below.

## 4 Open points

At every corner the band lines change just as stage 6 leaves its low phase. At typ the gate lines of bits 5 and 6 on that node reach only 0.6 to 0.7 V before the transmission gate closes, hold there through the high phase and finish at the next low phase, which is the count in Table 1. The switch does not move while the node is high, but it stays partly on for one high phase. A window that closes two stages before the node rises (a second series gate on stage j-2) would keep the line's movement clear of the node's rising edge. It was not tried.

A gate line of an off bit floats while its node is high, and the switch's own gate-drain overlap lifts it by up to 0.2 V each cycle in the typ run. The subthreshold current of the switch can then pull the plate down towards the clamped state over many cycles. The bench holds each code for about 15 cycles and does not measure that drift. A keeper on the gate line would remove it.

## 5 Band step of the controller

ctrl moves the fine code by 20 units on a hop (BAND_STEP), and then two units slower. Table 1 puts the 63/64 step at 33 fine units at typ, 43 at slow and 25 at fast, because the fine element is a MOS gate whose capacitance follows process and temperature while the band unit is a MIM capacitor. The hop to band 64 with fine 20 lower left the ring 13 units slow at typ, and the hop back left it 13 units fast, so after ctrl's two units the hop down moves the frequency up by about 11 units (21 at slow, 2.5 at fast). The osc bench puts the carries 6 to 23 % above the local mean band step, so away from the carries the ratio is lower but still above 20 at typ and slow. A fixed band step cannot match every corner, and the step in fine units must be measured, for example during the band search at calibration.
