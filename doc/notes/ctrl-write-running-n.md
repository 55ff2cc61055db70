# ctrl: a write of the running N

## 1 Failure

Every write of the N register raised a start request, so writing the N that the ring already ran restarted acquisition from the stored codes. The clock was gated on the start edge and stayed gated until the next lock. In the logic testbench, a write of N = 12 while locked at N = 12 held gate_en and lock low for 51 of the next 64 periods and left the slow gear for 18 of them (case write_running_n12, run on the controller before this change).

## 2 Design

A write of N raises no start request when the written N, after the clamp to 6 to 12, equals the N register, the ring is enabled, the controller's N output equals the N register and calibration is not under way. The register is still written, so a read returns it. Every other write of N starts as before, including a write in standby (the wake starts it), a write after a range error (the ring is stopped) and a write during calibration (which ends at the requested N). A write of run = 1 still restarts the loop, which is the way to force a new acquisition at the same N.

The test uses existing registers. No register is added.

## 3 Use

Case write_running_n12 writes N = 12 while locked at N = 12 and checks gate_en, lock and the slow gear over the next 64 periods.

## 4 Results

In the logic testbench (Icarus) gate_en and lock stayed high and the loop stayed in the slow gear for all 64 periods, against 51 periods gated and unlocked before this change. The model bench writes only an N that differs from the running one, so its figures do not move with this change.
