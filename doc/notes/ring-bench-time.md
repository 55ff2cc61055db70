# Ring benches: CPU time of osc, fine and droop

## 1 Failure

The last CI run spent 314 CPU minutes on the three benches of the ring leaf
cell, one core a run. Its times and the budget of each run are given in
Table 1. The fine-range fault reruns the osc bench at three corners after
every row, so the osc time lies twice on the critical path of CI.

| Bench | Runs in CI | Minutes a run | Minutes in all | Budget a run |
|---|---|---|---|---|
| fine | 8 (3 corners, 5 mismatch samples at typ) | 18 to 27 | 204 | 5 |
| osc | 9 (3 corners at 1.12, 1.14 and 1.26 V) | 8 to 12 | 98 | 4 |
| droop | 3 | about 4 | 12 | 4 |

## 2 Cause

Every fine line, band bit, proportional and dither line was driven by its own
kit inverter: 139 inverters (278 MOS) in the fine and droop decks beside the
166 MOS of the ring cell. They are static for almost the whole run but are
evaluated at every time point, so a time point of the fine sweep cost about
twice what the ring and its loads need (14.5 ms against 7.7 ms in two runs at
typ side by side).

The osc bench held each code for seven estimated cycles and read only the
rising edges of ck_loop, which needs several whole periods a hold. At typ and
1.14 V it simulated 686 ns in 53,296 time points.

The number of time points a cycle is set by the truncation error of trap
integration at reltol 1e-4, not by the maximum step. The 600 MHz sweep of the
fine bench takes about 86 points a cycle at typ and 100 at fast, and the
300 MHz sweep 108 and 127. A maximum step of a 50th or a 75th of a cycle gave
23,745 and 23,779 points for the 600 MHz sweep at typ, and 40 ns of that
deck took 2,027 points with the codes held still and 2,058 with them
stepping. Only fewer cycles or cheaper time points save time.

## 3 Design

### 3.1 Drivers

The fine and osc benches drive the ring's control lines from PWL sources
with a 50 or 100 ps edge through kit rppd resistors. The ck_loop and ck_out
loads stay kit inverters. The resistors are sized from the output
resistance of the kit drivers they stand for, taken from a DC operating
point at typ with the output 50 mV from its rail (Table 2).

| Driver | Pull-down | Pull-up | Resistor in its place |
|---|---|---|---|
| sg13g2_inv_1 | 1.01 kOhm | 1.77 kOhm | rppd 1 x 4 um, 1.10 kOhm (fine); rppd 0.5 x 4 um, 2.17 kOhm (osc) |
| sg13g2_inv_4 | 0.25 kOhm | 0.44 kOhm | rppd 2 x 4 um, 0.55 kOhm (osc) |

A fine line carries the coupling current of its MOS load, which is large
while the line is low and the load is on, so the fine bench matches the
pull-down. With 2.17 kOhm the fine sweep at typ read 0.054 % fast and the
mean step 1 % small. The osc bench reads f_high with every line high, so it
matches the pull-up. With 0.28 kOhm on the groups of 16 lines, f_high read
937.672 MHz at typ and 1.14 V, against 937.564 MHz with the inverters.

The droop bench keeps kit inverters on the stepped supply, because the high
level of every control must follow the droop. Each band bit keeps its own
inv_1. At fine 64 the fine lines share eight inv_4 (four low, four high) and
the proportional and dither lines a ninth, 16 lines at most each, as the osc
bench groups them. The deck holds these drivers and the ring instance, and
the script fills only the band bits.

### 3.2 Osc bench

Each code is held for 3.5 estimated cycles, and the first 1.2 are left out.
The frequency is the mean period of the 14 edge series, the rising and
falling crossings of the seven stage nodes, as in the fine bench. At least
half of the series must span a period, so an estimate up to 40 % high still
measures. The estimate reads up to 3 % high at typ, 1 % high to 10 % low at
ss and 20 % high to 5 % low at ff, whose scale is 1.3. The bench simulates
353 ns at typ and 1.14 V.

