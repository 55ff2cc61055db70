# Jiastride

Jiastride is an adaptive per-tile clock generator for IHP SG13G2. From a 50 MHz
reference and a ratio N of 6 to 12 it gives a tile a clock of 300 to 600 MHz. A
seven-stage inverter ring runs straight from the tile supply, so a supply droop
lengthens the clock period in the same cycle in which it slows the tile's logic. A
slow bang-bang frequency-locked loop, clocked by the reference, restores only the
average frequency: its phase detector wraps every ring cycle, so cycles lost in a
droop are never paid back.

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
                               │ ck_loop ─► edge_count ─ Johnson count ─► ctrl (sampled on ref_clk)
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
therefore sampled on every reference edge. The controller sums the edges counted
less N over its lock window, and the sum telescopes to the last sample less the
first, so it never wraps and is exact to one edge. Lock needs that sum to be zero
besides the run and balance tests, and is held while it stays zero. A cycle
gained or lost holds the gear and moves the integral code, so the loop also
corrects frequency without paying back cycles (design note on the ring-edge
count).

## 2 Operation

At reset the controller calibrates every N from 6 to 12 in turn (band search,
acquisition gears, slow gear, lock) and stores each N's band and integral code,
then runs the requested N. A write of N or a wake from standby loads that N's
stored codes, corrected by the drift the running N has seen since they were
stored, and acquires from the first acquisition gear. The clock is gated until
lock is asserted, and standby gates it one period before it stops the ring.
The registers are listed in Table 1.

| Address | Write | Read |
|---|---|---|
| 0 | N (6 to 12; other values are clamped) | N |
| 1 | control: run (bit 0), preset (bit 1), preset gear (bits 3:2), clear the code table (bit 4), hold the preset gear (bit 5) | run, preset, preset gear, hold |
| 2 | band preset | band in use |
| 3 | fine preset | fine code in use |
| 4 | any value clears lol | lock, lol, range_err, gear |
| 5 | table index (an N) | valid, stored fraction, index |
| 6 | | stored band of the indexed N |
| 7 | | stored fine code of the indexed N |

A start with preset = 1 takes the preset band, fine code and gear and holds the
band (no band hops), as for bring-up and for the whole-loop testbench. With bit 5
set it also holds the gear, which the loop bench uses to compare the model with
the transistors in the widest gear.

## 3 Results

Rows of the specification that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, which CI prints. Table 2 gives the figures of
the sign-off benches of `signoff/jiastride.toml`. They come from `signoff sim`
runs of each bench at the corner named, on the schematic netlists.

| Figure (row) | typ | slow | fast | Bench | Source |
|---|---|---|---|---|---|
| Whole loop on transistors, lock from presets (lock_transistors_typ) | lock at 0.800 us, held 7 periods to the end of the run, mean error -0.0052 % | | | lock | schematic |
| Lowest frequency at 1.14 V (coverage_low) | 147.0 MHz | 105.7 MHz | 205.5 MHz | osc | schematic |
| Highest frequency at 1.14 V (coverage_high) | 937.6 MHz | 738.1 MHz | 1183.4 MHz | osc | schematic |
| Lowest frequency at 1.26 V (reach_low_fast_supply) | 178.8 MHz | not run by hand | 249.4 MHz | osc | schematic |
| Highest frequency at 1.12 V (reach_high_droop) | 903.4 MHz | 712.3 MHz | not run by hand | osc | schematic |
| Least band overlap at 1.14 V (band_overlap) | 4.17 % | 4.40 % | 3.84 % | osc | schematic |
| Least fine range at 1.14 V (fine_range) | 5.40 % | 6.46 % | 4.67 % | osc | schematic |
| Largest fine step (fine_step) | 0.0997 % | 0.124 % | 0.077 % | fine | schematic |
| Largest fine step, first mismatch sample (fine_step_mismatch) | 0.093 % | | | fine | schematic |
| Period stretch within three cycles of a 60 mV step (droop_stretch) | 10.86 % | 11.53 % | 9.62 % | droop | schematic |
| Ten slow-gear periods from a slow preset: N edges and an error-reducing step every period (lock_transistors) | 1 | 1 | 1 | cycles | schematic |
| Period deviation in the slow gear's limit cycle (dither_pp) | 7.68 ps | 9.99 ps (not met) | 4.49 ps | cycles | schematic |
| Model: largest fit residual of the ring law | 0.123 % | 0.201 % | 0.081 % | model | model fitted to schematic |
| Model: lock from presets, writes of N and wake (lock_model, lock_accuracy) | 1, 0.0071 % | 1, 0.0077 % | 1, 0.0059 % | model | model |
| Model: recovery from a 20 mV step, worst of N = 6, 9 and 12 (droop_recovery) | 4.12 us | 3.35 us | 4.83 us | model | model |
| Model: longest relock after a write of N (relock_n) | 1.49 us | 1.65 us | 1.59 us | model | model |
| Model: wake with +2 % and -2 % drift (relock_wake) | 1.82 us | 1.66 us | 1.90 us | model | model |
| Model: carrier above the largest dither spur, N = 6 and 12 (spur) | 31.8 dB | 37.5 dB | 32.5 dB | model | model |
| Return from ten fine units slow, gear 0 held, model against transistors (model_agreement) | not measured | not measured | 0.56 % | loop | model and schematic |
| Logic testbench (logic_bench, logic_cases) | 0 failures in 50 cases, 1 listed miss | | | logic | RTL |
| Outputs unknown after reset (logic_reset) | 0 | | | reset | RTL |

