# Ring: band latch windows and their tap lines

## 1 Design

Every band switch gate is driven from a latch that follows its band line only while its window is open (design note on the band hop, section 3.2), and one latch serves two nodes (design note on one band latch for two nodes, section 2). Window j is an AOI of tap[j], wclose[j] and en_n, followed by an inverter. It opens as stage[j] falls and closes as stage[j+2] falls, two stage delays d later. Node j-2 fell 2d before node j and rises 5d after it, so the window lies inside the low phase of both nodes and closes 3d before node j-2 rises. wclose[j] is tap[j+2] inverted by a close buffer. The windows are listed in Table 1.

| Window | Opens on | Closes on (close buffer input) | Serves nodes | Close to the first served rise |
|---|---|---|---|---|
| win[6] | tap[6] | tap[1] | 6, 4 | 3d |
| win[5] | tap[5] | tap[0] | 5, 3 | 3d |
| win[2] | tap[2] | tap[4] | 2, 0 | 3d |
| win[1] | tap[1] | tap[3] | 1 | 5d |

The close is the critical edge. It passes through four gates: the far node's tap, the close buffer (NMOS pulls wclose down), the AOI (the en_n and wclose PMOS pull win_n up) and the window inverter (NMOS pulls win down). The open passes through three (tap, AOI NMOS pair, inverter PMOS), so a window is a pulse of about 2d and one gate delay. While en is low, en_n holds every window open as before.

Every node carries one window tap. Nodes 3 and 5 also carry the clock taps that drive the ck_loop and ck_out buffers, so no window waits on a clock buffer's load.

## 2 Tap and close lines

The slices follow the ring's floorplan (design note on the ring's floorplan, section 2): slices 0 to 3 from the top of the left column at a 14 um pitch, slices 6, 5 and 4 in the right column offset by half a pitch, and the tap and window of node j in slice j. The tap blocks sit at x = 39 um (left) and x = 57 um (right), at y = 7, 21, 35 and 49 um (slices 0 to 3) and y = 14, 28 and 42 um (slices 6, 5 and 4). The clock buffers sit at the bottom right next to slice 3, with their inputs near x = 57 um, y = 52.5 um. Each close buffer is placed beside the tap that feeds it, in the slice of the far node, so the tap sees a 4 um stub and the buffer drives the long line to the window. Lines are routed on Metal2 along the tap column and across the spine, at 0.15 fF/um (a 0.2 um line with one neighbour at 0.6 um, design note on one band latch for two nodes, section 2.2).

The estimates are given in Table 2. They are held in the ring's wire wrapper `spice/ring_wire.spice`, on the instance's inner nets, beside the node, band line and window estimates.

| Net | From | To | Length | Estimate |
|---|---|---|---|---|
| tap[0] | slice 0 | close buffer of win[5] (slice 0) | 4 um | 0.6 fF |
| tap[1] | slice 1 | AOI of win[1], close buffer of win[6] (slice 1) | 8 um | 1.2 fF |
| tap[2] | slice 2 | AOI of win[2] (slice 2) | 4 um | 0.6 fF |
| tap[3] | slice 3 | close buffer of win[1] (slice 3) | 4 um | 0.6 fF |
| tap[4] | slice 4 | close buffer of win[2] (slice 4) | 4 um | 0.6 fF |
| tap[5] | slice 5 | AOI of win[5] (slice 5) | 4 um | 0.6 fF |
| tap[6] | slice 6 | AOI of win[6] (slice 6) | 4 um | 0.6 fF |
| ctap[3] | slice 3 | ck_loop buffer, across the spine | 21.5 um | 3.2 fF |
| ctap[5] | slice 5 | ck_out buffer, down the right column | 24.5 um | 3.7 fF |
| wclose[6] | slice 1 | win[6] in slice 6, across the spine | 25 um | 3.8 fF |
| wclose[5] | slice 0 | win[5] in slice 5, across the spine | 39 um | 5.9 fF |
| wclose[2] | slice 4 | win[2] in slice 2, across the spine | 25 um | 3.8 fF |
| wclose[1] | slice 3 | win[1] in slice 1 | 28 um | 4.2 fF |

