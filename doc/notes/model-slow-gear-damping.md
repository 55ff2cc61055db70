# model: slow gear rang with the first gain table

With the first gain table (slow integral step 1 and proportional gain 2 quarter units at N = 10), the slow gear did not lock from a preset two fine codes off lock. The phase swung through about ±0.4 cycles with a period of about 70 reference periods and slipped cycles, and from a large phase error it never locked even at the lock code.

The proportional path loads the ring on early decisions only. It therefore acts as a symmetric kick of p/2 about a constant offset, which the integral absorbs, and the stability rule of the architecture, section 4.2, must be applied with p/2 rather than p. In the model the slow gear locks reliably from a few codes off lock only when p is at least about six times the slow integral step.

The table now sets the slow gear from the fitted fine step (about 1.4 ps a unit at typ, so s·N grows as N squared) with p between 6 and 8 times the integral step. At N = 6 the integral step stays at 2 quarter units, because 3 units with p = 14 gave 8.65 ps of peak-to-peak period deviation in lock in the loop deck at typ, against the 8 ps limit.
