# model: loop runs at the cost of their edges

## 1 Cost

The model bench fits the Verilog-A ring to transistor runs of the ring cell and then runs the loop deck with the controller co-simulated. Before this change the loop deck stepped at 5 ps at most through every ring edge for up to 60 us, about 200,000 time points a microsecond, and the fit ran its survey of five bands alone before the code grid. A run at typ of the tree before the change (commit 922b07d, MODEL_BENCH_JOBS = 2, the machine shared with other runs) took 456 s of ngspice for the fit and 552 s for its four loop runs, 638 s of wall time and 936 s of processor time. It ran the sustained droop at N = 6, 9 and 12 only, woke at N = 12 only and printed only the worst case of each figure.

## 2 Design

### 2.1 Time step of the loop deck

Only the order of events near the edges matters to the loop: the restart against the first counted ring edge, the retimed terminal count (a falling ring edge) against the sample of sa_flop, and the count taken by ref_clk. The bridges into the logic see an edge only at a time point, so the ring model now places the time points itself with `$bound_step`:

- one point 5 ps (lag) after every ck edge, where the phase crosses a multiple of one half, and 5 ps after every reference crossing (50 ps into each reference period), so the logic sees every edge late by exactly lag, where the fixed step gave 0 to 5 ps;
- at most a sixteenth of the ring period between them;
- 5 ps while any code or enable bit is between its levels, and tpark (20 ps) while the ring is stopped.

The third rule is needed because a code reaches the ring as the 20 ps ramp of its bridge, in which the period jumps. The bridge sets no breakpoint at the end of its ramp unless a time point falls inside it, and a step over the whole ramp integrates the jump at the wrong instant. After a bridge event ngspice cuts the next step to about a tenth of the one before, so a longest step of an eighth of the period still stepped over some ramps (phase error 0.009 cycle at a band change), and a sixteenth does not. The deck has no global step any more. The ring model's parameters tref, tedge and lag carry the reference period, its first crossing and the lag, and tref = 0 leaves the step to the deck, as in model/loop.sp.

Against a run of the old deck at a 0.5 ps step, the ring phase after the start and the first band change of the table run was off by +0.0037 and +0.0043 cycle at the 5 ps step and by +0.0014 and -0.0009 cycle with the new step. The first 3 us of the table run took 1.5 s of ngspice with the new step against 77 s at the 5 ps step.

### 2.2 Ring fit

The law and its fit are unchanged. The fit now runs one deck a band, so that the decks run side by side, and surveys three bands (0, 64 and 127) instead of five, because the survey only places the grid. The survey holds are as long as the grid's, because a hold of three estimated cycles at slow held two rising edges of the ring. Every band deck steps at the step of the fastest band (a sixtieth of its period), as the grid did when it shared one deck. A hold at band 45 moved by 0.1 % in period from 60 to 120 steps a cycle and by 0.06 % more at 240, and its load weights wp and wd moved between 0.227 and 0.257 and between 0.52 and 0.92, so a step of a sixtieth of a slow band's own period was not kept. The load weights carry that uncertainty in every run of the fit, before and after the change.

### 2.3 Cases

The loop runs are listed in Table 1. Each run after the table run starts with the same presets and table start. The sequencer holds 128 steps and drives a second droop level (deep, 60 mV).

| Run | Cases |
|---|---|
| table | presets at every N, spur windows at N = 6 and 12, table start, writes 6 to 12, 12 to 6, 6 to 8 and 8 to 12, wakes at N = 12 with +2 % and -2 % drift |
| wake0 | writes 6 to 7, 7 to 9 and 9 to 11, wakes at N = 7, 9 and 11 with both drifts |
| wake1 | wakes at N = 6, write 6 to 8, wakes at N = 8, write 8 to 10, wakes at N = 10 |
| droop6 to droop12 | preset start near the top of the fine range, lock, 20 mV step down held to the end |
| deep | preset start at N = 10, lock, 60 mV step down for 1 us, 10 us after the supply returns |

