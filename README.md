# Jiastride

Jiastride is an adaptive per-tile clock generator for IHP SG13G2. From a 50 MHz
reference and a ratio N of 6 to 12 it gives a tile a clock of 300 to 600 MHz. A
seven-stage inverter ring runs straight from the tile supply, so a supply droop
lengthens the clock period in the same cycle in which it slows the tile's logic. A
slow bang-bang frequency-locked loop, clocked by the reference, restores only the
average frequency. Its phase detector wraps every ring cycle, so it keeps no
memory of phase beyond half a ring period, but its integral code moves for every
cycle lost in a droop, and the model shows the ring paying back most or all of them
after the supply returns (section 3).

## 1 Block diagram

The analog blocks are transistor-level xschem leaf cells, assembled in
`spice/jiastride_analog.spice`. The controller is SystemVerilog, co-simulated with
ngspice through d_cosim and Icarus Verilog.

```
 ref ─► ref_rx ─┬─ ref_clk ─────────────────────────────────► ctrl (SystemVerilog, 50 MHz)
                └─ restart ─► divider ─ tc ─► sa_flop ─ early ─┬─► ctrl       │ codes, gains,
                               ▲                               │              │ update toggle
                               │ ck_loop                       └─► retime ◄───┘ (ring-clocked)
                              ring ◄── band, fine thermometer, proportional and dither loads
                               │ ck_loop ─► edge_count ─ Johnson count ─► ctrl (captured at the divider's strobe)
                               │ ck_out                      ring_en (direct from ctrl)
                               └─► clock_gate ─► out_buf ─► clk_tile (200 fF)
```

The divider is restarted by every reference edge and counts N rising ring edges.
Its terminal count is retimed on the next falling ring edge, so the edge compared
with the next reference edge lies half a ring period after the N-th, and the
frequency decision is unbiased. The sense-amplifier flop (sa_flop) samples it at
the reference edge: `early` means the ring is fast. The decision reaches the ring
twice, through a proportional load switched by retime one ring cycle later, and
through the controller's integral code. Code changes cross into the ring domain
by an update toggle that retime synchronises before it loads all codes on one
ring edge.

