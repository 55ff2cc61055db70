# ctrl: wake at N = 12 with a 2 % slower ring missed 2 us

## 1 Failure

After standby at N = 12, a wake with the ring 2 % slower than when its codes were stored did not assert lock within 100 periods (case wake_minus2_n12). The stored codes lay 14.3 fine units from the lock code. The first acquisition gear stepped down after 8 periods, the second after 8 more, and the slow gear was then still 14 units away, which it pulls in at no more than a quarter unit a period. The same drift in the other direction locked after 99 periods.

## 2 Cause

At N = 12 a 2 % error is 0.24 ring cycles a period, close to a quarter cycle. The acquisition kick of 10 fine units then holds the phase in a four-period orbit with the decisions EELL. The phase loses one whole cycle every four periods, which the detector cannot see because it wraps every cycle, and the integral code stands still because the decisions balance. Both gear tests pass on such a window.

## 3 Status

Four changes were tried in the logic testbench before the edge count, and none was better:

- a start in the widest gear failed both wakes at N = 12 and one write of N;
- a balance test that requires exactly 4 early decisions of 8 failed two writes of N and still this wake;
- a limit on equal neighbouring decisions held the gear in every start, because a captured loop in the first gears also runs in pairs;
- a window without kicks after every window of the orbit pattern missed both wakes at N = 12, because in 8 decisions the integral code moved only 6 quarter units and 3 early decisions passed the balance test.

Fixed by the count of ring edges over the window (design note on the ring edge count). A gear window in which the count sees a cycle gained or lost holds the gear, and every such cycle moves the integral code towards lock, so the orbit is left within a few of its cycles. The wake locks after 95 periods and the case is no longer a listed miss.