### 3.3 Fine bench

The band search first holds, for each target, the band that the corner's
estimate gives and two on either side, for 2.5 cycles each. The estimate is
the typical one scaled by 0.98, 0.72 and 1.39 at typ, slow and fast. A
further round follows only when the estimate missed. The search takes one
run of 58.5 to 70.7 ns at every corner, against two runs of 105 to 115 ns at
typ and slow before.

The sweeps start 10 cycles before the first hold. The 600 MHz band holds
each code for 1.8 cycles and drops 0.45, with at least 3 of the 14 series
spanning a period. The 300 MHz band holds 1.4 cycles and drops 0.2, with at
least one series. The holds are set from the middle code, and the end codes
run up to 7 % apart from it, which holds of 1.7 and 1.3 cycles did not allow
for (a slow run stopped on a 300 MHz hold with no series spanning a period).
The steps of the 300 MHz band are about half those of the 600 MHz band at
every corner, so its largest step does not set the figure.

## 4 Results

Every figure below comes from `signoff sim` of the sign-off configuration
on the schematic netlist of the ring, one ngspice process a run. The runs
before this change used a copy of the commit before it. CPU time is the user time of
the whole command. The machine ran 5 to 11 other ngspice processes at the
time, and the CPU time of one time point varied by up to a factor of 1.8
between runs of one deck, so the time points are given beside it.

### 4.1 CPU time

The CPU time of each run of the final benches is given in Table 3. The old
fine runs measured the search and the 600 MHz sweep only, and their 300 MHz
sweep adds about 23,000 points at typ.

| Bench, corner | Before: CPU, time points | After: CPU, time points |
|---|---|---|
| fine, typ | 408 s, 28,158 (search and 600 MHz only) | 465 s, 44,110 |
| fine, slow | 321 s, 24,465 (search and 600 MHz only) | 338 s, 37,995 |
| fine, fast | not run | 477 s, 50,789 |
| osc, typ, 1.14 V | 341 s, 53,296 | 187 s, about 27,500 |
| osc, slow, 1.14 V | not run | 141 s, 20,791 |
| osc, fast, 1.14 V | not run | 284 s, 32,891 |
| osc, fast, 1.26 V | not run | 258 s |
| osc, typ, 1.12 V | not run | 239 s, 26,081 |
| droop, typ | 200 s | 67 s |
| droop, slow | not run | 50 s |

One time point of the fine sweeps cost 5.9 to 10.5 ms in the runs of this
note, against 13.1 to 14.5 ms with the inverters. The droop bench meets its
budget at both corners run. The osc bench meets its budget at typ and slow
and misses it at fast (4.1 to 4.7 minutes), where the ring takes the most
time points a cycle. The fine bench meets its budget at slow
in one run of two (4.8 and 5.6 minutes), and misses it at typ (4.1 to
7.8 minutes over three runs of 41,330 to 44,110 points) and at fast (7.0
and 8.0 minutes).

### 4.2 Figures

The figures before and after are given in Table 4. A figure before is that
of the commit before this change where this note's runs repeated it, and
otherwise that of the earlier run given in Table 2 of Jiastride, section 3
(Results).

