# Model: droop return under its floor at slow

## 1 Failure

Row droop_recovery asks for a return within 0.5 % between 2 and 10 us after a 20 mV step, at every N. In the CI run of b42aed6 the model at slow met the floor by 15 ns (N = 10, 2.0149 us). After the ring's node-gated band switches, the captured edge count and the measured band step were merged, the model bench at slow (schematic fit, `signoff sim ... model --corner slow`) read 1.78 us at N = 10 and 1.96 us at N = 9.

## 2 Cause

The cells were merged one at a time onto the controller with the measured band step, and the model bench was run at slow on each (schematic fits, run folders in their own trees). The returns are given in Table 1.

| Tree | N = 6 | N = 7 | N = 8 | N = 9 | N = 10 | N = 11 | N = 12 |
|---|---|---|---|---|---|---|---|
| Controller with the captured edge count | 4.15 | 2.31 | 2.50 | 2.03 | 2.02 | 2.83 | 2.34 |
| Controller with the node-gated ring | 3.19 | 3.03 | 2.30 | 2.57 | 1.81 | 2.48 | 2.19 |
| All repairs, band step written with the presets | 3.44 | 2.45 | 2.32 | 1.96 | 1.78 | 2.66 | 2.23 |

The fits of the two rings differ by less than 0.3 % in every term of the law, and their lock codes by one or two fine units. The return of one N still moves by up to 1 us, so the figure is the scatter of the bang-bang loop over the phase at which the step finds it, not a property of either cell. At slow the fine step is the largest in per cent of frequency, so the slow gear, whose integral step and slip gain are set for each N and not scaled by the band code, returns fastest there, and the 2 us floor lies inside the scatter.

## 3 Attempts

1. The slow gear's integral step at N = 10 was halved (step3 from 2 to 1 quarter units), as N = 11 and 12 have. At slow (run folder `build/signoff/coord2-model-slow`) the return of N = 10 moved to 3.27 us, but N = 9 fell to 1.96 us, the longest wake was 2.16 us, and the logic testbench failed the calibration write of N = 7 (no lock within 100 periods) and moved two carry cases out of their bounds. The gain was reverted.

2. The slow gear's integral step, slip gain and proportional gain were scaled to the ring's fine step, by N times (27 + band) times the measured band step, which is the ring period in fine units (the plan's scaling by N and the band code, with the band step for the fine element's own capacitance); the table's entries were kept at the typical lock code of N = 10. At slow (run folder `build/signoff/scale-model-slow` of its own tree) the returns of N = 6 to 12 rose to 2.28 to 3.31 us, but N = 9 did not return within its 600 periods, the spur margin of N = 12 fell to 29.98 dB against 30, and the logic testbench, whose ring has 1.6 times the typical fine step and so had its gains lowered to about the typical ones, failed the calibration writes of N = 6 and N = 11 (no lock within 2 us) and the supply ripple case at N = 12. Lowering the pull at every start costs the relock; the change was not kept.
3. The slow gear halves its integral step once lock has been held for 64 periods of a start (SETTLE_AGE in the controller), and every start (write of N, wake, calibration, preset) begins again at the full step; the slip gain and the proportional gain are unchanged. The model bench's droop runs hold lock 70 periods before the step, so the droop finds a settled lock, as a tile running in lock does. Model bench, schematic fits, run folders `build/signoff/settle-model-{typ,slow,fast}` of its own tree: droop_recovery 4.24 to 6.21, 3.03 to 4.39 and 5.29 to 7.68 us at typ, slow and fast (met, against 2 to 10 us); relock_n 1.79, 1.61 and 2.49 us and relock_wake 2.26, 2.82 and 2.52 us, as before; spur margin 38.2, 38.6 and 41.0 dB. The logic testbench passes every case (77 cases, with slow_gear_settled_step: 2 quarter units a clean period before the settle, 1 after it, settled 64 periods after lock); its preset starts are compared with the first controller until the twin settles (195 to 285 edges in the slow-gear cases), because the first controller has no settled gear. Kept.

## 4 Fix

The settled slow gear of attempt 3. The loop bench's and the whole-loop bench's runs end long before a settle, so their dither and agreement figures are those of the full step. The two carry cases of the ring of 27 units with a carry of 25 (band_hop_up_b27_carry25 and band_hop_down_b27_carry25) moved from 1.00 and 3.00 units slower, on the edges of their bounds, to -0.25 and 4.25 units, because the hop now comes from a settled lock, whose integral step in the hop's period differs; they stay listed with the other carry cases.
