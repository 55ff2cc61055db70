# lock: the ring did not follow the integral code in the whole loop

## 1 Failure

Nine whole-loop runs at the typical corner (bench `lock`, 1000 to 1060 ns from
band 25 in the slow gear) never asserted lock. In the runs with the final cells
the mean frequency error of each reference period took only a few discrete
values, a proportional-load step apart, while the integral code at the core
moved by up to 20 units. From fine preset 63 the error held at +0.05 % for 20
periods while the code fell from 57.5 to 36, and then jumped.

A rerun of 560 ns with upd, retime's upd_s2 and load, and six fine lines saved
showed the mechanism. upd carried a 10 ps glitch at every falling edge of
ref_clk, upd_s2 did not move in 19 of 22 periods, and retime loaded only in
the three periods in which a single edge got through. Whenever a load did
happen, the fine lines and the ring followed the code.

## 2 Cause

The adc_bridge from ref_clk into the co-simulated controller had in_low at
0.4 vdd and in_high at 0.6 vdd. Every edge of ref_clk passed through the
unknown state, and Icarus takes 1 to x and x to 0 as two falling edges. The
controller stepped twice on each falling edge, so the integral moved two steps
a period and the update toggle flipped and flipped back within 10 ps, too
short for retime's synchroniser to see. This is the fault of the note on
bridge thresholds in the behavioural loop, met again in the transistor
testbench. None of the nine runs was therefore a test of the design.

## 3 Fix

Every bridge into the logic has in_low = in_high = vdd/2. The lock testbench's
post-processing now counts the changes of the code lines and of upd at the
core in every reference period, and fails the run when any period holds more
than one, so a controller that steps twice can no longer pass for a slow loop.
