# loop: CPU time of the loop bench

## 1 Failure

A bench may take 25 minutes of one core at a corner. The loop bench took 54.4 minutes at typ (3,242 s of CPU, 3,266 s of which 3,265 s in ngspice) in the baseline run, on a machine whose other cores were busy, and it takes longest at fast (design note on the loop bench, section 4). Its figures at typ were lock_ok = 1, dither_pp_ps = 8.599 and agreement_pct = 5.777.

## 2 Where the time goes

The baseline run is one `signoff sim signoff/jiastride.toml loop --corner typ` of commit 11e0af1 on the schematic netlists. The bench runs six ngspice decks, one at a time, and their times in that run are given in Table 1.

| Deck | Simulated | Time points | ngspice | Share |
|---|---|---|---|---|
| ring_locate (3 bands held) | 52.7 ns | 2,566 | 74 s | 2.3 % |
| ring_local (9 codes, 3 loads) | 164.9 ns | 6,914 | 242 s | 7.4 % |
| return, transistors | 376 ns | 11,795 | 1,077 s | 33.0 % |
| return, model (twice) | 60 us each | | 2 s | 0.1 % |
| limit, transistors | 611 ns | 19,888 | 1,870 s | 57.3 % |

The two whole-loop decks hold 8,396 circuit equations. In the return deck rerun with its ngspice statistics (section 3), the matrix load, which is the evaluation of the PSP devices, took 85 % of the analysis time, and factor and solve 12 % with Sparse 1.3. A time point, rejected ones included, takes 2.5 Newton iterations while the ring is stopped and 4.4 while it runs.

While the ring is stopped the step is held at the maximum step of 40 ps, 26.6 points a ns. Once the ring runs the deck takes 33 to 35 points a ns. The segments of the two whole-loop decks are given in Table 2, with their share of each deck's Newton iterations. The shares are taken from the iterations of the pre-roll alone (10,034 up to 145 ns) and of the whole return deck (56,543), and the limit deck's running part is scaled from the return deck's by its time points.

| Deck | Segment | Simulated | Points | Iterations |
|---|---|---|---|---|
| return | pre-roll: supplies, reset, four register writes, wake | 0 to 141.9 ns | 3,779 | 18 % |
| return | ring start to first decision (divider restart, 2 settle periods) | 141.9 to 190.0 ns | 1,603 | 16 % |
| return | 9 judged periods | 190.0 to 370.0 ns | 6,205 | 64 % |
| return | after the last sample | 370.0 to 376.0 ns | 207 | 2 % |
| limit | pre-roll | 0 to 140.5 ns | 3,739 | 10 % |
| limit | ring start to first decision | 140.5 to 190.0 ns | 1,663 | 9 % |
| limit | 3 slow-gear periods before the dither window | 190.0 to 250.0 ns | 2,061 | 12 % |
| limit | dither window, 5 periods | 250.0 to 350.0 ns | 3,433 | 19 % |
| limit | restart and 2 settle periods | 350.0 to 390.0 ns | 1,347 | 8 % |
| limit | 10 table periods and the edge after them | 390.0 to 610.0 ns | 7,600 | 42 % |
| limit | after the last sample | 610.0 to 611.0 ns | 44 | 0.3 % |

Every segment after the ring starts is read by a figure or sets the state that a later figure reads. The pre-roll is 24 % of the points and about 12 % of the iterations of the two decks, because the maximum step, not the circuit, sets its points.

## 3 Reproducibility of the figures

The bench is deterministic, so a rerun of the same decks prints the same digits. A change that leaves the time grid or the matrix arithmetic different is another matter. The return deck of the baseline was rerun with `.options klu` and nothing else changed, which alters only the rounding of each linear solve. Its accepted time points were the same as the baseline's for the first 4,817 points (about 20 ns after the ring starts) and then parted. The rising ring edges moved by 0.000006 ps at edge 10, 0.0015 ps at edge 50 and 1.6 ps at edge 100. The bridges into the logic take their inputs on the time grid (tool notes, section 2), so a moved grid can move a logic event by up to a step, which is the likely cause of the growth. Every code and decision stayed the same, but t_transistors moved from 0.087886 to 0.087704 us and the core's lock code from 61.170 to 61.191 units. The agreement is 100 |t_transistors - t_model| / t_transistors, so 0.2 % of t_transistors moves agreement_pct by about 0.2 points, two hundred times its printed resolution.

