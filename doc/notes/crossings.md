# Crossings: block benches at the crossings of the ranges

## 1 Runs

Each block's shortest bench and the ring's osc, fine and droop benches are run outside CI at four crossings of the process, supply, temperature and passive ranges. `make crossings` runs them with `python3 -m jiastride.crossings`, two processes at a time, and writes the table of section 2 to `build/crossings/results.md`. The crossings are listed in Table 1. vdd_ref sits at the opposite end of its range from the tile supply, as in the locked corners.

| Crossing | Process | Temperature | vdd | vdd_ref | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold | ss | -40 C | 1.14 V | 1.26 V | wcs |
| fast_hot | ff | 125 C | 1.14 V | 1.26 V | bcs |
| fast_wcs | ff | -40 C | 1.26 V | 1.14 V | wcs |
| slow_bcs | ss | 125 C | 1.14 V | 1.26 V | bcs |

The benches are listed in Table 2. The block testbenches are copied for each crossing with only their corner block changed (MOS, capacitor and resistor libraries, temperature, vdd and vdd_ref), and their own failure counts are read from the log. A run whose log holds an ngspice error, or lacks a count or a figure, is an error. The ring's benches run through `signoff sim` (one core) on a configuration whose one corner is the crossing, with the rows of the limits file, and the verdict of every row is read from its output. The osc rows set their own supply (1.12, 1.14 or 1.26 V).

| Block | Bench | Checks |
|---|---|---|
| ring | droop (command bench) | droop_stretch: period stretch of at least 3 % within three cycles of a 60 mV step, least of the 300 and 600 MHz settings |
| osc | osc (command bench) | coverage_low, coverage_high, reach_low_fast_supply, reach_high_droop, band_overlap, fine_range (6 rows) |
| fine | fine (command bench) | fine_step: largest fine step of the bands that serve 300 and 600 MHz (1 row) |
| ref_rx | `ref_rx_tb.sp` | ref to ref_clk delay measured, hysteresis of at least 100 mV (2 checks) |
| divider | `divider_tb.sp`, mode 1 | count and clear of tc at N = 6 and 12 with a 750 MHz ring, 3 restart phases each, 2 periods (12 checks) |
| sa_flop | `sa_flop_tb.sp` | five decisions with d 200 ps before or after the clock, clock to early within 1 ns (6 checks) |
| retime | `retime_tb.sp` | code load, proportional path and dither at 500 MHz, then 150 MHz and 1.4 GHz, and on the slow process the ring's top rate (failures counted for each rate) |
| clock_gate | `clock_gate_tb.sp` | shortest gck pulse of at least 40 % of the period, no runt, low after the last disable, at 600 MHz and 1.4 GHz (8 checks) |
| out_buf | `out_buf_tb.sp` | duty cycle into 200 fF at 600 MHz, held by the script to the block budget of 45 to 55 % (1 check) |

The divider runs its 750 MHz count checks (mode 1), which are the shorter of its two count runs and sit at the block's speed budget. Its copy starts from a supply ramp of 0.5 ns with every transient from zero (uic), so it needs no operating point. The retime testbench ramps its own supply in the same way. On the slow process retime also runs at the ring's own top rate, which is the coverage_high figure (fastest band, no fine load, 1.14 V) of the osc bench at the same crossing, so the osc runs go first.

## 2 Results

The runs of this section were made with the cells that are reset by ring_en (design note on the power-up reset) and with the ring cell before its node-gated band switches, in build/crossings/BLOCK/CROSSING. The osc bench on the node-gated ring at typ, slow and fast moved its figures by at most 0.6 % (design note on the band hop), and the ring at the crossings was not run again. They were started as parts of `python3 -m jiastride.crossings` with `--blocks` and `--crossings` subsets and one process each, one part at a time until two cores were free and two after, so at most two ngspice processes ran at once. The whole `make crossings` was not run, because it did not fit the time available. `python3 -m jiastride.crossings --collect --table collected` wrote the combined table to `build/crossings/collected.md`, where every job not run reads 'not run'. Table 3 gives the results. Every count is the testbench's own or the row's verdict, and every figure is from the schematic.

