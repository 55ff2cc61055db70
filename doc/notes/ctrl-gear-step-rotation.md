# ctrl: gears stepped down while the phase rotated

## 1 Failure

With the ring held a quarter of a ring cycle a period slow at N = 12 (587.5 MHz), a start in the first acquisition gear reached the slow gear within 300 periods. The decisions repeated LLELLLEL, so no run reached 4 and every 8-decision window passed the gear test. The same fault was seen in the behavioural loop at N = 12, where the slow gear was reached while the ring was still about 1 % fast.

## 2 Cause

The run test rejects a slow rotation only. A phase that rotates by a quarter of a cycle or more a period gives short runs, but three of every four decisions point the same way.

## 3 Fix

A gear step now also needs 3 to 5 early decisions in its window of 8. In the logic testbench (case gear_step_slipping_n12) the gear stays in the acquisition gear with the ring held a quarter cycle fast or slow, while a start from presets, which keeps the run test alone, reaches the slow gear. The balance test is left out after a start with preset = 1, because the whole-loop bench compares those starts with the first controller cycle for cycle.

The balance test cannot see a rotation that the acquisition kick turns into a balanced pattern. The note on the wake at N = 12 describes that case.
