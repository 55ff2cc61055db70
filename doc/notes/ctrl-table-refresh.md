# ctrl: table refresh after a long lock

## 1 Failure

The entry of the running N was stored on every locked period, and the drift count followed the integral code on every locked period. After a sustained droop the loop relocks on the drooped supply, so both took the drooped code. When the supply returned, lock dropped and neither moved again until the next lock, so a standby and wake, or a write of N, in the microseconds after the return loaded codes about 3 % fast.

In the logic testbench (phase model, 3 % supply step at N = 10, relock on the drooped supply after 177 periods, 200 periods held, supply back, standby and wake 0.2 us later) the wake loaded codes 3.14 % fast of the target and locked after 91 periods, and a write of N = 8 in the same place loaded codes 3.08 % fast and locked after 89 periods (cases droop_standby_wake_n10 and droop_write_n10_to_n8, run on the controller before this change). In the model at typ (saved fit of an earlier typ run, table run with a 20 mV droop at N = 12, supply back, standby and wake 0.2 us later; run folder build/ctrl-modelcheck/old) the wake took 2.16 us.

## 2 Design

An entry is stored on each of the first STORE_WINDOW periods (32, one lock window) of the first lock after every start (write of N, run, wake or table start), and afterwards only once lock has been held without a break for REFRESH_AGE periods (2048 periods, 41 us, four times the longest droop recovery of 10 us allowed by the droop row). While the held lock lasts, the entry is stored on every period, so a slow drift of temperature or supply is followed with a lag of 41 us. A relock after a loss of lock is not the first lock of a start, so the drooped code is stored only if the supply stays drooped for 41 us of held lock, when it is the supply the ring runs on. A droop that begins within 0.64 us of the first lock of a start can still reach the entry before lock drops.

The drift count is set on every store from the codes against the stored entry of the running N (design note on the band step measured at calibration), and is otherwise left alone. Between stores it keeps the value that matches the stored entries, so a load after a droop takes the codes of the supply before it. Calibration stores at the first lock of each N as before.

A long average of the locked code was the other choice. It needs an accumulator of about 20 bits for every average longer than the droop recovery, against an 11-bit count of held periods, and it would still be pulled by a droop that lasts a good part of its time constant.

The new registers are given in Table 1.

| Register | Bits | Description |
|---|---|---|
| lock_age | 11 | periods of held lock, saturating at REFRESH_AGE - 1 |
| first_lock | 1 | lock not yet lost since the last start |

## 3 Use

Case code_table_refresh was changed with this design. It used to require the entry to follow a 0.5 % drift within 300 periods. It now requires the entry to stay put 300 periods after the drift and to follow it within 2 units after 2048 more periods of held lock. The controller before this change fails the first part (the entry moved from 76.00 to 80.50 within 300 periods).

Two cases cover the droop: droop_standby_wake_n10 and droop_write_n10_to_n8. Each must relock within 100 periods, hold lock for 128 periods with the mean within 0.5 %, and load codes within 1 % of the target frequency on the model ring.

The model bench's table run ends at N = 12 with the same sequence: 30 periods of lock, a sustained 20 mV droop, relock on the drooped supply held for 20 periods, supply back, standby after 5 periods and a wake 5 periods later. Its time from wake to lock is printed under relock_wake_us (label `table wake N=12 drift none, after a droop`).

## 4 Attempts

The first version stored an entry at the first lock of a start only, one period. On the model bench at typ (run folder build/ctrl-model-typ-attempt1) the wakes at N = 7 and 9 with -2 % drift took 2.16 and 2.20 us, where the controller before this change took 1.74 and 2.10 us on the same fit (build/ctrl-modelcheck/old-typ). The stored code is one sample of a code that wanders by a few quarter units in the slow gear's limit cycle, and the loop's path from it differs, so these moves are the scatter of the bang-bang loop rather than an error of the table. The store window was then made one lock window long, which keeps the stores of the model bench's starts (each holds lock for 20 periods before its next step) the same as before. At typ the wake runs then gave the figures of the controller before this change to the hundredth of a microsecond, and the table run's wake at N = 12 with +2 % drift took 2.04 us against 1.86 us (run folder build/signoff/ctrl-model-typ). In that run the entry of N = 6 is now stored over the first 32 of the 84 locked periods of its spur window, and the run parts from the run before this change at its table start (1.31 against 1.29 us).

## 5 Results

The logic testbench gives the figures of Table 2 (Icarus, run by tests/logic/run_logic.sh, this change and in brackets the controller before it).

| Case | Loaded codes against target | Lock after |
|---|---|---|
| droop_standby_wake_n10 | +0.34 % (+3.14 %) | 51 periods (91) |
| droop_write_n10_to_n8 | +0.20 % (+3.08 %) | 51 periods (89) |
| code_table_refresh | entry 75.50 after 300 periods (80.50), 80.00 after 2348, running code 80.00 | |

The model bench's wake after the droop at N = 12 gives the figures of Table 3 (model, run folders build/signoff/ctrl-model-typ, -slow and -fast). The controller before this change was run on the same fits with the same loop deck (build/ctrl-modelcheck/old-typ-table, old-slow and old-fast).

| Corner | This change | Before |
|---|---|---|
| typ | 1.20 us | 2.16 us |
| slow | 1.02 us | 1.80 us |
| fast | 1.02 us | 1.98 us |

Before this change the case misses 2 us at typ only, but at every corner the wake after the droop took 0.8 to 1.0 us longer than with this change.
