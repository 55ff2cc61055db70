# Crossings: block benches at the crossings of the ranges

## 1 Runs

Each block's shortest bench was run once, outside CI, at four crossings of
the process, supply, temperature and passive ranges. `make crossings` runs
them with `python3 -m jiastride.crossings`, two ngspice processes at a time,
and writes the table of section 2 to `build/crossings/results.md`. The
crossings are listed in Table 1. vdd_ref sits at the opposite end of its
range from the tile supply, as in the locked corners.

| Crossing | Process | Temperature | vdd | vdd_ref | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold | ss | -40 C | 1.14 V | 1.26 V | wcs |
| fast_hot | ff | 125 C | 1.14 V | 1.26 V | bcs |
| fast_wcs | ff | -40 C | 1.26 V | 1.14 V | wcs |
| slow_bcs | ss | 125 C | 1.14 V | 1.26 V | bcs |

The benches are listed in Table 2. The block testbenches are copied for
each crossing with only their corner block changed (MOS, capacitor and
resistor libraries, temperature, vdd and vdd_ref), and their own failure
counts are read from the log. A run whose log holds an ngspice error, or
lacks a count or a figure, is an error. The ring's droop bench runs through
`signoff sim` on a configuration whose one corner is the crossing, with the
row droop_stretch.

| Block | Bench | Checks |
|---|---|---|
| ring | droop (command bench) | droop_stretch: period stretch of at least 3 % within three cycles of a 60 mV step, least of the 300 and 600 MHz settings |
| ref_rx | `ref_rx_tb.sp` | ref to ref_clk delay measured, hysteresis of at least 100 mV (2 checks) |
| divider | `divider_tb.sp`, mode 1 | count and clear of tc at N = 6 and 12 with a 750 MHz ring, 3 restart phases each, 2 periods (12 checks) |
| sa_flop | `sa_flop_tb.sp` | five decisions with d 200 ps before or after the clock, clock to early within 1 ns (6 checks) |
| retime | `retime_tb.sp` | code load, proportional path and dither at 500 MHz, then 150 MHz and 1.4 GHz (failures counted for each rate) |
| clock_gate | `clock_gate_tb.sp` | shortest gck pulse of at least 40 % of the period, no runt, low after the last disable, at 600 MHz and 1.4 GHz (8 checks) |
| out_buf | `out_buf_tb.sp` | duty cycle into 200 fF at 600 MHz, held by the script to the block budget of 45 to 55 % (1 check) |

The divider runs its 750 MHz count checks (mode 1), which are the shorter
of its two count runs and sit at the block's speed budget. No check of
these benches names a supply, so slow_cold was run at 1.14 V only.

## 2 Results

Table 3 gives the results. Every count is the testbench's own, except the
duty-cycle check of out_buf, and the figures are those the testbench
prints. The typical-corner figures of the
same decks, run first for comparison, were 252.5 mV hysteresis (ref_rx),
163 / 205 ps clock to early (sa_flop), 48.8 / 47.2 % shortest gck pulse
(clock_gate) and 49.85 % duty cycle (out_buf).

| Block | Checks | slow_cold | fast_hot | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| ring | droop_stretch (row) | met, 14.99 % | met, 9.38 % | met, 9.65 % | met, 11.51 % |
| ref_rx | 2 | 2 passed, hysteresis 340 mV | 2 passed, 180 mV | 2 passed, 260 mV | 2 passed, 235 mV |
| divider | 12 | no DC operating point (see 3.1) | 12 passed | 12 passed | 12 passed |
| sa_flop | 6 | 6 passed, clock to early 233 / 294 ps | 6 passed, 150 / 192 ps | 6 passed, 121 / 154 ps | 6 passed, 226 / 286 ps |
| retime | 3 rates | no DC operating point (see 3.1 and 3.2) | 0 failures, last line 678 ps after the edge at 1.4 GHz | 0 failures, 524 ps | 0 failures at 500 and 150 MHz (last line 1032 ps), 82 at 1.4 GHz (see 3.2) |
| clock_gate | 8 | 8 passed, shortest pulse 48.2 / 45.9 % | 8 passed, 48.9 / 47.4 % | 8 passed, 49.1 / 48.0 % | 8 passed, 48.2 / 45.8 % |
| out_buf | 1 | duty 49.71 % | 49.86 % | 49.98 % | 49.51 % |

