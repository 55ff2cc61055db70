# ctrl: slow gear did not lock at N = 6

## 1 Failure

With the first gain table, the band search at N = 6 ended on the right band, but the slow gear never passed the lock test within 1500 periods. The integral code swung by about 14 fine units (0.9 % of frequency) with runs of up to 28 equal decisions.

## 2 Cause

Scaling the slow-gear entries by 10/N and rounding gave an integral step of 2 quarter units and a proportional gain of 3 quarter units at N = 6. At that ratio of 1.5 the proportional path cannot damp the integral path, and the bang-bang loop settles into a large limit cycle. Every other entry has a ratio of at least 2.

## 3 Fix

The proportional gain at N = 6 is 4 quarter units. This gives a kick of about 0.006 ring cycles at a fine step of 0.1 %, which is the low end the architecture asks for at N = 6. The band search case at N = 6 then locks after 411 periods. The table is still a first cut and will be set by the model sweep.

The whole table was later set again from the behavioural loop with the ring's measured fine step (see the note on slow-gear damping), which gives N = 6 a proportional gain of 12 quarter units and an integral step of 2.
