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
| strobe | in | the divider's load strobe, one inv_2 input |
| q3, q2, q1, q0 | out | captured Johnson count (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000) |

The count is captured in the ring domain on the falling edge of the divider's strobe and held for a reference period, and the controller takes the four lines on the rising edge of ref_clk in one flop (design note on the capture of the ring-edge count). It decodes them and takes the excess of each period, the edges counted less N, modulo 8 (-4 to 3). The excess lags the decision by one period. Over a run of periods the excesses sum to the last sample less the first, so the sum is exact to one edge however long the run.

The first cell had no capture, and the controller sampled the counter through two flops. In lock the reference edge lies near a falling ring edge, so every counter change was half a ring cycle from the sampling edge there, but a start or a wake can put the reference edge on a change.

## 3 Use in the controller

The count is used in four places.

1. Lock needs the sum of the excess over the 32-decision window to be zero, besides the run and balance tests. A window whose sum is zero has gained or lost less than one cycle in 32 periods, a mean error below 1/(32 N), which is 0.52 % at N = 6 and 0.26 % at N = 12. A bound of one cycle would pass a slip of almost two cycles, 1.04 % at N = 6, against the 0.5 % of the lock accuracy row. The rotation left between 0.5 % and 0.52 % at N = 6 takes about 32 periods a cycle and gives runs far longer than the run test allows, so only a captured loop passes both.
2. Lock, once asserted, is held while the sum stays zero, without the run and balance tests. A ripple that upsets the runs but slips no cycle then keeps lock, and a droop still drops it within a few periods.
3. A gear window in which the sum is not zero holds the gear. No start holds the gear on a run of 4 any more, because the count sees the slip that the run test stood in for, and a run from a pull-in that slips nothing only delayed lock (section 5 for preset starts).
4. Every cycle gained or lost moves the integral code to slow or speed the ring, by eight integral steps in the acquisition gears and by the gain table's entry cycle in the slow gear. This is a first-order frequency loop beside the bang-bang one. It corrects frequency and never pays back cycles, so the slow gear restores the average after a droop without acquisition settings, as the architecture requires.

A preset start in the slow gear, or with the gear held, sends exactly the codes of the first controller as long as the count sees no slip, so the whole-loop, cycles and loop benches keep their code sequences. The twin cases of the logic testbench give the twin a count that advances exactly N a period and compare every code on every edge. Lock, lol and gate_en are compared up to the first lock only, because the twin then holds lock on the count where the first controller drops it on the balance test.

## 4 Results

### 4.1 Cell

The first transistor testbench of the cell alone drove ck through kit inverters and read the count 0.95 ring period after each of 64 edges. Two kit flops a bit on a sample clock that stepped 1/16 of a ring cycle a sample stood in for the synchroniser. It checked that a sample was never off by more than one, not that it agreed with the divider. Its results on the first cell are given in Table 2. The testbench now judges the captured cell against the divider's strobe (design note on the capture of the ring-edge count).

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

At the typical corner the spur at N = 6 was not measured, because the preset start at N = 6 did not lock for 21 us. Its gear 2 held an eight-period limit cycle (EEEELLLL, kick 10 units) in which the count saw no slip, and a preset start still held the gear on a run of 4, as the first controller did. Starts from stored codes no longer did (section 5).

### 4.4 Whole loop on transistors

The whole-loop bench (lock.sp) takes the four count lines into the logic through kit inverter pins and bridges at vdd/2. Its first run at typ (51 minutes) read lock_ok = 0. The count was exact in every period, each sample 820 to 990 ps from the nearest rising ring edge, and lock was asserted at 0.80 us as before. It dropped after three periods, when 19 of the last 32 decisions were early and the balance test of the first controller failed. The first decision came 0.02 ring cycle further from the lock phase than in the recorded run, whose deck differed only by the counter's load on ck_loop and its lines, and the slow gear settled into a four-period pattern in place of alternate decisions. Lock is now held on the count for every start. The second run (49 minutes) followed the same decisions, asserted lock at 0.80 us and held it for the 7 periods to the end of the run, with lock_ok = 1 and a mean error of -0.0052 %.

## 5 Preset starts in the acquisition gears

