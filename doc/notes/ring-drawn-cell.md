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

The left column holds slices 0 to 3 from the top. The right column holds slices 6, 5 and 4 from the top, turned by 180 degrees and half a pitch lower, so that every hop runs the same way from its stage and the two hops that cross the spine are as long as the others. Turning the column, rather than mirroring it, saved about 2 um on each of its hops. The slice pitch is 16 um, 2 um above the floorplan's 14 um, because the seven gate tracks between the switch strip and the window need the room. A strip along the bottom carries window 5's gate bus and wclose[2] across the spine, the right column's top corner holds the seven band_n drivers and the en_n driver with their bus, and the bottom corner holds the clock tap and buffer of ck_loop. The fine_n lines, prop_n and dith_n leave on Metal2 at the cell's two outer edges, and every port is labelled in the top cell in the order of the netlist.

The hops are 15.5 um long from stage 1 to 2, 2 to 3, 4 to 5 and 5 to 6, and 15.8 um for the two that cross the spine. The hop from stage 0 is 17.2 um, because the wider NAND stage puts its output 1.7 um farther from the spine.

## 2 Sign-off

The ring has a configuration of its own, signoff/ring.toml, which includes the locked limits of the drawn ring (row ring_fast_setting: at least 600 MHz at 1.14 V at every corner, fastest band and no fine load, loaded by its next stages) and lists the ring with its layout (build/layout/ring.gds, drawn by `make layout`) and its schematic (build/xschem/ring.spice). DRC, LVS and the extracted netlist come from `signoff run`. The bench ringosc (benches/ringosc.sp) runs the extracted ring at band 0 with every fine, proportional and dither control tied high, enabled through a kit inverter, with the stand-in clock loads of the osc bench on ck_loop (six kit inverters) and ck_out (three), and reads the frequency over ten periods of ck_loop from its eleventh rising edge.

The layout fault (tests/faults/ring_bank_bit4_via_missing.patch) leaves out the Via4 that joins the Metal4 riser of bit 4's switch to bit 4's bottom plate, a slip of one line in the bank slice. `make layout` draws the patched copy, and signoff's LVS must fail on it.

## 3 Results

The figures below are from one `signoff run signoff/ring.toml -j 3` on the extracted layout (SIGNOFF PASS, 4 min 41 s of wall time and 10.8 minutes of CPU on the slower machine) and from `signoff sim signoff/ring.toml ringosc` runs at 1.12 V and on the schematic, in the run folders named below. The checks are given in Table 2.

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck (antenna and density rules not run) |
| lvs | the ring matches build/xschem/ring.spice |
| pex | extracted with capacitance only, 3,651 capacitors, 1,400 fF of wiring in all |
| spec | ring_fast_setting met at every corner (Table 3) |
| faults | the missing bit-4 via is caught by lvs |

The cell is 118.98 by 68.50 um, 8,168 um² by signoff's count, against about 96 by 56 um in the floorplan. The frequency at band 0 with no fine load is given in Table 3, beside the bare schematic (ring.spice without the wrapper's wire estimates, the same deck through `signoff sim` with the ring's layout key left empty, runs ro_slow and ro_fast in a scratch copy of the tree that is not kept).

| Corner | Supply | Extracted layout | Bare schematic | Ratio |
|---|---|---|---|---|
| typ | 1.14 V | 796.0 MHz | | |
| slow | 1.14 V | 612.4 MHz | 873.7 MHz | 0.70 |
| fast | 1.14 V | 1017.4 MHz | 1377.1 MHz | 0.74 |
| slow | 1.12 V | 590.7 MHz (run ro_slow_112) | | |

The load of each node, summed over every extracted capacitor that touches it, is given in Table 4 (run ro_slow_112, the same extraction).

| Node | All capacitors | To vss and vdd |
|---|---|---|
| stage[0] | 21.53 fF | 9.81 fF |
| stage[1] | 20.12 fF | 9.01 fF |
| stage[2] | 20.08 fF | 9.20 fF |
| stage[3] | 20.12 fF | 10.78 fF |
| stage[4] | 19.37 fF | 9.77 fF |
| stage[5] | 21.13 fF | 9.32 fF |
| stage[6] | 20.20 fF | 8.95 fF |

Node 0 carries the NAND stage and node 5 the clock tap of ck_out. Five of the seven nodes lie above the 19.9 fF at which the floorplan's bracket kept band 0 at slow and 1.12 V at 630 MHz, and the largest coupling between two nodes is 1.22 fF (nodes 2 and 3). Apart from the parts' own loads (design note on the drawing of the ring's parts, Table 2), about 3.3 fF a node comes from the routing inside the slice, mostly the 15 um Metal3 run from the stage across the lanes to the bank's edge, and about 2 fF from the hop.

Row ring_fast_setting is met with 2 % of margin at slow. The extracted ring at slow and 1.12 V reads 590.7 MHz, so row reach_high_droop of the clock generator (at least 600 MHz at 1.12 V, osc bench) is expected to miss by about 1.6 % once its benches simulate the drawn ring. The ringosc bench on the extracted ring took 132 s at slow against 84 s on the bare schematic.

## 4 Attempts

1. The stages drawn at 6.4u / 3.2u, as in the schematic. DRC and LVS clean, ring_fast_setting met (612.4 MHz at slow), band 0 at slow and 1.12 V 590.7 MHz. Kept.
2. The stages widened to 8.0u / 4.0u (NAND 8.0u / 8.0u) through the script's parameters and in a scratch copy of the schematic. LVS failed with stage[0] and stage[6] open, because the slice took its stage pins from a table of fixed positions for the 6.4u / 3.2u cells, while the wider cells move them. Not kept.
3. The stage procs now record their pins (stage_ports) as they draw, and the slice places and wires the stage from them, so the stage-width parameter reaches the whole cell. At 6.4u / 3.2u the drawn ring is unchanged (LVS and DRC clean, 1,400.3 fF of wiring as before). With 8.0u / 4.0u in a scratch copy of the schematic and the script, the ring is DRC and LVS clean and ringosc at slow reads 716.9 MHz at 1.14 V and 691.7 MHz at 1.12 V (runs w114 and w112, extracted, in a scratch copy that is not kept), 17 % above the 6.4u / 3.2u stage. The wider stage is kept out of the product until the clock generator's benches run on the extracted ring, because it moves every figure of the schematic benches, the low end of the bands and the loop's gains as well.

## 5 Open points

- The benches of signoff/jiastride.toml still simulate the schematic with the wrapper's wire estimates. They move to the extracted ring together with a wider stage, and the extracted ring with its 3,651 capacitors is to be timed against the CI limit first.
- The stage width for the extracted ring is to be chosen between 6.4u / 3.2u and 8.0u / 4.0u (section 4) with the bands' low end at fast and 1.26 V.
- The lanes between the bank and the stage carry the longest part of each node's wire inside the slice, and moving them out of that path would shorten the node and the cell.
