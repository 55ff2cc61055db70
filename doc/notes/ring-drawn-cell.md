# Ring: the drawn cell

## 1 Design

The ring cell is drawn by its Magic script (layout/ring.tcl) from the parts of the design note on the drawing of the ring's parts. Each node has one slice, and the slices stand in two columns back to back, with the seven stages on the spine between them, as the floorplan places them (Ring: floorplan, wire estimate and top-rate margin, section 2). The drawn cell is shown in doc/ring_layout.png (rendered by layout/plot_layout.py from build/layout/ring.gds).

A slice is drawn for the left column, with the spine at its right edge, and holds from its outer edge: the fine column of its node with the node's proportional or dither load, the vss and vdd trunks, the band_n and en_n trunks, the bank with its switch strip, a gate channel of seven Metal3 tracks and, in slices 6, 5, 2 and 1, the band latch window above the channel, the node's drop from the TopMetal1 strap outside the plates at both bank edges, sixteen Metal4 lanes, the close buffer where the slice holds one, and the stage. Its contents by node are given in Table 1.

| Node | Stage | Fine elements and load | Window | Close buffer (its input) | Other |
|---|---|---|---|---|---|
| 0 | NAND stage 0 | 19, none | none (its gates from window 2) | wclose[5], 1.0u / 1.4u (tap[0]) | |
| 1 | inverter | 18, prop_n[3] 1.2u | window 1 | wclose[6], 1.0u / 1.4u (tap[1]) | |
| 2 | inverter | 18, prop_n[2] 0.6u | window 2, also for node 0 | | |
| 3 | inverter | 18, dith_n 0.6u | none (its gates from window 5) | wclose[1], 0.6u / 0.4u (tap[3]) | clock tap of ck_loop beside it |
| 4 | inverter | 18, prop_n[1] 0.3u | none (its gates from window 6) | wclose[2], 1.0u / 1.4u (tap[4]) | |
| 5 | inverter | 18, prop_n[0] 0.15u | window 5, also for node 3 | | clock tap of ck_out |
| 6 | inverter | 18, none | window 6, also for node 4 | | |

The left column holds slices 0 to 3 from the top. The right column holds slices 6, 5 and 4 from the top, turned by 180 degrees and half a pitch lower, so that every hop runs the same way from its stage. Turning the column, rather than mirroring it, saved about 2 um on each of its hops. The slice pitch is 16 um, 2 um above the floorplan's 14 um, because the seven gate tracks between the switch strip and the window need the room. A strip along the bottom carries window 5's gate bus and wclose[2] across the spine, the right column's top corner holds the seven band_n drivers and the en_n driver, whose bus runs above slice 0's plates, and the bottom corner holds the clock tap and buffer of ck_loop. The fine_n lines, prop_n and dith_n leave on Metal2 at the cell's two outer edges, and every port is labelled in the top cell in the order of the netlist.

Each node leaves the hop wire below its stage's output on Metal5 and runs at the height of the bank's TopMetal1 strap to the bank, over the lanes rather than across them on Metal3. The stage devices have contacts over half of each strip, centred, so that the drain's Metal1 runs beside the sources' only where the strips overlap. On the plates at the bank's upper and lower edges (bits 6, 5 and 4) the plate contacts stop short of the edge, which keeps their TopMetal1 away from the banks of the slices above and below. The band_n lines 1 to 6 and en_n run above the plates, 0.21 um wide at the least Metal4 pitch, because under bit 6's plate they loaded its bottom plate, which the node sees through the MIM at band 0. Slice 5's clock tap of ck_out stands in the place of a close buffer, under the node's run.

The hops are 15.5 um long from stage 1 to 2, 2 to 3, 4 to 5 and 5 to 6. The two that cross the spine run on Metal5: hop 3 to 4 leaves stage 3's output straight across and climbs into stage 4 from below, 1.6 um clear of the hop into stage 3, and hop 6 to 0 crosses at the height of stage 0's input, off its drains. The hop from stage 0 is 17.2 um, because the wider NAND stage puts its output 1.7 um farther from the spine.

## 2 Sign-off