Every case prints its figure under the row's name after a label line that names it, so each is judged against both limits of its row. A case that cannot be measured (no lock, a lock that is not held, no return within 0.5 %) withholds every value of its figure, with a line that names the case and says that the row fails, and a case with no lock also sets lock_ok = 0. The deep droop prints droop60_lost_cycles (cycles behind a 500 MHz clock from the step down to the return), droop60_overspeed_pct (largest 16-period mean frequency error after the return) and droop60_paid_cycles (cycles ahead of it over the 10 us after the return). No row judges them.

### 2.4 Block delays

The bench runs model/block_delays.sp on transistors at the corner beside the fit: ref_rx, the divider at N = 10 with the ring tap at 505 MHz, and two sa_flops, one on the terminal count and one on a data pattern, all driven through kit inverters and loaded by their next stage. The delays from the falling ck edge to the rise and fall of the terminal count, and from ref_clk to the rise and fall of early, are printed (divider_tc_rise_ps and so on) and set in the co-simulated divider and sa_flop. Other users of the loop deck keep the fixed 50 ps and 300 ps.

## 3 Results

### 3.1 Old against new at typ

The figures of the cases that both benches run are given in Table 2, all from the model at typ. Run 922b07d is the old bench, and the same run's fit drove the old deck at a 2.5 ps step (column 2.5 ps) and the new deck (column new step). Run 27620ea is the new bench with its own fit and the fixed block delays. The loop is a bang-bang loop whose decisions depend on the phase at each reference edge, so any change of the step parts the decisions after some hundreds of periods. The old deck itself moved by up to 0.27 us in a return, 0.14 us in a relock and 1.1 dB in the spur when its step was halved, and the new step moves the figures by amounts of the same kind. The relock from 8 to 12 moved by 0.48 us and the droop return at N = 6 by 0.25 us, more than the old deck moved at half its step.

| Figure | 922b07d, 5 ps | 922b07d fit, 2.5 ps | 922b07d fit, new step | 27620ea |
|---|---|---|---|---|
| lock_error_pct, largest | 0.0071 | 0.0081 | 0.0076 | 0.0096 |
| recovery_us, N = 6 | 4.095 | 4.115 | 4.348 | 4.661 |
| recovery_us, N = 9 | 3.471 | 3.744 | 3.472 | 3.783 |
| recovery_us, N = 12 | 4.123 | 4.038 | 4.123 | 3.960 |
| relock_n_us, 6 to 12 | 1.030 | 1.030 | 1.130 | 1.030 |
| relock_n_us, 12 to 6 | 1.330 | 1.350 | 1.430 | 1.630 |
| relock_n_us, 6 to 8 | 1.250 | 1.210 | 1.050 | 1.390 |
| relock_n_us, 8 to 12 | 1.490 | 1.350 | 1.010 | 1.170 |
| relock_wake_us, N = 12, +2 % | 1.820 | 1.820 | 1.660 | 1.920 |
| relock_wake_us, N = 12, -2 % | 1.820 | 1.840 | 1.800 | 1.820 |
| spur_margin_db, N = 12 | 31.76 | 30.63 | 30.74 | 35.46 |
| spur_margin_db, N = 6 | 42.60 | 43.15 | 40.36 | 45.94 |

### 3.2 Run times

The run times at typ are given in Table 3 (MODEL_BENCH_JOBS = 2, the machine shared with other runs, so wall times vary by a minute or more).

| Run | Fit, ngspice | Loop runs, ngspice | Wall | Processor |
|---|---|---|---|---|
| 922b07d, 4 loop runs | 456 s | 552 s | 638 s | 936 s |
| 27620ea, 11 loop runs | 277 s | 173 s | 246 s | 439 s |
| b773350, 11 loop runs and the block delays | 370 s | 124 s | 199 s | 401 s |
| 4ea0a7f, as b773350 with the survey held as long as the grid | 529 s | 428 s | 516 s | 775 s |

