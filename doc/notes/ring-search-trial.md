# Ring: the band search's trial on the drawn ring at slow

## 1 Failure

The band search tries each band at fine 64 and keeps a band only when more than 8 of 16 decisions are early, so that the stored band leaves fine range on its fast side for a droop. On the drawn and extracted ring as first drawn, band 0 at slow (ss, 125 C, 1.14 V) ran 612.4 MHz at fine 0 but 586.4 MHz at fine 64. The search's own check of band 0 therefore found it slow at N = 12, calibration flagged range_err, and no clock reached clk_tile after reset at that corner, although band 0 reaches 600 MHz with less fine load.

The schematic with the floorplan's node wire estimate of 18.5 fF reads 663.7 MHz on band 0 at slow and 1.14 V, and every bench of the clock generator's configuration ran on it, so no row saw the fault. The drawn ring was judged only by ringosc, at band 0 with no fine load, which never sees the code that the search tries. Its nodes carried 19.37 to 21.53 fF of extracted wiring, above the 19.9 fF of the floorplan's budget on five of seven, mostly from a 15 um Metal3 run from each stage across the lanes to its bank (design note on the drawn ring cell).

## 2 Rows

Two rows guard the fault, both in unlocked files.

- search_trial, in the drawn ring's configuration: band 0 at fine 64 on the extracted ring, at least 600 MHz at 1.14 V at every corner (bench ringtrial, since removed). The row now reads band 0 at fine 0, the code of the search's own check of band 0, against 622 MHz (design note on the band search's check of band 0).
- calibration, in the clock generator's configuration: in the model bench's calibration from reset, with its drift step and a write of every N after it, range_err must never be flagged and every lock of the run must come and hold (figure calibration_ok). A calibration run that stops short of its last step is judged as failed, not as a broken simulation. The model bench no longer refuses a ring whose band 0 runs below 600 MHz at fine 64 and fits it from band 0, so the loop shows what the controller does with such a ring.

## 3 Repair

The node wiring was cut in the drawing alone, with the schematic and every device size unchanged (design note on the drawn ring cell, sections 1 and 4). Each node runs from its stage to the bank on Metal5 over the lanes, the hops across the spine run on Metal5, the stage contacts cover half of each strip, the plate contacts of bits 6, 5 and 4 stop short of the bank's edges, and the band_n and en_n lines run above the plates. The nodes now carry 16.92 to 18.53 fF.

The stage width was tried first and not kept. On the extracted ring it trades one row for another: 7.2u / 3.6u stages read 651.6 MHz at slow and 1.12 V but 3.549 % of fine range at fast, and 8.0u / 4.0u also runs 310.3 MHz at its lowest setting at fast and 1.26 V (design note on the drawn ring cell, Table 6). The search's own check of band 0 later moved to fine 0, because at fine 64 its count of early decisions depends on the phase (design note on the band search's check of band 0).

## 4 Results

The figures are given in the table below, from `signoff sim` runs of ringosc and ringtrial on the ring as first drawn, from `signoff run signoff/ring.toml -j 7` with the wiring cut, and from `signoff sim` runs of the model bench at slow, with MODEL_BENCH_JOBS of 2 or 3 (runs not kept). The extracted runs of the model bench used a scratch copy of the tree whose clock generator configuration carries the ring's layout key and no wire estimates.

| Run | Ring | Figures at slow |
|---|---|---|
| ringtrial and ringosc, 1.14 V | extracted, as first drawn | f_trial_mhz 586.36, f_high_mhz 612.38 |
| ringtrial and ringosc, 1.14 V | extracted, wiring cut | f_trial_mhz 608.23, f_high_mhz 636.28 |
| model (model_sch_slow) | schematic with the 18.5 fF estimate | calibration_ok 1, every N stored and locked; the model rows' figures at slow equal to those of README Table 2 |
| model (model_ext_slow3) | extracted, as first drawn | calibration_ok 0: range error flagged at 38.031 us, the requested N = 10 and every write after it without lock; lock_ok 0; relock_n and lock_accuracy withheld |
| model (model_cut_slow) | extracted, wiring cut | calibration_ok 1, every N stored and locked, the requested N = 10 locked 30.12 us after the bench's drift step, which comes 604 reference periods (12.08 us) after the program starts with its reset, so 42.20 us after reset; lock_ok 1, droop_recovery 3.90 to 5.61 us, relock_n 1.95 us, relock_wake 2.34 us (3 of 15 wakes over 2 us), lock_accuracy 0.0075 %, spur 38.9 dB |

The loop model's rows stay read on the fit to the schematic until the clock generator's benches move to the extracted ring (signoff/pending).

In the `.ci/run` of e518a08 (README section 4), ringtrial read the same figure at slow and 778.5 and 988.7 MHz at typ and fast, and row calibration was met at typ, slow and fast on the fit to the schematic, where the requested N = 10 locked 29.02, 28.18 and 34.96 us after the model bench's drift step, so 41.10, 40.26 and 47.04 us after reset.
