# lock: the whole-loop run costs about twice its budget

## 1 Failure

The architecture budgets the whole-loop lock at the typical corner at about
2 s a simulated nanosecond, 25 minutes for 36 reference periods. A 1000 ns run
of the whole loop (about 1,590 MOS with the bridge inverters) took 60 minutes.

## 2 Cause

The cost of one MOS evaluation is as planned (10.4 us), but the run takes 44.5
time points a nanosecond and 4.3 Newton iterations a point: 44,499 points and
189,630 iterations for 1000 ns, with 3,126 s spent loading the matrix. The
decoder, divider and retime flops switch at different instants of every ring
cycle, so the time step stays near the ring's edge rate throughout. A maximum
step of 100 ps instead of 40 ps did not change the count, and a relative
tolerance of 2e-3 saved about a fifth.

## 3 Fix

The testbench keeps the relative tolerance of 2e-3, starts the loop two
reference periods after reset is released, and its time limit is set to 100
minutes. The retime cell, at 1,107 MOS, is the place to save more: its decoder
elements hold most of the devices.