The same bench at slow (run 0de87f1) took 285 s of wall time and 584 s of processor time, and at fast (run 4ea0a7f) 432 s and 732 s. The machine ran other benches throughout, and a rerun of the table deck of run 4ea0a7f alone took 73 s of wall time for 32 s of processor time, so the wall times above are up to twice those of a free machine. All but the first slot of the bench run at the lowest priority, so they wait longest on a loaded machine. The four band decks of the fit were the longest chain (ring runs of about 540 s at every corner), and ran side by side. The band decks now drive the code lines through kit resistors and run the supply steps of the end bands in decks of their own, and MODEL_BENCH_JOBS defaults to 6 (design note on the CI run past 120 minutes).

### 3.3 Figures of the new bench

The block delays measured at typ (run b773350) are 167 ps and 228 ps from the falling ck edge to the rise and fall of the terminal count, and 167 ps and 208 ps from ref_clk to the rise and fall of early, against the fixed 50 ps and 300 ps. The longer terminal count delay moves the balance point while the phase slips (architecture, section 3), and the droop returns at typ shortened from 3.6 to 4.9 us (run 27620ea) to 2.5 to 3.6 us. The figures at each corner are given in Table 4, the largest or least of each row with its case. Runs 0de87f1 and 4ea0a7f differ only in when the delay run is started.

| Figure | typ (4ea0a7f) | slow (0de87f1) | fast (4ea0a7f) |
|---|---|---|---|
| divider_tc_rise_ps, divider_tc_fall_ps | 167.1, 228.4 | 234.5, 318.4 | 121.1, 164.9 |
| sa_flop_early_rise_ps, sa_flop_early_fall_ps | 166.8, 208.0 | 231.0, 291.2 | 122.5, 154.1 |
| fit_residual_pct | 0.083 | 0.158 | 0.049 |
| lock_ok | 1 | 1 | 1 |
| lock_error_pct, largest of 55 | 0.0074 | 0.0115 | 0.0066 |
| recovery_us, least of 7 | 2.44 (N = 10) | 2.01 (N = 10) | 3.16 (N = 10) |
| recovery_us, largest of 7 | 3.78 (N = 11) | 2.89 (N = 6) | 4.74 (N = 11) |
| relock_n_us, largest of 9 | 1.67 (6 to 7) | 1.61 (6 to 7) | 1.69 (12 to 6) |
| relock_wake_us, largest of 14 | 2.10 (N = 9, -2 %) | 2.00 (N = 7, -2 %) | 3.06 (N = 7, +2 %) |
| relock_wake_us, cases over 2 us | 1 | 0 | 5 |
| spur_margin_db, N = 12 and 6 | 33.6, 41.3 | 36.0, 42.4 | 36.2, 48.7 |
| droop60_lost_cycles | 42.6 | 43.8 | 38.9 |
| droop60_overspeed_pct | 2.47 | 3.11 | 1.94 |
| droop60_paid_cycles | 42.6 | 66.5 | 33.9 |

The wake row is missed at typ (N = 9, -2 %, 2.10 us) and at fast (N = 7 at +2 % and -2 %, N = 11 at -2 %, N = 6 at +2 % and N = 10 at -2 %, 2.16 to 3.06 us), and met at slow by 0.3 ns. Every other row is met at the three corners. The droop return at slow and N = 10 is 15 ns above the 2 us floor. Within 10 us of the deep droop the loop paid back 87 % of the lost cycles at fast, all of them at typ and 152 % at slow, where the ring ends those 10 us 23 cycles ahead of a clock at target.

With the planted fault of the fine loads at minimum length, the bench at slow (a copy of run 4ea0a7f, MODEL_BENCH_JOBS = 1, 868 s of wall time) fitted a fine step of 0.70 ps against 1.76 ps. The droop runs at N = 6, 7 and 8 were still more than 0.5 % off target at the end of the run, so recovery_us was withheld and droop_recovery failed. The wake at N = 12 with -2 % drift did not lock (lock_ok = 0, relock_wake withheld) and the write from 9 to 11 took 2.17 us.

### 3.4 Not changed

The co-simulated logic reaches the deck through d_cosim, whose output delay is left at its default, so every code reaches the ring about 1 ns after the logic sets it (a band change 1.04 ns after the ring edge that loaded it in the table run).
