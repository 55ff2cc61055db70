# lock: the ring does not follow the integral code in the whole loop

## 1 Failure

Five whole-loop runs at the typical corner (bench `lock`, fine presets 58, 63,
68, 73 and 78 on band 25, slow gear, 1060 ns each) never asserted lock. In every
run the mean frequency error of each reference period took only a few discrete
values. They differ by 0.21 %, the step of the proportional load (3 units of
0.07 %), while the integral code moved by up to 20 units. From preset 63 the
error stayed at +0.05 % for 20 periods while the code fell from 57.5 to 36,
and then jumped to +1.44 % at once.

## 2 Cause

Not found yet. The proportional path reaches the ring, but the integral code
reaches it only at rare instants, so retime's code loads do not take effect
in the loop as they do in its own testbench (where the update toggle moves at
set times and every line follows one falling edge). The update toggle moves
every reference period in the loop, which the retime testbench does not do.

## 3 Fix

None yet. The retime testbench must first repeat the loop's case: an update
toggle every reference period with the code stepping by half a unit.
