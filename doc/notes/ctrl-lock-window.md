# ctrl: lock flickered back on after a frequency step

## 1 Failure

After a 2 % frequency step in the slow gear at N = 10, lock dropped after 14 periods as intended, but it was asserted again for single periods while the ring was still 1.75 % slow. The 32-decision window still held balanced decisions from before the step, so the balance count crossed its threshold twice before the window was flushed.

## 2 Cause

The lock test slid over the last 32 decisions without regard to a loss of lock, so decisions taken before the step counted toward the new test.

## 3 Fix

A loss of lock now restarts the lock window, as entry to the slow gear does. Lock can then be asserted again only after 32 decisions that all follow the drop. In the logic testbench lock stays low after the step until the slow gear has pulled the error back in, and the relocked mean error is 0.001 %.
