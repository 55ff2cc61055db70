# Retime: the modulator's unit outlived a carry of the whole code

## 1 Failure

The modulator in retime turns the two fractional bits into one unit load (dith_n), set at every rising edge of its quarter-rate clock and held for four ck cycles. When the integral code carried from 68.75 to 69.00, the unit set by the old fraction stayed on after the code latches had loaded the new whole code, so the ring saw 70 units until the next quarter-rate edge. In the whole-loop runs of the cycles bench at slow this was the longest cycle of the dither window (design note on the dither at slow, section 3, term 2).

retime_tb now carries the whole code four times at 500 MHz, after its dither windows. The bench's fine code is 0 there, so the carries are 0.75 to 1.00 (U6), back to 0.75 (U7), 0.75 to 1.25 (U8) and back to 0.75 (U9). The load at the ring is counted as the number of fine lines and dither unit below mid-rail. After each load it may not exceed the larger of the old and new whole codes with their units, and over the 16 ck cycles (four modulator cycles) that begin four ck cycles after the load, its mean must be the new code within 0.05 unit. U6 and U8 must load while the old unit is on, or they prove nothing, and the bench counts a failure when it is not.

The cell before the change failed U6 at typ. The load rose to 2 units against a bound of 1 for 0.80 ns, from the fall of line 1 at 663.90 ns until dith_n rose after the next quarter-rate edge, which set carry from the new fraction. At this phase of the bench that edge was the first rising ck edge after the load. At the other phases it is the second to fourth, and the unit stays up to three ck cycles longer.

## 2 Design

The output inverter of the modulator is replaced by one complex gate, so that a load of frac 0 drops the unit at once.

    dith_n = NOT(carry AND (frac_q[1] OR frac_q[0]))

frac_q comes from the code latches, which are open in the low phase of the load cycle, so the unit drops before the decoder moves a fine line. At typ and 500 MHz dith_n crossed mid-rail 185 ps before line 1 in U6. With a steady frac 0 the accumulator never sets carry, so the gate changes nothing but the cycles after a load of frac 0. The carry of the whole code can only meet the old unit when the new fraction is 0. With a new fraction above 0 the unit that remains is within the new code's own unit (0.75 to 1.25 may load 2 units for up to four cycles), and a step down leaves the whole code lower by one, so neither can pass the bound. The pull-up keeps the 0.6 um device on carry, and each device of a series pair is twice the width of the inverter's, so the unit has the same drive as before.

A restart of the accumulator and the quarter-rate divider on every load was not taken. The controller updates the codes as often as every reference period (N ring cycles, 6 to 12), shorter than the modulator's sequence of 16 ck cycles, so a restart on every load would cut the sequence short and bias the fraction. With the gate the accumulator keeps its residue across loads, and any 16 ck cycles after the first quarter-rate edge hold exactly the new fraction.

A new unit after a step down (1.00 to 0.75) is set at a rising ck edge, at least half a ck cycle after the load. At 500 MHz the decoder has moved its lines by then (730 ps after the falling edge at most, for fine 64 to 0). At 1.4 GHz the last line of that change settles 874 ps after its edge at typ, later than the next rising edge, so a large change with a step down could still meet a new unit there. The bench checks the carries at 500 MHz only.

The behavioural retime (model/blocks.v) gates dith_n with the loaded fraction in the same way.

## 3 Results

The carry cases of retime_tb at typ are given in Table 1, on the schematic. Each run is `ngspice -b retime_tb.sp` in a folder laid out as the crossings lay out theirs (deck with its corner lines set, the netlists and the kit's .spiceinit with one thread). The before column comes from the 500 MHz run of the cell before the change, whose saved nets were measured afterwards with the bench's carry checks, because that run still looked for the wrong line (section 4). The after column is the bench's own output on the changed cell.

| Case | Bound | Before: most units, mean | After: most units, mean |
|---|---|---|---|
| U6, 0.75 to 1.00 | 1 | 2 (fail), 1.0000 | 1, 1.0000 |
| U7, 1.00 to 0.75 | 1 | 1, 0.7484 | 1, 0.7484 |
| U8, 0.75 to 1.25 | 2 | 2, 1.2490 | 2, 1.2490 |
| U9, 1.25 to 0.75 | 2 | 1, 0.7484 | 1, 0.7484 |

The whole testbench after the change is given in Table 2 for each corner, on the schematic, from the same kind of run (slow is ss, 125 C, 1.14 V with wcs passives, fast is ff, -40 C, 1.26 V with bcs passives). The failure at 1.4 GHz at typ is the one known before the change (design note on the power-up reset, section 4): the last line of U2 settles after the next falling edge. The failures at 1.4 GHz at slow are those of a rate that the ring does not reach on the slow process (design note on the crossings). The failure at 500 MHz at slow is U8, which loaded while the old unit was off, so that case proved nothing there. The modulator's quarter-rate phase comes from its state after the supply ramp, which differs between corners. U6, the carry that failed before, loaded with the old unit on at every corner and passed. The wall times were taken on a machine shared with other runs.

| Figure | typ | slow | fast |
|---|---|---|---|
| Failures at 500 MHz, 150 MHz, 1.4 GHz | 0, 0, 1 | 1, 0, 67 | 0, 0, 0 |
| Carries U6 to U9, most units loaded (bounds 1, 1, 2, 2) | 1, 1, 2, 1 | 1, 1, 2, 2 | 1, 1, 2, 1 |
| Decoder, fine 64 to 0 at 500 MHz: first and last line after the falling edge | 285, 730 ps | 401, 1032 ps | 204, 518 ps |
| 1.4 GHz: last decoder line of U2 after its edge (period 714 ps) | 874 ps | 66 lines never moved | no failure reported (not read separately) |
| Dither duty for frac 0 to 3 | 0, 0.249, 0.498, 0.749 | 0, 0.249, 0.498, 0.749 | 0, 0.249, 0.498, 0.749 |
| Wall time | 1431 s | 1101 s | 1309 s |

The guard that counts a failed measure of a carry case as a failure was added after the typ and slow runs had started, so only the fast run has it. It changes nothing in a run whose carry measures all succeed, as those of typ and slow did.

## 4 Attempts

The first version of the case summed the line voltages into units. Every idle line dips by about 10 mV when a line moves, and the 126 idle lines together read as one more unit, so the unchanged cell read 3.03 units at U6. The case now counts lines below mid-rail. The first version also took the bench's fine code as 64, where the code is 0 after U2, so it looked for the wrong line and counted each carry case as a failure with no figure.

## 5 Open points

- The whole-loop benches (cycles, lock, loop) were not run again, so the effect of the change on dither_pp is not measured.
- U8 meets the old unit at typ but not at slow. Its load time should follow the modulator's phase, or the case should run at two phases.
- A step down of a large code at rates above 500 MHz, where a slow decoder line can still be moving when the first new unit is set, is not checked.