The whole-loop run starts from standby with band 25 and fine 58 preset in the slow
gear at N = 10, 0.12 % fast of target without the proportional load. The
reference's high time of 9.55 ns places the first slow-gear decision 0.025 ring
cycle from the lock phase. Lock can be asserted at 0.80 us at the earliest, after
the 32-decision window. Starts 0.12 and 0.18 cycle from the lock phase locked
11 periods later and not within 1.1 us (design note on the slow-gear start), so
larger phase errors are left to the acquisition gears. The plot
`doc/lock_transient.png` is that run, which `make` repeats. The tuning curves in
`doc/tuning_curves.png` come from the osc bench at typ and 1.14 V.

The model rows come from the model bench, which fits the Verilog-A ring to the
ring's own runs at the corner and runs the loop with the controller in d_cosim.
A case whose loop never locks, or does not hold its lock, leaves its own figure
unprinted, so that row fails alone. The bench runs up to four ngspice
processes, all but the first at the lowest priority, so that it takes no more
than one core from the other benches. The figures above are from one
`signoff sim` run of the model bench at each corner of the present tree, the
three side by side beside other runs (typ 1198 s, slow 1104 s, fast 1253 s).
Preset starts in the acquisition gears step gears by the rule of starts from
stored codes (design note on the ring-edge count). Before that change the
preset start at N = 6 held an eight-period limit cycle in gear 2 for 21 us at
typ, and the worst wake at fast took 2.10 us. The wake at fast is now met by
0.10 us, which `signoff/pending` lists as a thin margin.

The cycles bench takes the lock code from the model bench's ring fit and a probe
of the core, then runs ten periods of the whole loop in the slow gear from a
preset five to six fine units slow, where every decision must be late and every
integral step must speed the ring up. A second whole-loop run beside it starts
at the lock code, and the spread of its ring periods over five periods of the
limit cycle, with the proportional kick, is the dither. At slow that run read
9.99 ps against 8 ps (design note on the dither at slow).

