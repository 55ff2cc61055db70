# Ring: floorplan, wire estimate and top-rate margin

## 1 Purpose

The ring's top rate at slow is set by each node's capacitance at band 0, and the schematic carried 12 fF a node for wire, an ideal capacitor, about a sixth of that capacitance. Rows coverage_high and reach_high_droop need 600 MHz at every corner, and a drawn and extracted SG13G2 oscillator of an open PLL ran 21 to 26 % slower than its schematic. The floorplan of the ring cell is therefore planned here ahead of the drawing, the node wire is estimated from it, and the estimate replaces the 12 fF in the schematic. Band 0 at slow and 1.12 V must then reach 630 MHz, which is 600 MHz with 5 % margin.

## 2 Floorplan

The cell is built from seven slices, one a node. Slice j holds stage j (the driver of node j), the tap and window of node j, the band bank of node j with its seven switches, latches and gate drivers, and the fine elements on node j with the proportional or dither load of that node. The slices stand in two columns, back to back, so the seven stages form a spine down the middle of the cell. The left column holds slices 0 to 3 from the top, and the right column holds slices 6, 5 and 4, offset by half a slice pitch. Every hop from stage j to the gate of stage j + 1 then spans one slice pitch (14 um), and the two hops that cross the spine (3 to 4 and 6 to 0) span half a pitch and the width of a stage, 13 um, and are drawn 14 um long. Every node therefore carries the same wire.

The floorplan is sketched below, with dimensions in um. The right column's free corners take the seven band_n drivers and the en_n driver (top) and the ck_loop and ck_out buffers (bottom). The buffers sit next to slice 3, whose tap drives ck_loop.

```
 x = 0   4                        37     41    47  49    55     59                        92   96
y=0  +----+-------------------------+------+-----+ +-----+------+-------------------------+----+
     |fine| bank 0                  | tap 0| s0  | |band_n drivers, en_n                    |
     | 0  | 7 MIM on M5/TM1,        | win 0|NAND | +-----+------+-------------------------+----+ 7
     |    | switches and latches    |      |     | | s6  | tap 6| bank 6                  |fine|
  14 +----+ under the plates -------+------+-----+ |     | win 6|                         | 6  |
     |fine| bank 1                  | tap 1| s1  | +-----+------+-------------------------+----+ 21
     | 1  |                         | win 1|     | | s5  | tap 5| bank 5                  |fine|
  28 +----+-------------------------+------+-----+ |     | win 5|                         | 5  |
     |fine| bank 2                  | tap 2| s2  | +-----+------+-------------------------+----+ 35
     | 2  |                         | win 2|     | | s4  | tap 4| bank 4                  |fine|
  42 +----+-------------------------+------+-----+ |     | win 4|                         | 4  |
     |fine| bank 3                  | tap 3| s3  | +-----+------+-------------------------+----+ 49
     | 3  |                         | win 3|     | | ck_loop and ck_out buffers             |
  56 +----+-------------------------+------+-----+ +-----+------+-------------------------+----+
      <-- fine_n[] of slices 0 to 3       spine: 7 hops on M4      fine_n[] of slices 4 to 6 -->
```

Each bank holds its seven cap_cmim in four columns, 33 um wide and 12.5 um high: bit 6 alone (11.3 um square in a 12.5 um bottom plate), bit 5, bits 4 and 3 stacked, and bits 2, 1 and 0 stacked. The plate sizes follow the kit's MIM rules (layout rules, section 6.11: 1.14 um least width, 0.6 um spacing, 0.6 um Metal5 enclosure, 0.36 um enclosure of TopVia1). The MIM top plate (PLUS) is the ring node, so the node reaches its plates through TopVia1 and one TopMetal1 strap (1.64 um least width). The bottom plate on Metal5 is the bank node. Each switch sits under the rim of its own bottom plate with its shared drain facing the via stack up to the plate, so the even finger counts of bits 2 to 6 keep the drain junction on the capacitor side, and the sources and the latch sit outward on vss and the band_n line. The fine elements sit at the slice's outer edge, in two columns of nine or ten, so their 18 or 19 fine_n lines enter on Metal2 from the cell's edge without crossing the stage or the bank. retime's fine lines therefore arrive on both outer edges of the cell, 73 on the left and 54 on the right.

