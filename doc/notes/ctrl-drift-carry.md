# ctrl: stored codes that drift past an end of the fine range

## 1 Failure

In the clean-clone CI run of fb8619d, row relock_n missed at fast: the calibration's write of N = 7 after N = 6 locked 2.2497 us after the write, against 2 us (model bench, schematic fit). The CI run before it read 1.61 us for that write and 1.85 us for the row. The calibration at fast had taken another path after the start of a stopped ring was moved a period after its codes (design note on the start of a stopped ring), and the entry of N = 7 was stored before the bench's 2 % drift step.

In the model wave of that run's calibration, the write of N = 7 loaded band 80 with fine 127.75, the end of the range. The ring ran about 1.3 % fast of its target, the loop hopped to band 81 0.06 us and to band 82 0.38 us after the write, and the slow gear then swung between fine 85.5 and 92.5 before lock at 89.5.

## 2 Cause

A start from stored codes (a write of N, a wake, the requested N after calibration) loads the entry of its N corrected by the drift counted since the entry was stored (rtl/jiastride_ctrl.sv, load_total). The correction is in fine units only. When the corrected code lay past an end of the fine range, the controller limited it to the range and kept the stored band, so the start lost the part of the drift beyond the end. At fast a 2 % drift is about 47 fine units and the band step about 22, so an entry stored in the slow half of the range before the drift needed about 32 units more than the range holds. The loop then had to find the band by hops from a code off by more than a band.

The drift count has the same limit in its other direction: it counts the band difference between a relock and the stored entry at the measured band step, and counted a difference beyond two bands as two.

## 3 Repair

A corrected code past an end of the range, or within the hop margin of the requested N from it (p + 2 fine units, where the loop itself would hop), now carries into the neighbouring bands at the measured band step until it lies within half a band step of the middle of the range, three bands at most (load_band, load_integ). The start then leaves the acquisition gears room both ways. A code inside that margin loads as stored, as before. The drift count follows a band difference of up to three bands (band_shift), so a relock that a carry moved three bands books the whole drift.

## 4 Attempts

The attempts ran the calibration program of the model bench on the fit and block delays of the fast corner from the CI run of fb8619d (its loop deck and ring_params.inc, copied), with the controller rebuilt for each, in scratch run folders that are not kept (cal_new, cal2 to cal5). The logic testbench ran on each controller.

1. One carry for a code past the end, and a second while the code lay within the hop margin: N = 7 loaded band 81 at fine 112.25 and locked 2.00 us after the write. The loop still hopped once and swung in the slow gear, because 112.25 left the first acquisition steps no room towards the end.
2. Carries towards the middle, up to three: N = 7 loaded band 83 at 65.25 and locked after 1.16 us, but the write of N = 8 after it loaded 19 units fast and took 1.72 us, because the drift count booked the three-band relock of N = 7 as two bands.
3. Up to two carries: N = 7 loaded band 82 at 88.75 and locked after 1.66 us. The new logic cases (section 5) then showed the same booking fault: N = 6 loaded two bands up, the loop took a third, and the write of N = 7 after it loaded 18 units fast and did not lock within 100 periods.
4. The drift count follows three bands, and up to three carries: every write of the fast calibration locked within 1.76 us. In the logic cases N = 7 now loaded within 0.02 units of its lock code, but that code lay inside its hop margin, and the loop hopped and did not lock within 100 periods.
5. A code inside the hop margin carries too (the design of section 3): the logic testbench passes every case, and the fast calibration is as in attempt 4.

## 5 Results

The logic testbench has new cases, drift_carry_restart and drift_carry_write_n6 to drift_carry_write_n12: they calibrate at N = 10, ramp the supply by 5 % over 200 periods, restart N = 10, whose relock counts the drift, and write N = 6, 7, 8, 9, 11 and 12 in turn. Each write must load codes within 0.5 % of its target and lock within 100 periods. On the controller before the repair, the write of N = 6 loaded its fine code at the end of the range, 23.49 units from lock (+1.52 %), and that case fails (88 cases, 1 failure). On the repaired controller N = 6 loads band 46, 1.24 units from lock, and N = 7 loads band 36; all 88 cases pass, with the 6 listed misses as before.

The calibration writes of the model deck of section 4 (fast fit of the CI run of fb8619d) lock as in Table 1.

| Write | 6 | 7 | 8 | 9 | 11 | 12 | 10 |
|---|---|---|---|---|---|---|---|
| Controller of fb8619d (CI run) | 1.63 | 2.25 | 1.21 | 1.09 | 1.09 | 1.29 | 1.51 us |
| Repaired (cal5) | 1.42 | 1.16 | 1.26 | 1.08 | 1.28 | 1.12 | 1.76 us |

The whole model bench with the repair (`signoff sim signoff/jiastride.toml model --corner typ`, `slow` and `fast`, schematic fit, with the resistor drivers of the design note on the CI run past 120 minutes; runs not kept) gives the figures of Table 2.

| Row | typ | slow | fast |
|---|---|---|---|
| relock_n, longest of 16 writes | 1.65 us | 1.81 us | 1.65 us |
| relock_wake, longest of 15 wakes (still in signoff/pending) | 2.28 us | 2.46 us | 2.60 us |
| droop_recovery | 4.21 to 6.20 us | 3.04 to 4.63 us | 5.18 to 7.75 us |
| spur | 38.4 dB | 38.0 dB | 40.4 dB |
| calibration, lock_model | 1, 1 | 1, 1 | 1, 1 |
