# Ring: drawing of the parts

## 1 Design

The ring's Magic drawing script (layout/ring.tcl) draws every part of the ring cell from the kit's devices, each by a proc that makes one cell with its lower-left corner at the origin and returns its outline. The parts follow the floorplan (Ring: floorplan, wire estimate and top-rate margin, section 2), and the slices, the spine and the top cell are drawn from them. Each part is also written as a trial cell of its own and checked against a hand-written schematic in tests/cases, holding the devices of build/xschem/ring.spice that the part contains, with the netlist's sizes. The parts are listed in Table 1.

| Trial cell | Proc | Devices | Outline (um) |
|---|---|---|---|
| ring_bank | band_bank | seven cap_cmim of one node (design note on the drawing of the band bank) | 33.265 x 12.525 |
| ring_bankslice | ring_bankslice | the bank with its seven switches in a strip along its lower edge | 33.265 x 12.525 |
| ring_stage | ring_stage | inverter stage (6.4u / 3.2u, L 0.15u, ng = 2) with its window tap (1.0u / 0.65u) | 3.17 x 7.40 |
| ring_stage0 | ring_stage0 | NAND stage 0 (6.4u, both pairs, ng = 2) with its window tap | 4.87 x 9.00 |
| ring_inv | ring_inv | one inverter of any size up to about 1.29u / 1.44u, in rows 5.0 um high (band_n and en_n drivers, close buffers) | 1.51 x 5.00 at 1.0u / 0.5u |
| ring_clock | ring_clock | clock tap (0.75u / 0.5u) into the clock buffer (2.25u / 1.5u) | 3.02 x 6.35 |
| ring_fine19, ring_fine18p | ring_fine | the fine column of one node, 19 elements, or 18 with an extra load (1.2u here) | 4.08 x 12.15 |
| ring_window | ring_window | one band latch window: AOI and inverter, seven latches and seven gate drivers, 64 MOS | 31.34 x 9.00 |

The stage widths are parameters of the script (stage_width_p and stage_width_n, 6.4 and 3.2 um), and the NAND stage takes twice the NMOS width, so an extraction heavier than the estimate is met by a wider stage in the same floorplan.

## 2 Parts

### 2.1 Bank slice

The switches sit in a strip 3.0 um high under the bank's lower edge, and the rest of the area under the plates (x 0 to 33.265 um, y 3.0 to 12.525 um) is free from the devices up to Metal3 for a window. Bits 6, 5, 3 and 0 sit under their own plates and rise on a via stack to a Via4 row on the plate's lower rim, outside the MIM. Bits 4, 1 and 2, whose plates stand higher in their columns, climb on Metal4 between the plates to their rims. The kit's PCell puts its drains on the outer diffusions, so the layout takes the inner strips as the bank side, and with the even finger counts of bits 2 to 6 the drain on the bank net is the shared inner diffusion. Bits 4 to 6 are drawn with half contact coverage, which leaves two contacts a strip and takes about 1.6 fF of Metal1 coupling off the node at band 0. The gate ports g[0] to g[6] are Metal2 stubs ending at the strip's upper edge.

### 2.2 Stages, taps and inverters

Every cell of this group has its vss rail at the bottom and its vdd rail at the top, with the NMOS above the vss rail, the PMOS below the vdd rail, and the gate contacts joined on Metal1 between them. Drains leave on Metal2, and nothing is drawn on Metal3, so every port can be reached from above. The tap stands on the bank side of the stage and the stage on the spine side, and the right column takes the cells mirrored. The shared drain of the two-finger stage is its output. Drain vias sit only at the ends of the drain column, because a Metal2 strap over its length added Metal1 to Metal2 coupling to the node.

### 2.3 Fine column