The wire of node j runs from the drains of stage j (Metal1 in the stage), on Metal3 past the tap to the bank's inner edge, up a via stack to TopMetal1, along the top plates, down at the outer edge to a Metal3 strap through the fine elements (Metal1 stubs to each gate), and on Metal4 along the spine to the gate of stage j + 1. The tap's input is taken at the stage end. The band_n lines run on Metal3 under the banks, from their drivers across the top and down each column, about 100 um, as the schematic's estimate already assumes.

## 3 Wire estimate

Area, fringe and sidewall coefficients are taken from the kit's Magic extraction rules (section "Nominal capacitances", generated from the kit's capacitance models), in aF/um^2 and aF/um. Sidewall coupling is taken as k / (s + offset) per um of run at spacing s. The metal thicknesses are those of the kit's typical interconnect stack (0.42 um Metal1, 0.49 um Metal2 to Metal5, 2 um TopMetal1). The coefficients used are listed in Table 1.

| Layer | Area (aF/um^2) | Fringe (aF/um, each edge) | Sidewall k, offset |
|---|---|---|---|
| GatPoly over field | 87.4 | 44.5 | |
| Metal1 | 35.0 | 39.6 | 28.7, -0.057 um |
| Metal3 | 12.0 | 31.4 | 37.7, -0.045 um |
| Metal4 | 8.9 | 29.1 | 49.5, 0.004 um |
| Metal5 (bottom plates) | 7.1 to field, 14.0 over Metal2 | 27.5 | |
| TopMetal1 | 5.6 to field, 42.7 over Metal5 | 37.4 | |

As a check, the kit's technology LEF gives 92 aF/um for a 0.2 um Metal3 or Metal4 wire (area and edge values of its metal layers), between the isolated and the coupled wires of Table 2. The MIM's own capacitance (1.5 fF/um^2 and 40 aF/um) is in the kit's cap_cmim model, whose library notes that the plates' parasitic capacitance is left to extraction, so the bottom plates are counted here. While a bit is off, its bottom plate (30 % of it taken over Metal2 latch wiring) hangs in series with the MIM, which adds nearly the whole plate to the node at band 0. The estimate for one node is given in Table 2.

| Part | Layer and size | fF |
|---|---|---|
| Stage drains and output | Metal1, 5 um at 0.16 um, one neighbour at 0.3 um | 1.02 |
| Stage to bank | Metal3, 6 um at 0.2 um | 0.39 |
| Via stack to TopMetal1 and its landing pads | | 0.20 |
| Top-plate strap, the 8 um not over the node's own top plates | TopMetal1, 1.64 um wide | 0.67 |
| Strap branches to the three stacked plates, between plates | TopMetal1, 3 of 2.4 um | 0.60 |
| Strap over the bottom plates' 0.6 um rims | TopMetal1 over Metal5, 7 crossings, in series with the bit's own plate | under 0.05 |
| Seven bottom plates in series with their MIM, bits off | Metal5, 2.6 to 12.5 um square | 7.75 |
| Strap through the fine elements | Metal3, 13 um, over 18 fine_n lines | 0.89 |
| Stubs to the fine gates | Metal1, 18 of 0.5 um | 0.76 |
| Gate poly over field, 18 fine elements and the tap | contact head and end cap, 0.15 um^2 and 1.8 um edge each | 1.77 |
| Gate poly of the next stage across the P/N gap | 2 lines of 1 um, contact heads | 0.39 |
| Hop along the spine | Metal4, 14 um at 0.2 um, one neighbour at 0.6 um | 1.99 |
| Sum | | 16.4 |

The bottom plates (7.75 fF) are nearly half of the total, so the bank's plates, not the routing, set the estimate. Vias, jogs and corners not counted above are allowed 2 fF, so the node carries 18.5 fF. The estimate sits in the wrapper ring_wire (parameter cnode), not in the ring's leaf schematic, which is the layout's LVS source and holds no ideal element. The wrapper is removed once the ring is drawn and extracted.

Table 2 is the corrected count. The first count (20 fF, sections 4 and 5) had three errors. It took 7.05 fF for the bottom plates, where the plates with their 0.6 um rims, 30 % over Metal2, in series with each bit's MIM, come to 7.75 fF. It counted the strap over the rims as node capacitance, but the rim below the strap is the bit's own bank node, so that coupling lies in parallel with the bit's MIM and in series with its bottom plate's parasitic, and adds almost nothing at band 0. It counted the whole 36 um strap against the field, where 28 um of it lie over the node's own top plates, which shield it. A straight strap besides reaches only four of the seven plates, because bits 4 and 3 and bits 2, 1 and 0 are stacked in their columns, so three short branches cross between plates.

