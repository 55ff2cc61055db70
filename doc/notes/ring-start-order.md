# Ring: the start of a stopped ring

## 1 Fault

Every start of a stopped ring (calibration, a run after a stop, a wake, a preset start) set ring_en, the band and fine codes and the update toggle on the same falling reference edge. At slow (ss, 125 C, 1.14 V), on the analog core with the extracted ring, a start that cleared band bit 6 alone and moved to the code of 600 MHz left the switches of window 5 (nodes 5 and 3) on, and the ring ran far below its code. A start from band 64, the band search's first trial, to band 0 at fine 80 ran at 374.31 MHz against 590.88 MHz for a start to the same code that moves no band bit (Table 1). A run of the whole loop on transistors with that controller, reported with the fault and not repeated for this note, counted 7 or 8 ring edges a period instead of 12 after a preset start at the code of N = 12 that followed the search's first trial, while the slow gear walked the fine code with no effect.

## 2 Cause

While ring_en is low, en_n holds every band latch window open and retime's latches follow the controller's codes, so every latch follows its band line. When ring_en rose on the edge that brought the new band, en_n stopped holding the windows open while the new band was still on its way through retime and the band inverters. The latches that took the new bit before then ran the ring near 600 MHz, where window 5 is a pulse that peaks at only 0.72 to 0.82 V on the extracted ring. Through such a pulse the latch's storage node sgate6[5] rose to at most 0.60 V. Then the keeper, which is fed from the heavy bit-6 gate line, pulled it back after each pulse, so bgate6[5] stayed at 1.08 to 1.16 V over the 35 ns read after the start (saved nets of run start_old, Table 1). The same weakness of the windows near 600 MHz at slow, for band changes while the ring runs, is listed in signoff/pending (band_window_extracted).

## 3 Row

