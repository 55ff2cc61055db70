# CI: every transistor bench timed out on a slower machine

## 1 Failure

`.ci/run` on a clean clone of 1770b43, with an empty HOME and CI=true on 8 cores, started at 20:14:00 UTC on 2026-12-23. The build, the 286 Python tests and `make layout-bank` (DRC and LVS clean, every plate at its size) passed in 101 s. The spec check of `signoff run signoff/jiastride.toml` then ended ERROR after 6,000 s, with 5 of its 31 items passed: a run of every transistor bench at typ, and of most at fast, was still going at its time-out in `signoff/jiastride.toml` (lock 100 minutes, loop 75, model 30, fine 25, osc 20, droop 5). The faults check that followed was stopped by hand after 6 minutes, at 22:01:45, because the run had already failed, so no report.json was written and no exit status was recorded. The cell and the decks are those of the single-bench runs on the earlier machine (design note on the ring's band latches, section 7).

The runs that ended inside their time-outs are given in Table 1, with their wall time from the first to the last file of the run folder.

| Run | Wall time in CI | Time-out | Figures |
|---|---|---|---|
| loop, slow | 73.8 min | 75 | lock_ok 1, agreement 16.609 %, dither 8.796 ps |
| model, slow | 29.5 min | 30 | lock_ok 1, droop return 3.22 to 4.56 us, relock_n 1.81 us, relock_wake 2.24 us, spur margin 38.5 dB |
| osc, slow, 1.14 V | 15.5 min | 20 | 103.977 to 664.950 MHz, overlap 4.808 %, fine range 6.421 % |
| osc at 1.12 and 1.26 V, every corner | 7.4 to 8.3 min | 20 | band 0 at slow and 1.12 V 641.678 MHz |
| logic, reset | 2.2 min | | 77 cases, 6 listed misses; 0 unknown outputs |

Each slow figure equals to its last digit that of the same bench run with `signoff sim -j 1` on an earlier machine (design note on the ring's band latches, section 7), whose loop run at slow took 1,556 s (25.9 minutes). The loop bench at slow thus took 2.8 times as long.

## 2 The machine

This machine is an AMD EPYC of family 23, model 1 (2.0 GHz, 8 virtual cores under KVM). The model of the machine of the earlier runs was not recorded. Two measurements place it:

- The droop bench at typ run alone (`signoff sim -j 1 signoff/jiastride.toml droop --corner typ`, run folder `/tmp/speed/droop_typ`, nothing else on the machine) took 234 s: 58 and 45 s for the two band probes, 87 and 43 s for the 300 and 600 MHz droop decks. The same command on the same cell before its windows were resized and its node estimate corrected took 165 s on an earlier machine with up to eight simulations beside it (design note on the ring's band latches, section 4.1).
- Inside the CI run the two probe decks of that bench took 102 and 68 s, 1.5 to 1.75 times their time alone. On an earlier machine a deck took about 1.2 times its time alone in CI (design note on the loop bench's CPU time, section 6).

The spec check used 708 core-minutes of its ngspice and Python processes (CPU time, user plus system, read from /proc every 5 s during the run and summed over the processes of each run folder) and finished few runs. The spec runs of a clean-clone CI run of 0a4795f on an earlier machine, which finished every run, added up to 386.5.

## 3 Cause

On this machine the same work takes about twice as long as on the earlier ones, and its cores slow down more when all are busy. CI is bound by its total work (design note on the loop bench's CPU time, section 6). Earlier clean-clone runs took 64 to 87 minutes, so twice the work time is well over the 120 minutes after which a CI run does not land. Longer time-outs (signoff's `patience`) would turn the time-outs into a run of about two hours or more, so that alone would not give a green CI within the plan's 75 minutes or the 120-minute hard limit.

## 4 Fix

The work of the benches was cut where a lever keeps their figures (section 6): KLU in both whole-loop decks and, in the lock deck, trtol returned to its default of 7; reltol 2e-4 in the fine sweeps; trtol 7 in the osc decks. The lock deck then takes under half its time, the loop bench about two thirds, the fine bench about 60 % and the osc bench about 40 %. The levers that would halve the loop bench, xtrtol = 7 in its decks and resistors for the drivers of the ring decks that the model is fitted to, moved rows and are not kept; they wait for the work on the whole-loop decks' tolerance and on the loop's dynamics.

The time-outs in `signoff/jiastride.toml` were set from the runs of section 6 on this machine, each at least half again above its run there: loop 110 minutes (75 before), model 45 (30), fine 45 (25) and droop 10 (5); lock stays at 100 and osc at 20. Inside the CI run of section 7 the margins were smaller: the loop and fine benches at fast took 82.7 and 35.3 minutes, the model bench at fast 33.1. The plan's budget of 25 minutes of one core a bench and corner is not met on this machine by the loop, lock and fine benches, and stays in `signoff/pending`.

## 5 Runs after the CI run

Single benches were then run on this machine with `signoff sim -j 1` (design note on the ring's band latches, section 7). The lock bench at typ took 5,881 s, just inside its 100-minute time-out, alone for its first 13 minutes and then beside four to eight simulations, against 58.4 minutes in the CI run of 13650e4 on an earlier machine; it locked (lock at 0.820 us, mean error 0.0215 %). The loop bench at typ and at fast, beside four to six simulations, stopped again at its 75-minute time-out, in its limit and table decks; their return decks took 2,162 and 2,543 s, against 1,077 s at typ on a loaded earlier machine and 983 s at fast alone, for the cell with a latch a node (design note on the loop bench's CPU time, sections 2 and 6). The fine bench at fast stopped at its 25 minutes and took 1,627 s in a scratch copy with the time-outs tripled.

## 6 Cutting the work

Every lever below was run on this machine with `signoff sim -j 1` of the sign-off configuration on the schematic netlists, in a worktree of f3bce7e with the lever applied and scratch run folders that were not kept, one bench at one corner, with four to eight other simulations on the machine. A lever was kept only where the bench's figures stayed within the spread that the bench itself shows between runs that differ in rounding alone (design note on the loop bench's CPU time, section 3; design note on the ring benches' CPU time, section 4.2), or where its figure is a pass or fail that a numerical rate error cannot turn.

### 6.1 Levers kept

| Bench | Change | Time before, after | Figures before, after |
|---|---|---|---|
| lock, typ | `.options klu xtrtol=7` | 5,881 s, 2,709 s of wall time | lock_ok 1, lock at 0.820 us, held 6, mean error +0.0215 %; lock_ok 1, lock at 0.820 us, held 6, mean error -0.0342 % |
| loop, whole-loop decks | `.options klu` | typ: return deck 2,162 s, 1,441 s; bench 3,473 s (ring decks 522 s, whole-loop decks 4,197 s of ngspice). slow: 73.8 minutes in the CI run of 1770b43 (90.0 core-minutes), 2,591 s (385 s and 3,175 s). fast: return deck 2,543 s, 1,705 s; bench 4,224 s (715 s and 5,035 s) | typ: no figures before (time-outs); lock_ok 1, dither 4.987 ps, agreement 9.511 %. slow: lock_ok 1, dither 8.796 ps, agreement 16.609 % before and after. fast: no figures before (time-outs); lock_ok 1, dither 3.861 ps, agreement 27.033 %, over the 20 % of row model_agreement (section 6.3) |
| fine | reltol 2e-4 in place of 1e-4 | slice of the 600 MHz sweep at fast (80 ns, 19 steps): 196 s and 5,874 points, 123 s and 4,391 points; whole bench at slow 1,118 s of ngspice | slow: 0.1198 %, 0.1190 % |
| osc | trtol at its default of 7 in place of 1 | fast, 1.14 V: 1,440 s, 549 s of ngspice | fast, 1.14 V: 201.66 to 1,068.41 MHz, overlap 3.835 %, fine range 4.672 %; 201.607 to 1,066.530 MHz, 3.832 %, 4.668 % |

KLU alone changes only the rounding of each linear solve. In the lock deck it took 4,398 s with lock at 0.820 us and a mean error of +0.0212 %, and the loop bench at slow printed every figure to its last digit as before. The loop bench runs its limit and table decks side by side, so its wall time is shorter than its core time.

The lock bench's one figure is lock_ok, and the loop locks to the reference whatever the ring's simulated rate, so a rate error of the deck moves only its lock code and mean error. ngspice sets trtol to 1 for every deck that holds XSPICE devices (the bridges and d_cosim), and xtrtol = 7 returns it to its default; with it the deck rejects far fewer time points (design note on the loop bench's CPU time, section 4).

The fine figure is a difference of two holds in one run. In the slice of Table 2 the steps at reltol 2e-4 part from those at 1e-4 by 0.0033 % rms, less than the 0.0039 % by which KLU alone moves them and than the 0.004 to 0.006 % by which any two runs of the sweep part; the mean step moved from 0.07013 to 0.07003 % and the frequencies by -0.070 %.

| Slice of the 600 MHz sweep at fast | ngspice | Points | Steps against reltol 1e-4, rms | Mean step | Frequencies |
|---|---|---|---|---|---|
| reltol 1e-4 | 196 s | 5,874 | | 0.07013 % | |
| reltol 1e-4, KLU | 188 s | 5,867 | 0.0039 % | 0.07016 % | -0.001 % |
| reltol 2e-4 | 123 s | 4,391 | 0.0033 % | 0.07003 % | -0.070 % |
| reltol 3e-4 | 115 s | | 0.0044 % | 0.07011 % | -0.112 % |
| reltol 4e-4 | 100 s | | 0.0039 % | 0.06961 % | -0.121 % |

The osc figures f_high and f_low are absolute. With trtol 7 they read 0.18 % and 0.03 % low at fast and 1.14 V. f_high is held to a least value, so the error lies on the safe side, and f_low lies far below its 300 MHz. The overlap and the fine range are ratios and moved by at most 0.004 points.

### 6.2 Levers tried and not kept

Attempt 1, the whole-loop decks of the loop bench with `.options klu xtrtol=7`: each deck took about half the time (return decks 920, 815 and 998 s at typ, slow and fast, against 2,162 and 2,543 s at typ and fast before). The ring in the deck runs slower, so the core's lock code moved from 67.52 to 64.70 at typ and from 62.94 to 58.10 at fast (-0.30 and -3.90 units from the fitted law, whose code the return run starts ten units slow of). At slow the bench read lock_ok 1, dither 7.779 ps and agreement 12.378 %. At typ it read lock_ok 1 and dither 5.864 ps, but the model took three early decisions where the transistors took two, and agreement_pct read 27.526 %, over the 20 % of row model_agreement. At fast the transistors were still 0.331 % from the target at the end of the return run, so agreement_pct had no value. The model is fitted to ring decks at reltol 1e-4, so the agreement figure takes the deck's rate error as a loop error. The lever is not kept; it waits for the work on the whole-loop decks' tolerance (design review table, finding 51).

Attempt 2, the 139 kit inverters that drive the control lines of the model bench's ring decks replaced by a PWL source and a kit rppd of 1 x 4 um each, at the level of the hold's supply, as in the fine bench: the ring decks at slow took 669 s of ngspice in place of 1,097 s. The fitted law put the lock codes of N = 6 and N = 9 one fine unit lower, and the model's figures moved: relock_n_us from 1.810 to 2.010 us (over the 2 us of row relock_n), relock_wake_us from 2.240 to 2.000 us, spur_margin_db from 38.52 to 33.66 dB, recovery_us from 3.22-4.56 to 3.09-4.82 us. The relock figures at slow move by ten reference periods with a unit of the lock code, which belongs to the loop's dynamics, so the change is not kept.

### 6.3 Agreement at fast on the chosen cell

The loop bench had not finished at typ or fast on the ring cell chosen for the drawing before these runs. At fast it now reads agreement_pct 27.033 %, over the 20 % of row model_agreement. The miss is not the solver's: the return wave of the run without KLU (the run of section 5, stopped at its time-out in its limit and table decks) gives the same decisions, codes and t_transistors to nine digits (0.0862233 us), and the model decks do not use KLU. The fitted model takes four early decisions where the transistors take three (EEEELLLLL against EEELLLLLL). Its mean over the two periods from the third decision reads -1.00 % against -0.84 % on transistors, so its fourth decision is early too and it returns one reference period later (0.1095 against 0.0862 us). The local fit at fast gives the dither load a weight of 1.18 fine units, against 0.91 and 0.93 at typ and slow. The row stands in `signoff/pending` with its figure; the cause in the model's response to gear 2 at fast is not traced further here.

## 7 CI run after the cuts

`.ci/run` on a clean clone of 2dfebc3, with an empty HOME and CI=true on 8 cores, on this machine, took 108 minutes and 44 seconds (6,524 s) and ended with exit 0 and SIGNOFF OPEN. Its spec check took 4,967 s with 19 of 31 items passed and every failure on a pending row (dither_pp at slow, model_agreement at fast, relock_wake, and the rows not built yet), and its faults check caught all three faults in 1,466 s. The spec runs used 605.7 core-minutes, against 708 for the run of 1770b43, which finished few of its runs; README section 4 gives every run's wall time and core-minutes. Every figure that section 6 also measured bench by bench is equal to its last digit: lock at 0.820 us with a mean error of -0.0342 %, loop at typ, slow and fast 4.987, 8.796 and 3.861 ps with agreement 9.511, 16.609 and 27.033 %, fine at slow and fast 0.11900 and 0.07468 %, osc at fast and 1.14 V 201.607 to 1,066.530 MHz. The fine bench at typ, first run at reltol 2e-4 here, read 0.09139 %, and its five mismatch samples 0.09500 to 0.09704 %.

The chain of the spec check is the loop bench at fast (82.7 minutes, 99.8 core-minutes): its ring decks, its return deck and its limit and table decks side by side. The faults check then reran the model bench for each divider fault at typ and slow side by side and then at fast, 24.4 minutes in all. The run is inside the 120 minutes after which a run does not land, with 11 minutes to spare on this machine, and over the plan's 75. A further cut needs the loop bench at fast, whose whole-loop decks can be halved only by a tolerance that the work on the decks' tolerance chooses (section 6.2), and the model bench in the faults, whose ring decks can be cut only with a fit that keeps the relock figures (section 6.2, attempt 2).
