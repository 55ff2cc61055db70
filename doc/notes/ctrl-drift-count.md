# ctrl: stored codes corrected by a stale drift

## 1 Failure

In the first cut of the code table, a write of N from 10 to 6 loaded the codes of N = 6 about 31 to 34 fine units (2 %) below the lock code, although the ring had not drifted since they were stored. The loop still locked, after 67 to 99 periods, only because the acquisition gear pulled the whole error in.

## 2 Cause

The drift count moved with the integral code times N while a run from stored codes tracked, and stood still otherwise. Earlier in the testbench a run from presets had followed a 2 % step of the ring and stored its codes, and the step was then removed while the ring was stopped. The count kept the 2 %, which no later run could undo, so every later correction carried it.

## 3 Fix

The first lock of every run now sets the count from its own N: the stored drift count of the entry plus the change of the integral code since that entry was stored (a band difference counted as 20 fine units), times N. While locked the count follows the integral code, and a band hop does not move it. Drift while the ring is stopped, or before a start from presets, is then taken up at the next lock.

In the logic testbench the loaded codes of every write of N now lie within 2.1 fine units of the model's lock code. In case stale_codes_n8_to_n12 the ring drifts 2 % while N = 8 runs, the stored codes of N = 12 are 16 units from lock, and the corrected load is 0.75 units from lock.
