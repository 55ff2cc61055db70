# ring: the reference's pull on the ring period

## 1 Failure

In the whole-loop transistor runs of the loop bench (limit run, N = 10, slow gear, schematic) the ring cycle that holds a falling edge of ref_clk is 1.3 to 3.5 ps shorter than cycles with the same codes and no reference edge, and the next one about 1.9 ps longer. The cycle that holds a rising edge is 0.8 to 2.4 ps shorter. The supply of those decks is ideal, so the pull was taken to reach the ring through the loads and lines on its nodes. It is most of the gap between the model's dither and the transistors' in row dither_pp (8.60 ps at typ and 9.78 ps at slow against 8 ps), and the model has no such term.

## 2 Bench

benches/ref_pull.sp holds the analog core with the ring free-running and no controller. Every code is held through a kit inverter, as the loop deck drives it, at about the lock code of N = 10 (Table 1). ring_en rises at 12 ns and gate_en is high. The reference is driven at 50 MHz from a kit buffer through 200 ohm with 100 ps edges, and upd toggles 0.5 ns after every falling reference edge, as ctrl drives it when a code changes, so retime loads the same codes once a period. Fraction and proportional gain are zero, so the dither and kick loads stay off. `make ref-pull` (jiastride/ref_pull.py) runs the deck at typ and slow in three ways:

- running: the reference and upd as above, reltol 1e-4, trtol 1 and a largest step of 20 ps;
- held: the reference source held low and upd held, same tolerances, with the reference's edge instants taken from the source's settings;
- loop_tolerance: as running, with the whole-loop decks' reltol of 2e-3 and largest step of 40 ps, and trtol 1, to which the XSPICE devices of those decks cut it.

The codes of each corner are given in Table 1.

| Corner | Band | Fine | Ring period at the bench's tolerance |
|---|---|---|---|
| typ | 25 | 59 | 1991.7 ps (502.1 MHz), the lock bench's preset |
| slow | 9 | 86 | 2018.9 ps (495.3 MHz), from the ring law's estimate corrected by a first run at band 8, fine 64 (r7, 1918.2 ps) |

The script reads the rising edges of stage[0] (through a sense-only copy) and of ck_loop from 24 ns, four reference periods after it. A cycle runs from one rising edge to the next. The cycle that holds a rising edge of ref_clk is position 0, and the others count on from it, so the falling edge falls in position 5. For each position it prints the mean period and its offset from the mean of the cycles that hold no reference edge, and it prints the offsets of the cycles that hold a rising and a falling edge (rise_ps, fall_ps), the largest offset of any position (worst_ps) and the peak-to-peak spread of all cycles (pp_ps). Its tests in tests/test_ref_pull.py plant offsets of known size at known positions.

## 3 Results

### 3.1 Candidate paths

The core as built, with every block that the reference reaches connected (ref_rx, the divider's restart, sa_flop and its kickback onto tc, the edge count's capture, the band-window gates on the taps), showed no pull. The candidates that the open-loop core does not exercise were therefore added one at a time, and the ck_loop load was removed once. Each run is a scratch variant of the deck at typ, band 25 and fine 59, run by hand with ngspice on the schematic netlists (folders /tmp/refpull/r*, not kept). The figures of stage[0] are given in Table 2, in picoseconds.

