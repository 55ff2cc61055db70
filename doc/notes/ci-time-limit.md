# CI: the run past 120 minutes

## 1 Failure

The `.ci/run` on a clean clone of fb8619d took 7,359 s (122.6 minutes) on the 8-core Intel Xeon at 2.00 GHz, past the 120 minutes after which a run does not land. The run of e2b727a on the same kind of machine had taken 6,724 s.

## 2 Cause

signoff runs the benches of `signoff/jiastride.toml` eight at a time, those with the longest time-out first, and the faults only after the spec check. In the run of fb8619d (run folders of that CI run, first and last file of each):

- The spec check took 5,417 s. Its chain was the loop bench at fast, 90 minutes: the ring fit 16 minutes (ring_locate 5, ring_local 11, one deck after the other), the return deck 35 and the limit and table decks 39, side by side. The other benches ended 3 to 8 minutes before it.
- The faults took 1,836 s. Each of the two divider faults runs the model bench at typ, slow and fast, typ and slow at once and fast after slow, 14 to 16 minutes a run, so the faults took two model bench runs end to end.
- The model bench runs nine times in a CI run. Of its ngspice time in the fault runs (1,835 to 2,546 s a run), its ring decks took 1,081 to 1,944 s. Each ring deck drove its 127 fine lines, 7 band bits and 5 load lines through 139 kit inverters, 278 MOS beside the ring's, and the longest of its four band decks, the slowest band with its grid codes and its four supply steps, took 518 s at fast, where the others took 176 to 439 s.
- The ring configuration's start bench took 19 minutes of one core beside them.

## 3 Change

- Model bench (jiastride/model_bench.py, ring_deck): every code line is driven through a kit rppd of about 1.1 kOhm, as in the fine bench, from its rail when it holds one level for the whole deck, so that it follows the supply, and otherwise from a stepped source, which the deck allows only at a steady supply. The supply steps of the two end bands run in decks of their own, whose lines then all hold. MODEL_BENCH_JOBS defaults to 6, and every deck beside the first still starts only on idle cores.
- The loop bench is unchanged: its ring decks keep the kit inverters of retime (`resistors=False`), so its fit and its decks are those of the CI run of fb8619d (section 5).

## 4 Results

- Drivers alone (ring_band1 of the fast fit of the CI run of fb8619d, both decks at once on this machine, with the resistor at 1.8 kOhm): 90.5 s against 119.6 s with the inverters.
- Model bench at fast (`signoff sim signoff/jiastride.toml model --corner fast`, schematic, with the controller of the design note on stored codes that drift past an end of the fine range; run model_fast, not kept): every grid and supply period lies within -0.025 to +0.003 % of the CI run of fb8619d, and the lock codes from the law are the same for every N. Its ring decks took 1,000 s of ngspice and the bench 512 s of wall time, with two other simulations on the machine; the longest band deck took 201 s.

## 5 Attempts

1. Model bench as in section 3. Kept.
2. Loop bench: ring_locate through the resistors, and the neighbouring bands of the fit in a deck of their own beside the band's grid and load runs, to cut the fit from 16 minutes of the spec check's chain. Withdrawn. At fast the fit's chain took 121 s and 389 s of ngspice on a machine with five other simulations, and the lock code was unchanged, but the load runs, which now started 34 ring cycles after the ring instead of 58, read a dither weight of 0.72 fine unit at slow against 0.93, and the neighbours read up to 0.011 % slower. On the whole bench at slow (`signoff sim signoff/jiastride.toml loop --corner slow`, runs not kept) the transistor decks read as in the CI run of fb8619d, but the fitted model's mean over two periods moved by 0.05 % and model_agreement read 20.742 % against 13.698 % and its limit of 20 %; dither_pp read 9.133 ps. At typ, with the start references of that CI run's return runs, it read 9.013 %. The fast run was stopped before its end.

## 6 CI run of d31e621

The `.ci/run` on a clean clone of d31e621 (empty HOME, CI=true, the same 8-core Intel Xeon) took 7,729 s (128.8 minutes), exit 0, still past 120 minutes (README section 4). Against the run of fb8619d:

| Part | fb8619d | d31e621 |
|---|---|---|
| jiastride spec check | 5,417 s | 6,059 s |
| jiastride faults | 1,836 s | 1,558 s |
| Faults: typ and slow model runs, then fast | 14.5 and 16 min | 10 and 10 min |
| Model bench in the spec check, wall (typ, slow, fast) | 33, 28, 39 min | 30, 25, 36 min |
| Model bench ring decks, ngspice | 1,514, 1,243, 1,905 s | 1,324, 1,059, 1,566 s |
| Loop bench, wall | 73, 54, 90 min | 80, 60, 101 min |
| Loop bench decks, ngspice | 5,330, 3,888, 6,508 s | 5,939, 4,341, 7,357 s |
| Lock bench, wall | 55 min | 60 min |
| Fine bench, ngspice of all eight runs | 13,263 s | 15,077 s |