| Block | Checks | slow_cold | fast_hot | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| osc | 6 rows | 6 met: f_low 114.3 MHz, f_high 806.4 MHz, overlap 4.07 %, fine range 5.72 % (475 s) | 6 met: f_low 188.0 MHz, f_high 1082.1 MHz, overlap 4.44 %, fine range 5.34 % (352 s) | 6 met: f_low 174.3 MHz, f_high 1182.5 MHz, overlap 3.52 %, fine range 4.69 % (374 s) | 6 met: f_low 124.8 MHz, f_high 738.8 MHz, overlap 5.08 %, fine range 6.43 % (393 s) |
| fine | 1 row | met, largest step 0.1108 % (247 s) | not run | not run | not run |
| divider | 12 | 12 passed, from a ramp (208 s) | not run | not run | 12 passed, from a ramp (198 s) |
| retime | 3 or 4 rates | 0 failures at 500 and 150 MHz (last line 1019 ps), 67 at 1.4 GHz, 0 at the top rate of 806.4 MHz (last line 1035 ps) (857 s) | not run | 0 failures at every rate, last line 518 ps at 1.4 GHz (658 s) | 0 failures at 500 and 150 MHz (last line 1032 ps), 67 at 1.4 GHz, 0 at the top rate of 738.8 MHz (last line 1031 ps) (862 s) |
| clock_gate | 8 | 8 passed, shortest pulse 48.24 / 45.94 % (44 s) | 8 passed, 48.88 / 47.42 % (41 s) | 8 passed, 49.14 / 48.01 % (41 s) | 8 passed, 48.20 / 45.85 % (42 s) |

The osc figures are those of the rows: f_low at 1.14 V (coverage_low), f_high at 1.14 V (coverage_high), and the least band overlap and fine range at 1.14 V. reach_low_fast_supply (1.26 V) and reach_high_droop (1.12 V) were met at every crossing, with 144.4 / 770.9 MHz at slow_cold, 219.5 / 1055.0 MHz at fast_hot, 211.7 / 1139.8 MHz at fast_wcs and 150.6 / 712.9 MHz at slow_bcs. The clock_gate pulses are given at 600 MHz and 1.4 GHz, and the retime settling time is that of the last decoder line of the fine 64 to 0 change.

The blocks not run here were not changed by this work. Their results from the earlier run of the crossings (cells before the power-up reset, the divider and retime testbenches from a DC operating point) are given in Table 4.

| Block | slow_cold | fast_hot | fast_wcs | slow_bcs |
|---|---|---|---|---|
| ring, droop_stretch | met, 14.99 % | met, 9.38 % | met, 9.65 % | met, 11.51 % |
| ref_rx, 2 checks | 2 passed, hysteresis 340 mV | 2 passed, 180 mV | 2 passed, 260 mV | 2 passed, 235 mV |
| divider, 12 checks | no DC operating point | 12 passed | 12 passed | 12 passed |
| sa_flop, 6 checks | 6 passed, clock to early 233 / 294 ps | 6 passed, 150 / 192 ps | 6 passed, 121 / 154 ps | 6 passed, 226 / 286 ps |
| retime | no DC operating point | 0 failures, last line 678 ps at 1.4 GHz | 0 failures, 524 ps | 82 failures at 1.4 GHz |
| out_buf, duty | 49.71 % | 49.86 % | 49.98 % | 49.51 % |

## 3 Findings

### 3.1 Start from a supply ramp

At ss, -40 C and 1.14 V no DC operating point of the divider and retime testbenches was found before, with every net behind a kit inverter at NaN, because their TSPC and latch nets have no DC path but off transistors. Both now start from a supply ramp with no operating point. The divider passed 12 of 12 checks at slow_cold, where it had stopped without an operating point on the same cells, and 12 of 12 at slow_bcs, as before. The retime testbench ran every rate at slow_cold. The rshunt runs of the earlier note are no longer needed, and `--shunt` is kept only to repeat them.

### 3.2 Retime on the slow process

The ring's top rate on the slow process was measured by the osc bench at each crossing (band 0, fine 0, 1.14 V): 806.4 MHz at slow_cold and 738.8 MHz at slow_bcs, against the earlier estimate of about 0.76 GHz from the droop probes. retime passed at both top rates, with the last decoder line 1035 and 1031 ps after its edge against periods of 1240 and 1354 ps. At 1.4 GHz it still failed 67 checks at both crossings, 66 of them lines of U2 that never moved, as before (82 at slow_bcs in the earlier run, on the cell without the reset). On the slow process the ring cannot run at 1.4 GHz, so that rate is kept in the testbench as a listed miss and not counted against the cell. At fast_wcs every rate passed (last line 518 ps at 1.4 GHz).

### 3.3 Ring at the crossings

The osc rows were met at all four crossings. The tightest figures are at fast_wcs, with the least band overlap 3.52 % (at least 1 %) and the least fine range 4.69 % (at least 4 %). The fine bench at slow_cold met fine_step with a largest step of 0.1108 % (at most 0.15 %).

## 4 Not run

The following were not run at the crossings:

- the fine bench at fast_hot, fast_wcs and slow_bcs, and the droop, ref_rx, sa_flop and out_buf benches with the changed files (Table 4 holds their earlier results),
- the divider at fast_hot and fast_wcs from a ramp, and retime at fast_hot,
- the divider's 300 to 600 MHz count checks (mode 0) and its restart setup search (mode 2),
- slow_cold at 1.26 V, because no check of these benches names a supply,
- mismatch samples.