| Run | Variant | Mean period | rise_ps | fall_ps | worst_ps | pp_ps |
|---|---|---|---|---|---|---|
| r0 | reference running, upd held | 1991.67 | -0.00 | +0.04 | 0.05 | 0.23 |
| r1 | reference and upd held | 1991.70 | +0.01 | +0.03 | 0.04 | 0.19 |
| r4 | as r0, divider, edge_count and retime clocked from an ideal copy of ck_loop, which then drives only its wire | 1991.64 | -0.00 | +0.03 | 0.04 | 0.22 |
| r5 | as r0, upd toggling 0.5 ns after every falling edge (the bench's running case) | 1991.68 | +0.00 | +0.02 | 0.06 | 0.27 |
| r6 | as r0, retime's early input driven from a kit inverter that toggles 0.3 ns after every rising edge, proportional gain 0 | 1991.68 | +0.01 | +0.05 | 0.06 | 0.26 |
| r8 | as r0, every fine and fraction line into retime toggled to its complement 0.5 ns after every falling edge, upd held so that retime never loads them | 1991.67 | +0.01 | +0.02 | 0.05 | 0.22 |
| r9 | as r5, with reltol 2e-3, largest step 40 ps and trtol left at 7 | 2000.41 | -0.19 | -1.35 | 1.35 | 2.18 |
| r11 | as r1, with the tolerances of r9 | 2000.42 | -0.21 | -0.19 | 0.27 | 0.87 |
| r13 | as r0, with reltol 2e-3, largest step 40 ps and trtol 1 | 1995.12 | -0.24 | -0.03 | 0.24 | 1.11 |

At reltol 1e-4 no variant moved any position by more than 0.06 ps, within the spread of the held run. On ck_loop the same runs read at most 0.08 ps. At slow, band 9 and fine 86 (r10, the bench's running case) read at most 0.08 ps on stage[0] and 0.10 ps on ck_loop, and band 8 with fine 64 (r7, 521 MHz) 0.06 ps. Each run at reltol 1e-4 took 810 to 1270 s of one core for 104 ns, beside other runs on the machine, and each at reltol 2e-3 took 200 to 350 s.

With the whole-loop decks' reltol and step the cycles move by up to a picosecond, and most at the reference's edges. In r9, with trtol left at 7, the cycle that holds the falling edge is 1.35 ps shorter on stage[0] (1.81 ps on ck_loop) and the next one 0.41 ps longer, and the mean period is 0.44 % longer than at reltol 1e-4. With the reference held (r11) the mean stays 0.44 % long but no position moves by more than 0.27 ps. With trtol 1 and upd held (r13) the mean is 0.17 % long, the falling edge's cycle moves by 0.67 ps on ck_loop and 0.03 ps on stage[0], and the cycles scatter by 1.1 to 1.8 ps.

### 3.2 Bench

The figures of `make ref-pull` on the schematic netlists are given in Table 3, in picoseconds, for stage[0] and ck_loop.

| Corner, run | stage[0] mean period | stage[0] rise_ps | fall_ps | worst_ps | pp_ps | ck_loop rise_ps | fall_ps | worst_ps | pp_ps | ngspice |
|---|---|---|---|---|---|---|---|---|---|---|
| typ, running | 1991.68 | 0.00 | 0.02 | 0.06 | 0.27 | 0.02 | 0.03 | 0.07 | 0.33 | 1040 s |
| typ, held | 1991.70 | 0.01 | 0.03 | 0.04 | 0.18 | 0.00 | 0.03 | 0.04 | 0.21 | 1000 s |
| typ, loop tolerance | 1995.19 | -0.37 | -0.40 | 0.40 | 1.20 | -0.39 | 0.09 | 0.58 | 1.81 | 393 s |
| slow, running | 2018.90 | -0.08 | -0.02 | 0.08 | 0.27 | -0.10 | -0.05 | 0.10 | 0.30 | 784 s |
| slow, held | 2018.91 | 0.01 | 0.03 | 0.07 | 0.19 | -0.00 | 0.06 | 0.07 | 0.26 | 878 s |
| slow, loop tolerance | 2023.99 | 0.03 | 0.04 | 0.66 | 2.20 | -0.48 | -0.90 | 0.90 | 1.89 | 287 s |

With the reference running, every position lies within 0.10 ps of the cycles that hold no reference edge at typ and slow, inside the 0.5 ps asked and close to the held runs' own spread. The running decks at typ and slow are those of scratch runs r5 and r10 and read the same to the hundredth of a picosecond. The loop-tolerance runs move single positions by up to 0.90 ps and lengthen the mean period by 0.18 % at typ and 0.25 % at slow.

## 4 Cause

No path in the circuit was found. With every reference-driven block connected, and with upd, early and the code lines toggling as the controller drives them, no ring cycle moves by more than 0.1 ps at typ or slow at reltol 1e-4, and a ck_loop with no load on it reads the same. The same decks at the whole-loop decks' reltol of 2e-3 and 40 ps steps move single positions by 0.4 to 0.9 ps with trtol 1 and by 1.35 to 1.81 ps with trtol 7, shorten the cycles of the reference's edges most, and lengthen the mean period by 0.17 to 0.44 %. Every edge of a source is a breakpoint that cuts the time step inside the ring cycle that holds it, and at that tolerance the integration error of a cycle depends on where its steps fall.

The loop runs' figure of 1.3 to 3.5 ps is larger than the 0.9 ps that the open-loop core reads at trtol 1, the value that the whole-loop decks run at. Those decks add breakpoints that this bench does not have: every output of the controller leaves its bridge 10 ps after the falling edge of ref_clk, and the codes, the modulator's unit and the kick change as well. It was not run whether the loop's figure falls away at reltol 1e-4, so the pull is shown to be absent from the circuit at the lock code with the codes held, and shown to be of the size of the decks' numerical error, but its whole size in the loop runs is not accounted for.

## 5 Repair

No change was made to the circuit, because none of the candidate paths moved the ring by more than 0.1 ps, so there was nothing to repair and no before and after to compare. A second tap stage between tap[3] and tap[5] and their clock buffers was drawn as a scratch netlist, but it was not run or kept, because r4 had already shown that a ck_loop with no load on it reads the same as the built one. The lock bench was not rerun, because nothing that it simulates changed.

The numerical term remains in the whole-loop decks, and with it part of the figure of row dither_pp. The open-loop core took about 12 s of CPU a simulated ns at reltol 1e-4 against 2.3 to 3.4 s at 2e-3, so a whole loop at the bench's tolerance would cost several times its present run time, and the decks and the row were not changed here. A limit run of the loop bench at reltol 1e-4 and trtol 1 would give the dither without the term and settle the part that this bench does not account for.

## 6 Runs

Each scratch run above is one ngspice process with one thread, on the schematic netlists of commit 11e0af1's cells. `make ref-pull` ran three decks at a time and took about 30 minutes of wall time, with the ngspice times of Table 3.
