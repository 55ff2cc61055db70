# ctrl: lock asserted 1.2 % off after a frequency step

## 1 Failure

In case relock_after_step a locked loop from presets at N = 10 sees its ring slow by 2 % in the slow gear. Lock dropped after 4 periods and was asserted again after 38 periods while the mean error was still -1.18 %. It then dropped again, and 107 of the next 128 periods were unlocked. With the first controller the same case relocked after 137 periods at an error of 0.02 %.

## 2 Cause

A start from presets runs exactly as in the first controller, so the behaviour is not new. The phase at the step differs from the earlier run because the testbench now runs the code table and its cases first. From this phase the lock test passed while the phase still slipped, which is the fault of case slipping_lock_n6. The run and balance counts of a 32-decision window cannot tell a slow slip from a captured limit cycle.

## 3 Status

Fixed by the count of ring edges over the lock window (design note on the ring edge count), which a slipping phase cannot pass. The case relocks after 145 periods at 0.005 % and is no longer a listed miss. A start from presets still sends the codes of the first controller while the count sees no slip.