The faults gained what section 3 aimed at. The spec check lost more: its chain is still the loop bench at fast, whose decks are the same as in the run of fb8619d and read the same figures, but took 13 % longer, as did the lock and fine decks. The cause was not traced. Two are open: the model bench's idle-gated decks, up to six a run now and six band decks where there were four, which start whenever 1.5 cores stood idle for 10 s and may then take cores from the loop decks for the length of a band deck; and the machine itself, whose speed was not measured apart from the run. A run with MODEL_BENCH_JOBS at 4 and the same decks would tell them apart.

## 7 Not done in the first change

- The spec check's chain, the loop bench at fast (ring fit 18 minutes, return deck 39, limit and table decks 40 in this run), is unchanged; a cut of it that leaves the model's agreement where it is needs the fit's load runs where they are (section 5).
- No clean-clone run of this tree came in under the 120 minutes after which a run does not land.

## 8 Second cause and change

Read from the run folders of the CI run of d31e621 (first and last file of each deck):

- The slowdown of section 6 came after the model benches had ended. The return deck at slow, which ran from minute 10 to 32 beside the model benches' idle-gated decks, took 1,316 s against 1,321 s in the run of fb8619d; the decks that ran in the second hour (limit and table at every corner, return at typ and fast until minutes 44 to 57) took 10 to 17 % longer. The model bench's idle-gated decks are therefore not its cause.
- The spec check was full for most of its length: the walls of its ngspice runs add up to about 48,000 s within its 6,059 s on eight cores. From minute 93 only the loop bench at fast still ran, its limit and table decks, for 8 more minutes.
- The faults took 26 minutes. Each divider fault ran the model bench at typ and slow side by side and then at fast, and 8 of the 14 minutes of its run at slow went to the ring's decks, which a divider patch leaves as they were.

Change (52fc78d, with the loop bench part withdrawn in 57802d6, section 10):

- Model bench: the periods of every ring deck are kept under a hash of the deck's text (its run folder's paths named), the corner header, the kit start-up file, the netlist lines that the deck can reach (the lines outside every subcircuit and the subcircuits reached from the deck's and the wire wrapper's X lines), the wrapper, the measure windows and the ngspice version, in `build/cache/model_ring`, which `make clean` empties. A deck whose hash is there is not run, and the bench prints that its periods came from there. A divider patch changes no ring deck's hash, so the faults' model runs measure the divider, sa_flop and loop again on the clean run's ring periods. A ring deck that names the ring alone (scratch, `ring_survey2` at slow of the CI run of d31e621, with the other cells' subcircuits taken out of its netlist) wrote the same wave file, byte for byte.
- `make test` starts the configurations that read no layout before the Python tests and `make layout-parts`, which took 105 s before them in the CI run of d31e621.

## 9 Results of the second change

- Model bench at slow on a clone of 52fc78d (`signoff sim signoff/jiastride.toml model --corner slow`, scratch run, not kept): every line as in the CI run of d31e621 apart from ngspice times, and nine entries in the cache. The thick-oxide divider patch applied to a copy of that clone with its `build/`, as signoff copies the project for a fault, then `make netlists` and the same command: the nine ring decks read from the cache, every other line as in that fault's run at slow in the CI run of d31e621 (tc rise 620.9 ps, droop9, droop11 and droop12 still off target at the end of their runs), and the bench took 387 s against 887 s there, with up to five other simulations on the machine.

## 10 Attempts withdrawn during the second change

3. Fine bench with a longer largest time step (STEPS_PER_CYCLE 50 and 40 in place of 75, runs at slow and at slow with mismatch sample 1, side by side, scratch, not kept). At 50 a cycle the 600 MHz sweep at slow took 595 s of ngspice against 580 s in the CI run of d31e621, with 26 % fewer time points, and its largest step read 0.1361 % against 0.1190 %. At 40 a cycle the sample's sweeps took 698 and 847 s against 697 and 751 s at 75, and its largest step read 0.1386 % against 0.1208 %. The longer steps take more iterations each, so the time does not fall, and the steps read noisier. Withdrawn.
4. Whole-loop decks with a longer largest step while the ring is stopped. ngspice holds one largest step for a run; at 400 ps in place of 40 ps the return deck at slow of the CI run of d31e621 ran its first 240 ns in 592 s against 760 s (scratch, the two side by side), but the ring ran 41 ps later after 39 cycles of its start, 0.05 % slow against the fitted model. Not taken.
5. Loop bench with its limit and table decks beside the return deck (52fc78d), started from the ring phase at the first decision and the core's lock code of the return runs of the CI run of d31e621, and run again when the return run read otherwise. Replayed at typ, slow and fast on that run's saved waves (scratch script that stands them in for ngspice), every deck was the same and dither_pp, lock_ok and agreement_pct read as in that run; at slow alone (`signoff sim`, scratch) the bench took 1,964 s against 3,568 s and read the same figures. In the `.ci/run` on a clean clone of 52fc78d (empty HOME, CI=true, this machine) the three loop benches put nine decks at normal priority on the eight cores beside the model, lock and fine benches for most of the first hour. Every deck ran about 1.6 times longer than in the CI run of d31e621 (at slow: return 2,310 s against 1,317 s, limit 2,141 against 1,418, table 2,498 against 1,601), the lock bench had 50.6 minutes of processor time in 77.6 minutes of wall time, and the model bench at fast reached its 45-minute time-out at minute 45. The run was stopped at minute 80, with the osc and droop benches not yet started, where in the CI run of d31e621 the osc bench started at minute 61. Decks beyond the cores only move the work and slow every run, so the change was withdrawn (57802d6).

