# cycles: dither in lock over 8 ps at slow

## 1 Failure

The cycles bench at slow (`signoff sim ... cycles --corner slow`, schematic) read a peak-to-peak ring period deviation of 10.69 ps over the last five periods of its limit-cycle run, against the 8 ps of row dither_pp. The run starts in the slow gear at N = 10 from fine 70, 0.35 unit slow of the core's lock code of 69.65, with the first decision at the typical detector threshold. The proportional lines were loaded in 59 % of the window, so the loop was in its limit cycle.

With the ring-edge count in the controller the same run read 9.99 ps at slow, with the kick loaded in 59 % of the window, and 7.71 ps at typ.

The first version of the bench measured only its ten-period table run, in which every decision is late, so the proportional kick never switched and the figure (3.27 ps at typ, 3.55 ps at slow, 2.45 ps at fast) left out the largest term of the dither. That version was never committed.

## 2 Cause

At slow a fine unit is worth 1.79 ps of period at 500 MHz. The slow gear's proportional kick at N = 10 is 12 quarter units, so it alone moves the period by 5.4 ps. The integral adds half a unit a step, the modulator one toggling unit, and the ring's own period at fixed codes varies by 1.3 to 1.8 ps from cycle to cycle with the divider's and retime's loads. The gain sweep of the model at typ, where a unit is about 1.39 ps, gave 6.8 ps for the same gains.

## 3 Attempts

### 3.1 Attempt 1: the gain table with the ring-edge count

The gain table as it stood (p = 12 and step3 = 2 quarter units at N = 10) with the ring-edge count in the controller. The cycles bench on the schematic read 9.99 ps at slow, with the kick loaded in 59 % of the window, and 7.71 ps at typ. Not met.

### 3.2 Attempt 2: the slow gear of N = 11 and 12 at N = 10

The slow gear of N = 10 took the proportional gain and integral step of N = 11 and 12, p = 8 and step3 = 1 quarter units, with cycle left at 1. The kick at slow falls from 5.4 ps to 3.6 ps. The integral step falls with it because the gain table sweep over the lock code (sections 3 and 4 of its record) gave a worse case of 7.54 ps at typ for p = 10 with step3 = 2, against 6.84 ps for p = 12, as the integral wandered further, while N = 11 and 12 held 5.45 ps with p = 8 and step3 = 1. The ratio p / step3 of 8 is that of N = 11 and 12, above the 2.5 that the stability rule of the architecture (section 4.2) asks with a latency of a quarter period.

The runs made with the change are given in Table 1. The transistor rows come from `signoff sim signoff/jiastride.toml cycles --corner slow` and `... lock --corner typ`. The model rows come from a scratch program, not kept in the tree, that ran the gain sweep's four lock-code cases and the model bench's droop run at N = 10 on the ring fitted at slow by the gain sweep's ring fit (residual 0.20 %), with the earlier entry run beside them for comparison. The model figures are the worst of the four lock-code fractions.

| Run | Source | Figures with p = 8, step3 = 1 | Same run with p = 12, step3 = 2 | Result |
|---|---|---|---|---|
| logic testbench | Icarus | 0 failures of 50 cases, 0 unknown outputs; droop at N = 10 within 0.5 % after 197 periods (3.9 us) | 99 periods (2.0 us), a listed miss | met |
| cycles bench at slow, limit-cycle run | schematic | 9.31 ps over five periods, kick loaded 40 % of the window | 9.99 ps (attempt 1) | not met |
| cycles bench at slow, ten-period table run | schematic | lock_ok 1, 5.89 ps | lock_ok 1 | met |
| lock bench at typ | schematic | lock_ok 0, no lock by the end of the run at 960 ns | lock at 0.800 us, held 7 periods | not met |
| droop of 20 mV at N = 10, slow | model | within 0.5 % after 4.61 us, lock again and held, error -0.006 % | 2.19 us | met |
| preset start at N = 10, slow | model | lock 1.33 us after the write, held, error 0.002 % | 1.33 us, error -0.011 % | met |
| wake at the lock phase at N = 10, slow | model | lock in 4 of 4, error 0.0017 % at most | 4 of 4, 0.0050 % | met |
| limit cycle at N = 10, slow | model | spur margin 33.6 dB, dither 6.58 ps | 32.5 dB, 8.31 ps | met |

The cycles bench took 1262 s (ring fit 373 s, probe 109 s and whole-loop runs of 532 s and 928 s of ngspice), the lock bench 38 minutes of one core, the model's ring fit 275 s and its ten loop runs 304 s. The two reruns that saved the nets below took 658 s and 605 s.

The nets of both whole-loop runs of the cycles bench were saved again in reruns of the same decks, which gave the same ring edges to the picosecond, with the modulator's unit, the fine lines at the code, the terminal count and the edge count added. They show three terms besides the kick, whose share is 3.1 ps as the mean of the kicked and unkicked cycles in the window.