In the cell before, each window took tap[j] and tap[j-4] in its own slice, so the far taps ran 28 to 53 um and taps 3 and 5 ran on to the clock buffers. Its tap lines were estimated the same way for the run before the change (tap[0] 57 um and 8.6 fF, tap[1] 32 um and 4.8 fF, tap[3] 66 um and 9.9 fF, tap[4] 43 um and 6.5 fF, tap[5] 24.5 um and 3.7 fF).

## 3 Sizes

The window path was sized for its loads. win carries seven pass NMOS and seven keeper PMOS (6.0 um of gate) and 3 fF of wire, about 12 fF, and win_n carries seven pass PMOS, seven keeper NMOS, the inverter and 3 fF, about 15 fF. The sizes are given in Table 3.

| Device | Before (W in um, L 0.13 um) | Now | Reason |
|---|---|---|---|
| Window taps MTP, MTN | 0.75 / 0.5 | 1.0 / 0.65 | tap 1 drives an AOI and a close buffer, and at 0.75 / 0.5 window 6 closed 0.16d before node 4 rose at slow |
| Clock taps MCTP, MCTN | (taps 3 and 5) | 0.75 / 0.5 | the former taps, so the clock buffers keep their drive |
| Close buffers of win[6], [5], [2] MWBP, MWBN | | 1.0 / 1.4 | wclose falls on the close into the line and 5.2 um of AOI gate, so the NMOS is the wider |
| Close buffer of win[1] MWBP1, MWBN1 | | 0.6 / 0.4 | slow on purpose: win[1] has 5d to its node's rise, and with the buffer of the others its pulse swung 90 % at fast with 14.8 fF |
| AOI en_n PMOS MWPC | 0.6 | 5.0 | in series with MWPB on the close, and en_n is static in operation |
| AOI close PMOS MWPB | 0.6 | 4.0 | pulls win_n up on the close |
| AOI leading-node PMOS MWPA | 0.6 | 0.6 | acts only when the leading node rises, after the close |
| AOI series NMOS MWNA, MWNB | 0.45 | 1.2 | open the window in about 150 ps at slow |
| Window inverter MWIP, MWIN | 0.6 / 0.3 | 1.1 / 1.25 | win falls on the close, so the NMOS leads, while the PMOS still gives a full pulse at fast with 14.8 fF |
| en inverter MEP, MEN | 0.6 / 0.3 | 1.2 / 0.6 | en_n carries four 5.0 um AOI PMOS and 10 fF |
| Pass gates of bits 0 to 5 MSN, MSP | 0.3 | 0.5 | at 0.3 um the bit-0 gate lines of win[5] and win[2] finished 7 and 1 of 18 moves at slow after the partner node rose |
| Dummy load on tap 5 MXP, MXN | 1.2 / 0.9 | removed | the clock buffers have taps of their own, which drive nothing else |

The cell holds 499 MOS against 489. The input charge of a tap over a full swing at ss, 125 C and 1.12 V with 120 ps edges (a scratch deck of one inverter) is 2.40 fF for 0.75 / 0.5 and 3.17 fF for 1.0 / 0.65. Nodes 0, 1, 2, 4 and 6 therefore gain 0.8 fF of gate, and nodes 3 and 5, which carry a window tap and a clock tap, gain 3.2 fF. The mean over the seven nodes is 1.5 fF.

## 4 Timing

### 4.1 Bench

