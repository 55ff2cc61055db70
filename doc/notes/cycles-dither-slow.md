# cycles: dither in lock over 8 ps at slow

## 1 Failure

The cycles bench at slow (`signoff sim ... cycles --corner slow`, schematic) read a peak-to-peak ring period deviation of 10.69 ps over the last five periods of its limit-cycle run, against the 8 ps of row dither_pp. The run starts in the slow gear at N = 10 from fine 70, 0.35 unit slow of the core's lock code of 69.65, with the first decision at the typical detector threshold. The proportional lines were loaded in 59 % of the window, so the loop was in its limit cycle.

With the ring-edge count in the controller the same run read 9.99 ps at slow, with the kick loaded in 59 % of the window, and 7.71 ps at typ.

The first version of the bench measured only its ten-period table run, in which every decision is late, so the proportional kick never switched and the figure (3.27 ps at typ, 3.55 ps at slow, 2.45 ps at fast) left out the largest term of the dither. That version was never committed.

## 2 Cause

At slow a fine unit is worth 1.79 ps of period at 500 MHz. The slow gear's proportional kick at N = 10 is 12 quarter units, so it alone moves the period by 5.4 ps. The integral adds half a unit a step, the modulator one toggling unit, and the ring's own period at fixed codes varies by 1.3 to 1.8 ps from cycle to cycle with the divider's and retime's loads. The gain sweep of the model at typ, where a unit is about 1.39 ps, gave 6.8 ps for the same gains.

## 3 Status

Not fixed. A proportional gain of 8 quarter units at N = 10 would lower the kick by 1.8 ps at slow, but the slow-gear damping and the spur must be checked again in the model sweep, and the whole-loop lock at typ starts with these gains. The row stays open with its figure.