The model side is as sensitive. The baseline's first model deck, rerun with t0 of the fitted law raised by 1e-6, moved t_model by 5 ps and the first decision's phase by 0.0001 cycle, which would move agreement_pct by 0.006 points.

A figure therefore keeps its printed digits only if both whole-loop decks and both ring decks repeat their arithmetic exactly up to the last sample. Of the levers in section 4 only a shorter stop can do that, and it was not run.

## 4 Levers

Each lever was run on a copy of the baseline's return deck (runs 2 to 5) or limit deck (run 6) at typ, edited by hand and run as `ngspice -b return.sp` with the kit's .spiceinit beside it and PDK=ihp-sg13g2, one ngspice process a run, beside the baseline on a machine with 7 to 8 busy cores. Analysis times are ngspice's own (rusage), and they vary by about 20 % with the load of the machine. The figures of each run were computed with the bench's own functions from the wave it wrote. Their results are given in Table 3 against the baseline.

| Run | Change | Iterations | Analysis time | Phase | Codes and decisions | t_transistors_us | Core lock code |
|---|---|---|---|---|---|---|---|
| baseline | | | 1,077 s (with load) | 0.780 | as baseline | 0.087886 | 61.170 |
| 2 | KLU | 56,543 | 921 s | 0.780 | same | 0.087704 | 61.191 |
| 3 | pre-roll 20 ns shorter (no write of N, which reset already sets) | 55,162 | 1,035 s | 0.781 | same | 0.087830 | 61.187 |
| 4 | xtrtol = 7 | 39,496 | 601 s | 0.731 | EELLLLLLL, codes from the third on | 0.074320 | 58.737 |
| 5 | runs 2, 3 and 4 together | 38,321 | 499 s | 0.731 | as run 4 | 0.074319 | 58.738 |

The baseline's iterations were not recorded. Run 2 took the same points as the baseline through the pre-roll, and run 3 took 526 fewer points there. With Sparse 1.3 (run 3) factor and solve took 128 s of 1,035 s, and with KLU (run 2) 46 s of 921 s. With xtrtol = 7 only 14 time points were rejected, against 2,707 to 2,746 with the tolerance that ngspice sets for the XSPICE devices, and the ring ran slower from its start, so the first decision fell 0.049 cycle earlier, the third decision turned late, and the core's lock code fell by 2.4 units, which would start the limit run from fine 59 instead of 61. Run 5 is the one change that would halve the deck.

Run 6 applied the changes of run 5 to the baseline's limit deck, at the same codes (fine 61). It took 69,365 iterations and 1,069 s of analysis, against 1,870 s for the baseline's deck. Its first decision fell at ring phase 0.537 cycle against 0.580, all eight slow-gear decisions were late (LLLLLLLL against LLELLEEL), and the dither window held no kick, so the bench would stop with no dither_pp_ps.

The levers that were considered, with their effect on the time of a corner and on the figures, are given in Table 4. The shares are of the baseline run at typ.

| Lever | Time | Figures |
|---|---|---|
| stop at the last sample (return run 3.5 ns, limit run 0.9 ns earlier) | 1 % of the return deck, 0.3 % of the bench, from the points of Table 2 | expected unchanged, because ngspice's steps before the stop do not depend on it (not run) |
| a shorter pre-roll (one write fewer, 20 ns) | 2.4 % of each whole-loop deck | moved (run 3) |
| the maximum step raised while the ring is stopped | ngspice sets the maximum step once, at the start of the transient | not possible in one deck |
| KLU instead of Sparse 1.3 | about 8 % of each deck (factor and solve from 12 % to 5 % of the analysis time) | moved (run 2) |
| xtrtol = 7 | 30 % of the iterations of each whole-loop deck | moved, decisions included (run 4) |
| one deck for both whole-loop runs | the limit run's codes and reference follow from the return run, so no part of the two decks is the same after 10 ns | not possible |
| fewer or shorter ring holds | up to 9.7 % (both ring decks) | moved, because every hold enters the least-squares law and the locate deck sets the hold lengths of the local deck |
| fewer saved vectors | 30 vectors are saved, their cost is not measurable | unchanged |

## 5 Result

