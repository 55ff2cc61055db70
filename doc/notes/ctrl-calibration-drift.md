# ctrl: drift count from the first stored entry

## 1 Failure

Every entry stored during calibration took the drift count of zero, and the count started at the first lock after calibration, against the entry of the requested N. Entries stored early in the calibration therefore carried whatever the supply or temperature moved before the later ones, and a later write of N loaded them uncorrected.

In the logic testbench, with the supply ramped by 2 % over the first 1500 periods of a calibration that took 1441 periods, the write of N = 6 loaded codes 1.09 % fast of the target (case calibration_drift_write_n6, run on the controller before this change). In the model at typ (saved fit of an earlier typ run, calibration from reset with a 2 % drift step 600 periods after reset, run folder build/ctrl-modelcheck/old) the writes of N = 6, 7 and 8 after the calibration took 1.69, 2.01 and 1.93 us.

## 2 Design

The first N that calibration stores is its anchor (design note on the band step measured at calibration). After each further N is stored, the controller starts the anchor again from its stored codes, with acquisition gear 1, and at its first lock sets the drift count from the codes against the anchor's entry. That count is booked as the drift count of the entry stored just before, and the anchor's entry is stored again with it. The calibration order at N = 10 is then 6, 7, 6, 8, 6, 9, 6, 10, 6, 11, 6, 12, 6, and the requested N from the table. Drift during the calibration is counted from the first entry on, except the drift in the 1 to 2 us between each entry and the anchor's relock after it.

The clock stays gated and lock low through the relocks, as through the rest of calibration. A standby during a relock repeats it at the wake, and a table clear starts a new calibration with a new anchor.

Six relocks add 6 to 10 us to a calibration that has no limit: 1496 against 1873 periods in the logic testbench, and 21.2 against 30.8 us in the model at typ, both with the band step measurement. The model's times are counted from its drift step, 604 reference periods (12.08 us) after the program starts with its reset, so the model's calibration took about 33 and 43 us from reset.

The new registers are given in Table 1.

| Register | Bits | Description |
|---|---|---|
| anchor | 3 | slot of the anchor |
| booked_slot | 3 | slot of the entry whose drift count the next relock books |
| revisit_due | 1 | the next start of the calibration is the anchor |
| revisit | 1 | anchor relock under way |

## 3 Use

In the logic testbench, case calibration_drift_lock clears the table and calibrates at N = 10 while the supply ramps by 2 % over 1500 periods, and cases calibration_drift_write_n6 to calibration_drift_write_n12 then write every other N in turn. Each must lock within 100 periods (2 us), hold lock for 128 periods with the mean within 0.5 %, and load codes within 0.5 % of the target frequency on the model ring. Case reset_code_table allows the anchor relocks between the N of the calibration order.

The model bench's calibration run resets the controller, which then calibrates from its reset N of 10, steps the ring 2 % fast 600 periods after reset, waits for lock (figure lock_error_pct, label `calibration table N=10`), and writes N = 6, 7, 8, 9, 11, 12 and 10 in turn (figure relock_n_us, labels `calibration relock N=6 from 10` and so on). It runs for up to 100 us, where the other runs stop at 60 us. The bench's count of relock, wake and spur cases follows from the events of its programs, so it rose from 9 to 16 relocks and from 14 to 15 wakes.

## 4 Results

The logic testbench gives the figures of Table 2 (Icarus, this change and in brackets the controller before it).

| Write after the calibration | Loaded codes against target | Lock after |
|---|---|---|
| N = 6 | -0.03 % (+1.09 %) | 62 periods (80) |
| N = 7 | +0.10 % (-0.15 %) | 98 periods (87) |
| N = 8 | +0.24 % (-0.13 %) | 67 periods (78) |
| N = 9 | +0.07 % (-0.08 %) | 66 periods (55) |
| N = 11 | +0.08 % (-0.42 %) | 63 periods (71) |
| N = 12 | +0.03 % (-0.13 %) | 72 periods (73) |

Before this change only the write of N = 6 fails, on its loaded codes. Every write locks within 100 periods with both controllers, so the relock time of this testbench does not separate them. The write of N = 7 at 98 periods has 2 periods of margin, which comes from the path of the acquisition gears and not from the loaded codes.

The model bench's calibration run gives the figures of Table 3 (model, run folders build/signoff/ctrl-model-typ, -slow and -fast). The controller before this change was run on the same fits with the same loop deck (build/ctrl-modelcheck/old, old-slow and old-fast).

| Corner | Calibration to lock, from the drift step | Writes of 6, 7, 8, 9, 11, 12, 10, this change | Before |
|---|---|---|---|
| typ | 30.84 us (21.18) | 1.39, 1.31, 1.25, 1.13, 1.21, 1.07, 1.33 us | 1.69, 2.01, 1.93, 1.27, 1.25, 1.01, 1.17 us |
| slow | 27.62 us (19.08) | 1.11, 1.33, 1.23, 1.01, 1.13, 1.13, 1.13 us | 1.33, 1.67, 1.73, 1.11, 1.21, 1.05, 1.13 us |
| fast | 28.54 us (29.10) | 1.81, 1.85, 1.55, 1.27, 1.49, 1.11, 1.65 us | 3.07, 2.19, 2.19, 1.13, 1.25, 1.29, 1.57 us |

Before this change the writes of the entries stored before the drift step (N = 6, 7 and 8) took the longest, and missed 2 us once at typ and three times at fast. The 1.85 us at fast is the longest relock_n case of the bench at that corner, against 1.69 us among the other runs.

Each corner of the bench took 4.1 to 5.6 minutes of wall time with MODEL_BENCH_JOBS = 2 (237 to 337 s of the bench's own time), with the calibration run the longest loop deck (its ngspice run 25 to 30 s).
