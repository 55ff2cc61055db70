# ctrl: a count of ring edges that does not wrap

## 1 Failure

The frequency detector compares the N-th ring edge after each reference edge with the next reference edge, and the divider restarts on every reference edge, so the detector wraps every ring cycle. A phase that rotates gives rotating decisions, whose early and late counts balance. The lock test (32 decisions, run and balance counts) could not tell such a slip from a captured limit cycle, and the integral code stood still while the phase rotated. Five faults followed from it:

- lock was asserted in bursts while the phase slipped 1/7 cycle a period at N = 6 (case slipping_lock_n6), and after a 2 % step at -1.18 % (case relock_after_step);
- a wake at N = 12 with the ring 2 % slower than at storage held a four-period orbit that lost a cycle every four periods and did not lock in 100 periods (case wake_minus2_n12);
- a 0.29 % ripple at 1 MHz on the locked ring at N = 12 dropped lock, which did not return within 2 us (case supply_ripple_n12);
- in the model, the wake at N = 12 with +2 % drift flagged lock 1.3 % off target;
- in the model, the mean frequency after a 20 mV droop at N = 6 (about 3.3 %) never returned within 0.5 %.

## 2 Design

A Johnson counter of four flops (cell edge_count) counts the rising edges of ck_loop. It is held at 0000 while ring_en is low. One bit changes on every edge, so a sample taken at any instant reads the count before or after one edge and is never off by more than one, and the error does not accumulate. The ports are listed in Table 1.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | tile supply |
| ck | in | ck_loop, one buf_2 input |
| en | in | ring_en, resets the count while low |
| q3, q2, q1, q0 | out | Johnson count (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000) |

The controller samples the four lines on the rising edge of ref_clk through two flops, decodes them, and takes the excess of each period, the edges counted less N, modulo 8 (-4 to 3). The excess lags the decision by one period. Over a run of periods the excesses sum to the last sample less the first, so the sum is exact to one edge however long the run.

In lock the reference edge lies near a falling ring edge, because the terminal count is retimed on the falling edge after the N-th rising edge. Every counter change is then half a ring cycle away from the sampling edge (0.8 to 1.7 ns at 300 to 600 MHz), so the samples are exact there.

## 3 Use in the controller

The count is used in four places.

1. Lock needs the sum of the excess over the 32-decision window to be zero, besides the run and balance tests. A window whose sum is zero has gained or lost less than one cycle in 32 periods, a mean error below 1/(32 N), which is 0.52 % at N = 6 and 0.26 % at N = 12. A bound of one cycle would pass a slip of almost two cycles, 1.04 % at N = 6, against the 0.5 % of the lock accuracy row. The rotation left between 0.5 % and 0.52 % at N = 6 takes about 32 periods a cycle and gives runs far longer than the run test allows, so only a captured loop passes both.
2. Lock, once asserted, is held while the sum stays zero, without the run and balance tests. A ripple that upsets the runs but slips no cycle then keeps lock, and a droop still drops it within a few periods.
3. A gear window in which the sum is not zero holds the gear. Starts from stored codes no longer hold the gear on a run of 4, because the count sees the slip that the run test stood in for, and a run from a pull-in that slips nothing only delayed lock.
4. Every cycle gained or lost moves the integral code to slow or speed the ring, by eight integral steps in the acquisition gears and by the gain table's entry cycle in the slow gear. This is a first-order frequency loop beside the bang-bang one. It corrects frequency and never pays back cycles, so the slow gear restores the average after a droop without acquisition settings, as the architecture requires.

A start with presets sends exactly the codes of the first controller as long as the count sees no slip, so the whole-loop bench keeps its code sequence. The twin cases of the logic testbench give the twin a count that advances exactly N a period and compare every code on every edge. Lock, lol and gate_en are compared up to the first lock only, because the twin then holds lock on the count where the first controller drops it on the balance test.

## 4 Results

### 4.1 Cell

The transistor testbench of the cell alone (edge_count_tb.sp) drives ck through kit inverters and reads the count 0.95 ring period after each of 64 edges. Two kit flops a bit on a sample clock that steps 1/16 of a ring cycle a sample stand in for the synchroniser. Its results are given in Table 2.

