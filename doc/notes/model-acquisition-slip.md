# model: slow gear entered while the phase still slipped

At N = 12, from a preset ten fine codes (0.84 %) off lock in the widest gear, the first table's kick of 0.1 ring cycles could not hold the phase against a frequency error of about 0.1 cycles a period. The phase rotated once in about eight reference periods, so no run of equal decisions reached 4 and the gears stepped down to the slow gear while the ring was still about 1 % fast. While the phase rotates the slow gear sees only a small excess of early decisions, so it pulls such an error in only over several hundred periods.

The acquisition kicks are now 0.2, 0.1 and 0.05 cycles a period, limited to 40 fine units, and the acquisition integral steps 0.015, 0.0075 and 0.0025 cycles a period per decision. This reduces the failure but does not remove it. In the loop deck at typ, N = 12 still reached the slow gear slipping from one of three starting phases (phase_pre = 0.667) and had not locked after 3.4 us. The gear step must also reject a rotating phase, for example by requiring the early and late counts of the window to balance, which is a change to the controller rather than to its gains.