The bench is unchanged. No lever that keeps every printed figure saves more than about 1 % of a corner, and the limit deck alone took 1,870 s at typ, 1,689 s without its pre-roll, more than the 1,500 s of the budget. The budget can therefore be met only if the figures are allowed to move, or if the limit run holds fewer periods.

Runs 5 and 6 show what the levers that move the figures give. With the return deck of run 5 and the limit deck of run 6 the bench at typ would take about 1,890 s (316 s of ring decks, 499 s and 1,069 s of whole-loop decks), still above the budget on this machine. This is a sum of deck runs, not a run of the bench. A tolerance for the figures must first come from their numerical spread, measured at every corner from decks that differ only in rounding (as run 2), so that a lever can be judged against it. xtrtol = 7 is not within any such spread, because it changed the decisions.

Runs not made: no run at slow or fast, no run of the whole bench with a lever applied, no limit deck with a single lever, and no ring deck with a lever applied.

## 6 Devices and the load of the machine

The return deck of the loop bench at fast from the CI run of 190df16 was run
again alone, with nothing else on the machine (`ngspice -b return.sp` in a
copy of that run folder, the kit's .spiceinit beside it, one thread). It
wrote a waveform file identical to the CI run's to the byte and took 983 s
of CPU in 985 s, against 1,199 s in CI, where eight simulations shared the
eight cores. A deck therefore runs about a fifth slower on a full machine
than alone, so the whole of CI is bound by the work of its ngspice runs,
and the loop bench at fast, which sets CI's length, shortens when the other
runs need less work.

The whole-loop decks hold the devices given in Table 5, counted from the
netlists of `make netlists` through the kit's standard cells. The ring's
band-switch latches are 392 of its 679 MOS, and the retime cell, whose
decoder and cells drive the 127 fine lines, is almost half of the core.

| Block | MOS | Share of the core |
|---|---|---|
| retime (decoder, modulator, latches) | 1,114 | 48 % |
| ring (stages, banks, fine loads, taps, 49 band latches) | 679 | 29 % |
| edge_count (8 kit flops) | 278 | 12 % |
| divider | 178 | 8 % |
| clock_gate, sa_flop, ref_rx, out_buf | 82 | 4 % |
| Core in all | 2,331 | |

A ring with one band latch for two nodes (design note on the ring's band
latches, not adopted) held 489 MOS, 190 fewer, which is 8 % of the core of
the whole-loop decks. Its loop bench at typ and fast took 3,321 and 4,124 s
on a machine with six to eight simulations, no less than the cell with a
latch a node in CI, so a saving of that size is not seen through the
machine's load.

## 7 Limit and table decks side by side

The limit deck held two runs in one transient: the slow gear's eight
periods at the core's lock code, whose last five give dither_pp_ps, and,
after a register write that restarted the slow gear four units slow, the
ten table periods that give lock_ok. The table needs only a start four
units slow of the lock code, not the state that the limit run leaves, so
it now runs as a deck of its own (table), which wakes the slow gear at
that code with the limit run's reference. The limit deck keeps its
register writes and stops 6 ns after the restart, so up to the restart it
is the deck it was, and the dither keeps its digits. Both decks run side
by side at normal priority, because the loop bench at fast set the length
of CI. The return deck still runs first, since both take the core's lock
code from it.

The first run of the bench with the split (`signoff sim -j 1
signoff/jiastride.toml loop --corner typ --samples 0`, in a
scratch run folder, not kept, schematic, with up to eight simulations on the
machine for its first 15 minutes and two after) stopped with "code 282 at
the table's first decision, 284 preset". The table's first period ends on
the first decision of the wake, and the bench had placed it one period
later, after the first step. The run itself was right: the table read from
its wave with the first period one period earlier gave lock_ok = 1, ten
late decisions of -0.5 unit from 71.00 to 66.50 units, ten ring edges in
every period and no kick, with the first decision at ring phase 0.523
(0.517 after the restart of the CI run of 190df16). The bench was mended
to place the first period so, with a test that reads a table one period
late as a failure, and its stop moved one period earlier.

In that run dither_pp_ps read 6.397 and agreement_pct 8.929, the figures of
the CI run of 190df16 at typ, with the same decisions (ELLLLELE) and codes.
Its decks took 55 and 180 s (ring), 878 s (return), and 770 s (limit) beside
977 s (table, one period longer than now), and the bench 2,095 s. The limit
deck of the CI run of 190df16 held both parts in one transient of 611 ns.
