# model: wakes at every N miss 2 us at typ and fast

## 1 Failure

Since the model bench wakes the loop at every N with +2 % and -2 % drift, six of
its 42 wakes take longer than the 2 us of row relock_wake. The CI run of b42aed6
(model bench, fitted at each corner) gave the cases in Table 1. The wakes at
N = 12 alone, which were the only ones run before, read 1.82 to 1.94 us.

| Corner | Case | Lock after the wake |
|---|---|---|
| typ | N = 9, -2 % | 2.10 us |
| fast | N = 7, +2 % | 3.06 us |
| fast | N = 11, -2 % | 2.32 us |
| fast | N = 6, +2 % | 2.24 us |
| fast | N = 7, -2 % | 2.22 us |
| fast | N = 10, -2 % | 2.16 us |

At slow the longest wake is 2.00 us (N = 9, -2 %), met by less than a
nanosecond.

## 2 What the runs show

The ring's phase of run wake0 at fast was read period by period after the wake
at N = 7 with +2 % drift. The acquisition gears bring the mean frequency error
from +2 % to about -0.45 % within ten periods, and to within 1 % by period 50.
From period 60 to 140 the error then swings slowly between -0.17 % and +0.26 %
in a cycle of about 40 periods, with no gear step left to take. That swing
slips ring cycles in both directions, so the edge-count sum of the 32-period
lock window is not zero until period 152, when the swing has died down. The
wake with -2 % drift at the same N settles by period 60 and locks at period
110, which is the acquisition, the gear steps and the lock window in a row,
with little margin against the 100 periods of 2 us.

## 3 Status

Not fixed, and listed in signoff/pending with each case. The slow swing points
at the slow gear's integral path at N = 7 (its bang-bang step and its move for
each slipped cycle, which the gain table sets for every N), and the -2 % cases
at the budget of the wake sequence itself (architecture, section 4.2, which
budgeted 1.4 us and measured 1.5 to 1.9 us at N = 12). Neither has been
changed. A change of the slow gear needs the gain table sweep with wakes at
the corner, which does not run wakes yet.