The window timing bench (`benches/band_window.sp`, run by `python3 -m jiastride.band_window`, `make band-windows` for both points) runs the ring through its wire wrapper at band 0 and fine 0, with ck_loop and ck_out loaded as in `ring_tune.sp`. Band bit 0 flips every 2.93 ns through a kit inverter, a time that no ring period divides, so the band moves fall at every phase of the ring cycle. The run lasts 40 ring cycles at 200 or more time steps a cycle, and the first four cycles are dropped. A window counts as open while either of its pass devices is past mid-rail, which is the later close and the earlier open. For every window and every node that it serves, the bench prints the least time from the close to the node's rise and from the node's fall to the open, in ps and in stage delays (the ring period over 14), the narrowest pulse and its least swing. It also counts the moves of the window's bit-0 gate line from 20 to 80 % of the supply, and those that finish while a served node is above mid-rail. It fails when a window closes less than 0.3d before a served node rises, opens before one falls, swings less than 90 % of the supply, or never passes a band move. Tests with synthetic waveforms cover a close before and after the rise, a close inside the margin, swapped window gates, a runt window, a gate line that never moves, and missing or garbled input.

One point takes 74 to 76 s of ngspice on one core, and `make band-windows` ran both points side by side in 75 s.

### 4.2 Results

The close of each window before the rise of each node that it serves is given in Table 4, in stage delays. The runs before the change are those of the cell with the tap lines of section 2 (run `before`, folders `slow_18.5fF` and `fast_18.5fF`). The runs after are those of `make band-windows` (folders `slow_18.5fF` and `fast_18.5fF`) and, for 14.8 fF, run `final2`. The slow point is ss, 125 C and 1.12 V, the fast point ff, -40 C and 1.26 V, both at band 0 and fine 0, and 18.5 fF and 14.8 fF are the node wire estimate of the ring's floorplan note (section 3) and its lower bracket. The figure of the first served node is given first.

| Window, served nodes | slow, 18.5 fF, before | slow, 18.5 fF | slow, 14.8 fF | fast, 18.5 fF, before | fast, 18.5 fF | fast, 14.8 fF |
|---|---|---|---|---|---|---|
| Ring, stage delay | 641.2 MHz, 111.4 ps | 629.8 MHz, 113.4 ps | 660.7 MHz, 108.1 ps | 1301.3 MHz, 54.9 ps | 1275.8 MHz, 56.0 ps | 1338.0 MHz, 53.4 ps |
| win[0], nodes 0 and 5 (before) | -1.68d, -3.79d | | | -1.48d, -3.60d | | |
| win[1], nodes 1 and 6 (before) | -0.99d, -2.87d | | | -0.72d, -2.64d | | |
| win[4], nodes 4 and 2 (before) | -1.18d, -3.14d | | | -0.94d, -2.91d | | |
| win[3], node 3 (before) | -3.05d | | | -2.84d | | |
| win[6], nodes 6 and 4 | | 2.40d, 0.43d | 2.29d, 0.32d | | 2.44d, 0.46d | 2.33d, 0.36d |
| win[5], nodes 5 and 3 | | 2.60d, 0.65d | 2.50d, 0.55d | | 2.63d, 0.68d | 2.54d, 0.59d |
| win[2], nodes 2 and 0 | | 2.79d, 0.82d | 2.71d, 0.73d | | 2.83d, 0.86d | 2.75d, 0.78d |
| win[1], node 1 | | 1.97d | 1.86d | | 2.13d | 2.03d |

Every window now closes at least 0.32d before the nodes it serves rise, against a close 0.7 to 3.8d after a rise before. win[6] is the tightest, because tap 1 drives both its close buffer and the AOI of win[1]. The ring frequency in the table is the mean over bands 0 and 1, because bit 0 flips. The remaining figures of the runs after are given in Table 5.