The loop bench fits the ring near the lock code of N = 10 and starts the loop
ten fine units slow with gear 0 held, once on the fitted model and once on
transistors from the same ring phase, and judges both by the ring's own mean
over six-period windows. At fast the two returns agree within 0.56 %. At typ and
slow gear 0 settles into limit cycles of four to seven periods that differ
between model and transistors, so the row is open there (design note on the
loop bench's mean). Those runs also showed that the reference edge can sample
the ring-edge count just after a rising ring edge and read one edge short for a
period, which the controller takes as a slipped cycle. That is listed in
`signoff/pending`.

The gain table's slow-gear entries come from a model sweep over the fractional
lock code at typ (`make model-sweep`, recorded in `doc/gain_sweep.md`), which
moved N = 9 to p = 10. `make model-plots` draws `doc/model_standby_wake.png` and
`doc/model_step_8_12.png` from the model fitted at typ, with the controller
before preset starts took the gear rule of starts from stored codes. `make crossings` runs each block's shortest bench at four crossings
of the ranges; the results and the two open findings are in the design note on
the crossings.

`make band-hop` runs the hop from band 63 to 64 and back on the analog core. On
the present ring cell no runt reaches clk_tile, but 27 of the 49 band switches
turn while their node is high at typ, which moves the hop cycle's period by up to 5.8 % and
leaves band 63 0.072 % slower after two hops; a trial with node-gated switch
gates and the band step in fine units are in the design note on the band hop
and in `signoff/pending`.

Table 3 gives the figures of the block testbenches in `benches/`, run by hand on
the schematic netlists at the corner named. They are design checks, not rows of
the specification.

| Figure | Value | Run | Source |
|---|---|---|---|
| Ring, band 0 fine 0 / band 127 fine 127 | 1039.5 / 163.0 MHz | `ring_tune.sp`, typ | schematic |
| Band step, fine step at 500 MHz (band 25, fine 64) | 2.0 %, 0.073 % | `ring_tune.sp`, typ | schematic |
| Ring power at 600 MHz | 0.824 mW | `ring_tune.sp`, typ | schematic |
| ref_rx hysteresis | 252 / 237 / 249 mV | `ref_rx_tb.sp`, typ / slow / fast | schematic |
| Divider count, N = 6 and 12 at 750 MHz | 12 of 12 checks | `divider_tb.sp`, ss 125 C 1.12 V | schematic |
| sa_flop clock to early, rise / fall | 163 / 205 ps | `sa_flop_tb.sp`, typ | schematic |
| retime decoder, fine 64 to 0 with band 5 to 6: every line follows one falling edge | 285 to 730 ps after it | `retime_tb.sp`, typ, 500 MHz | schematic |
| retime at 1.4 GHz: last decoder line settles after the next falling edge | 873 ps (period 714 ps) | `retime_tb.sp`, typ | schematic |
| Modulator dither duty for frac 0 to 3 | 0, 0.249, 0.498, 0.749 | `retime_tb.sp`, typ | schematic |
| clock_gate, shortest gck pulse with en toggled at 12 phases, 600 MHz | 48.8 / 48.2 / 49.1 % | `clock_gate_tb.sp`, typ / slow / fast | schematic |
| out_buf duty added into 200 fF at 600 MHz | -0.04 / -0.24 / 0.00 % | `out_buf_tb.sp`, typ / slow / fast | schematic |
| out_buf power with its 200 fF load at 600 MHz | 262 uW | `out_buf_tb.sp`, typ | schematic |
| Behavioural loop, N = 10, fine preset 52 in the slow gear: lock after ring start | 79 periods, mean error 0.0007 % | `make model-loop`, typ fit, before the edge count | model |
| edge_count: count at 150 MHz and 1.4 GHz, sample off by at most one | 0 of 212 checks failed at each corner | `edge_count_tb.sp`, typ / slow / fast | schematic |

`.ci/run` on a clean clone of the commit before this text (ec87006), with an
empty HOME, took 104 minutes (6254 s) on 8 cores and ended in SIGNOFF OPEN, over
the 100 minutes it must keep. The whole-loop lock run started 31 minutes in and
took 54 minutes, the loop bench at fast ended 2 minutes after it, and the two
faults took 17 minutes, because signoff plants a fault at every corner, two
corners at a time, and the fine-range fault reruns the osc bench three times.
The benches run their extra ngspice processes at the lowest priority, so that
the lock run keeps its core. The model-row fault would add two model-bench runs,
so it is configured to run only with `signoff run --release` (`signoff/pending`).


## 4 Use

The project needs the tools of the chip machine image: ngspice 45 with d_cosim and
Icarus Verilog (ivlng), xschem, OpenVAF, Icarus Verilog, and the sign-off command
`signoff`, which judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK
must be under `$PDK_ROOT`. Python 3 needs NumPy, Matplotlib and pytest.

On a fresh machine, two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the logic and the model, runs the whole loop on transistors at the typical corner (about an hour of one core on a loaded machine), and plots the lock transient to `doc/lock_transient.png` |
| `make test` | builds everything from source, runs the Python tests and then `signoff run` on every configuration in `signoff/` |

`make model-sweep` and `make model-plots` run the gain table sweep and the model
plots, `make crossings` the block benches at the crossings of the ranges, and
`make band-hop` the 63/64 band hop on the analog core at three corners (each
run once, outside CI), `make model-loop` runs the behavioural loop at the typical corner, and `make logic`
runs the controller's testbench and reset test in Icarus.

## 5 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (ring, ref_rx, divider, sa_flop, retime, clock_gate, out_buf) |
| `spice/` | hand-written assembly of the analog core |
| `rtl/` | controller, gain table and co-simulation wrapper |
| `model/` | behavioural loop: Verilog-A ring, behavioural blocks, loop deck |
| `benches/` | ngspice testbenches of the blocks and of the whole loop |
| `jiastride/` | waveform measurements and plots used by the benches |
| `tests/` | Python tests, logic testbenches, bench inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review table, design notes, plots |