| Figure | Corner | Before | After |
|---|---|---|---|
| osc.f_low_mhz | typ, 1.14 V | 147.001 | 147.000 |
| osc.f_high_mhz | typ, 1.14 V | 937.564 | 937.576 |
| osc.overlap_min_pct | typ, 1.14 V | 4.172 | 4.174 |
| osc.fine_range_min_pct | typ, 1.14 V | 5.396 | 5.399 |
| osc.f_low_mhz | slow, 1.14 V | 105.7 | 105.650 |
| osc.f_high_mhz | slow, 1.14 V | 738.1 | 738.185 |
| osc.overlap_min_pct | slow, 1.14 V | 4.40 | 4.406 |
| osc.fine_range_min_pct | slow, 1.14 V | 6.46 | 6.467 |
| osc.f_low_mhz | fast, 1.14 V | 205.5 | 205.517 |
| osc.f_high_mhz | fast, 1.14 V | 1183.4 | 1183.349 |
| osc.overlap_min_pct | fast, 1.14 V | 3.84 | 3.844 |
| osc.fine_range_min_pct | fast, 1.14 V | 4.67 | 4.672 |
| osc.f_low_mhz | fast, 1.26 V | 249.4 | 249.41 |
| osc.f_high_mhz | typ, 1.12 V | 903.4 | 903.38 |
| fine.step_max_pct | typ | 0.09974 | 0.09553 |
| fine.step_max_pct | slow | 0.12365 | 0.12727 |
| fine.step_max_pct | fast | 0.077 | 0.07613 |
| droop.stretch_pct | typ | 10.855 | 10.851 |
| droop.stretch_pct | slow | 11.53 | 11.54 |

Of the osc and droop figures, none moved by more than its printed
resolution. The largest fine step is the largest of 254 steps, each the
difference of two holds, and any two runs of the sweep part by 0.004 to
0.006 % rms a step, whatever the holds or drivers. Two runs at slow with the
same holds and bands read 0.12114 and 0.12727 %, and two at typ 0.10054 and
0.09553 %, so the figure moves by up to 0.006 % from run to run and cannot
be compared to its printed resolution. The mean step over the 600 MHz band,
which that scatter does not move, changed by -0.36 % at typ (0.08362 to
0.08332 %) and by -0.34 % at slow (0.10720 to 0.10684 %), and the
frequencies by -0.010 % and -0.043 % on average.

### 4.3 Fault

With the fine-range fault applied to a copy of the worktree and its netlists
made again, the osc bench at slow and 1.14 V read fine_range_min_pct =
3.418 % (limit 4 %) and overlap_min_pct = 1.261 %, so the row fails as
before. The run took 138 s.

### 4.4 Not run

The mismatch samples of the fine bench were not run. They run the deck of
the typical corner, so each costs about one typical run. The osc bench was
not run at 1.12 V at slow and fast, nor at 1.26 V at typ and slow.

## 5 Decks side by side

The decks of one osc pass do not depend on each other, nor do the two
sweeps of the fine bench, so both benches now run them side by side
through run_decks of the kit, the routine that the model bench used as
run_pair. The deck with the longest simulated time runs at normal
priority and the others at the lowest (nice 19), so a bench takes one core
from the rest of the sign-off and only idle cores beyond it. The osc bench
runs up to three decks at a time (a pass holds two or three), and the fine
bench runs the 300 MHz sweep in the foreground beside the 600 MHz one. The
rounds of the band search still run one after another, because each round
is placed from the one before. The routine rejects a log with any
complaint that the model or osc bench looked for before. The model and
loop benches keep their slots (MODEL_BENCH_JOBS) and their decks, and
were not run with this change.

No deck changed. Every deck of the runs below matches the deck of the
same name in the CI run of 190df16 except for the paths of its two include
files, the netlists are the same, and every waveform file is the same to
the byte. Every figure that the runs printed is therefore identical to
that of the CI run, and so are the files osc_curve.csv and fine_steps.csv.

The wall times before and after are given in Table 5. A time before is
that of the CI run of 190df16 on a fully loaded machine of 8 cores, taken
from the file times of its run folder. A time after is that of a
`signoff sim -j 1 signoff/jiastride.toml` run of this tree on the
schematic netlist, taken the same way, while up to four ngspice runs of
other work shared the 8 cores (three band_hop runs and one osc run). The
fine bench was run twice, the second time after a change that moved only
where its log prints each sweep's time.

| Bench, corner | Before | After | Decks after, seconds each |
|---|---|---|---|
| osc, fast, 1.14 V | 11.0 min | 4.7 min (`osc --corner fast --at vdd=1.14`) | survey 91, 69 and 34 side by side, detail 189 and 184 side by side |
| fine, typ | 15.4 min | 9.9 min (`fine --corner typ --samples 0`) | search 70 and 13, sweeps 512 (300 MHz) and 383 (600 MHz) side by side |
| fine, typ, second run | 15.4 min | 11.1 min (same command) | search 70 and 15, sweeps 580 (300 MHz) and 396 (600 MHz) side by side |