Because the detector wraps every ring cycle, a slipping phase gives balanced
decisions. A four-flop Johnson counter of rising ring edges (edge_count) is
therefore captured in the ring domain, on the second ring edge after each
restart (the fall of the divider's load strobe), and taken by the controller
on every reference edge, when it has been stable for most of a period. The controller sums the edges counted
less N over its lock window, and the sum telescopes to the last sample less the
first, so it never wraps and is exact to one edge. Lock needs that sum to be zero
besides the run and balance tests, and is held while it stays zero. A cycle
gained or lost holds the gear and moves the integral code, so the loop also
corrects frequency during a droop. That integral winds up while the supply is
low, so the ring runs fast for a while after it returns (design note on the
ring-edge count, and section 3).

## 2 Operation

At reset the controller calibrates every N from 6 to 12 in turn (band search,
acquisition gears, slow gear, lock) and stores each N's band and integral code,
then runs the requested N, about 41 us after reset at typ, 40 us at slow and
42 us at fast (model bench, CI run of d31e621). The band search tries each band at
fine 64 and keeps the slowest band that runs fast there, so the stored band
leaves fine range on its fast side for a droop. Band 0, which the search never
tries, gets a trial of its own at fine 0, its fastest code. An N whose target
band 0 misses there, or that band 127 overshoots, sets range_err. At its first N it also
measures the band step in fine units, by a hop to the neighbouring band and a
relock there. A neighbour whose code runs to the end of its fine range gives way
to the other neighbour, and when neither reaches the target the step is kept.
After every further N it relocks that first N, so that drift
during the calibration is booked to the entries stored before it. Band hops move the fine
code by the measured step and two units slower. Once lock has been held for 64
periods of a start, the slow gear halves its integral step, so a droop that
finds a settled lock is followed at half the pull and the ring keeps its
stretched period for longer, while every start (write of N, wake, calibration)
relocks at the full step. A write of N or a wake from
standby loads that N's stored codes, corrected by the drift the running N has
seen since they were stored, and acquires from the first acquisition gear. A
corrected code past an end of the fine range, or within the hop margin of it,
carries into the neighbouring bands at the measured band step until it lies
within half a step of the range's middle, three bands at most, and the drift
count follows band changes of up to three (design note on stored codes that
drift past an end of the fine range). A write of the N already running
changes nothing. An entry is stored over the
first lock window of a start and afterwards only once lock has been held for
2048 periods, so a relock on a drooped supply is not remembered. The clock is
gated until lock is asserted, and standby gates it one period before it stops
the ring. While ring_en is low, clock_gate holds its enable path shut and
retime's code latches follow the controller's codes, so no edge reaches
clk_tile at power-up and the ring starts on the controller's codes. A start of
the stopped ring (calibration, a run after a stop, a wake, a preset start) gives
its codes a reference period before it raises ring_en, while the ring's band
latch windows are held open, so every band switch has taken its new bit before
the ring runs (design note on the start of a stopped ring).
The registers are listed in Table 1.

| Address | Write | Read |
|---|---|---|
| 0 | N (6 to 12; other values are clamped) | N |
| 1 | control: run (bit 0), preset (bit 1), preset gear (bits 3:2), clear the code table (bit 4), hold the preset gear (bit 5) | run, preset, preset gear, hold |
| 2 | band preset | band in use |
| 3 | fine preset | fine code in use |
| 4 | any value clears lol | lock, lol, range_err, gear |
| 5 | table index (an N) | valid, stored fraction, index |
| 6 | band step in fine units, for starts from preset codes (28 until written or calibrated) | stored band of the indexed N |
| 7 | | stored fine code of the indexed N |

A start with preset = 1 takes the preset band, fine code and gear and holds the
band (no band hops), as for bring-up and for the whole-loop testbench. Such a
start does not calibrate, so the band step is written with the presets. With bit 5
set it also holds the gear, which the loop bench uses to compare the model with
the transistors in the widest gear.

## 3 Results

Rows of the specification that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, which CI prints. Table 2 gives the figures
of the sign-off benches of `signoff/jiastride.toml` from the `.ci/run` on a
clean clone of commit d31e621, with a stopped ring's codes given a period
before ring_en (design note on the start of a stopped ring) and stored codes
that drift past an end of the fine range carried into the neighbouring bands
(design note on stored codes that drift past an end of the fine range), on the
schematic netlists of the
ring cell chosen for the drawing, with one band latch for two nodes and a
node wire estimate of 18.5 fF. Where a bench prints one figure for each
case, the table gives the worst case. The whole-loop decks run with KLU, and
the lock deck also with trtol 7; the fine sweeps run at reltol 2e-4 and the
osc decks with trtol 7 (design note on CI on a slower machine, section 6).

| Figure (row) | typ | slow | fast | Bench | Source |
|---|---|---|---|---|---|
| Whole loop on transistors, lock from presets (lock_transistors_typ) | lock at 0.840 us, held 5 periods to the end of the run, mean error -0.017 % | | | lock | schematic |
| Lowest frequency at 1.14 V (coverage_low) | 144.5 MHz | 104.0 MHz | 201.6 MHz | osc | schematic |
| Highest frequency at 1.14 V (coverage_high) | 843.9 MHz | 663.7 MHz | 1066.5 MHz | osc | schematic |
| Lowest frequency at 1.26 V (reach_low_fast_supply) | 175.7 MHz | 125.5 MHz | 244.7 MHz | osc | schematic |
| Highest frequency at 1.12 V (reach_high_droop) | 813.1 MHz | 640.4 MHz | 1028.2 MHz | osc | schematic |
| Least band overlap at 1.14 V (band_overlap) | 4.19 % | 4.80 % | 3.83 % | osc | schematic |
| Least fine range at 1.14 V (fine_range) | 5.41 % | 6.41 % | 4.67 % | osc | schematic |
| Largest fine step (fine_step) | 0.0914 % | 0.119 % | 0.0747 % | fine | schematic |
| Largest fine step, worst of five mismatch samples (fine_step_mismatch) | 0.0970 % | | | fine | schematic |
| Period stretch within three cycles of a 60 mV step (droop_stretch) | 10.81 % | 11.44 % | 9.62 % | droop | schematic |
| Ten slow-gear periods from four units slow: N edges and an error-reducing step every period (lock_transistors) | 1 | 1 | 1 | loop | schematic |
| Period deviation in the slow gear's limit cycle (dither_pp) | 4.82 ps | 8.84 ps (not met; window not a settled cycle) | 4.01 ps | loop | schematic |
| Return from ten fine units slow in gear 2, model against transistors (model_agreement) | 9.14 % | 13.70 % | 37.39 % (not met) | loop | model and schematic |
| Model: lock from presets, writes of N and wakes (lock_model, lock_accuracy) | 1, 0.0094 % | 1, 0.0102 % | 1, 0.0088 % | model | model |
| Model: return after a 20 mV step, N = 6 to 12, until every later 16-period mean frequency stays within 0.5 % (droop_recovery, shortest and longest) | 4.21 to 6.20 us | 3.04 to 4.63 us | 5.18 to 7.75 us | model | model |
| Model: longest relock after a write of N, 16 writes with the calibration from reset (relock_n) | 1.65 us | 1.81 us | 1.65 us | model | model |
| Model: longest wake, every N with +2 % and -2 % drift, and after a droop (relock_wake) | 2.28 us (not met) | 2.46 us (not met) | 2.60 us (not met) | model | model |
| Model: carrier above the largest dither spur, N = 6 and 12 (spur) | 38.4 dB | 38.0 dB | 40.4 dB | model | model |
| Model: calibration from reset stores every N and locks the requested N, with no range error (calibration) | 1 | 1 | 1 | model | model |
| Logic testbench (logic_bench, logic_cases) | 0 failures in 88 cases, 6 listed misses | | | logic | RTL |
| Outputs unknown after reset (logic_reset) | 0 | | | reset | RTL |

The whole-loop run starts from standby with band 22 and fine 65 preset in the slow
gear at N = 10, 1.4 fine units fast of the lock point without the proportional
load (design note on the ring's floorplan, section 5). The reference's high time
of 9.85 ns places the first slow-gear decision near the lock phase. Lock can be asserted at 0.82 us at the earliest, after
the 32-decision window. Starts 0.12 and 0.18 cycle from the lock phase locked
11 periods later and not within 1.1 us (design note on the slow-gear start), so
larger phase errors are left to the acquisition gears. The plot
`doc/lock_transient.png` is the lock run of the CI run of 2dfebc3, drawn by
`python3 -m jiastride.plot_lock` (`make` repeats it). The tuning curves in
`doc/tuning_curves.png` (osc bench at typ and 1.14 V, committed with 7571871)
were made on an earlier version of the ring cell and have not been made again
for the cell chosen for the drawing.

The ring is drawn by its Magic script (`make layout`, design note on the drawn
ring cell) and signed off alone by `signoff/ring.toml`: DRC and LVS clean,
no space under the wide-line rules M1.e, M1.f, Mn.e and Mn.f on Metal1 to
Metal5 (`make layout-space`, which also reads the notches inside one shape
that the kit's KLayout deck does not report), 118.98 by 68.50 um (8,168 um²), with the layout fault of a missing via between
bit 4's switch and its plate caught by LVS. Besides the locked row, its own row
search_trial asks 622 MHz of band 0 at fine 0, the code of the band search's
own check of band 0. That check keeps band 0 when more than 8 of 16 decisions
are early, and the core's detector says early only when the twelfth ring edge
leads the reference edge by 1.03 to 1.08 ns, so the count of a ring a few
percent fast depends on the phase. From 622 MHz on the ring alone, at least 9
of 16 decisions are early at every phase at N = 12, so the row guards that
calibration keeps band 0 for N = 12 at every corner (design note on the band
search's check of band 0). Its row start_band_clear runs the analog core with
the drawn ring at slow under the co-simulated controller: a start from band 127
and one from band 64, the band search's first trial, to band 0 and fine 80, the
code of 600 MHz on this ring, must run within 1 % of a start to the same code
that moves no band bit (design note on the start of a stopped ring). The
core's other cells are not drawn yet, so that row is met on their schematics
and stays in `signoff/pending` until they are, and the configuration ends
SIGNOFF OPEN. Table 3
gives its figures on the extracted layout, from the CI run of 9fa19f7. The benches of Table 2 still simulate
the schematic with the wire estimates. The osc bench on the extracted ring, run
once outside CI, reads 622.9 MHz at slow and 1.12 V (reach_high_droop) and
252.1 MHz at fast and 1.26 V (reach_low_fast_supply), and fine_range at fast
reads 3.980 %, under the 4 % of the row (listed in `signoff/pending`,
ring_layout).

| Figure (row) | typ | slow | fast | Bench | Source |
|---|---|---|---|---|---|
| Band 0, no fine load, at 1.14 V (ring_fast_setting, search_trial) | 827.3 MHz | 636.3 MHz | 1056.9 MHz | ringosc | extracted layout |
| Node load, least and most of the seven | 16.92 to 18.53 fF | | | pex | extracted layout |
| Starts to band 0, fine 80 from bands 127 and 64, worst against a fresh start (start_band_clear) | | 0.397 % | | start | extracted ring in the core, other cells on their schematics |

![Drawn ring](doc/ring_layout.png)

The model bench measures every block at the corner. It fits the Verilog-A ring
to the ring cell's own runs, its code lines driven through kit resistors, takes the divider's and sa_flop's delays from a
short transistor run of those cells, and runs the loop with the controller in
d_cosim. A ring run whose deck, corner, kit start-up file, ring netlist and
measure windows equal those of a run made earlier in the same build takes that
run's periods from `build/cache/model_ring`, which `make clean` empties, so the
runs of the divider faults measure the divider, sa_flop and loop again on the
clean run's ring. It runs the 20 mV droop at every N from 6 to 12, wakes at every N with
+2 % and -2 % drift, and writes of N that reach every N, and it prints each
case's figure under the row's name, so that every case is judged against both
limits of its row. A case that cannot be measured withholds every value of its
figure, with a line that names it, so its row fails. It also calibrates from
reset with a 2 % drift step during the calibration and then writes every N, and
wakes at N = 12 after a droop, recovery and the supply's return. Of the 15
wakes a corner, two at typ, one at slow and five at fast miss 2 us (longest
2.28, 2.46 and 2.60 us, CI run of d31e621; design note on the wakes at every
N), while every write of N relocks within 1.81 us (row relock_n). The droop
runs hold lock for 70 periods before the step, so the droop finds the settled
slow gear (design note on the droop floor at slow).
The wake after a droop takes 1.1 to 1.3 us in that run, where the controller that stored
the drooped code took 1.8 to 2.2 us on the same fits. The ring model places
its own time points, finely only at the ring's and the reference's edges
(design note on the model's run time).

A 60 mV droop of 1 us at N = 10, run by the model bench (CI run of d31e621), is
given in Table 4 as a figure of the datasheet. No row judges it. The cycles are counted against a
500 MHz clock, the overspeed is the largest 16-period mean frequency error after
the supply returns, and the cycles paid back are counted over the 10 us after it.
The integral code winds up while the supply is low, so the ring pays back most
or all of the lost cycles after the droop, and more than all of them at typ and slow.

| Figure | typ | slow | fast |
|---|---|---|---|
| Cycles lost during the droop | 42.9 | 44.3 | 38.9 |
| Overspeed after the supply returns | 2.51 % | 3.11 % | 1.93 % |
| Cycles paid back over 10 us | 54.0 | 76.8 | 36.8 |

The loop bench fits the ring near the lock code of N = 10 and runs three
whole-loop decks on transistors. The return run starts ten fine units slow in
gear 2, held, with the ring started ahead of the lock phase, so that the first
kicks slow the ring further and the return takes several periods. It is compared
with the fitted model started from the same phase. The limit run then starts the
slow gear at the core's own lock code, and its last five of eight periods give
the dither. Beside it, a third deck wakes the slow gear four units slow of that
code, and its first ten periods must each count N ring edges and step the
integral up.
The edge count is captured in the ring domain, so no reference phase can make
the controller read a changing count (design note on the capture of the
ring-edge count). The
dither took three recorded attempts (design note on the dither at slow). The
third gated the modulator's unit with the loaded fraction, so that a carry of
the whole code no longer loads one unit above the new code. With it and the
ring's layout wire estimate the CI run of 78719f7 read 6.40, 8.78 and 4.03 ps at
typ, slow and fast. That run's slow return run started where model and
transistors part (61.1 % agreement), so the slow start was moved (design note
on the benches' start phases, section 4). The limit run then started one unit
further from its cycle and read 7.58 ps at slow, but its window holds the
integral's walk toward the lock code with the kick loaded in 18 % of it, so the
margin at slow is not established (listed in `signoff/pending`). On the ring
cell chosen for the drawing the CI run of 2dfebc3 read 4.99, 8.80 and 3.86 ps,
and its return run at fast read model_agreement 27.0 %, over the 20 % of the
row, because the fitted model takes one early decision more than the
transistors there (design review table, finding 53); both are listed in
`signoff/pending`.

The gain table's slow-gear entries come from a model sweep over the fractional
lock code at typ (`make model-sweep`, recorded in `doc/gain_sweep.md`), which
moved N = 9 to p = 10. The sweep was run again with the present controller and
model at typ and at slow, the corner with the least margin (`make model-sweep
SWEEP_CORNER=slow`, recorded in `doc/gain_sweep_slow.md`), both with the fixed
block delays of the model. At typ every entry locks and meets the spur, and
N = 10 reads 8.24 ps of model dither. At slow the model dither of N = 6 to 10 is
8.4 to 9.3 ps, and at some fractions of the lock code the spur margin of N = 10
and N = 12 falls to 29.0 and 29.6 dB, where the model bench's own lock codes
read 36.0 dB. The gain table was not changed. `make model-plots` draws `doc/model_standby_wake.png` and
`doc/model_step_8_12.png` from the model fitted at typ, with the controller
before preset starts took the gear rule of starts from stored codes. `make
crossings` runs each block's shortest bench at four crossings of the ranges; the
results and the two open findings are in the design note on the crossings. `make
ref-pull` runs the free-running core at the lock code of N = 10 at typ and
slow and prints each ring cycle's period by its position after the
reference edge. No position moves by more than 0.1 ps at the bench's
tolerance, while the whole-loop decks' tolerance moves single positions by
up to 0.9 ps, most at the reference's edges (design note on the
reference's pull on the ring).

The ring's leaf schematic holds no ideal element, because it is the source
for the drawn ring's LVS. The wire estimates of its floorplan sit in
`spice/ring_wire.spice`, a level above the ring that only the schematic's
benches include. The node estimate is 18.5 fF, corrected from the 20 fF of
the first count (design note on the ring's floorplan, sections 3 and 4.1).
With it band 0 at slow and 1.12 V reads 641.7 MHz, 1.9 % over the 630 MHz
that leaves 5 % of margin above 600 MHz, and 674.0 and 612.3 MHz with 20 %
less and more node wire, so no stage was widened. The stage width is a
parameter of the drawing script. The ring cell has one band latch for two
nodes (499 MOS, against 679 with a latch a node), the cell chosen for the
drawing (design note on one band latch for two nodes, section 7).

`make band-windows` runs the band latch windows at band 0 at slow and 1.12 V
and at fast and 1.26 V and fails when a window closes less than 0.3 stage
delays before a node it serves rises, opens before one falls or is not a full
pulse. Each window now closes as the node two stages after its leading node falls,
through a close buffer, and closes 0.43 to 0.86 stage delays before its partner
node rises (0.32 with 14.8 fF of node wire). Band 0 at slow and 1.12 V reads
641.7 MHz with the larger taps (design note on the band latch windows, 75 s on
two cores).

`make band-hop` runs the hop from band 63 to 64 and back on the analog core. In
the ring cell every band switch is driven from a latch that follows its band
line only while its node and the node two stages back are low, with a keeper.
At typ, slow and fast no switch turned while its node was high, no runt reached
clk_tile, the hop cycle's period moved by at most 0.80 % (the hop's own
frequency step) and band 63 came back within 0.011 % after two hops, where the
cell with direct band lines turned 27 of 49 switches over a high node, moved the
period by up to 5.8 % and left band 63 0.072 % slower (design note on the band
hop, schematic). The same runs put the 63/64 band step at 34.1, 43.8 and 25.4
fine units. `make powerup` starts the analog core from a supply ramp at fast
with gate_en low and counts clk_tile edges: none, where the cells before the
power-up reset gave one (design note on the power-up reset, 201 s of one
core).

Table 5 gives the figures of the block testbenches in `benches/`, run by hand on
the schematic netlists at the corner named. They are design checks, not rows of
the specification.

| Figure | Value | Run | Source |
|---|---|---|---|
| Ring, band 0 fine 0 / band 127 fine 127 | 1039.5 / 163.0 MHz | `ring_tune.sp`, typ, with the first 12 fF wire estimate | schematic |
| Band step, fine step at 500 MHz (band 25, fine 64) | 2.0 %, 0.073 % | `ring_tune.sp`, typ, with the first 12 fF wire estimate | schematic |
| Ring power at 600 MHz | 0.824 mW | `ring_tune.sp`, typ, with the first 12 fF wire estimate | schematic |
| ref_rx hysteresis | 252 / 237 / 249 mV | `ref_rx_tb.sp`, typ / slow / fast | schematic |
| Divider count, N = 6 and 12 at 750 MHz | 12 of 12 checks | `divider_tb.sp`, ss 125 C 1.12 V | schematic |
| sa_flop clock to early, rise / fall | 163 / 205 ps | `sa_flop_tb.sp`, typ | schematic |
| retime decoder, fine 64 to 0 with band 5 to 6: every line follows one falling edge | 285 to 730 ps after it | `retime_tb.sp`, typ, 500 MHz | schematic |
| retime at 1.4 GHz: last decoder line settles after the next falling edge | 873 ps (period 714 ps) | `retime_tb.sp`, typ | schematic |
| Modulator dither duty for frac 0 to 3 | 0, 0.249, 0.498, 0.749 | `retime_tb.sp`, typ | schematic |
| Carries of the whole code at 500 MHz (0.75 to 1.00, 1.00 to 0.75, 0.75 to 1.25, 1.25 to 0.75): most units loaded after the load, against the larger code with its unit | 1 of 1, 1 of 1, 2 of 2, 1 of 2 | `retime_tb.sp`, typ | schematic |
| clock_gate, shortest gck pulse with en toggled at 12 phases, 600 MHz | 48.8 / 48.2 / 49.1 % | `clock_gate_tb.sp`, typ / slow / fast | schematic |
| out_buf duty added into 200 fF at 600 MHz | -0.04 / -0.24 / 0.00 % | `out_buf_tb.sp`, typ / slow / fast | schematic |
| out_buf power with its 200 fF load at 600 MHz | 262 uW | `out_buf_tb.sp`, typ | schematic |
| Behavioural loop, N = 10, fine preset 52 in the slow gear: lock after ring start | 79 periods, mean error 0.0007 % | `make model-loop`, typ fit, before the edge count | model |
| edge_count: captured count read on ref_clk with the reference edge stepped over a ring cycle in 20 phases, at 150 MHz, 600 MHz and 1.4 GHz | 0 of 66 misread at each corner (the first cell misread 1 of 22 at 150 MHz at typ and fast) | `edge_count_tb.sp`, typ / slow / fast | schematic |


## 4 Verification time

The `.ci/run` on a clean clone of 9fa19f7, with an empty HOME and CI=true on
the 8-core Intel Xeon at 2.00 GHz, took 6,054 s (100.9 minutes) and exited with
0, 19 minutes inside the 120 after which a run does not land, but over the
plan's 75 minutes. `signoff/jiastride.toml` ended SIGNOFF OPEN, with a spec
check of 5,079 s (20 of 32 items passed, every failure on a pending row, every
figure as in the run of 8dfa75b) and faults of 971 s (3 of 3 caught), and
`signoff/ring.toml` SIGNOFF OPEN with a spec check of 725 s: ringosc read
827.3, 636.3 and 1056.9 MHz as before, and start_band_clear 0.397 % at slow
(0.429 % in the run of 8dfa75b; between the two drawings only slice 0's vdd
strap differs, the nodes' extracted loads are the same to 1 aF, and the cause
of the move was not traced). `make layout-space` found no space under the
wide-line rules. The loop bench took 69, 50 and 85 minutes at typ, slow and
fast, the lock bench 49, the model bench 16, 13 and 19, the fine bench 17, 18
and 34 and its five mismatch samples 28 to 30, the osc bench at 1.14 V 10, 8
and 12 and at 1.12 and 1.26 V 4 to 5, the droop bench 6, 4 and 9, ringosc 4, 3
and 5 and the start bench 12 (minutes from the first to the last file of each
run folder).

The `.ci/run` on a clean clone of 8dfa75b, with an empty HOME and CI=true on
the same 8-core Intel Xeon, took 5,889 s (98.2 minutes) and exited with 0,
21.8 minutes inside the 120 after which a run does not land, but over the plan's
75 minutes. `signoff/jiastride.toml` ended SIGNOFF OPEN, with a spec check of
5,300 s (20 of 32 items passed, every failure on a pending row) and faults of
582 s (3 of 3 caught), and `signoff/ring.toml` SIGNOFF OPEN with a spec check
of 1,094 s (start_band_clear 0.4288 % at slow, met on the schematics of the
core's other cells and open until they are drawn). Every figure of both
configurations read as in the run of 57802d6. The loop bench took 75, 56 and
88 minutes at typ, slow and fast, the lock bench 57, the model bench 30, 25
and 34, the fine bench 28, 22 and 35 and its five mismatch samples 25 to 29,
the osc bench at 1.14 V 10, 7 and 10 and at 1.12 and 1.26 V 3 to 4, the droop
bench 4, 3 and 6, ringosc 7, 6 and 9 and the start bench 18 (minutes from the
first to the last file of each run folder). The same decks ran about a tenth
faster than in the run of 57802d6 (the loop bench at fast in 88 against 98
minutes); the machine's speed was not measured apart from the run. ringosc at
fast took 9.4 minutes, 0.6 minutes short of its former time-out of 10.

The CI run that was to land the tree of 57802d6 with its text edits took
6,732 s and exited with 2 (`make test` failed). The part of its output that
could be read holds only `signoff/pending` and make's error, not the verdict
lines, so the failed check was not read. The run was as long as the clean-clone
run of 57802d6 below, so the failure did not lengthen the spec check's chain,
the loop bench at fast. The benches off that chain closest to their time-outs
were the droop bench at fast (9 of its 10 minutes; 7.8 minutes in a
`signoff sim` beside one other simulation), the fine bench at fast (40 of 45 in
the run of d31e621) and ringosc at fast (8.1 of 10 in the run of e2b727a; 6.4
alone). Every time-out now lies half again above the bench's longest CI run,
and `make test` ends with a summary of each configuration's checks, failures
and time-outs, so that the end of CI's output names what failed (design note
on the CI run past 120 minutes, section 12). The run described next is the
clean-clone run of 57802d6. The commits fb8619d, eb47cf9,
d31e621, 52fc78d and 57802d6 named by runs here and in the design notes did
not land and are not in the history; their work entered it as bf10c28, whose
code is that of 57802d6.

The `.ci/run` on a clean clone of 57802d6, with an empty HOME and CI=true on
the same 8-core Intel Xeon, took 6,690 s (111.5 minutes) and exited with 0,
8.5 minutes inside the 120 after which a run does not land, but over the plan's
75 minutes. `signoff/jiastride.toml` ended SIGNOFF OPEN, with a spec check of
5,892 s (20 of 32 items passed, every failure on a pending row, every figure
the same as in the run of d31e621 below) and faults of 790 s (3 of 3 caught),
and `signoff/ring.toml` SIGNOFF OPEN with a spec check of 1,158 s. The
configurations that read no layout started beside the Python tests (71.8 s).
The divider faults' model runs took 6.0 to 7.9 minutes each, against 10 to 16
in the run of d31e621, because each took its nine ring decks' periods from the
clean run's (54 of 54 decks; design note on the CI run past 120 minutes,
sections 8 and 9). The loop bench took 80, 59 and 98 minutes at typ, slow and
fast, the lock bench 58, the model bench 30, 26 and 34, the fine bench 28, 22
and 38 and its five mismatch samples 31 to 33, the osc bench at 1.14 V 12, 9
and 14 and at 1.12 and 1.26 V 5, and the droop bench 7, 5 and 9 (minutes from
the first to the last file of each run folder). The spec check's chain is still
the loop bench at fast. The run before it, of 52fc78d, ran the loop bench's
three whole-loop decks side by side at every corner; with about fourteen
simulations on the eight cores every deck ran about 1.6 times longer, the model
bench at fast reached its 45-minute time-out, and the run was stopped at 80
minutes (design note on the CI run past 120 minutes, section 10). The run
described next is the one before those two.

The `.ci/run` on a clean clone of d31e621, with an empty HOME and CI=true on
the same 8-core Intel Xeon, took 7,729 s (128.8 minutes) and exited with 0,
past the 120 minutes after which a run does not land. `signoff/jiastride.toml`
ended SIGNOFF OPEN, with a spec check of 6,059 s (20 of 32 items passed, every
failure on a pending row) and faults of 1,558 s (3 of 3 caught), and
`signoff/ring.toml` SIGNOFF OPEN with a spec check of 1,142 s. Its loop bench
took 80, 60 and 101 minutes at typ, slow and fast, the lock bench 60, the model
bench 30, 25 and 36, the fine bench 29, 23 and 40 and its five mismatch samples
31 to 33 (minutes from the first to the last file of each run folder). The
loop, lock and fine decks were the same as in the run of fb8619d below, and
took 10 to 14 % longer (loop bench ngspice 5,939, 4,341 and 7,357 s against
5,330, 3,888 and 6,508 s), while the model bench's ring decks took 15 to 18 %
less and the faults 278 s less (design note on the CI run past 120 minutes).
The run described next is the one before it.

The `.ci/run` on a clean clone of fb8619d, with an empty HOME and CI=true on
the same 8-core Intel Xeon, took 7,359 s (122.6 minutes) and exited with 2,
past the 120 minutes after which a run does not land. `signoff/jiastride.toml`
ended SIGNOFF FAIL on row relock_n at fast (2.2497 us, since listed in
`signoff/pending`), with a spec check of 5,417 s and faults of 1,836 s (3 of 3
caught), and `signoff/ring.toml` SIGNOFF OPEN with a spec check of 1,088 s, the
start bench at slow taking 19 minutes of it. Its loop bench took 72, 54 and 90
minutes at typ, slow and fast, the lock bench 54, the model bench 33, 27 and 39
and the fine bench 26, 19 and 33 (minutes from the first to the last file of
each run folder). The run described next is the one before it.

The `.ci/run` on a clean clone of e2b727a, with an empty HOME and
CI=true on 8 cores, ran on an Intel Xeon at 2.00 GHz (CPU family 6, 8 virtual
cores) and took 112 minutes and 4 seconds (6,724 s), exit 0. The build, the
Python tests and `make layout-parts` took about 2 minutes, and the two
configurations then signed off side by side. `signoff/jiastride.toml` ended
SIGNOFF OPEN: its spec check took 5,076 s (84.6 minutes) with 20 of 32 items
passed and every failure on a pending row, and its faults check caught all
three planted faults in 1,556 s. `signoff/ring.toml` ended SIGNOFF PASS with
its DRC, LVS, extraction, spec check (ringosc at three corners, 495 s) and
layout fault. Table 6 gives, for every run of the spec checks, its wall time in
minutes from the first to the last file written in its run folder. The CPU time
of the runs was not read in this run.

| Bench | typ | slow | fast | Other runs |
|---|---|---|---|---|
| lock | 53.9 | | | |
| loop | 68.9 | 51.2 | 84.6 | |
| model | 30.2 | 25.3 | 36.5 | |
| fine | 23.9 | 19.9 | 32.5 | five mismatch samples at typ, 26.3 to 27.8 each |
| osc at 1.12, 1.14 and 1.26 V | 3.3, 11.3, 3.8 | 3.5, 8.6, 4.3 | 3.1, 11.0, 3.9 | |
| droop | 4.8 | 3.6 | 6.3 | |
| ringosc (`signoff/ring.toml`, extracted ring, 1.14 V) | 6.1 | 4.6 | 8.1 | |
| start (`signoff/ring.toml`, core with the extracted ring) | | 13.0 | | not in that run: `signoff sim` alone, with four other simulations on the machine |

The chain that sets the spec check is the loop bench at fast, which starts
first and ran for 84.6 minutes, about as on the AMD EPYC of family 23 of the
earlier runs (82.5 minutes in the run of 31d10b9). The run is within the 120
minutes after which a run does not land, by 8 minutes, but over the plan's 75
minutes on 8 cores, and the loop bench is over the 25 minutes of one core that
a bench may take at a corner; both stand in `signoff/pending`
(loop_bench_time, ci_core_minutes). The benches of `signoff/jiastride.toml`
still simulate the schematic; the extracted ring runs ringosc about 1.6 times
slower than the bare schematic (design note on the drawn ring cell), so their
move needs their work cut first.

### Earlier runs

The `.ci/run` on a clean clone of e518a08 with an empty HOME and
CI=true on 8 cores, ran on an AMD EPYC of family 25 (8 virtual cores) and took
70 minutes and 45 seconds (4,245 s), exit 0. The build, the Python tests and
`make layout-parts` took 76 s, and the two configurations then signed off side
by side. `signoff/jiastride.toml` ended SIGNOFF OPEN: its spec check took
3,266 s (54.4 minutes) with 20 of 32 items passed and every failure on a
pending row, and its faults check caught all three planted faults in 902 s.
`signoff/ring.toml` ended SIGNOFF PASS with its DRC, LVS, extraction, spec
check (ringosc and ringtrial at three corners, 401 s) and layout fault within
the first 7 minutes. Table 7 gives, for every run of the spec checks, its wall
time in minutes from the first to the last sample of its processes, with its
core-minutes after it: the CPU time, user plus system, of the processes whose
folder is the run's, read from /proc every 5 s during the run.

| Bench | typ | slow | fast | Other runs | Core-minutes in all |
|---|---|---|---|---|---|
| lock | 36.7, 31.7 | | | | 31.7 |
| loop | 46.6, 53.0 | 35.4, 41.7 | 54.3, 63.7 | | 158.4 |
| model | 20.5, 17.1 | 16.4, 13.2 | 25.0, 21.1 | | 51.4 |
| fine | 16.2, 13.8 | 11.8, 10.8 | 19.3, 16.3 | five mismatch samples at typ, 13.3 to 14.4 wall and 11.1 to 11.9 core-minutes each | 97.7 |
| osc at 1.12, 1.14 and 1.26 V | 1.7, 5.0, 2.2; 1.2, 3.7, 1.6 | 1.9, 3.8, 2.2; 1.4, 2.9, 1.8 | 1.8, 5.8, 2.0; 1.5, 4.5, 1.6 | | 20.2 |
| droop | 2.7, 2.4 | 1.8, 1.6 | 3.5, 3.3 | | 7.3 |
| ringosc (`signoff/ring.toml`, extracted ring, 1.14 V) | 4.3, 2.6 | 3.6, 2.1 | 5.8, 3.8 | | 8.5 |
| ringtrial (`signoff/ring.toml`, extracted ring, 1.14 V) | 4.6, 2.7 | 4.1, 2.3 | 6.5, 4.3 | | 9.3 |

The spec runs of `signoff/jiastride.toml` added up to 366.7 core-minutes and
the ring's to 17.9. The chain that sets the spec check is the loop bench at
fast, which starts first and ran for 54.3 minutes. The whole run took about
1.6 times as long on the family-23 machine of the earlier runs.

The run is within the plan's 75 minutes on 8 cores on this machine, but not on
the family-23 machine of the earlier runs, and the loop bench is over the 25
minutes of one core that a bench may take at a corner (the whole-loop lock,
allowed 60, took 31.7); both stand in `signoff/pending` (loop_bench_time,
ci_core_minutes). The benches of `signoff/jiastride.toml` still simulate the
schematic; the extracted ring runs ringosc about 1.6 times slower than the bare
schematic (design note on the drawn ring cell), so their move needs their work
cut first.

The `.ci/run` on a clean clone of 31d10b9 with an empty HOME and
CI=true on 8 cores, ran on the slower machine of the runs below (AMD EPYC of
family 23, 2.0 GHz, 8 virtual cores) and took 113 minutes and 56 seconds
(6,836 s), exit 0. `signoff/jiastride.toml` ended SIGNOFF OPEN: its spec check
took 4,953 s (82.6 minutes) with 19 of 31 items passed and every failure on a
pending row, and its faults check caught all three planted faults in 1,496 s
(24.9 minutes). `signoff/ring.toml` ended SIGNOFF PASS, its spec check
(ringosc at three corners) in 286 s and its layout fault in 10 s. The other
387 s went to the build, the Python tests, `make layout-parts` and the ring's
DRC, LVS and extraction. Table 8 gives, for every run of the spec checks, its
wall time in minutes from the first to the last sample of its processes, with
its core-minutes after it: the CPU time, user plus system, of the run
folder's processes, read from /proc every 5 s during the run.

| Bench | typ | slow | fast | Other runs | Core-minutes in all |
|---|---|---|---|---|---|
| lock | 53.4, 47.6 | | | | 47.6 |
| loop | 67.6, 80.7 | 49.5, 62.1 | 82.5, 98.3 | | 241.1 |
| model | 27.4, 25.7 | 22.3, 20.9 | 35.0, 32.0 | | 78.6 |
| fine | 23.6, 23.0 | 22.4, 18.9 | 34.8, 29.1 | five mismatch samples at typ, 23.8 to 27.6 wall and 20.3 to 23.3 core-minutes each | 179.0 |
| osc at 1.12, 1.14 and 1.26 V | 3.2, 9.2, 3.4; 2.8, 7.1, 2.9 | 3.5, 6.9, 3.5; 3.0, 5.3, 3.0 | 3.1, 9.7, 3.5; 2.8, 8.2, 3.1 | | 38.2 |
| droop | 4.7, 4.4 | 3.4, 3.0 | 6.0, 5.8 | | 13.2 |
| ringosc (`signoff/ring.toml`, extracted ring, 1.14 V) | 3.7, 3.7 | 2.9, 3.0 | 4.6, 4.6 | | 11.3 |

The spec runs of `signoff/jiastride.toml` added up to 597.7 core-minutes and
the ring's to 11.3. The chain that sets the spec check is the loop bench at
fast, which starts first and ran for 82.5 minutes: its ring decks, its return
deck and then its limit and table decks side by side. Each divider fault
reran the model bench at typ and slow side by side and then at fast, in 12.7
to 14.6, 11.6 to 11.8 and 12.3 to 12.4 minutes of wall time (19.6 to 32.2
core-minutes a run); both were caught by row droop_recovery, whose bench
withholds recovery_us for a case that never returns (design note on the
divider faults that replace the ring faults), and the logic fault by
logic_bench.

The run is within the 120 minutes after which a run does not land, by 6
minutes, but over the plan's 75 minutes on 8 cores, and the loop, fine and
model benches are over the 25 minutes of one core that a bench may take at a
corner at one corner or more (the whole-loop lock, allowed 60, took 47.6);
both stand in `signoff/pending` (loop_bench_time, ring_bench_time,
ci_core_minutes). The benches of `signoff/jiastride.toml` still simulate the
schematic; the extracted ring ran ringosc 1.6 times slower than the bare
schematic at slow (design note on the drawn ring cell), so its move into
those benches needs their work cut first. The runs below were made on the
same machine (2dfebc3, 1770b43) and on earlier machines, whose models were
not recorded. The landing run of 859a764 on that machine took 7,199 s.

The `.ci/run` on a clean clone of 2dfebc3, with an empty HOME and CI=true on
8 cores, on the same machine as the latest run, passed in 108 minutes and 44
seconds (6,524 s), exit 0, SIGNOFF OPEN: spec check 4,967 s with 605.7
core-minutes of spec runs (the loop bench at fast 82.7 minutes of wall time),
faults 1,466 s. It was the first run after KLU in both whole-loop decks,
trtol 7 in the lock and osc decks and reltol 2e-4 in the fine sweeps (design
note on CI on a slower machine, sections 4 and 6), and the drawn ring was not
yet in CI.

The `.ci/run` on a clean clone of 1770b43, with an empty HOME and
CI=true on 8 cores, did not pass. It ran on a slower machine than the runs
before it (AMD EPYC of family 23, 2.0 GHz, 8 virtual cores). The build, the
Python tests and `make layout-bank` passed in 101 s, and the spec check
ended ERROR after 6,000 s with 5 of 31 items passed, because a run of every
transistor bench at typ, and of most at fast, was still going at its
time-out in `signoff/jiastride.toml`. The faults check was stopped by hand
after 6 minutes, so the run left no report and no exit status. The figures of
the runs that finished equal to the last digit those of the same benches
run one at a time with `signoff sim` on an earlier machine, where the loop
bench at slow took 25.9 minutes against 73.8 here. On this machine CI's work takes about twice as
long, over the 120 minutes after which a run does not land, so it must fall
by about half (design note on CI on a slower machine). Table 9 gives, for
every run of the spec check, its wall time in minutes from the first to the
last file of its run folder, with its core-minutes after it: the CPU time,
user plus system, of the run folder's processes, read from /proc every 5 s
during the run. A run marked t/o was stopped at its time-out.

| Bench | typ | slow | fast | Other runs | Core-minutes in all |
|---|---|---|---|---|---|
| lock | 100 t/o, 90.3 | | | | 90.3 |
| loop | 75 t/o, 84.6 | 73.8, 90.0 | 75 t/o, 72.1 | | 246.7 |
| model | 30 t/o, 28.4 | 29.5, 26.7 | 30 t/o, 28.6 | | 83.7 |
| fine | 25 t/o, 23.8 | 25 t/o, 23.0 | 25 t/o, 22.1 | five mismatch samples at typ, 25 t/o each, 19.7 to 22.3 | 173.9 |
| osc at 1.12, 1.14 and 1.26 V | 8.2, 20 t/o, 7.8; 7.8, 15.6, 7.4 | 8.3, 15.5, 7.9; 7.9, 14.7, 7.5 | 7.3, 20 t/o, 8.0; 8.1, 22.0, 7.6 | | 98.6 |
| droop | 5 t/o, 4.8 | 5 t/o, 4.7 | 5 t/o, 4.9 | | 14.4 |
| logic and reset | | | | 2.2 of wall | |

The spec check used 708 core-minutes and finished few of its runs, where
the spec runs of a clean-clone CI run of 0a4795f, which finished every run,
added up to 386.5. Run one bench at a time afterwards on the same machine,
the lock bench at typ took 5,881 s, inside its 100 minutes, and the loop
bench at typ and fast again stopped at 75 (design note on CI on a slower
machine, section 5).


`.ci/run` on a clean clone of 13650e4 beside the locked limits, with an empty
HOME and CI=true on 8 cores, took 87 minutes and 26 seconds (5246 s), beyond the 75
minutes that the plan allows for everything built before the ring's layout
and longer than the 81 minutes and 21 seconds of the run of 190df16 before
it. Its spec check took 4147 s and ended OPEN, with every failure on a
pending row, and the three planted faults were caught in 1061 s. Every
figure it printed equals that of the run of 190df16, because no deck changed.
The chain that sets it is the loop bench at fast, which started first and
ran for 69.1 minutes, followed by the faults. signoff starts one run a core
in the order of the limits file's rows, so the whole-loop lock and the loop
and model benches start first and the ring benches fill the other cores.
Table 10 gives the wall time in minutes of every run of that CI run, from the
first to the last file of its run folder.

| Bench | typ | slow | fast | Other runs | Minutes in all |
|---|---|---|---|---|---|
| lock | 58.4 | | | | 58.4 |
| loop | 56.7 | 40.3 | 69.1 | | 166.1 |
| model (wall) | 15.6 | 14.6 | 19.5 | | 49.7 of wall, up to four processes |
| fine (wall) | 24.0 | 16.7 | 23.6 | five mismatch samples at typ, 13.6 to 19.8 each | 149.2 of wall, up to two processes |
| osc at 1.12, 1.14 and 1.26 V (wall) | 7.5, 11.9, 12.1 | 6.0, 7.8, 10.7 | 7.0, 11.7, 11.8 | | 86.5 of wall, up to three processes |
| droop | 3.1 | 2.1 | 3.3 | | 8.5 |
| logic and reset | | | | 0.7 | 0.7 |

The osc and fine benches of this run started their independent decks side
by side, the first at normal priority and the others at the lowest (design
note on the ring benches' CPU time, section 5). On a loaded machine the
decks at the lowest priority still took the cores that fell idle, and every
simulation ran slower beside them: the loop bench at fast took 5.8 minutes
longer than in the run of 190df16 with the same decks, the lock bench 2.8
and the loop bench at typ 2.5, and in the faults the model bench took 8.7 to
9.2 minutes a corner against 5.2 to 5.5 before. A return deck of the loop
bench ran 18 % faster alone than inside CI (design note on the loop bench's
CPU time, section 6), so CI on this machine is bound by the work and the
memory traffic of its simulations, and decks side by side lengthen it. After
that run both benches were set back to one deck at a time, and the CI of
484d0eb that landed with that setting took 4936 s. From 1c1949e the loop
bench runs its table periods in a deck of its own beside the limit run
(44.5 minutes at fast in a run of that bench alone, against 63.3 in the CI
run of 190df16), the osc bench runs only its survey at 1.12 and 1.26 V,
and the osc, fine and model benches start decks beside the first only on
idle cores (design notes on the loop bench's and the ring benches' CPU
time, sections 7 and 6). `.ci/run` on a clean clone of 1c1949e with an empty HOME
and CI=true on 8 cores took 3824 s (63 minutes and 44 seconds), exit 0,
SIGNOFF OPEN: its spec check took 3052 s with the same failing rows, all
pending, and the three faults were caught in 723 s. The loop bench is over the 25 minutes of one
core that a bench may take at a corner at every corner. No change that keeps
its printed figures saves more than about 1 % of it (design note on the loop
bench's CPU time), so it stands in `signoff/pending` with the total, which is
over the 240 core-minutes aimed at for a machine of two cores.

The faults of those runs included two in the ring's schematic, which no bench
will simulate once the ring is drawn. They were replaced by two slips in the
divider, a clock PMOS left at the symbol's default width and a thick-oxide PMOS
driving tc, each caught by row droop_recovery of the model bench at slow
(design note on the divider faults that replace the ring faults). The run of
1770b43 was stopped 6 minutes into its faults check; the run of 2dfebc3 above
caught both: row droop_recovery had no value in two of the three corner runs
with the clock PMOS slip and in all three with the thick-oxide slip.

## 5 Use

The project needs the tools of the chip machine image: ngspice 45 with d_cosim and
Icarus Verilog (ivlng), xschem, OpenVAF, Icarus Verilog, Magic, the KLayout
Python module (in the Python that `$PYTHON_EXE` names), and the sign-off command
`signoff`, which judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK
must be under `$PDK_ROOT`. Python 3 needs NumPy, Matplotlib and pytest.

On a fresh machine, two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the logic and the model, runs the whole loop on transistors at the typical corner (about an hour of one core on a loaded machine), and plots the lock transient to `doc/lock_transient.png` |
| `make test` | builds everything from source, starts `signoff run` on every configuration in `signoff/` that reads no layout, runs the Python tests and `make layout-parts` beside it, then starts `signoff/ring.toml` and runs `make layout-space`, and prints their logs in turn, `signoff/pending`, and last a summary of each configuration's checks, errors, failures and time-outs and the parts that failed |

`make model-sweep` and `make model-plots` run the gain table sweep and the model
plots, `make crossings` the block benches at the crossings of the ranges, and
`make band-hop` the 63/64 band hop on the analog core at three corners (each
run once, outside CI), `make band-windows` the band latch window timing at slow
and fast, `make powerup` the power-up bench of the analog core at
fast, `make model-loop` runs the behavioural loop at the typical corner, and `make logic`
runs the controller's testbench and reset test in Icarus. `make layout` draws
the ring, its seven slices and every part of it with the ring's Magic script into
`build/layout/` (about 5 s), `make layout-parts` runs signoff's DRC and LVS on
each part and checks the bank's plates (about 25 s), and `make test` runs it
before `signoff run` on `signoff/ring.toml` signs off the drawn ring.
`make layout-space` checks the space beside wide metal lines in the drawn
ring (rules M1.e, M1.f, Mn.e and Mn.f, values read from the kit's rule table),
between two shapes and inside one: the kit's KLayout deck, which signoff
runs, checks these rules as a separation of two layers and reports no notch
of one merged shape. It reads the GDS of `make layout` (under a second).
`make doc/ring_layout.png` renders the ring's layout plot.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (ring, ref_rx, divider, sa_flop, retime, clock_gate, out_buf, edge_count) |
| `spice/` | hand-written assembly of the analog core, and the ring's wire estimates for the schematic's benches |
| `rtl/` | controller, gain table and co-simulation wrapper |
| `model/` | behavioural loop: Verilog-A ring, behavioural blocks, loop deck |
| `layout/` | Magic drawing script of the ring, the bank check, the wide-line space check and the layout plot |
| `benches/` | ngspice testbenches of the blocks and of the whole loop |
| `jiastride/` | waveform measurements and plots used by the benches |
| `tests/` | Python tests, logic testbenches, bench inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review table, design notes, plots |