| Corner | Count wrong, 150 MHz / 1.4 GHz | Sample invalid or off by more than one | Samples off by one, 150 MHz / 1.4 GHz | Wall time |
|---|---|---|---|---|
| typ, 1.20 V, 25 C | 0 of 64 / 0 of 64 | 0 of 84 | 4 / 9 | 5.0 min |
| ss, 1.14 V, 125 C | 0 of 64 / 0 of 64 | 0 of 84 | 4 / 15 | 3.3 min |
| ff, 1.26 V, -40 C | 0 of 64 / 0 of 64 | 0 of 84 | 0 / 5 | 4.1 min |

### 4.2 Logic testbench

The logic testbench gives the controller a count from its phase model. It ends with 0 failures in 49 cases and one listed miss. The four cases that were listed misses now pass, as given in Table 3, and a droop case at every N was added. At N = 10 the droop returned after 83 to 99 periods, short of the 2 us limit, on a ring whose fine step is about 1.5 times that of the ring cell, and the case is listed.

| Case | Before | With the count |
|---|---|---|
| slipping_lock_n6 | lock at some starting phases | lock at none of 8 phases, 0 of 2000 periods locked |
| relock_after_step | lock at -1.18 % | lock after 145 periods at 0.005 % |
| wake_minus2_n12 | no lock in 100 periods | lock after 95 periods |
| supply_ripple_n12 | dropped, not asserted again in 2 us | held for 100 of 100 periods |
| droop_recovery_n6 to n12 (3 % step) | | within 0.5 % after 2.0 to 3.1 us, lock again |

The testbench's ring has a fine step about 1.5 times that of the ring cell, so its droop returns are faster than the model's.

### 4.3 Model

The model bench gives its loop logic a behavioural counter on the bridged ring clock and one more inverter load on ck_loop in the ring runs. Its figures are given in Table 4, from `signoff sim` with one ngspice process. The typical corner ran with the controller of this note (31 minutes). The slow corner ran before lock was held on the count for preset starts (21 minutes). Both ran before the proportional gain at N = 9 became 10.

| Figure | typ | slow |
|---|---|---|
| fit_residual_pct | 0.0863 % | 0.1497 % |
| lock_ok | 1 | 1 |
| lock_error_pct | 0.0056 % | 0.0096 % |
| recovery_us at N = 6, 9, 12 | 4.42, 3.42, 4.19 us | 3.45, 2.83, 3.06 us |
| relock_n_us | 1.73 us (6 from 12) | 1.55 us (6 from 12) |
| relock_wake_us, +2 % and -2 % | 1.68, 1.70 us | 1.66, 1.54 us |
| spur_margin_db | 34.86 dB at N = 12, N = 6 not measured | 33.44 dB (N = 12), 42.87 dB (N = 6) |

At the typical corner the spur at N = 6 was not measured, because the preset start at N = 6 did not lock for 21 us. Its gear 2 held an eight-period limit cycle (EEEELLLL, kick 10 units) in which the count saw no slip, and a preset start still holds the gear on a run of 4, as the first controller did. Starts from stored codes no longer do.

### 4.4 Whole loop on transistors

The whole-loop bench (lock.sp) takes the four count lines into the logic through kit inverter pins and bridges at vdd/2. Its first run at typ (51 minutes) read lock_ok = 0. The count was exact in every period, each sample 820 to 990 ps from the nearest rising ring edge, and lock was asserted at 0.80 us as before. It dropped after three periods, when 19 of the last 32 decisions were early and the balance test of the first controller failed. The first decision came 0.02 ring cycle further from the lock phase than in the recorded run, whose deck differed only by the counter's load on ck_loop and its lines, and the slow gear settled into a four-period pattern in place of alternate decisions. Lock is now held on the count for every start. The second run (49 minutes) followed the same decisions, asserted lock at 0.80 us and held it for the 7 periods to the end of the run, with lock_ok = 1 and a mean error of -0.0052 %.

## 5 Open points

- Preset starts still step gears on the run test alone, so that they send the first controller's codes. The model's preset start at N = 6 held gear 2 for 21 us on it at typ. Either preset starts take the gear rule of starts from stored codes, with the twin cases compared in the slow gear only, or the gain table sweep sets the kicks at N = 6.
- The lock test and its hold now differ from section 4.3 of the architecture, which needs the review of a change.
- The model at the fast corner (after every change here, 25 minutes) read lock_ok = 1, lock_error_pct 0.0054 %, recovery_us 4.93 us, relock_n_us 1.69 us, spur_margin_db 35.33 dB, and relock_wake_us 2.10 us, which misses the 2 us of the row.
- The cell's crossings were not run.