Preset starts stepped the acquisition gears on the run test alone, so that they sent the first controller's codes. At the typical corner the model's preset start at N = 6, written in gear 1, stepped to gear 2 and held an eight-period limit cycle there (EEEELLLL at a kick of 10 units) for 21.35 us. Every gear window of that cycle held a run of 4 and slipped no cycle. The run test therefore held the gear, where the balance test of starts from stored codes would have passed it.

Preset starts now take the gear rule of starts from stored codes. A gear window holds the gear when its excess sum is not zero or when its early and late counts differ by more than 2, and the run test is gone. Preset starts still never hop bands. A preset start in the slow gear never steps gears, and one with the gear held (control bit 5) never does either, so both send the codes they sent before. The whole-loop lock bench starts in the slow gear, and the loop bench holds gear 2 in its return run and the slow gear in its limit run.

The logic testbench's ring holds the cycle only with about the ring cell's fine step (0.6 times its own) and a kick latency near one period (10 ns from upd to the loaded code in place of 6 ns, which is two ring-clocked flops and the load edge at 300 MHz). Case preset_gear2_cycle_n6 starts in gear 2 at N = 6 on that ring, at the lock code, with the ring 0.03 cycle past the decision point at the first reference edge. Its results are given in Table 5.

| Controller | Periods in gear 2 | Decisions in gear 2 | Lock after the start |
|---|---|---|---|
| run test for preset starts | 152 | EEELLLLEEELLLLEEEELLLL... | 192 periods |
| gear rule of starts from stored codes | 8 | EEELLLLE | 58 periods, error 0.000 % |

The twin cases at 70 % early from gear 0 and at 30 % early from gear 2 no longer apply, because the two rules step in different windows. They are replaced by the same starts with the gear held (control 0x23 and 0x2b) on runs of 4 to 7 decisions, in which the first controller keeps its gear on the run test. The slow-gear cases and the gear 1 case on alternate decisions, which pass both rules, are compared as before. Each of the five reads 0 mismatched edges of 4000. With the hold bit ignored, preset_gear_held and both held twin cases fail. The testbench ends with 0 failures in 50 cases and one listed miss, and the reset test with 0 unknown outputs. The listed droop case at N = 10 now returns after 99 periods in place of 83, because the cases before it leave other stored codes.

The model bench was run once at each corner with this controller (`signoff sim`, typ with two ngspice processes, slow and fast side by side with one each). Its figures are given in Table 6. They come from the model.

| Figure | typ | slow | fast |
|---|---|---|---|
| lock_ok | 1 | 1 | 1 |
| lock_error_pct | 0.0082 % | 0.0096 % | 0.0061 % |
| Preset start at N = 6, lock after the write | 1.33 us | 1.51 us | 1.85 us |
| recovery_us at N = 6, 9, 12 | 4.05, 3.67, 4.13 us | 3.86, 2.50, 3.06 us | 4.31, 4.17, 4.65 us |
| relock_n_us | 1.59 us (8 from 6) | 1.45 us (6 from 12) | 1.33 us (6 from 12) |
| relock_wake_us, +2 % and -2 % | 1.66, 1.70 us | 1.66, 1.66 us | 1.82, 1.86 us |
| spur_margin_db at N = 12 and N = 6 | 35.74, 43.34 dB | 33.80, 42.85 dB | 35.19, 39.70 dB |
| Bench wall time | 1135 s | 1358 s | 1736 s |

Every model row is met at every corner, and the spur at N = 6 is measured at typ. The stretch row of the spur (35 dB) is missed at slow. The wake at fast took 1.86 us against 2.10 us before, with no change aimed at it. Wakes start from stored codes, whose gear rule did not change, but the stored codes and drift counts now come from preset starts that locked at other times. The 0.14 us margin is that of one run. The droop runs start from a preset start in gear 1 as well, and their recovery moved by up to 0.4 us either way at typ and slow for the same reason.

## 6 Open points

- The lock test and its hold now differ from section 4.3 of the architecture, which needs the review of a change.
- The model at the fast corner read relock_wake_us 2.10 us before the change of section 5 and 1.86 us after it, with no change aimed at the wake, so the margin of the wake at N = 12 is not established.
- The cell's crossings were not run.
