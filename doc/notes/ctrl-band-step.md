# ctrl: band step measured at calibration

## 1 Failure

A band hop moved the fine code by a fixed 20 fine units and then two units slower. The ring cell's band step is 27 to 28 fine units on average and 33, 43 and 25 units at the 63/64 carry at typ, slow and fast (design note on the band hop, section 5), because the fine element is a MOS gate and the band unit a MIM capacitor. Over steps of 25 to 43 units a hop up then left the ring 7 to 25 units slow and a hop down 3 to 21 units fast. The drift count took the band difference at 20 units too, and followed the walk back after the hop, so a later write of N loaded codes that carried the error.

With the fixed step, the logic testbench's phase model with a band step of 27 units hopped up at N = 10 with the ring 9.5 units slow and lost lock for 90 of the 100 periods after the hop, and hopped down with the ring 5.5 units fast. With 35 units the hop up left the ring 17.5 units slow and the hop down 13.5 units fast, and both lost lock for 95 or more periods. The drift count moved 28.5 and 37.5 fine units across a hop down where the model's lock code moved 33.3 and 50.5 (cases band_hop_up_b27 to drift_after_hop_b35, run on the controller before this change).

## 2 Design

Calibration measures the band step at the first N that it stores, which becomes the anchor of the calibration. After the band search and the first lock at that N, the controller notes the integral code, moves to the neighbouring band on the side with more fine range (up when the code is at least 64 fine units, down otherwise) with the code moved by the step it holds, and locks again from there with acquisition gear 1 and hops disabled. The step is the difference of the two lock codes in quarter units, and the entry is stored from the second lock. Until the first calibration the step is 28 fine units, the mean of the ring cell.

A hop to a neighbouring band is the simplest measurement that needs no other N and no knowledge of the ring law: both locks are at the same frequency, so the codes differ by exactly one band step plus whatever drift falls in the 1 to 2 us between them. The codes of neighbouring bands at lock would need two N on adjacent bands, which the table does not hold.

A hop moves the fine code by the measured step in the direction of the hop and then HOP_OFFSET (8 quarter units, two fine units) slower. The drift count is no longer a running sum of code changes. It is set on every store from the codes against the stored entry of the running N, with a band difference counted at the measured step, so a hop and the loop's walk back from its two-unit offset leave it where it was (design note on table refresh after a long lock).

The new and changed registers are given in Table 1.

| Register | Bits | Description |
|---|---|---|
| band_step | 9 | band step in quarter units, 112 after reset |
| integ_first | 9 | lock code of the anchor before its neighbouring band |
| measuring | 1 | lock on the neighbouring band under way |
| measured | 1 | band step measured in this calibration |

## 3 Use

Table 2 lists the cases of the logic testbench. Its phase model takes a band step of band_coef / fine_coef fine units and adds carry_extra units to every band above carry_band, which stands for a carry whose step differs from the mean. A hop case ramps the supply by up to 15 % over 6000 periods at N = 10 until the band changes, then holds it, and must keep lock for the 100 periods after the hop, move the ring 1 to 3 fine units slower and leave the 16-period mean within 0.5 %.

| Case | Model | Checks |
|---|---|---|
| reset_code_table | step 20 | measured step within 1.5 units |
| band_step_b27, band_step_b35 | step 27, 35, table cleared | measured step within 1.5 units |
| band_hop_up_b27, band_hop_down_b27 | step 27 | hop keeps lock, 1 to 3 units slower |
| band_hop_up_b35, band_hop_down_b35 | step 35 | as above |
| drift_after_hop_b27, drift_after_hop_b35 | after the hop down, held 2148 periods | drift count moves as the model's lock code on the first band, within 2.5 units |
| band_hop_up_b27_carry33 and so on | carry of 33 or 25 against 27, 43 against 35, at the hop's band pair | as the hop cases; listed misses |

## 4 Results

The figures are from the logic testbench (`tests/logic/run_logic.sh`, Icarus) on the controller of this change, and in brackets on the controller before it with the same testbench.

| Case | Result |
|---|---|
| reset_code_table | step 20.50 units against 20 |
| band_step_b27 | 26.50 units (20.00) |
| band_step_b35 | 35.00 units (20.00) |
| band_hop_up_b27 | 3.00 units slower, lock kept (9.50 slower, 90 periods unlocked) |
| band_hop_down_b27 | 1.00 unit slower, lock kept (5.50 faster) |
| band_hop_up_b35 | 2.50 units slower, lock kept (17.50 slower, 96 periods unlocked) |
| band_hop_down_b35 | 1.50 units slower, lock kept (13.50 faster, 95 periods unlocked) |
| drift_after_hop_b27 | -87.50 units against the model's -87.28 (-28.50 against -33.33) |
| drift_after_hop_b35 | -86.00 units against -85.60 (-37.50 against -50.54) |
| band_hop_up_b27_carry25, band_hop_down_b27_carry25 | 1.00 and 3.00 units slower, lock kept |

The carries that are larger than the measured step are listed misses. With 33 against a measured 26.5 units the hop up leaves the ring 9 units slow and loses lock for 80 of 100 periods, and the hop down moves the ring 5 units faster and keeps lock. With 43 against 35 the hop up is 10.5 units slow and loses lock for 93 periods, and the hop down 6.5 units faster. In each case lock returns and the mean is within 0.5 % afterwards. A single measured step matches the carries of the ring only where the anchor's band pair has the same carry as the hop's. Measuring the step of each carry length at calibration (seven relocks and 63 registers) would cover them.

The model bench's calibration run from reset measured the steps of Table 3 at its anchor (N = 6). The figures come from a scratch copy of the controller with a print of the measured step, run on the loop deck of that run with the bench's own fit at each corner (run folders build/ctrl-modelcheck/probe-typ, probe-slow and probe-fast), and the law's step is the fitted ring law's band step over its fine step at the anchor's band and fine 60.

| Corner | Bands | Measured | Fitted law |
|---|---|---|---|
| typ | 58 to 59 | 29.00 units (116 quarter units) | 28.57 units |
| slow | 30 to 31 | 35.50 units | 35.54 units |
| fast | 102 to 103 | 22.50 units | 22.57 units |

The model bench's other runs start from presets, which never calibrate, so their hops use the reset step of 28 units. That is the ring law's step at typ, but 7 to 12 units short at slow and 5.5 units long at fast, so the hops of those runs at slow and fast are not those of a calibrated controller. In the wake run at fast a hop from band 84 to 85 falls in the wake at N = 7 with +2 % drift, which took 2.16 us with this change (run folder build/signoff/ctrl-model-fast) and 3.06 us with the fixed step of 20 (build/ctrl-modelcheck/old-fast, same fit). Register 6 now takes the band step in fine units with the presets; until it is written or calibrated the step is 28 units. The model bench writes the step of the fitted law at each preset's code (33 to 35 units at slow and 22 to 23 at fast in its runs), so its preset runs hop as a calibrated controller does. Case band_step_write checks the write, and band_hop_up_written_step hops with a written step of 20 on a ring whose step is 20, after a calibration that measured 35: it keeps lock and moves the ring 2.5 units slower, where with the step left at 35 it moved the ring 12.5 units faster and lost lock for 94 of 100 periods (logic testbench).

The drift count takes a band difference of up to two bands exactly and counts a larger one as two. A multiplier of the band difference by the step cost about 300 more two-input gates in a generic synthesis (yosys, build/ctrl-synth) than the selection of one or two steps, and a difference of three bands between two stores needs a drift of about 6 %.

