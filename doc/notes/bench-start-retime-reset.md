# Benches: start phases after the power-up reset of retime

## 1 Failure

The whole-loop lock bench and the loop bench place the ring phase of their first decision by the reference's high time, because the ring starts on a falling reference edge. With retime's update synchroniser reset by ring_en (design note on the power-up reset), retime's latches follow the controller's codes while the ring is stopped, so the ring runs on the presets from its first edge. Before, it ran its first two to three cycles on the codes that retime held from power-up (band 0, fine 0 in these runs) until the update reached the latches. The placements had been set on that start.

In the CI run of 7766d4f (schematic) the lock bench read lock_ok = 0. Its first slow-gear decision fell 0.298 cycle from the last falling ring edge, where the run of the node-gated ring on the earlier retime fell at 0.075, and the loop ran 13 early and then 17 late decisions without a slip and never met the run test. The loop bench's return runs landed at ring phase 0.080 (typ, aimed at 0.78) and 0.934 (fast, aimed at 0.80), where the return is ill-posed: at typ the model then ran away to -1.0 % and at fast neither run returned within 0.3 %. At slow the run stopped earlier, because its local ring law, fitted over bands 8 to 10, was searched over all 128 bands and its curvature put N = 10 on band 32.

## 2 Fix

The lock bench's reference high time was moved from 9.55 to 10.0 ns, which delays the ring start by the 0.223 cycle (446 ps at 500 MHz) by which the first decision had moved. The loop bench's start references of typ and fast were replaced by the return runs of that CI run (10.721 ns for phase 0.080, 11.248 ns for 0.934). For slow, where no return run had been made, the reference was placed from the ring's start delay after the falling edge, measured at 0.88 ns at typ and 0.68 ns at fast and taken as 1.13 ns at slow. The local law's lock code is now searched over the bands that were held.

## 3 Results

The CI run of 8a121d3 (schematic) gave the figures of Table 1.

| Bench | typ | slow | fast |
|---|---|---|---|
| lock: lock_ok, lock time, mean error | 1, 0.800 us, 0.0113 % | | |
| loop: ring phase at the return run's first decision, aimed at | 0.780 (0.78) | 0.691 (0.70) | 0.804 (0.80) |
| loop: lock_ok, agreement | 1, 5.78 % | 1, 14.43 % | 1, 4.74 % |

## 4 The slow start with the ring's layout wire estimate

In the CI run of 78719f7, with the ring's node wire estimate raised from 12 to 20 fF, the loop bench's return run at slow started at ring phase 0.659, aimed at 0.70, because its reference had been placed from an estimated start delay. There the transistors took their second decision late and the model early, and model_agreement read 61.1 %. The return run of that CI run became the slow reference (11.218 ns, 0.659). The bench's own return and model code was then run at three aims on the same netlists, with a scratch driver that stops before the limit run. Its results are given in Table 2.

| Aim | Phase reached | Decisions, transistors / model | agreement_pct |
|---|---|---|---|
| 0.70 | 0.701 | EELLLLLLL / EELLLLLLL | 15.38 |
| 0.74 | 0.741 | EELLLLLLL / EELLLLLLL | 15.39 |
| 0.78 | 0.781 | EELLLLLLL / EEELLLLLL | 52.78 |

The slow return run now aims at 0.74. The limit run's start follows from the return run's measured phase, so its lock code and dither at slow may differ from those of the CI run of 78719f7.
