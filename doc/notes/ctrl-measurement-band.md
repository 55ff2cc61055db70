# ctrl: band step measurement on a band that cannot reach the target

## 1 Failure

Calibration measures the band step at its first N by a relock on a neighbouring band (design note on the band step measured at calibration). The side was chosen from the anchor's lock code alone, up when the code is at least fine 64 and down otherwise, and hops are held during the relock. That assumes a band step below half the fine range. At a carry whose step is larger, a lock code just below fine 64 sends the relock to a band that cannot reach the target. Its code then runs to the end of the fine range and stays there, no relock comes, and nothing ends the wait: no entry is stored, range_err stays low, lock is never asserted and clk_tile gets no clock.

The drawn ring puts 300 MHz in that window at ss, -40 C and 1.14 V. There band 32 runs 299.2 MHz at fine 64 and band 31 302.2 MHz at fine 127, so no code of band 31 reaches N = 6 and 300 MHz lies near fine 57 of band 32. These figures of the extracted ring at that crossing come from a run outside the project's benches and were not repeated for this note. The model bench calibrates at typ, slow and fast only, make crossings runs block benches and not calibration, and the logic testbench's calibration cases had one uniform band step, so no bench of the project reached the fault.

## 2 Design

A band on which the measurement's relock runs has its decisions watched. When its integral code lies within the hop margin of an end of the fine range (p quarter units and 2 fine units, the margin at which tracking hops) and the decision pushes past that end, the period counts, and any other period clears the count. After MEASURE_STALL (8) such periods in a row the band cannot reach the target, and the controller moves to the anchor's other neighbour, from the anchor's lock code moved by the step it holds, and relocks there in acquisition gear 1. When that band stalls too, or the anchor has no other neighbour (band 0 or 127), the measurement ends: the anchor's lock codes are stored as the entry, the band step is left as it was, and calibration goes on with the next N. A band that cannot reach the target therefore no longer holds calibration up.

The new registers are given in Table 1.

| Register | Bits | Description |
|---|---|---|
| measure_band | 7 | band of the anchor's first lock |
| measure_turned | 1 | the other neighbour is being tried |
| measure_stall | 3 | decisions in a row that push past an end of the fine range |

A band that reaches the target gives decisions of both signs once its code nears the lock code, which clears the count. A band that cannot reach it gives decisions of one sign with the code held at the end, so it is dropped 8 periods after its code arrives there.

## 3 Use

The logic testbench's phase model gives every band above carry_band carry_extra fine units more. Two cases calibrate from a cleared table with the band step written as 28 units before the start. They are given in Table 2.

| Case | Ring | Checks |
|---|---|---|
| calibration_carry_unreachable | carry 31/32 of 79 units, 300 MHz at fine 57 of band 32, band 31 at fine 127 0.7 % above 300 MHz | every N stored, N = 10 locked, no range_err, measured step within 1.5 units of 20 |
| calibration_carry_no_neighbour | carry 31/32 of 120 units, 300 MHz at fine 15 of band 32, out of reach of bands 31 and 33 | every N stored, N = 10 locked, no range_err, step kept at 28 |

## 4 Results

The figures are from the logic testbench (`tests/logic/run_logic.sh`, Icarus) on the controller of this change, and on the controller before it with the same testbench.

| Case | This controller | Before |
|---|---|---|
| calibration_carry_unreachable | N = 10 locked 1923 periods after the start, 7 entries, N = 6 on band 33 at fine 35.50, step 20.00 units | no lock in 4000 periods, no entry, range_err 0 |
| calibration_carry_no_neighbour | N = 10 locked 2006 periods after the start, 7 entries, N = 6 on band 32 at fine 13.75, step 28.00 units | no lock in 4000 periods, no entry, range_err 0 |

The other 77 cases pass as before. Inserted ahead of the droop cases, the two cases left the model ring stopped at another phase, and case calibration_drift_write_n7 then did not relock within its limit of 100 periods, where it took 83 periods as run before. Its slow gear entered far from the lock phase and walked 26 periods with late decisions before the lock window could fill. The new cases therefore run last, and the relock's dependence on the starting phase stands in `signoff/pending` (relock_write_phase).

In the `.ci/run` of e2b727a (README section 4), every figure of README Table 2 equalled that of the run of e518a08 but for the logic testbench's count of cases, and the model bench's calibration from reset was met at typ, slow and fast.