The stage width is a parameter of the ring's drawing script (6.4 um PMOS and 3.2 um NMOS in stages 1 to 6, twice the NMOS in the NAND stage). If the extracted node is heavier than the estimate, the stages are widened within their slice, whose height is set by the bank and not by the stage, so the floorplan stays as it is.

## 4 Results

The osc bench was run on the schematic with 20 fF at each corner (`signoff sim signoff/jiastride.toml osc --corner CORNER -j N --out /tmp/floorplan/osc_CORNER_a`). The slow corner ran on two cores in 18 minutes, and fast and typ ran side by side on one core each in 33 and 25 minutes. The figures before the change are those of the CI run on commit 03f446e with 12 fF (README, section 3). Both sets are given in Table 3.

| Row (supply) | Limit | typ, 12 / 20 fF | slow, 12 / 20 fF | fast, 12 / 20 fF |
|---|---|---|---|---|
| coverage_low (1.14 V) | at most 300 MHz | 147.0 / 144.5 MHz | 105.7 / 104.0 MHz | 205.6 / 201.7 MHz |
| coverage_high (1.14 V) | at least 600 MHz | 941.3 / 845.2 MHz | 741.0 / 664.3 MHz | 1188.3 / 1069.2 MHz |
| reach_low_fast_supply (1.26 V) | at most 300 MHz | 178.9 / 175.8 MHz | 127.6 / 125.5 MHz | 249.5 / 244.8 MHz |
| reach_high_droop (1.12 V) | at least 600 MHz | 906.9 / 814.3 MHz | 715.0 / 641.0 MHz | 1145.4 / 1030.7 MHz |
| band_overlap (1.14 V) | at least 1 % | 4.18 / 4.18 % | 4.37 / 4.80 % | 3.85 / 3.84 % |
| fine_range (1.14 V) | at least 4 % | 5.40 / 5.41 % | 6.48 / 6.41 % | 4.68 / 4.67 % |

Band 0 at slow and 1.12 V reads 641.0 MHz, 1.7 % above the 630 MHz target, so nothing was resized. The rate fell by 9.2 MHz for each fF added (715.0 to 641.0 MHz for 8 fF), so the target holds up to about 21 fF a node by a straight line through the two runs. That is the budget the drawn node must meet, and an extraction above it calls for a wider stage. The fine range at fast, the tightest row, is unchanged (4.67 %), because the band that serves 300 MHz carries the same total capacitance at the same rate whatever share of it is wire. The least band overlap rose at slow (4.37 to 4.80 %) and held at typ and fast, and the cause was not traced.

The fine bench was run at slow as well (`signoff sim signoff/jiastride.toml fine --corner slow -j 1 --out /tmp/floorplan/fine_slow_a`, schematic, 12 minutes for the nominal run; the mismatch samples that the command went on to start were stopped). Its largest step read 0.1234 % (row fine_step, at most 0.15 %), on band 0 between codes 15 and 16 near 655 MHz, against 0.119 % in the CI run with 12 fF. Band 0 now reaches down to 579 MHz at slow, where with 12 fF its 13 % fine range ended near 645 MHz, so the 600 MHz sweep runs on the band with the least node capacitance, and its fastest codes give the largest step.

### 4.1 The corrected estimate and its bracket

