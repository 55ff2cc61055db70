# Faults: divider slips in place of the ring faults

## 1 Failure

The two circuit faults of the sign-off configuration patched the ring's schematic: the fine load elements drawn at half their width (row fine_range) and at the least length (row droop_recovery). The ring is the cell that gets drawn, and once it is drawn every bench simulates its extracted layout, so a patch of its schematic reaches no bench and both faults would read not caught. They are retired, and two faults in the divider, which stays schematic, take their place. The logic fault (ctrl_upd_without_pgain) is kept.

## 2 Design

### 2.1 What reaches the loop model

Only the model, loop and lock benches simulate any of the cells that stay schematic, and the loop and lock benches take 40 to 70 minutes and an hour a corner, so a fault must be caught by the model bench. That bench fits its ring to the ring cell alone and takes four delays from a transistor run of ref_rx, the divider and two sa_flops. Retime, clock_gate, out_buf and edge_count reach none of its figures, and ref_rx only drives the edge that the sa_flop delays are timed from. The sa_flop delays only move the start of the proportional load by at most one ring cycle, because the controller samples early on the falling ref_clk edge, and tc falls only after the sample that reads it. The rise of tc after the falling ck edge (divider_tc_rise_ps, d below) is therefore the one delay that can move a row, and both faults are slips in its path.

### 2.2 Hand estimate

The divider counts from the first rising ring edge after each reference edge, a time phi later, and tc rises half a ring period T after the N-th edge plus d. The decision is early when phi + d < T/2. In lock phi = T/2 - d, so the ring's phase at the reference edge is 0.5 + d/T. At slow and N = 12 that is 0.641 with d = 234.5 ps, and the unpatched droop run at N = 12 read 0.624 to 0.659 over its locked periods before the step. While the phase slips, phi is spread evenly over the ring period, and the share of early decisions is 1/2 - d/T rather than one half. A larger d biases the slipping detector towards late, so the integral code keeps rising while the ring is already fast and slipping, as after the pull-in that follows a droop. Table 1 gives that share at slow for the three ratios that matter.

| N (T at slow) | Unpatched (d = 234.5 ps) | Clock PMOS at default width (d = 520.4 ps) | Thick-oxide tc PMOS (d = 620.9 ps) |
|---|---|---|---|
| 8 (2500 ps) | 0.406 | 0.292 | 0.252 |
| 9 (2222 ps) | 0.394 | 0.266 | 0.221 |
| 10 (2000 ps) | 0.383 | 0.240 | 0.190 |

The estimate predicts a ring that can settle fast of its target after a droop, but not at which N, because the edge count still acts. The runs decide that. Slips that make d larger fail differently: with the slave transmission gate's NMOS left out (d = 934.6 ps) and with the tc PMOS at a length of 1.3 um (d = 773.2 ps), the model bench stopped at slow with "loop_calibration: the program did not finish within 100 us", which is no catch, so neither was used.

## 3 Faults

Each fault is a patch of xschem/divider.sch, built by `make netlists`, and must fail row droop_recovery. The slips and their measured delays are listed in Table 2. The delays come from model/block_delays.sp run by hand at each corner on the patched netlist (one ngspice process, about 33 s each). The divider testbench ran in mode 1 (ss, 1.12 V, 125 C, 750 MHz), whose tc check is half a ring period, 667 ps.

| Fault | Slip | d at typ / slow / fast | divider_tb.sp, mode 1 |
|---|---|---|---|
| unpatched | | 167.1 / 234.5 / 121.1 ps | 0 failures of 12 (230 s) |
| divider_ck_pmos_default_width | MPck1, the PMOS of the first clock inverter, left at the symbol's default width of 0.15 um instead of 1 um | 340.2 / 520.4 / 251.3 ps | 0 failures of 12, tc rise 539 to 544 ps (221 s) |
| divider_tc_pmos_thick_oxide | MPtqsi, the PMOS that drives tc, placed as sg13_hv_pmos at its least length of 0.45 um | 467.6 / 620.9 / 341.7 ps | 0 failures of 12, tc rise 607 to 623 ps (214 s), with the kit's thick-oxide models added to a copy of the deck |

Both slips pass the divider's own testbench, because tc still rises within half of the 750 MHz period, so only the loop sees them. The testbench as committed loads the thin-oxide models alone, and on the thick-oxide slip it stops at the netlist, which is no catch either.

## 4 Results

The model bench ran at slow with `signoff sim signoff/jiastride.toml model --corner slow -j 1` on commit 1b36a74, with the patch applied by hand and reverted after, and MODEL_BENCH_JOBS=2, in scratch run folders that are not kept (model-slow-base, model-slow-div-ck1p-w015 and model-slow-div-out-p-hv). The figures are given in Table 3.

| Figure at slow | Unpatched | Clock PMOS at default width | Thick-oxide tc PMOS |
|---|---|---|---|
| divider_tc_rise_ps | 234.51 | 520.38 | 620.88 |
| lock_ok (lock_model) | 1 | 1 | 1 |
| recovery_us (droop_recovery), N = 6 to 12 | 3.33, 3.37, 3.51, 3.48, 3.23, 4.47, 3.91 us | 3.08, 2.77, 2.83, none, 2.30, 3.61, 3.13 us | 2.80, 2.53, none, 2.32, none, 3.44, 2.97 us |
| droop_recovery | met, 3.2304 us | not printed, row fails | not printed, row fails |
| Mean frequency error at the end of the failing runs, 12.04 us after the step | | +1.24 % (N = 9) | +1.09 % (N = 8), +1.69 % (N = 10) |
| Bench time | 354 s | 332 s | 344 s |

In every failing case the mean frequency crossed into the 0.5 % band and then ran on fast for the rest of the run, so its return lies beyond the run and beyond the row's 10 us limit, and the bench withholds recovery_us as it does for any case that never returns. The other cases returned faster than unpatched, as the late bias of section 2.2 predicts for a ring that is slow while it slips. lock_accuracy, spur and lock_model were met in both patched runs.

The model bench also ran at typ on both patches, with MODEL_BENCH_JOBS=1 (model-typ-div-ck1p-w015 and model-typ-div-out-p-hv). droop_recovery was met there, at 3.68 to 5.01 us with the clock PMOS slip (d = 340.2 ps, 600 s) and at 2.98 to 4.52 us with the thick-oxide slip (d = 467.6 ps, 605 s), so neither fault is caught at typ. On the thick-oxide slip the pending row relock_wake read 9.68 us at typ. The unpatched bench and the fast corner were not run for this note.

## 5 Cost and confirmation

A fault reruns its row at every corner, two corners at a time, so each divider fault costs three model bench runs, about 6 minutes a corner with two decks at a time and 10 minutes with one (section 4). Of the ring faults, the one on fine_range reran the osc bench, which took 7.8 to 11.9 minutes a corner at 1.14 V in the CI run of 13650e4, and the one on droop_recovery reran the model bench, as both divider faults do.

`signoff run --only faults` runs the clean check of the faults' target in full, which here is every row of the specification, the loop and lock benches included, so the faults were not run through signoff. Each was confirmed instead by the patched `signoff sim` run of its row at slow (Table 3), and the netlist that each patch builds was compared with the one in that run's folder.