| Figure | slow, 18.5 fF | slow, 14.8 fF | fast, 18.5 fF | fast, 14.8 fF |
|---|---|---|---|---|
| Open after the leading node falls | 154 to 197 ps | 152 to 195 ps | 77 to 99 ps | 76 to 98 ps |
| Narrowest pulse, least swing | 317 ps, 98 % | 307 ps, 98 % | 157 ps, 97 % | 151 ps, 96 % |
| Gate line moves of win[6], [5], [2], [1] | 19, 18, 18, 19 | 19, 19, 18, 19 | 9 each | 9 each |
| Of those, finished over a high node | 0, 1, 0, 0 | 0, 0, 2, 0 | 1, 1, 0, 0 | 1, 0, 1, 0 |
| ck_loop after stage[3], rise and fall | 204, 198 ps | 201, 196 ps | 100, 98 ps | 99, 97 ps |
| ck_out after stage[5], rise and fall | 187, 184 ps | 185, 182 ps | 91, 90 ps | 90, 89 ps |

Before the change, ck_loop followed stage[3] by 285 ps at slow and 138 ps at fast, and ck_out followed stage[5] by 208 ps and 101 ps (run `before`), with the tap lines of section 2 on the cell before. The clock taps now carry only their buffers, so ck_loop comes 81 ps earlier at slow against that estimate, which moves the phase at which the lock bench's start sees its first edges.

The narrowest pulse at fast with 14.8 fF (1.34 GHz) is 151 ps. At 1.5 GHz a stage delay is 47.6 ps, 5.8 ps shorter, and a window that spans two stage delays shrinks by about 12 ps, so it stays near 140 ps, several times the rise and fall of win.

The open was checked at the low end of the range with bit 0 flipping between bands 126 and 127 (run `final2`, folders `slow_18.5fF_band126` and `fast_18.5fF_band126`, 12 ring cycles, 60 and 58 s). At slow the ring ran at 103.0 MHz, and every window opened 265 to 348 ps after its leading node fell and 1634 ps or more after its partner fell. At fast it ran at 254.3 MHz, and every window opened 116 to 154 ps after its leading node fell. Every window closed 2.3d or more before a served node rose, and no gate line finished a move over a high node.

### 4.3 Band 0 rate