The elements lie on their sides in ten rows at a pitch of 1.15 um, two to a row, and each row's two gates meet one Via1 on a Metal2 node strap through the middle of the column, so every element has the same stub. Source and drain are joined by a Metal1 bar beyond the poly end, so no metal of a control line lies over a gate. Every control line leaves on its own Metal2 track at the cell's outer edge, and the lines of the inner elements cross the node strap on Metal3. The node strap is on Metal2 because a Metal3 strap needed a Metal2 landing pad in every row between two crossing control lines, which put 5.15 fF on the node against 3.67 fF now. One outline serves every node, with no load or with any of the proportional and dither loads (1.2, 0.6, 0.3, 0.15 and 0.6 um).

### 2.4 Band latch window

The window is a row of seven bit columns, latch and gate driver for bit b in column b, with the window's AOI and inverter beyond bit 6. Each column has an NMOS row and a PMOS row, and the gates of one net are strapped on poly across the gap between them, which also carries win and win_n on Metal2 to every latch. The band_n lines cross the cell on Metal3 in their bit's column, so the windows of neighbouring slices can share them, and the bgate outputs leave on Metal2 at the cell's lower edge. One cell serves windows 6, 5, 2 and 1, whose devices are the same.

## 3 Use

`make layout-parts` runs the script in Magic with the kit's magicrc inside build/layout/, which receives every trial cell as CELL.gds and the .mag files. It then extracts the bank, runs `signoff run tests/cases/ring_parts.toml --only drc,lvs -j 2` on the nine trial cells and runs the bank check on the bank (design note on the drawing of the band bank, section 3). A cell that the script did not draw stops the target. `make test` runs it after the Python tests. The configuration has no spec row, so it is run with `--only drc,lvs`, and it stays out of signoff/, which CI runs whole.

`layout/plot_layout.py` renders a GDS with the kit's KLayout layer properties to a small PNG for the documents, and fails on a missing or unreadable file, on more or fewer than one top cell, and when the kit's layer properties are not found. Its tests (tests/test_plot_layout.py) render a small GDS built in the test and check the width, that every level of the hierarchy is drawn, and the failures.

## 4 Results

One run of `make layout-parts` (23 s of wall time on the slower machine, 37 s of CPU) drew the nine cells, and signoff's DRC (kit's KLayout deck) reported no violation and its LVS matched all nine cells. The bank check read every plate at its netlisted size. Antenna and density rules were not run.

Each part was extracted alone with `signoff run --only pex` or by counting the extracted capacitance of its nets, in scratch run folders that are not kept. The figures that load a ring node are given in Table 2 against the floorplan's count (design note on the ring's floorplan, Table 2).

| Part | Load on the node | Drawn | Floorplan's count |
|---|---|---|---|
| ring_stage | output wire, drains' Metal1 coupling, tap gate bar and in-to-out coupling | 2.39 fF | 1.02 fF |
| ring_stage0 | the same, and 0.91 fF to nand_mid | 4.06 fF | 1.02 fF |
| ring_fine | node strap, stubs, gate poly, coupling to the control lines | 3.67 to 3.69 fF | 3.42 fF |
| ring_bankslice | bank nets to ground and gate lines, each in series with its MIM, at band 0 | 9.76 fF | 7.75 fF |

Most of the stage's excess is Metal1 coupling between the kit cell's shared drain column and its two source columns, whose spacing the kit's transistor cell sets. Most of the bank slice's is the interleaved Metal1 source and drain strips of bits 6 and 5, which the count did not include. Taken together the parts add about 3.6 fF to the 18.5 fF of the count, near the 22.2 fF at which band 0 at slow and 1.12 V read 612.3 MHz on the schematic (floorplan note, section 4.1), so the drawn ring is expected above the 600 MHz limit and below the 630 MHz target. The spine hops, the Metal2 gate lines between paired slices and the latches' wiring are not in these figures, and only the extracted ring will give the node's load.

## 5 Open points

- The slices, the spine and the top cell are drawn from these parts (design note on the drawn ring cell), where the node's load is measured on the extracted ring.