The droop stretch is the least of the 300 and 600 MHz settings. For the
ring, the band codes of both settings were found at every crossing within
1 % of 300 and 600 MHz. The clock_gate pulses are given at 600 MHz and
1.4 GHz, and the retime settling time is that of the last decoder line of
the fine 64 to 0 change against a 714 ps period.

## 3 Findings

Apart from retime at 1.4 GHz on the slow process (3.2), no block missed a
check or a row at any crossing where its testbench started. No schematic
was changed.

### 3.1 No DC operating point at slow and cold

At ss, -40 C and 1.14 V the operating point of the divider testbench (its
N = 12 cases, after the N = 6 cases had converged) and of the retime
testbench was not found. Dynamic gmin stepping, true gmin stepping and
source stepping failed, and the transient operating point stopped with
every net behind a kit inverter at NaN while the source nets held their
levels (the last node voltages in run.log, for example ref, ckn and ck of
the divider deck and ck_i and upd of the retime deck). An operating point
of the divider deck alone with N = 12 failed in the same way. The same
analysis converged once 1 Tohm (ngspice rshunt) was placed from every net
to ground. Both blocks hold TSPC and latch nets whose only DC paths are off
transistors, and that leakage is least at ss and -40 C, which is taken to
be the cause. Every other testbench, and these two at the other crossings,
started normally.

Runs of the two copies with rshunt = 1e12 (`python3 -m jiastride.crossings
--shunt`) show that the blocks work there. The time constant of 1 Tohm
with a few fF is over a millisecond, against runs of under 1 us. The
divider passed 12 of 12 checks, and its N = 6 figures agreed with the run
without rshunt within 0.01 ps. The retime testbench passed at 500
and 150 MHz (last decoder line 1034 ps after its falling edge) and failed
at 1.4 GHz as at slow_bcs (3.2).

This is not a fault of the blocks, so no sizing change was made. The two
testbenches need a DC start that converges at every crossing: rshunt in
the deck, or a start from zero with a supply ramp as in the whole-loop
testbench.

### 3.2 Retime at 1.4 GHz on the slow process

At slow_bcs, and at slow_cold with rshunt, the 1.4 GHz run of the retime
testbench failed 82 and 67 checks. U1 (fine 63 to 64) loaded, but none of
the 66 lines of U2 (fine 64 to 0 with band 5 to 6) moved. A rerun of that
rate at slow_cold with the update path saved shows the cause there (slow_bcs
was not rerun). The
synchroniser and the change detector follow every ring edge, but change
rises about 0.35 ns after the rising edge of the buffered clock, so the load
strobe (load_n, low while change is high and the clock is low) only gets the
end of the 357 ps low phase. At U1 load_n reached 0 V and stayed below
mid-rail for about 240 ps. At U2 change rose more slowly, and load_n fell only
to 0.19 V and stayed below mid-rail for about 150 ps, which wrote none of
the decoder and band latches.

The ring does not reach 1.4 GHz on the slow process. The droop bench's
probe runs at slow_cold (band 18 at 423.5 MHz, band 62 at 204.2 MHz, fine
64) put band 0 near 0.76 GHz by the bench's linear fit of period against
band code, an estimate rather than a run. The testbench has no rate near
that top, where the last line at 1034 ps leaves about 0.29 ns of a
1.32 ns period. A wider load strobe is not a sizing change, and retime was
not changed. At typ the 1.4 GHz rate is already
open in signoff/pending (retime_code_change_fast), while at fast_hot and
fast_wcs it passed (last line 678 and 524 ps after its edge).

## 4 Not run

The following were not run at the crossings:

- the ring's osc bench, the longer of its benches, so the rows coverage_low,
  coverage_high, reach_low_fast_supply, reach_high_droop, band_overlap and
  fine_range were not checked there, nor the fine bench,
- the divider's 300 to 600 MHz count checks (mode 0) and its restart setup
  search (mode 2),
- slow_cold at 1.26 V, because no check of these benches names a supply,
- the divider (mode 1) and retime testbenches at the typical corner,
- mismatch samples.
