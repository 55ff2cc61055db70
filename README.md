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

## 2 Results

The table below gives the figures measured so far. Each names the run that made it
and whether it comes from the model, the schematic or an extracted layout. Rows of
the specification that are not met or not built yet are listed, with their reasons,
in `signoff/pending`, which CI prints.

Table 1 lists the figures of the blocks and the loop. Block figures come from the
block testbenches in `benches/`, run by hand on the schematic netlists at the corner
named; they are design checks, not the specification's sign-off rows, which have no
sign-off bench yet where `signoff/pending` says so.

| Figure | Value | Run | Source |
|---|---|---|---|
| Whole loop on transistors, lock from preset codes (row lock_transistors_typ) | not met: no lock in 1060 ns from fine presets 58 to 78 (retime code loads fail in the loop, see `doc/notes/lock-code-loads.md`) | bench `lock`, typ | schematic |
| Ring frequency error per reference period from preset 63, last 20 periods | +1.2 to +1.5 % | bench `lock`, typ | schematic |
| Ring, band 0 fine 0 / band 127 fine 127 | 1039.5 / 163.0 MHz | `ring_tune.sp`, typ | schematic |
| Ring, fastest setting at 1.12 V | 712.5 MHz | `ring_tune.sp`, slow | schematic |
| Ring, slowest setting at 1.26 V | 249.4 MHz | `ring_tune.sp`, fast | schematic |
| Band step, fine step at 500 MHz (band 25, fine 64) | 2.0 %, 0.073 % | `ring_tune.sp`, typ | schematic |
| Largest fine step on the fastest useful band | 0.095 % (typ), 0.126 % (slow) | `ring_tune.sp` | schematic |
| Fine range on the slowest useful band (band 60) | 5.36 % | `ring_tune.sp`, typ | schematic |
| Ring power at 600 MHz | 0.824 mW | `ring_tune.sp`, typ | schematic |
| Period stretch, 60 mV step with a 1 ns edge | 10.9 to 11.1 % | `ring_droop.sp`, typ | schematic |
| ref_rx hysteresis | 252 / 237 / 249 mV | `ref_rx_tb.sp`, typ / slow / fast | schematic |
| Divider count, N = 6 and 12 at 750 MHz | 12 of 12 checks | `divider_tb.sp`, ss 125 C 1.12 V | schematic |
| sa_flop clock to early, rise / fall | 163 / 205 ps | `sa_flop_tb.sp`, typ | schematic |
| retime decoder, fine 64 to 0 with band 5 to 6: every line follows one falling edge | 285 to 730 ps after it | `retime_tb.sp`, typ, 500 MHz | schematic |
| retime at 1.4 GHz: last decoder line settles after the next falling edge | 873 ps (period 714 ps) | `retime_tb.sp`, typ | schematic |
| Modulator dither duty for frac 0 to 3 | 0, 0.249, 0.498, 0.749 | `retime_tb.sp`, typ | schematic |
| clock_gate, shortest gck pulse with en toggled at 12 phases, 600 MHz | 48.8 / 48.2 / 49.1 % | `clock_gate_tb.sp`, typ / slow / fast | schematic |
| out_buf duty added into 200 fF at 600 MHz | -0.04 / -0.24 / 0.00 % | `out_buf_tb.sp`, typ / slow / fast | schematic |
| out_buf power with its 200 fF load at 600 MHz | 262 uW | `out_buf_tb.sp`, typ | schematic |
| Behavioural loop, N = 10, preset in the slow gear: lock after ring start | 64 periods | `model/loop.sp`, typ | model |
| Behavioural loop, peak-to-peak period deviation and largest spur in lock | 7.0 ps, -33.5 dBc | `model/loop.sp`, typ | model |
| Logic testbench | 0 failures in 20 cases, 2 listed misses (slipping lock, supply ripple) | bench `logic` | RTL |
| Outputs unknown after reset | 0 | bench `reset` | RTL |

The plot `doc/lock_transient.png` is the bench `lock` as committed (band 25,
fine preset 63, slow gear), which `make` repeats. It shows the open fault of the
whole loop: the frequency error holds still for 20 periods while the integral
code falls by 20 units, and then jumps.

## 3 Use

The project needs the tools of the chip machine image: ngspice 45 with d_cosim and
Icarus Verilog (ivlng), xschem, OpenVAF, Icarus Verilog, and the sign-off command
`signoff`, which judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK
must be under `$PDK_ROOT`. Python 3 needs NumPy, Matplotlib and pytest.

On a fresh machine, two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the logic and the model, runs the whole loop on transistors at the typical corner (about an hour of one core), and plots the lock transient to `doc/lock_transient.png` |
| `make test` | builds everything from source, runs the Python tests and then `signoff run` on every configuration in `signoff/` |

`make model-loop` runs the behavioural loop at the typical corner, and `make logic`
runs the controller's testbench and reset test in Icarus.

## 4 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (ring, ref_rx, divider, sa_flop, retime, clock_gate, out_buf) |
| `spice/` | hand-written assembly of the analog core |
| `rtl/` | controller, gain table and co-simulation wrapper |
| `model/` | behavioural loop: Verilog-A ring, behavioural blocks, loop deck |
| `benches/` | ngspice testbenches of the blocks and of the whole loop |
| `jiastride/` | waveform measurements and plots used by the benches |
| `tests/` | Python tests, logic testbenches, bench inputs (`tests/cases/`) |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review table, design notes, plots |
