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

## 4 Open

Scaling the slow gear's integral step and slip gain with the band code, as the plan of the control loop intends, would lower the loop gain where the fine step is large. It changes the dither and spur rows at every corner and needs the gain table sweep and the loop bench, and it is listed in signoff/pending with the row.