The CI run's decks took 30, 74 and 110 s (osc survey), 217 and 229 s (osc
detail), 65 and 13 s (fine search), and 339 and 509 s (600 and 300 MHz
sweeps), one after another. The bench time after is set by the longest
deck of each pass. The rerun of the fine-range fault, and the osc runs at
the other corners and supplies, were not run with this change.

The whole of `.ci/run` was then run on a clean clone of 13650e4, which
carries this change and no other deck change. Every figure of its report
equals that of the run of 190df16, but it took 87 minutes and 26 seconds
against 81 minutes and 21 seconds. The wall times of its runs are in the
README's table of verification time. On the full machine the decks at the
lowest priority ran on every core that fell idle, and the simulations
beside them slowed: the loop bench at fast, which sets the length of CI,
took 69.1 minutes against 63.3, and in the faults the model bench took 8.7
to 9.2 minutes a corner against 5.2 to 5.5, while the osc bench at 1.14 V
took 7.2, 8.4 and 3.4 minutes at slow, typ and fast against 7.3, 8.7 and
10.2. Decks side by side therefore lengthen CI on this machine, whose
simulations are bound by their work and memory traffic (design note on the
loop bench's CPU time, section 6). After that run both benches were set back to one deck at a
time (SLOTS = 1 in osc and fine), through the same routine. No CI run
with that setting had finished when this was written.

## 6 Survey at the reach supplies, decks on idle cores

The CI run of 190df16 shows what sets the length of CI (README, section 4).
Its spec check ended with the loop bench at fast after 63 minutes, and its
faults took 17.5 minutes, set by the fine-range fault, whose osc runs at
1.14 V went through two slots at slow and then fast (7.3 and 10.2 minutes).
The model bench's decks beside the first, at the lowest priority, took 4.5
to 6 times their time alone (ring_band2 at typ 500 s in CI and 111 s
alone, ring_survey0 113 and 19 s), so that bench took little processor
time from the others, and the sum of its deck times is no measure of it.

Two changes follow from that.

1. At 1.12 and 1.26 V only rows reach_high_droop and reach_low_fast_supply
   stand, which read band 0 at fine 0 and band 127 at fine 127. Both are
   settings of the survey, so the bench now stops after the survey at every
   supply other than the one given by `--serving-at` (1.14 V in
   `signoff/jiastride.toml`), where the carries and the edges of the serving
   range are run as before. Without the option every supply is run in full,
   as `make crossings` does. The survey's decks are unchanged, so the
   figures at 1.12 and 1.26 V keep every digit: `signoff sim -j 1
   signoff/jiastride.toml osc --corner typ --at vdd=1.26` (in a
   scratch run folder, not kept, schematic) read f_low 175.752 MHz and f_high
   1027.771 MHz, as the CI run of 190df16, in about 2 minutes against 11.
   `signoff run ... --only =spec --items=reach_low_fast_supply` ran the
   three corners at 1.26 V in 120 s and judged the row met at each.
2. run_decks of the kit starts a deck beside the first only when the
   machine has had 1.5 cores idle over the last 10 s, read from /proc/stat,
   and then waits another 10 s before the next. The decks beside the first
   still run at the lowest priority. A machine whose /proc/stat cannot be
   read runs the decks one at a time and says so in the bench's log. The
   osc bench runs up to three decks at a time on that rule, the fine bench
   two and the model bench its four. On the full machine of the spec check
   the benches run one deck at a time, as in the run of 190df16, and in the
   faults and in the spec check's tail they take the cores that fall idle.
   The loop bench sets its own slots (design note on the loop bench's CPU
   time, section 7).

No deck changed with the second change, so it cannot move a figure. Its
effect on the length of CI is given in the README's table of verification
time.
