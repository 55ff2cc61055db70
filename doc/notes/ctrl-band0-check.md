# ctrl: the band search's check of band 0

## 1 Failure

The binary band search never tries band 0, so when every trial has cleared its bit, band 0 gets one trial of its own. That trial ran at fine 64, like the others, and kept band 0 when more than 8 of its 16 decisions were early; otherwise calibration flagged range_err at that N. On the drawn ring at slow (ss, 125 C, 1.14 V) band 0 runs about 1 to 2 % fast of 600 MHz at fine 64, and the count of early decisions of such a ring is not a frequency comparison.

The core's detector says early only when the twelfth ring edge after the reference edge leads the next reference edge by 1.03 to 1.08 ns (Table 2), about two thirds of a ring cycle at 600 MHz. A ring a fraction e fast turns its phase at the reference edge by 12 e cycles a period, and the count over 16 periods is the number of those phases that land in the early part of the cycle. Near 12 e of 1/5, 1/4 or 1/2 the phases repeat every few periods, so the count depends on where the rotation starts. On the core with the extracted ring, band 0 at fine 64 ran 612.3 MHz, 2.1 % fast, and every window of 16 decisions in the run held 8, 9 or 10 early ones (Table 1). A check that falls on a window of 8 flags range_err at N = 12 on a band 0 that reaches 600 MHz near fine 87, and no clock reaches clk_tile.

The row search_trial asked 600 MHz of band 0 at fine 64 on the ring alone, which the drawn ring met at 608.2 MHz, so it passed a ring whose check could fail.

## 2 Design

Band 0's own trial now runs at fine 0, its fastest code, and keeps its rule of more than 8 early decisions of 16. It decides only whether band 0 can reach the target at all. Where band 0 is kept, tracking starts from fine 64 as before, so the lock code and the fine range left for a droop are those of the ring at the target, not of the trial. The binary search's trials of the other bands stay at fine 64.

Row search_trial now reads ringosc's band 0 at fine 0 on the extracted ring alone and asks at least 622 MHz at 1.14 V at every corner. With the detector's threshold of Table 2, the worst count over every starting phase stays at 9 or more from 625.5 MHz on the core up, and is 8 at 625.25 MHz, where 12 e is one half. The core ran 0.67 % faster than the ring alone at the same code (612.3 against 608.2 MHz at fine 64), so the row asks 625.5 MHz times 0.9933, 621.3 MHz, rounded up. The drawn ring reads 636.3 MHz there at slow.

## 3 Use

The logic testbench's case calibration_band0_below_fine64 runs the phase model 600 MHz at fine 40 of band 0 and 577 MHz at fine 64, calibrates from a cleared table and requests N = 12. Band 0 must be kept, N = 12 locked on it, every N stored and range_err left clear.

## 4 Results

Table 1 gives the core at slow with the extracted ring at band 0, run by `signoff sim` in a scratch copy of the tree (runs count_f32 to count_f96, not kept). The configuration listed the ring with its layout and the other cells with their schematics, the core was the clock generator's analog top without the wire estimates, the controller's outputs came from sources through 1 kohm, the reference through 200 ohm and a kit buffer, and the ring started at 40 ns on n = 12. The 31 decisions after the start were read at each falling reference edge, and the count is taken over every window of 16 that starts after the first two, as the search does.

| Fine code | Core frequency | Decisions | Least and most early of 16 |
|---|---|---|---|
| 32 | 630.27 MHz | all early | 16, 16 |
| 48 | 621.14 MHz | EEEELELEEEELEEEEEELEEEEEELEEEEL | 12, 14 |
| 64 | 612.33 MHz | EELLEELLEELLEELLEELLEELLEEELEEE | 8, 10 |
| 80 | 603.69 MHz | EEEEELLLLLLLEEEEEELLLLLLLLEEEEE | 6, 9 |
| 96 | 595.28 MHz | ELLLLLLLEEEELLLLLLLEEELLLLLLLLE | 3, 7 |

Table 2 gives, for each run, the time by which the twelfth ring edge came before the next reference edge, as it separated early from late decisions. An edge within about 0.05 ns before the reference edge is counted by the divider as the first.

| Fine code | Least time read early | Most time read late |
|---|---|---|
| 48 | 1.080 ns | 1.026 ns |
| 64 | 1.249 ns | 0.975 ns |
| 80 | 1.088 ns | 1.021 ns |
| 96 | 1.088 ns | 1.023 ns |

A count over every starting phase with a threshold of 1.026 and of 1.080 ns gives 6, 8, 11 to 12 and 14 to 15 as the least counts at 603.69, 612.33, 621.14 and 630.27 MHz, in line with Table 1.

On the controller before this change the case calibration_band0_below_fine64 flagged range_err at N = 12 and stored 6 of 7 entries. With it, N = 12 locked on band 0 at fine 39.25 against the model's 40.00, 1948 periods after the start, with every N stored (logic testbench, `tests/logic/run_logic.sh`).

In the `.ci/run` of e2b727a (README section 4), row search_trial read 827.3, 636.3 and 1056.9 MHz at typ, slow and fast on the extracted ring, and row calibration was met at every corner with the figures of README Table 2 unchanged.