The start bench (benches/start.sp, post jiastride.start_post) runs the analog core with the drawn ring (the extracted layout, the core's wire estimates of the ring left out by ring_wires = 0, the other cells on their schematics) under the co-simulated controller. The controller makes five preset starts in the slow gear at N = 12 from register writes (tests/cases/start_regs.txt), so the bench reads the order of codes and ring_en as the controller gives them:

1. band 0, fine 80 from reset, where no band bit moves (the fresh start);
2. band 127, fine 64;
3. band 0, fine 80 after the run at band 127;
4. band 64, fine 64, the band search's first trial;
5. band 0, fine 80 after the run at band 64.

Band 0, fine 80 is the code of 600 MHz on the drawn ring at slow. The post reads the mean frequency of ck_loop from 3 to 38 ns after each rise of ring_en, inside the two periods in which a preset start holds its codes, and checks the band before each start and the code in each window. Row start_band_clear of signoff/ring.toml takes the larger error of starts 3 and 5 against start 1 and asks at most 1 %, at slow. The core's other cells are not drawn, so signoff meets the row on their schematics (item start_band_clear/schematic) and the row itself stays in signoff/pending until they are drawn. The reference comes from a buffer through 200 ohm with 100 ps edges, and every controller output reaches the core through a kit inverter, as in the whole-loop lock run.

## 4 Repair

The controller now gives a stopped ring the start's codes one reference period before it raises ring_en (rtl/jiastride_ctrl.sv, register arm). For that period the windows are still held open and retime's latches still follow, so every band switch takes its new bit before the ring runs. The state machine waits for the ring, so the settle periods and the first decision follow the ring's start as before, and a preset start sends the same codes as before relative to it. A start of a running ring (a write of N) is not delayed. Every start of a stopped ring now comes 20 ns later after the write or wake that asks for it.

The ring, its windows and its layout are unchanged, so make band-windows reads the same figures as before (run of this change, slow_18.5fF and fast_18.5fF: win[6] closes 0.43d and 0.46d before node 4 rises), and DRC, LVS and ringosc are not affected.

## 5 Results

The start bench at slow (`signoff sim signoff/ring.toml start --corner slow -j 1`, extracted ring, other cells on their schematics, about 13 minutes of ngspice) gives the figures of Table 1, on the controller before the repair (run start_old) and after it (run start_new).

| Figure | start_old | start_new |
|---|---|---|
| Start 1, band 0 fine 80, fresh | 590.88 MHz | 590.85 MHz |
| Start 3, from band 127 | 588.30 MHz (-0.44 %) | 588.31 MHz (-0.43 %) |
| Start 5, from band 64 | 374.31 MHz (-36.65 %) | 588.53 MHz (-0.39 %) |
| start_error_pct (row start_band_clear, at most 1 %) | 36.653 % | 0.429 % |
| bgate6[5] after start 5 | 1.08 to 1.16 V | -0.02 to 0.01 V |
| sgate6[5] after start 5, highest | 0.60 V | 1.19 V |
| win[5] after start 5, peak | 0.82 V | 0.75 V |

The starts after a run at another band read 0.39 to 0.44 % below the fresh start in both runs, with the same codes and every bit-6 gate line settled; its cause was not traced.

In the logic testbench the new whole-run case codes_before_ring_start finds 0 of 53 starts of a stopped ring whose codes changed on the edge that raised ring_en. On the controller before the repair, in a copy of the testbench that reads its missing arm register as 0, it finds 52 of 53. The relock cases wait one period more for ring_en and count it in their 100 periods. The comparison with the first controller gives the first controller every write and standby change a period later, so that its start falls on the edge on which the twin raises ring_en, and leaves out the twin's period with its codes at the stopped ring. All 81 cases pass, with the 6 listed misses as before. The loop bench's first decision edge of a wake moves one period later with the start.

With its codes settled before ring_en, the ring's first edge after ring_en comes later than when the codes arrived with it, so the phase at the first decision moved for a given reference high time:

- Lock bench at typ (`signoff sim signoff/jiastride.toml lock --corner typ -j 1`, schematic, run lock_typ): with the high time of 10.0 ns the first slow-gear decision came at ring phase 0.481 against 0.559 in the CI run of 9652356, the first ring edge came 0.146 ns later after the falling edge, and the loop took nine late decisions in a row and did not lock by 960 ns (lock_ok 0). The high time is now 9.85 ns, which moves the start by 0.075 cycle of the 2.000 ns period: a run of the same deck stopped at 260 ns (run chk_lock2) reads phase 0.555 at the first decision. The whole lock run at 9.85 ns was not run before CI.
- Loop bench at slow (`signoff sim signoff/jiastride.toml loop --corner slow -j 1`, schematic, run loop_slow, 2,767 s): the return run aimed at phase 0.74 and read 0.710, and the limit run, placed from the return run's measured phase, read 0.622 against 0.62. lock_ok 1, model_agreement 13.646 % (16.609 % in the CI run of 9652356) and dither_pp 8.772 ps (8.796 ps, still over 8 ps and on the pending list). The start reference of slow is now that return run (11.055 ns, phase 0.710). The references of typ and fast are from before this change; their return runs now read their own phase, which the matched model run follows, and the limit runs are placed from it.

### 5.1 CI run of fb8619d

The `.ci/run` on a clean clone of fb8619d (README section 4) read, against the CI run of 9652356:

- start_band_clear 0.428815 % at slow, met on the schematics of the core's other cells (ring configuration SIGNOFF OPEN on the row's pending entry; its CI run of eb47cf9, stopped, had ended SIGNOFF FAIL before the row was listed).
- lock_transistors_typ: lock at 0.840 us against 0.820 us, held 5 periods to the end of the 960 ns run against 6, mean error -0.017 %.
- The loop bench's return runs read their first decision at phase 0.703 at typ and 0.690 at fast against their aims of 0.78 and 0.80, from the start references that predate this change, and 0.741 at slow on the new reference. model_agreement read 9.139, 13.698 and 37.386 % (9.511, 16.609 and 27.033 % before); at fast the fitted model took three early decisions where the transistors took two. dither_pp read 4.817, 8.838 and 4.012 ps.
- relock_n missed at fast: the calibration's relock from N = 6 to 7 took 2.2497 us against 2 us (1.61 us before, and 1.85 us for the row). Its cause and repair are in the design note on stored codes that drift past an end of the fine range.
- droop_stretch at slow read 11.4375 % against 11.4596 %, with the same probe frequencies, after the wire wrapper's estimates became expressions of its wires parameter; the cause of the 0.02-point move was not traced further.

## 6 Attempts

1. Codes one period before ring_en, in the controller (section 4). Kept. The lock bench's reference high time was moved from 10.0 to 9.85 ns and the loop bench's start reference at slow replaced, for the later first edge (section 5).

## 7 Not done

- The loop bench's start references at typ and fast were not replaced by the return runs of the CI run of fb8619d (11.325 ns for phase 0.703, 9.506 ns for 0.690). A run at typ with that reference read its first decision at 0.780 and model_agreement 9.013 %, but on a fit that was then withdrawn (design note on the CI run past 120 minutes, section 5), and the bench with them was not run on the kept fit.
- The row runs at slow only. Typ and fast, where the windows are wider, were not run.
- A band change while the ring runs near 600 MHz at slow still depends on the windows (signoff/pending, band_window_extracted); the band latch and its keeper are unchanged.
