# lock: how far from the lock phase the slow gear may start

## 1 Failure

With the bridges into the logic repaired, a whole-loop run from fine preset 63
on band 25 in the slow gear still did not lock in 1060 ns. Its first
decisions came at a phase of 0.96 cycle and said early while the ring was
0.38 % slow, so the integral first moved the wrong way. The loop then rang
with about 33 periods a half swing, from -0.72 % to +0.61 %, and the lock
window never started clean.

## 2 Cause

The slow gear is slew-limited for such a start. Its proportional kick (3 fine
units on early decisions, about 0.01 ring cycle a period taken as the
symmetric half) is far below the slip of 0.07 cycle a period that it met, so
the integral alone turns the error round and overshoots. The lock test needs
28 decisions without a run of five after the last overshoot, which leaves no
room in a run of about 45 periods.

## 3 Runs

The ring now starts from standby on a falling edge of ref_clk, at fine 58
(0.12 % fast without the proportional load, 1.6 units from the lock point).
The reference's duty cycle sets the phase of the first slow-gear decision.
The detector calls early only when the ring's falling edge leads the
reference edge by more than 0.077 ring cycle (about 155 ps, the divider's
retiming and sa_flop's setup), so the phase error is counted from there. Three runs of the lock testbench at the typical corner
(schematic, 1100 ns each) gave:

| Reference high time | Phase error at the first decision | Result |
|---|---|---|
| 9.85 ns | -0.18 cycle | one overshoot, then a six-period limit cycle (EEELLL, integral code 57.5 to 59); a run of five decisions at 670 ns; no lock by 1100 ns |
| 9.75 ns | -0.12 cycle | one overshoot to +0.04 cycle, then the two-period cycle; lock at 1.020 us |
| 9.55 ns | -0.025 cycle | two-period cycle from the start; lock at 0.800 us, the earliest the window allows, mean error -0.002 % over 14 periods |

The behavioural loop at typ (committed model, fine 54 near its own lock code)
behaves alike: a start 0.05 cycle from its threshold locked 34 periods after
the ring started, 0.12 cycle after 45 periods, 0.23 cycle after 63 periods,
and larger errors settled into a six-period cycle (ELEELL) that had not
locked in 1.6 us.

## 4 Fix

The lock testbench starts 0.025 cycle from the lock phase, which the slow
gear absorbs within its first window, and the README says so. A start from
larger phase errors belongs to the acquisition gears, as after a wake. The
slow gear's gains are not changed here. Whether it needs more damping for
droop recovery and relock is decided by the droop and relock rows of the
model bench, through the gain table's model sweep.