The osc bench at slow and 1.12 V (`signoff sim signoff/jiastride.toml osc --corner slow --at vdd=1.12 -j 1`, schematic, 18.5 fF, run folder `osc_slow_112_final`, 63 s of ngspice) read 641.68 MHz on band 0 and fine 0 (rows coverage_high and reach_high_droop) against 652.7 MHz before the change (design note on the ring's floorplan, section 4.1), and 100.32 MHz at the bottom of the range. The loss of 11.0 MHz matches the 1.5 fF of mean added gate at about 8.6 MHz for each fF, and band 0 stays 1.9 % above the 630 MHz target.

### 4.4 Band hop near 600 MHz

The band hop bench (design note on the band hop, section 1) took a hop from band 0 to band 1 and back at slow (`python3 -m jiastride.band_hop --corners slow --hop 0`, ss, 125 C, 1.14 V, schematic, run folder `slow_hop0`, 1176 s of ngspice on one core). The bench judges only the band bits that the hop moves, here bit 0. Its figures are given in Table 6.

| Figure | Hop up / down |
|---|---|
| Band 0 fine 120 / band 1 fine 100 | 587.48 MHz / 579.52 MHz |
| Hop in fine units | -11.80 / +11.95 |
| Band 0 after both hops against before | -0.0010 % |
| Runts on clk_tile | 0 / 0 |
| Shortest and longest half period | 99.52 and 101.40 % / 98.64 and 100.46 % |
| Switches that moved while their node was high | 0 / 0 |
| Highest node voltage while a switch gate moved | 0.00 V / 0.00 V |

Every bit-0 gate line passed from 20 to 80 % of the supply within 0.1 ns while all seven nodes stood at ground, so the rule of the band hop note holds at this rate for the phase at which retime loads the code.

## 5 Attempts

Every attempt ran the bench of section 4.1 on a scratch netlist, at slow with 18.5 fF unless a point is named, each in its own run with folders named by point and wire (for example `slow_18.5fF`).

1. Close on tap[j+2] through a close buffer, in the windows of the cell before (nodes 0 and 5, 1 and 6, 4 and 2, and 3 alone), with AOI PMOS of 2.0 um, a 1.6 / 1.2 inverter and a 1.2 / 0.8 buffer. At slow, win[0] closed 0.03d before node 5 rose, and win[1] closed 1.2d after node 6 rose, because tap 3 also drove the ck_loop buffer and took 146 ps. The latch of win[0] never followed band: its pass gates were fully on for about 150 ps at slow, sgate reached 0.8 V, and the keeper, fed from the slow gate line, restored the old level after the close. Run a1.
2. Windows 6, 5 and 2 paired and node 1 alone, so that no close passed through tap 3 or 5. At slow win[6] closed 0.16d after node 4 rose, and the latch of win[5], which opened on the loaded tap 5, never followed. Run a2.
3. AOI PMOS of 5.0 and 4.0 um, a 1.2 / 1.0 inverter and a 1.2 / 1.2 buffer. win[6] closed 0.17d before node 4 rose at slow, and win[5] still did not follow. Run b0.
4. A second gate on win, pulling it down straight from tap[j+2], so that the pass NMOS closed one gate earlier. The NMOS pulse shrank to about 1.3d, the windows swung 22 to 87 % at slow, and the latches of win[5] and win[2] stopped following. Dropped. Runs i1 to i3.
5. Window taps of 1.0 / 0.65 on every node, and separate taps for the clock buffers on nodes 3 and 5. Every latch followed, but win[6] closed 0.37d before node 4 rose at slow and 0.29d at fast with 14.8 fF. Run d1.
6. A skewed inverter (0.9 / 1.5) and buffer (0.8 / 1.6). win[6] closed 0.55 to 0.65d before node 4 rose, but win[1] swung 89 % at fast with 14.8 fF and its latch stopped following. The inverter of 1.1 / 1.25 and buffer of 1.0 / 1.4 of section 3 sit between attempts 5 and 6. Run d5.
7. win[1] closed on tap 5 (node 5 falls 4d after node 1), for a wider pulse. Tap 5 then also drove that close buffer, and the latch of win[5] stopped following, so win[1] closes on tap 3 again. This cell was committed first. Runs e1 and e2.
8. Pass gates of bits 0 to 5 at 0.5 um against 0.3 um. The gate lines that finished over a high node at slow fell from 7 and 1 of 18 (win[5] and win[2]) to 1 and 0, and the closes moved 0.06 to 0.08d later. Drivers of 2.4 um for bits 0 to 2 on top gained nothing, and with 0.3 um pass gates they stopped every latch from following. Runs f1 to f3.
9. A slower close buffer for win[1] (0.6 / 0.4), which widened its pulse at fast with 14.8 fF from 124 ps at 90 % swing to 156 ps at 96 %. Run g1.

## 6 Open points

- A gate line can still finish its move while a served node rises, although its window closed in time: at most 2 of 18 moves at slow and 1 of 9 at fast (Table 5). The latch and driver take about 230 ps at slow from the open to the start of a bit-0 gate line's move, and the rising move of the 15 fF line takes 100 to 200 ps more, so a move ends close to the partner node's rise. The bench prints these counts but does not fail on them. A keeper fed from sgate rather than from the gate line, or a stronger driver with its own pass gate, would remove them.
- The hop near 600 MHz of section 4.4 loads the code at the one phase that retime gives it and moves bit 0 only. A hop that moves several bits at that rate (for example 7/8 or 63/64 at the top of a lower corner) was not run.
- Nodes 3 and 5 carry 2.4 fF more gate than the others, and ck_loop and ck_out moved by 81 and 21 ps at slow against the estimate before. The fine, droop, lock and loop benches were not run on this cell, and the osc bench only at slow and 1.12 V.
