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

None yet. On a machine like this one, CI's work must fall to about half for it to finish within the plan's 75 minutes. The loop bench is the largest share: its whole-loop decks at slow and fast and the lock deck are single ngspice processes of 40 to 70 minutes on the earlier machine, and no lever that keeps their printed figures saves more than about 1 % (design note on the loop bench's CPU time, sections 4 and 5). The levers that halve a deck move its figures, and can be judged only against the decks' own numerical spread, which the work on the whole-loop decks' tolerance measures (design review table, finding 51). Until then the time-outs of `signoff/jiastride.toml` stay as they are, and `signoff/pending` lists the CI time with this run's figures.

## 5 Runs after the CI run

Single benches were then run on this machine with `signoff sim -j 1` (design note on the ring's band latches, section 7). The lock bench at typ took 5,881 s, just inside its 100-minute time-out, alone for its first 13 minutes and then beside four to eight simulations, against 58.4 minutes in the CI run of 13650e4 on an earlier machine; it locked (lock at 0.820 us, mean error 0.0215 %). The loop bench at typ and at fast, beside four to six simulations, stopped again at its 75-minute time-out, in its limit and table decks; their return decks took 2,162 and 2,543 s, against 1,077 s at typ on a loaded earlier machine and 983 s at fast alone, for the cell with a latch a node (design note on the loop bench's CPU time, sections 2 and 6). The fine bench at fast stopped at its 25 minutes and took 1,627 s in a scratch copy with the time-outs tripled.