## 11 CI run of 57802d6

The `.ci/run` on a clean clone of 57802d6 (empty HOME, CI=true, the same 8-core Intel Xeon) took 6,690 s (111.5 minutes), exit 0, inside the 120 minutes after which a run does not land (README section 4). Every figure of `signoff/jiastride.toml` read as in the run of d31e621.

| Part | d31e621 | 57802d6 |
|---|---|---|
| From the start of `.ci/run` to the first file of the spec check | about 110 s | 8 s |
| jiastride spec check | 6,059 s | 5,892 s |
| jiastride faults | 1,558 s | 790 s |
| Faults: model runs of each divider fault, wall | 10 to 16 min | 6.0 to 7.9 min |
| Ring decks of the faults' model runs | 54 run | 54 from the cache |
| Loop bench, wall (typ, slow, fast) | 80, 60, 101 min | 80, 59, 98 min |
| Lock bench, wall | 60 min | 58 min |

The spec check's chain is still the loop bench at fast; its other benches ended by minute 94 of the run (droop at fast), against minute 96 in the run of d31e621. The run's margin to 120 minutes is 8.5 minutes on this machine, and a machine 8 % slower would use it up. The plan's 75 minutes stay unmet (`signoff/pending`, ci_core_minutes).

## 12 Landing run that failed, and time-outs

The CI run that was to land the tree of 57802d6 with its text edits took 6,732 s and exited with 2: `make test` failed. Of its output only the tail could be read, the list of `signoff/pending` and make's error; the verdict lines of the two configurations, printed before that list, were not in it. The failed check was therefore not read, and the following is inferred, not observed:

- The run was as long as the clean-clone run of 57802d6 (6,690 s), whose chain was the loop bench at fast (98 minutes) and then the faults (790 s). A time-out of the loop bench (110 minutes) would have ended the spec check near 6,600 s and the faults after it near 7,400 s, so the failure did not lengthen the chain.
- The decks and figures are the same from run to run (section 11), and the Python tests, the layout parts and the lock check read no figure that the machine's load can move.
- Off the chain, the benches ran close to their time-outs: the droop bench at fast 9 of its 10 minutes in the run of 57802d6, the fine bench at fast 40 of 45 in the run of d31e621, the model bench at fast 36 of 45, and ringosc at fast 8.1 of 10 in the run of e2b727a, where the ring configuration first ran beside the clock generator's benches. Run alone this session with one other simulation on the machine (`signoff sim ... --corner fast -j 1`, runs droop_fast and ringosc_fast, not kept), the droop bench took 7.8 minutes (468 s of processor time) and ringosc 6.4 minutes (383 s) with the figures of the CI runs (droop_stretch 9.622 %, f_high 1056.9 MHz). A machine a tenth slower, or a different mix beside them, puts either past its time-out.

Change:

- Every bench's time-out lies half again above its longest CI run: droop 15 minutes (was 10), osc 25 (20), fine and model 60 (45), ringosc 15 (10); lock stays 100 (60 minutes in CI). The loop bench, the chain, keeps 110 minutes, under the 120 after which a run does not land. The order in which signoff starts the benches, longest time-out first, is unchanged.
- `make test` ends with a summary: for each configuration the lines of its checks, of each failed item and each time-out, and its verdict, and then the parts (Python tests, layout parts, configurations) that failed. The end of CI's output then names what failed.

## 13 CI run of 8dfa75b

The `.ci/run` on a clean clone of 8dfa75b (empty HOME, CI=true, the same 8-core Intel Xeon) took 5,889 s (98.2 minutes), exit 0, and its output ended with the summary of section 12: both configurations SIGNOFF OPEN, every failed item on a pending row, and no part failed. Every figure of both configurations read as in the run of 57802d6.

| Part | 57802d6 | 8dfa75b |
|---|---|---|
| jiastride spec check | 5,892 s | 5,300 s |
| jiastride faults | 790 s | 582 s |
| Loop bench, wall (typ, slow, fast) | 80, 59, 98 min | 75, 56, 88 min |
| Fine bench at fast, wall (time-out) | 38 min (45) | 35 min (60) |
| Droop bench at fast, wall (time-out) | 9 min (10) | 6 min (15) |
| ringosc at fast, wall (time-out) | not read | 9.4 min (15, was 10) |

The same decks ran about a tenth faster; the machine's speed was not measured apart from the run, so whether the machine or the mix beside the benches changed is not known. ringosc at fast, in its first minutes beside the clock generator's eight benches, came within 0.6 minutes of its former time-out, which supports, but does not prove, the cause inferred in section 12.