1. The ring cycle in which ref_clk falls is 2.7 ps shorter than the mean of the cycles with the same kick (1.2 to 3.8 ps), and the next one 1.9 ps longer, in every period of the window. The deck's supply is ideal, so the disturbance reaches the ring through the loads and lines on its nodes and not through the supply. The behavioural blocks of the model do not have it, which accounts for much of the gap between the model's 6.58 ps and the transistors' 9.31 ps.
2. When the integral code rolled from 68.75 to 69.00, the modulator's unit, set for four ring cycles by the old fraction, overlapped the new whole unit for about two cycles, so the load stood one unit above the new code. The longest cycle of the window (2004.16 ps) is such a cycle with the kick on.
3. The shortest cycle (1994.85 ps) is the cycle at the falling reference edge, unkicked, at code 69.00.

The lock bench's run shows why it did not lock. From the preset the decisions ran five late and then eleven early (periods 11 to 21), while the quarter-unit steps slowed the ring back from a falling edge 229 ps ahead of the reference edge, against about 150 ps in the limit cycle that followed. From period 22 the decisions alternated with runs of at most three and no cycle slipped, but the run of eleven restarted the 32-decision window, so lock could not be asserted before about 1.1 us, after the run's end at 960 ns. With p = 12 and step3 = 2 the same start locked at 0.800 us, the earliest instant.

In the table run of the cycles bench the phase slipped 0.41 cycle over the ten periods, not the 0.30 the bench's preset rule predicts with steps of half a unit. In its last period the edge count's lines changed 68 ps after ref_clk sampled them, so the controller read one edge short and moved the integral code by a further quarter unit. That is the sampling race of the edge count already listed, reached here because the smaller step lets the phase slip further.

The attempt is not taken. It met the model's checks and lowered the transistor figure by 0.7 ps, but it left the dither at 9.31 ps against 8 ps and stopped the whole-loop lock at typ from locking within its run. The entry of N = 10 goes back to p = 12 and step3 = 2.

### 3.3 Attempt 3: the modulator's carry, and the reference's pull measured

The two terms of section 3 that are not in the model were taken up in turn.

The modulator's unit no longer outlives a carry of the whole code. retime gates the unit with the loaded fraction, so a load of fraction 0 drops it before the decoder moves a fine line (design note on the modulator's carry in retime). retime_tb's carry of 0.75 to 1.00 loaded 2 units on the cell before the change and 1 after it, at typ, slow and fast.

The pull of the ring at the reference's edges was looked for on an open-loop bench of the analog core (`make ref-pull`, design note on the reference's pull on the ring). At reltol 1e-4 no ring cycle moved by more than 0.1 ps at typ or slow with every block that the reference reaches connected, and with upd, early and the code lines toggling. The same core at the whole-loop decks' reltol of 2e-3 and 40 ps steps shortened the cycle of the falling reference edge by 1.35 ps and lengthened the mean period by 0.17 to 0.44 %. The term is therefore a numerical error of the whole-loop decks, not a circuit path, so no circuit was changed for it. The loop bench keeps the decks' tolerance, because at reltol 1e-4 the core alone costs about four times as much a simulated nanosecond, which the bench's time cannot take (design note on the loop bench's CPU time).

The loop bench ran with the changed retime and the ring with its layout wire estimate (design note on the ring's floorplan) in the `.ci/run` of commit 78719f7 on a clean clone. Its figures are given in Table 2, with those of the CI run of 8a121d3 for comparison.

| Corner | dither_pp, CI run of 8a121d3 | dither_pp, CI run of 78719f7 | Kick loaded in the window |
|---|---|---|---|
| typ | 8.60 ps | 6.40 ps | 39 % |
| slow | 9.78 ps | 8.78 ps | 40 % |
| fast | 5.69 ps | 4.03 ps | 19 % |

The row is met at typ and fast and missed at slow by 0.78 ps. The slow run's eight slow-gear decisions (ELLLELEL) sent codes that moved between 50.00 and 51.50, so the window holds the integral's own steps as well as the kick. A part of the 8.78 ps is the decks' numerical term, whose size in the open-loop core at slow was 0.66 ps on stage[0] and 0.90 ps on ck_loop at the same tolerance. The figure was not measured at reltol 1e-4, because a limit run at that tolerance would take about two hours of one core.

The slow return start was then moved, because the ring with its wire estimate started the slow return run where model and transistors part (note on the benches' start phases, section 4). The limit run's start follows from the return run, and in the `.ci/run` of commit 190df16 on a clean clone it started from fine 52 (core lock code 51.54) where the run of 78719f7 started from fine 51 (51.42). Its decisions were ELLLLLLE, the integral walked from 51.0 to 49.5 units through the window, the kick was loaded in 18 % of it, and the figure read 7.58 ps. typ and fast ran the same decks as before and read the same figures. The row is therefore met at every corner in that run, but the slow window holds the integral's walk toward its lock code rather than a settled limit cycle. The core's lock code lies 2.5 units from the fitted law at slow, about the shift of the decks' numerical term, so the limit run starts off its cycle.

## 4 Status

Met at every corner in the CI run of 190df16 (6.40, 7.58 and 4.03 ps at typ, slow and fast) after three recorded attempts. At slow the margin is not established: the same design read 8.78 ps from a start one unit away, with the kick loaded in 40 % of the window, and the window of 7.58 ps is not a settled limit cycle. This stands in signoff/pending under dither_window_slow. The next step is a limit run that starts on its settled cycle, from a lock code found on the whole-loop deck itself rather than on the ring law.