The ring has a configuration of its own, signoff/ring.toml, which includes the locked limits of the drawn ring (row ring_fast_setting: at least 600 MHz at 1.14 V at every corner, fastest band and no fine load, loaded by its next stages) and lists the ring with its layout (build/layout/ring.gds, drawn by `make layout`) and its schematic (build/xschem/ring.spice). DRC, LVS and the extracted netlist come from `signoff run`. The bench ringosc (benches/ringosc.sp) runs the extracted ring at band 0 with every fine, proportional and dither control tied high, enabled through a kit inverter, with the stand-in clock loads of the osc bench on ck_loop (six kit inverters) and ck_out (three), and reads the frequency over ten periods of ck_loop from its eleventh rising edge. The configuration's own row search_trial reads the same figure against 622 MHz, so that the band search's check of band 0 at fine 0 keeps band 0 for N = 12 (design note on the band search's check of band 0). Its row start_band_clear runs the analog core with the extracted ring under the controller at slow, with the core's other cells on their schematics, and asks that a start from band 127 or band 64 to band 0, fine 80 run within 1 % of a start to the same code that moves no band bit (design note on the start of a stopped ring). The figures at fine 64 below come from the bench ringtrial, the same deck at fine 64, which served the check when it ran at that code.

The kit's KLayout deck, which signoff runs, checks the wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) as a separation between the metal and its wide part and reports no notch inside one merged shape. `make layout-space` (layout/wide_space.py) holds the wide part's own edges against every edge of the metal on Metal1 to Metal5, with the rule values of the kit's rule table, and runs in `make test` beside the ring's configuration.

The layout fault (tests/faults/ring_bank_bit4_via_missing.patch) leaves out the Via4 that joins the Metal4 riser of bit 4's switch to bit 4's bottom plate, a slip of one line in the bank slice. `make layout` draws the patched copy, and signoff's LVS must fail on it.

## 3 Results

The figures below are from one `signoff run signoff/ring.toml -j 7` of this drawing on the extracted layout (SIGNOFF PASS, runs ringosc and ringtrial at three corners side by side in 154 to 274 s each), and from `signoff sim` runs of the osc bench on the extracted ring in a scratch copy of the tree whose clock generator configuration carries the ring's layout key and no wire estimates (runs cut-slow-1.12, cut-fast-1.14 and cut-fast-1.26, not kept). The checks are given in Table 2.

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck (antenna and density rules not run) |
| lvs | the ring matches build/xschem/ring.spice |
| pex | extracted with capacitance only, 3,473 capacitors, 1,409.6 fF of wiring in all |
| spec | ring_fast_setting and search_trial (then at fine 64 against 600 MHz) met at every corner (Table 3) |
| faults | the missing bit-4 via is caught by lvs |

The cell is 118.98 by 68.50 um, 8,168 um² by signoff's count, against about 96 by 56 um in the floorplan. The frequencies at band 0 are given in Table 3.

| Corner | Supply | Band 0, fine 0 (ringosc) | Band 0, fine 64 (ringtrial) |
|---|---|---|---|
| typ | 1.14 V | 827.3 MHz | 778.5 MHz |
| slow | 1.14 V | 636.3 MHz | 608.2 MHz |
| fast | 1.14 V | 1056.9 MHz | 988.7 MHz |

The load of each node, summed over every extracted capacitor that touches it, is given in Table 4 (run of ringosc at slow, the same extraction).

| Node | All capacitors | To vss and vdd |
|---|---|---|
| stage[0] | 18.53 fF | 9.23 fF |
| stage[1] | 17.35 fF | 8.69 fF |
| stage[2] | 17.16 fF | 9.10 fF |
| stage[3] | 17.82 fF | 10.20 fF |
| stage[4] | 17.25 fF | 9.10 fF |
| stage[5] | 18.15 fF | 9.03 fF |
| stage[6] | 16.92 fF | 8.64 fF |

Every node now lies under the floorplan's budget of 19.9 fF, and the mean of 17.60 fF under the schematic's estimate of 18.5 fF. The largest coupling between two nodes is 0.65 fF (nodes 2 and 3). Part of the load at band 0 sits on the floating bottom plates, which the node sees through the MIM, and no node sum shows it: the latch windows under the plates add about 4.5 fF there in each window slice. The stage's half contact coverage adds source and drain resistance that a capacitance-only extraction leaves out, so the stage figures are somewhat optimistic.

The osc bench on the extracted ring, which the clock generator's configuration does not run yet, is given in Table 5.

| Corner | Supply | f_low | f_high | Least overlap | Least fine range |
|---|---|---|---|---|---|
| slow | 1.12 V | 102.5 MHz | 622.9 MHz | | |
| fast | 1.14 V | 207.6 MHz | 1060.1 MHz | 3.081 % (bands 79/80) | 3.980 % (band 80) |
| fast | 1.26 V | 252.1 MHz | 1287.5 MHz | | |

Rows reach_high_droop and reach_low_fast_supply would be met there, and fine_range at fast would miss by 0.02 points, as on the ring as first drawn (3.981 %), because at a given frequency the node capacitance is set by the stage's drive, not by its wiring.

## 4 Attempts

1. The stages drawn at 6.4u / 3.2u, as in the schematic. DRC and LVS clean, 612.4 MHz at slow and 1.14 V on band 0 with no fine load, 590.7 MHz at 1.12 V, nodes of 19.37 to 21.53 fF. Band 0 at fine 64 read 586.4 MHz at slow, so the band search found no band for N = 12 there. Replaced by attempt 4.
2. The stages widened to 8.0u / 4.0u (NAND 8.0u / 8.0u) through the script's parameters and in a scratch copy of the schematic. LVS failed with stage[0] and stage[6] open, because the slice took its stage pins from a table of fixed positions for the 6.4u / 3.2u cells, while the wider cells move them. Not kept.
3. The stage procs record their pins (stage_ports) as they draw, and the slice places and wires the stage from them, so the stage-width parameter reaches the whole cell. Widths of 7.2u / 3.6u and 8.0u / 4.0u in scratch copies of the schematic and the script were DRC and LVS clean, and the osc bench on the extracted ring (scratch runs, Table 6) shows that width alone cannot serve: every width misses fine_range at fast, because a stronger stage needs more node capacitance for the same 300 MHz while the fine array stays the same, and 8.0u / 4.0u also misses reach_low_fast_supply. Not kept.
4. The node's wiring cut in the drawing alone, with the schematic unchanged, in seven steps measured by ringtrial at slow: the node run from the stage on Metal5 over the lanes (591.2 MHz), half contact coverage on the stages (596.1), the hops across the spine on Metal5 (597.0), plate contacts short of the bank's upper and lower edges (601.6), hop 3 to 4 straight from the output and band_n lines 1 to 6 above the plates (605.9), the top bus above slice 0's plates (607.4) and those lines at 0.21 um on the least pitch (608.2). Moving gate lanes 0 to 13 beyond the fine column cut the node sums to 17.35 fF but read 600.8 MHz, because the gate lines grew longer under the floating plates, and it was reverted. Kept.

The osc bench at the three widths before the cut is given in Table 6 (runs A, B and C at each corner and supply, scratch, extracted).

| Stage | f_high at slow, 1.12 V | f_low at fast, 1.26 V | Least fine range at fast, 1.14 V | Least overlap at fast, 1.14 V |
|---|---|---|---|---|
| 6.4u / 3.2u | 599.2 MHz | 250.2 MHz | 3.981 % (band 79) | 3.313 % |
| 7.2u / 3.6u | 651.6 MHz | 280.4 MHz | 3.549 % (band 92) | 3.058 % |
| 8.0u / 4.0u | 700.4 MHz | 310.3 MHz | 3.183 % (band 106) | 2.443 % |

## 5 Open points

- The benches of signoff/jiastride.toml still simulate the schematic with the wrapper's wire estimates, and the loop model is fitted to it. Their move to the extracted ring waits for CI time, because the extracted ring runs ringosc about 1.6 times slower than the bare schematic and CI is near its limit.
- On the extracted ring, fine_range at fast reads under 4 % (Table 5), and widening the stage makes it worse (Table 6), so the fine unit or the number of elements must grow before the benches move.
- On the extracted ring at slow and 1.14 V, a band bit that changes while the ring runs near 600 MHz can fail to take effect: the window of node 2 is about 130 ps wide and peaks at about 0.87 V, against about 220 ps and 1.17 V on the schematic, so the latch's gate line never rises and the switch stays off. The osc and fine benches, which change bands inside one transient, read wrong periods there. The wiring cut left the windows about 5 ps narrower.
- The gain of the stages' half contact coverage (attempt 4, 596.1 against 591.2 MHz at slow) is read on a capacitance-only extraction and has not been checked with resistance: ringtrial at slow on an RC extraction (parasitics "rc", 4,750 resistors) did not finish within 30 minutes, with half coverage as with full, so neither gave a figure.