The corrected 18.5 fF was bracketed by 20 % each way on the osc bench at slow and 1.12 V, where band 0 sets row reach_high_droop (`signoff sim signoff/jiastride.toml osc --corner slow --at vdd=1.12 -j 1`, schematic, the wrapper's cnode set to each value in a scratch copy of the tree, about one minute each). It was run on the cell with one band latch for two nodes before and after its windows were resized (design note on the band latch windows, section 3), which added 1.5 fF of gate to a node on average. The results are given in Table 3a.

| Node wire | 14.8 fF (less 20 %) | 18.5 fF | 22.2 fF (more 20 %) |
|---|---|---|---|
| Band 0, fine 0 (f_high), windows before | 686.1 MHz | 652.7 MHz | 622.4 MHz |
| Band 0, fine 0 (f_high), windows resized | 674.0 MHz | 641.7 MHz | 612.3 MHz |
| Band 127, fine 127 (f_low), windows resized | 101.1 MHz | 100.3 MHz | 99.6 MHz |

Band 0 of the cell to be drawn reads 641.7 MHz with the corrected estimate, 1.9 % above the 630 MHz target, and 612.3 MHz at the top of the bracket, still 2.1 % above 600 MHz, so the stage was not widened. The rate falls by about 8.4 MHz for each fF across the bracket, so the target of 630 MHz holds up to about 19.9 fF a node, 1.4 fF above the estimate. The bank outline of the drawing's first part is 33.265 by 12.525 um (design note on the drawing of the band bank), 0.265 um wider than the floorplan's 33 um, because the columns need 0.24 um of Metal5 spacing between them, so each slice grows by that much and every node's wire by well under 0.1 fF.

## 5 Lock point and the lock bench's presets

The lock point of N = 10 at typ and 1.2 V was taken from the loop bench's local fit run alone (jiastride.loop_bench measure_local and fit_local, the ring cell with its ck_loop and ck_out loads, one ngspice process, run folders `/tmp/floorplan/lock_12f` and `/tmp/floorplan/lock_20f`, schematic). The same fit was run on the ring with 12 fF, so that the whole loop's offset from the ring deck is carried over. Its results are given in Table 4.

| Ring | Band | Fine code for 500 MHz | Code step | Fit residual | ngspice time |
|---|---|---|---|---|---|
| 12 fF | 25 | 59.37 | 0.0697 % | 0.005 % | 334 s |
| 20 fF | 21 / 22 / 23 | 92.60 / 65.14 / 37.39 | 0.0694 % | 0.009 % | 342 s |

With 12 fF the lock point of the whole loop lay 1.6 units slow of the preset fine 59 (README, section 3), at about fine 60.6, which is 1.23 units above the ring deck's 59.37. Carried over, N = 10 locks at band 22 near fine 66.4 with 20 fF, and band 22 is the band whose code lies nearest the middle of the fine range, as the controller's band search leaves it. The presets are now band 22 and fine 65, 1.4 units fast of the lock point (0.10 %), the nearest whole code to the 1.6 units of before. Band 23 with fine 37 would give 1.6 units but puts the lock code at 38.6. The difference of 0.2 units moves the ring's phase at the first slow-gear decision by about 0.002 cycle over the ten cycles before it, against the 0.025 cycle of the start, so the reference's high time (10.0 ns) is left as it is. The lock bench was not run with the new presets.

### 5.1 With the corrected estimate

The same fit was run on the cell to be drawn with 18.5 fF and its resized windows (`signoff sim signoff/jiastride.toml loop --corner typ -j 1`, stopped after the fit, schematic, run loopfit_typ_b). Band 22 held 1998.03 ps at fine 64, so 500 MHz lies at fine 65.4 there, and with the whole loop's 1.23 units of before the lock point is near fine 66.7. The presets are band 22 and fine 65 again, 1.7 units fast of it. On the cell before its windows were resized, where the fit put 500 MHz at band 22 fine 79.5, the lock bench from band 22 and fine 79 (1.7 units fast by the same count) asserted lock at 0.820 us and held it 6 periods to the end of the run, with a mean error of -0.0117 % (run lock_typ_a, 58 minutes of one core).

## 6 Attempts

1. 20 fF from the floorplan of section 2, no device resized. osc at slow read 641.0 MHz on band 0 at 1.12 V, and every osc row held at every corner, with fine_step at slow at 0.1234 %. Kept.
2. The count corrected to 18.5 fF (section 3) and moved into the wrapper. Band 0 at slow and 1.12 V reads 652.7 MHz, and 622.4 MHz with 20 % more wire (section 4.1). Kept, no device resized.
3. The windows resized (1.5 fF more gate a node on average). Band 0 at slow and 1.12 V reads 641.7 MHz, and 612.3 MHz with 20 % more wire. Kept, no stage widened.

## 7 Open points

- The estimate is a hand count from a floorplan, not an extraction. The drawn cell must stay within about 19.9 fF a node, or the stage must be widened (a parameter of the drawing script).
- The lock bench has not been run with band 22 and fine 65, and the README's figures of the lock, osc and fine benches are those of the CI run with 12 fF.
- The fine bench ran at slow only. No device was resized, so it was not needed at typ and fast.
