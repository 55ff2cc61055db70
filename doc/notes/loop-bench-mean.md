# loop: return judged by the ring's own mean

## 1 Measurement

The loop bench starts N = 10 ten fine steps slow of the lock code in gear 0, held, once on transistors and once on the fitted model, with the same ring phase at the first decision. Both runs are judged by the ring's own mean frequency over a window of six reference periods. On transistors the ring's cycles are counted from the rising edges of ck_loop, and in the model from the ring's phase (nring#phase). Windows start every 0.25 ns from the first decision, and each mean is placed at the middle of its window. The return time is the crossing, interpolated, after the last mean outside 0.3 % of target, and it must be held for two periods before the judged span of 14 periods ends. A run whose last two decision cycles repeat with a length that does not divide the window fails, because its mean then carries dither.

The first version judged the integral code through the fitted law, averaged over six decisions. At slow the law's local error of up to 0.3 % entered the transistor figure, so the transistors never came within 0.3 %.

The ring is now fitted near the lock code only. Three bands at fine 64 locate the band of 500 MHz, that band is held at five fine codes and its neighbours at two, and the proportional and dither loads follow their own unloaded run. The extended law is fitted, with its supply terms at zero because the run holds the corner's supply. Its largest residual was 0.011 to 0.025 % in run 3, and the ring runs took 122 to 181 s of one core against 312 to 588 s in run 1.

## 2 Limit cycle of gear 0

Gear 0 at N = 10 kicks the code by 29 fine units, about 2 % at typ and 3.6 % at slow, and steps the integral by 9 quarter units. The ten-step offset (0.6 to 0.9 %) is a third of one kick, so the first kick corrects it, and the ring's mean is at target as soon as the phase is captured. The decision patterns of the runs are listed in Table 1.

| Run | Corner | First decision (cycle) | Transistors | Model |
|---|---|---|---|---|
| 1 | typ | 0.193 | LLLLEEELLLEELLEELL | LLLLEEELLLLEEELLLE |
| 1 | fast | 0.172 | LLLLEELLLEEELLLEEE | LLLLEELLLEEELLLEEL |
| 2 and 3 | fast | 0.172 | LLLLEELLLEEELL | LLLLEELLLEEELL |
| 3 | typ | 0.178 | LLLLEEELLLEELL | LLLLEEELLLLEEE |
| 3 | slow | 0.199 | LLLEELEELLEELL | LLLEELLLEELLLE |

Only fast settles into one cycle of six periods in both runs. At typ the transistors run cycles of four and five periods where the model runs six and seven, because the step lattice of the integral falls differently on the two lock codes. At slow the model runs five and the transistors four. In 20 model runs at slow, over a whole ring cycle of start phases, the patterns mixed cycles of four, five and seven periods. A change of pattern moves the phase by up to about 0.4 cycle, which is 0.7 % of a six-period mean and 0.35 % of a twelve-period mean.

## 3 Start

From a start within about 0.3 cycle of the lock phase the loop returns within the first window, so both times sit at its middle (120 ns for twelve periods in run 1 at fast). The time is resolved only from a start about 0.4 to 0.5 cycle behind the lock phase, where the ring must gain that much. The reference's high time sets that phase at each corner on transistors, and the model's second run matches it.

The ring then passes through the phases at which the reference edge samples the edge count shortly after a rising ring edge. On transistors that sample was one edge short for one period in three runs (typ run 2 from 0.099 cycle, slow runs 2 and 3 from 0.081 and 0.199 cycle), and in gear 0 a counted cycle moves the integral by eight steps (72 quarter units, about 1.3 % at typ), so the code moved by -72 and then +72 quarter units. The model's count has no sampling aperture and never moved, so the two trajectories parted at the second decision.

## 4 Runs

The runs are listed in Table 2. Each is one `signoff sim` run of the bench at the corner named, on the schematic netlists, with one ngspice process, beside the other two corners. Run 1 judged twelve-period windows over 18 periods, with the ring fitted over three fine codes at three bands. Run 2 fitted the linear law and shared the loads' unloaded run with the grid, which put the dither weight at 0.20 to 0.70 fine unit against 0.88 to 1.08 in run 3. Run 3 is the present bench. The wall times of runs 1 and 2 were taken with the machine under a load of about ten processes, and those of run 3 under about four.

| Run | Corner | Result | Bench wall time | User time |
|---|---|---|---|---|
| 1 | typ | transistors not held (-0.40 % at a change of cycle) | 35.6 min | 1727 s |
| 1 | slow | the ring started one period early, before the control word was taken (fixed) | 28.5 min | 1306 s |
| 1 | fast | both within the first window, time not resolved | 42.7 min | 2154 s |
| 2 | typ | transistors not held after the edge-count move | 24.4 min | 1303 s |
| 2 | slow | neither held (model +1.65 %, transistors -0.34 % at the end) | 19.9 min | 1031 s |
| 2 | fast | t_model_us 0.1445, t_transistors_us 0.1408, agreement_pct 2.631 | 30.7 min | 1684 s |
| 3 | typ | model cycle of 7 periods, transistors not held (+0.57 % at the end) | 23.1 min | 1372 s |
| 3 | slow | model cycle of 5 periods, transistors of 4 | 17.5 min | 1042 s |
| 3 | fast | t_model_us 0.1400, t_transistors_us 0.1408, agreement_pct 0.560 | 27.8 min | 1656 s |

The transistor run of 14 periods took 907 s (slow), 1186 s (typ) and 1403 s (fast) of ngspice in run 3, so the bench at fast is about 3 minutes over 25 minutes of one core.

## 5 Status

The row stays open. With gear 0 held, a window short enough for the run budget carries the dither of a change of cycle, the cycle lengths of model and transistors differ at typ and slow, and a start that resolves the time crosses the edge count's sampling aperture, which the model lacks. A gear whose kick is smaller than the offset, a window of 20 periods or more, or a model of the count's aperture would each remove one of the causes. The integral code through the local law (residual 0.01 to 0.03 %) no longer carries the error that the first version did.
