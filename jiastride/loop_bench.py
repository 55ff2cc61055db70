# ----------------------------------------------------------------------
# loop_bench.py  whole loop on transistors against the fitted model
# ----------------------------------------------------------------------
"""Command bench `loop`.

The ring is fitted near the lock code of N = 10. The whole-loop decks
then run on transistors, the return deck first and the other two side
by side.

The return deck starts ten fine steps slow of the lock code in gear 2,
held, with the ring ahead of the lock phase, so that the first decisions
are early and the kick first slows the ring further. The fitted model
runs the same start from the same ring phase at the first decision, and
both are judged by the ring's own mean frequency over short windows.

The limit deck starts in the slow gear at the lock code and phase. Its
settled limit cycle, with the proportional kick, gives the dither. The
table deck wakes the slow gear four fine steps slow of the lock code,
and its first ten periods must each count N ring edges and take a step
that speeds the ring up.
"""

import os
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from jiastride import model_bench
from jiastride.kit import fill_template, kit_spiceinit, run_decks
from jiastride.measure import MeasureError, code_changes, crossings, cycles_between, read_wrdata
from jiastride.model_bench import BenchError, Program
from jiastride.model_fit import codes_for, fit_codes, law_period

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

TREF = 20e-9
FREF = 50e6
N = 10
SLOW_GEAR = 3
SETTLE = 2                  # periods of the preset state after a start
TOLERANCE = 0.003
PHASE_TOLERANCE = 0.02      # ring cycles

# Return run
OFFSET = 10                 # fine steps slow of the lock code
GEAR = 2
STEP_QUARTERS = 1           # gear 2 at N = 10
KICK_UNITS = 7
CONTROL = 0x01 | 0x02 | (GEAR << 2) | 0x20     # run, preset, gear, gear held
DECISIONS = 9               # judged in both runs
MODEL_PERIODS = DECISIONS + 4
WINDOW = 2                  # periods in each mean
WINDOW_STEP = 0.25e-9       # between window starts
HOLD = 2                    # periods judged after a return

# Local ring fit
LOCATE_BANDS = (0, 32, 64)
LOCATE_FINE = 64
LOCATE_HOLD = (5, 1.0)      # cycles held, cycles dropped at the start
LOCAL_FINE = (16, 40, 64, 88, 112)      # at the band of the estimate
SIDE_FINE = (40, 88)                    # at the bands either side
LOCAL_HOLD = (6, 2.0)

# Limit run
LIMIT_CONTROL = 0x01 | 0x02 | (SLOW_GEAR << 2) | 0x20
LIMIT_PERIODS = 8           # slow-gear decisions before the restart
DITHER_PERIODS = 5          # the last of them, in the dither window
TABLE_OFFSET = 4            # fine steps slow of the lock code after the restart
TABLE_PERIODS = 10

# Start phases. The ring phase at the first decision, in cycles from the
# last rising ring edge, is set by the reference's high time, because the
# ring starts on a falling edge. retime's latches follow the presets while
# the ring is stopped, so the ring runs on them from its first edge. The
# references are return runs of this bench (high time, phase at the first
# decision): typ and fast on that retime, from before the controller gave a
# stopped ring its codes a period before ring_en, and slow from the run of
# that change (design note on the start of a stopped ring), where the
# reference before it put 0.74 and the run read 0.710. At slow a start at
# 0.66 turned the transistors' second decision late and the model's early,
# and one at 0.78 the model's third early, while starts at 0.70 and 0.74
# gave both the same decisions. A start
# at another code moves the phase by the frequency difference over the time
# from the start to the decision.
# The detector's threshold lies near 0.58 at typ and 0.62 at slow, where
# the limit run starts. The return run starts 0.08 to 0.3 cycle early of
# it.
REFERENCE = {"typ": (10.721e-9, 0.080), "slow": (11.055e-9, 0.710), "fast": (11.248e-9, 0.934)}
RETURN_PHASE = {"typ": 0.78, "slow": 0.74, "fast": 0.80}
LOCK_PHASE = {"typ": 0.58, "slow": 0.62, "fast": 0.56}
START_LAG = 3e-9            # only scales the phase of a start at another code
HIGH_RANGE = (9.2e-9, 11.8e-9)

REF_DELAY = 10e-9           # first transistor reference edge
MODEL_REF_EDGE = 50e-12     # middle of the model reference's rising edge
CODE_SAMPLE = 2e-9          # before the decision edge
DECISION_SAMPLE = 5e-9      # after the decision edge

BAND_LINES = [f"bi{bit}" for bit in range(6, -1, -1)]
CODE_LINES = [f"fi{bit}" for bit in range(6, -1, -1)] + ["fr1", "fr0"]
GAIN_LINES = [f"pg{bit}" for bit in range(3, -1, -1)]
KICK_LINES = [f"xcore.pn{bit}" for bit in range(4)]


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def sample(time, signal, at):
    """Values of signal at the instants at, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample instant lies outside the run")
    return np.interp(at, time, np.asarray(signal, dtype=float))


def read_code(time, bits, at, level):
    """Integer code of bit lines (MSB first) at the instants at.

    A line within 10 % of the supply of its threshold at a sample instant
    is taken as a sample during a change, which is an error.
    """
    code = np.zeros(np.atleast_1d(at).size, dtype=int)
    for bit in bits:
        value = sample(time, bit, at)
        if np.any(np.abs(value - level) < 0.2 * level):
            raise MeasureError("a code line is between levels at a sample instant")
        code = 2 * code + (value > level)
    return code


def first_decision(ref_edges, ring_start, settle=SETTLE):
    """First reference edge whose decision the controller acts on.

    The first edge after the ring starts restarts the divider, and the
    decisions of the settle periods after it are not used.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    after = np.nonzero(ref_edges > ring_start)[0]
    if after.size <= settle:
        raise MeasureError("the run ends before the first decision")
    return int(after[settle])


def phase_from_edges(edges, at):
    """Ring phase at an instant, in cycles modulo 1, from its rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("ring edges must be two or more, in order")
    if not edges[0] <= at < edges[-1]:
        raise MeasureError("the instant is not between ring edges")
    index = np.searchsorted(edges, at, side="right") - 1
    return float((at - edges[index]) / (edges[index + 1] - edges[index]))


def law_frequency(params, band, integral, vdd):
    """Ring frequency of an integral code in quarter units, by the fitted law.

    The fraction reaches the ring as the dither load at its duty.
    """
    integral = np.asarray(integral)
    load = integral // 4 + params["wd"] * (integral % 4) / 4
    return 1 / law_period(params, band, load, vdd)


def ring_cycles(times, counts, at):
    """Ring cycles at the instants at, from a rising count of cycles.

    On transistors the count is 0, 1, 2 ... at the rising edges, and in
    the model it is the ring's own phase, in turns.
    """
    times = np.asarray(times, dtype=float)
    counts = np.asarray(counts, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if times.ndim != 1 or times.shape != counts.shape or times.size < 2:
        raise MeasureError("times and cycle counts must be equal lists of two or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(counts))):
        raise MeasureError("a time or cycle count is not a number")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(counts) < 0):
        raise MeasureError("times must rise and cycle counts must not fall")
    if np.any(at < times[0]) or np.any(at > times[-1]):
        raise MeasureError("a window reaches outside the counted cycles")
    return np.interp(at, times, counts)


def window_means(times, counts, first, last, window, step=WINDOW_STEP):
    """Mean ring frequency over every window that lies between first and last.

    Windows of length window start on a grid of step from first. Returns
    the middle of each window, counted from first, and its frequency.
    """
    if not (window > 0 and step > 0):
        raise MeasureError("window and step must be positive")
    number = int(np.floor((last - first - window) / step + 1e-6)) + 1
    if number < 2:
        raise MeasureError(f"the judged span of {1e9 * (last - first):.1f} ns does not hold "
                           f"two windows of {1e9 * window:.1f} ns")
    starts = first + step * np.arange(number)
    cycles = ring_cycles(times, counts, np.concatenate([starts, starts + window]))
    frequencies = (cycles[number:] - cycles[:number]) / window
    return starts - first + window / 2, frequencies


def return_time(middles, frequencies, target, tolerance=TOLERANCE, hold=HOLD * TREF):
    """Time from which every later mean stays within tolerance of target.

    The crossing is interpolated between the last mean outside and the
    next. Returns the time and whether it is the first window's middle,
    where the return cannot be resolved. The return must be held for at
    least hold before the last window.
    """
    middles = np.asarray(middles, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if middles.ndim != 1 or middles.shape != frequencies.shape or middles.size < 2:
        raise MeasureError("middles and frequencies must be equal lists of two or more")
    if not (np.all(np.isfinite(middles)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a time or frequency is not a number")
    if np.any(np.diff(middles) <= 0):
        raise MeasureError("window middles must rise")
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    error = frequencies / target - 1
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        time, floor = float(middles[0]), True
    elif outside[-1] == middles.size - 1:
        raise MeasureError(f"the last mean is {100 * error[-1]:+.3f} % from target")
    else:
        index = int(outside[-1])
        bound = np.sign(error[index]) * tolerance
        fraction = (error[index] - bound) / (error[index] - error[index + 1])
        time = float(middles[index] + fraction * (middles[index + 1] - middles[index]))
        floor = False
    if middles[-1] - time < hold:
        raise MeasureError(f"no return within {100 * tolerance:g} % held for "
                           f"{1e9 * hold:.0f} ns before the run ends")
    return time, floor


def limit_cycle(decisions, longest=8):
    """Shortest period with which the last two cycles of decisions repeat, or 0."""
    decisions = [bool(item) for item in decisions]
    for length in range(2, longest + 1):
        tail = decisions[-2 * length:]
        if len(tail) == 2 * length and tail[:length] == tail[length:] and any(tail) \
                and not all(tail):
            return length
    return 0


def agreement_pct(t_transistors, t_model):
    """Model against transistors, percent of the transistor time."""
    if not (np.isfinite(t_transistors) and np.isfinite(t_model)):
        raise MeasureError("a return time is not a number")
    if not t_transistors > 0 or t_model < 0:
        raise MeasureError("the transistor return time must be positive")
    return 100 * abs(t_transistors - t_model) / t_transistors


def trajectory(time, ref_edges, ring_start, code_bits, early, ring_phase, level):
    """Decisions, codes and ring phase from the first decision on."""
    first = first_decision(ref_edges, ring_start)
    edges = np.asarray(ref_edges, dtype=float)[first:]
    edges = edges[edges + DECISION_SAMPLE < time[-1]]
    if edges.size < 3:
        raise MeasureError("fewer than three decisions in the run")
    codes = read_code(time, code_bits, edges - CODE_SAMPLE, level)
    decided = sample(time, early, edges[:-1] + DECISION_SAMPLE)
    if np.any(np.abs(decided - level) < 0.2 * level):
        raise MeasureError("early is between levels at a sample instant")
    return {"edges": edges[:-1], "codes": codes, "early": decided > level,
            "phase": ring_phase(edges[0])}


def start_high(target, frequency, reference, reference_frequency, span=3 * TREF,
               lag=START_LAG, limits=HIGH_RANGE):
    """Reference high time that puts the first decision at ring phase target.

    The ring runs at frequency from lag after the falling edge that
    starts it until the first decision, span after the rising edge before
    that falling edge. reference is (high time, phase) of a start at
    reference_frequency. Of the solutions one ring period apart, the one
    nearest the middle of limits is taken.
    """
    if not (frequency > 0 and reference_frequency > 0):
        raise MeasureError("ring frequencies must be positive")
    high, phase = reference
    turns = target - phase + reference_frequency * (span - high - lag)
    base = span - lag - turns / frequency
    middle = sum(limits) / 2
    chosen = base + np.round((middle - base) * frequency) / frequency
    if not limits[0] <= chosen <= limits[1]:
        raise MeasureError(f"no high time within {limits} for phase {target:.3f}")
    return float(chosen)


def decode(wave, names, instant, level):
    """Binary value of lines (most significant first) at an instant."""
    return int(read_code(wave["time"], [wave[name] for name in names], instant, level)[0])


def period_table(wave, level, first, periods, preset_sign, ratio=N):
    """One row a reference period from the first rising ref_clk edge at or after first.

    Period k runs between rising ref_clk edges k and k+1. Its decision is
    early as ctrl takes it on the next falling ref_clk edge, and its change
    is the integral code on the lines at edge k+2 less that at edge k+1.
    The kick is the share of period k+1 in which a proportional line at the
    ring is loaded. preset_sign is +1 for a preset slow of lock (a code too
    high), which only late decisions, falling codes and no kick reduce.
    """
    for name in ("time", "ref_clk", "ck_loop", "early", *BAND_LINES, *CODE_LINES, *GAIN_LINES,
                 *KICK_LINES):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    if preset_sign not in (1, -1):
        raise MeasureError("preset_sign must be +1 or -1")
    time = wave["time"]
    refs = crossings(time, wave["ref_clk"], level, "rise")
    refs = refs[refs >= first]
    ref_falls = crossings(time, wave["ref_clk"], level, "fall")
    ring = crossings(time, wave["ck_loop"], level, "rise")
    if refs.size < periods + 2:
        raise MeasureError(f"{refs.size} reference edges after {first:.4g} s, "
                           f"{periods + 2} needed")

    loaded = np.any([wave[name] < level for name in KICK_LINES], axis=0)
    rows = []
    for k in range(periods):
        start, stop, after = refs[k], refs[k + 1], refs[k + 2]
        falls = ref_falls[ref_falls > stop]
        if falls.size == 0 or falls[0] > after:
            raise MeasureError(f"no falling ref_clk edge after the edge at {stop:.4g} s")
        code = decode(wave, CODE_LINES, stop, level)
        rows.append({
            "start": float(start),
            "edges": int(np.count_nonzero((ring > start) & (ring <= stop))),
            "error_pct": 100 * (cycles_between(ring, start, stop) / ratio - 1),
            "early": bool(sample(time, wave["early"], falls[0])[0] > level),
            "band": decode(wave, BAND_LINES, stop, level),
            "code": code,
            "change": decode(wave, CODE_LINES, after, level) - code,
            "pgain": decode(wave, GAIN_LINES, stop, level),
            "kick": kick_share(wave, level, stop, after, loaded),
        })

    # Every correction must reduce the preset error: the integral moves
    # against its sign, and the kick, which adds load, only for a fast one.
    for row in rows:
        follows = row["change"] == 0 or (row["change"] > 0) == row["early"]
        reduces = row["change"] == 0 or np.sign(row["change"]) == -preset_sign
        kick_ok = row["kick"] < 0.5 or preset_sign < 0
        row["ok"] = row["edges"] == ratio and follows and reduces and kick_ok
    return rows


def lock_ok(rows):
    if not rows:
        raise MeasureError("no periods")
    if len({row["band"] for row in rows}) != 1 or len({row["pgain"] for row in rows}) != 1:
        return 0
    return int(all(row["ok"] for row in rows))


def kick_share(wave, level, start, stop, loaded=None):
    """Share of start to stop in which a proportional line at the ring is loaded."""
    for name in ("time", *KICK_LINES):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    time = wave["time"]
    if loaded is None:
        loaded = np.any([wave[name] < level for name in KICK_LINES], axis=0)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the kick window")
    span = np.diff(time[inside])
    return float(np.sum(span * loaded[inside][1:]) / np.sum(span))


def dither_pp(edges, start, stop, least=10):
    """Peak-to-peak deviation of the ring periods whose both edges lie in start to stop."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} ring cycles in the window, {least} needed")
    return float(np.ptp(np.diff(edges)))


def edge_moves(codes, early, step, kick, preset):
    """Integral moves, in quarter units, beyond those the decisions explain.

    codes are the codes sent before each decision, the first of them the
    preset without a kick, and early the decisions. A move is a cycle that
    the edge count saw gained or lost.
    """
    codes = np.asarray(codes, dtype=int)
    early = np.asarray(early, dtype=bool)
    if codes.size != early.size + 1 or codes.size < 2:
        raise MeasureError("one code more than decisions is needed")
    if codes[0] != preset:
        raise MeasureError(f"code {codes[0]} before the first decision, {preset} preset")
    sign = np.where(early, 1, -1)
    expected = preset + np.cumsum(sign * step) + sign * 4 * kick
    return np.diff(np.concatenate([[0], codes[1:] - expected]))


# ----------------------------------------------------------------------
# Ring fit near the lock code
# ----------------------------------------------------------------------

def band_estimate(bands, periods, period):
    """Band, as a real number, whose period is the one given.

    A parabola is laid through three held bands, because the period
    grows a little faster than linearly with the band.
    """
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.size != 3 or periods.shape != bands.shape or not np.all(np.isfinite(periods)):
        raise MeasureError("three held bands with a period each are needed")
    if np.any(np.diff(periods) <= 0) or np.any(np.diff(bands) <= 0):
        raise MeasureError("ring period does not grow with band")
    if not periods[0] <= period <= periods[-1]:
        raise MeasureError(f"{1e12 * period:.1f} ps lies outside the held bands "
                           f"({1e12 * periods[0]:.1f} to {1e12 * periods[-1]:.1f} ps)")
    curve = np.polyfit(bands, periods, 2)
    curve[-1] -= period
    roots = [root.real for root in np.roots(curve)
             if abs(root.imag) < 1e-9 and bands[0] - 1e-9 <= root.real <= bands[-1] + 1e-9]
    if len(roots) != 1:
        raise MeasureError("the band parabola does not cross the period once")
    return float(roots[0])


def measure_local(work, vdd):
    """Held periods at the band of N = 10 and its neighbours, with the loads."""
    period = 1 / (N * FREF)
    holds = [model_bench.hold(band, LOCATE_FINE, vdd, model_bench.survey_estimate(band),
                              LOCATE_HOLD) for band in LOCATE_BANDS]
    deck, windows = model_bench.prepare_ring("ring_locate", holds, work, resistors=False)
    seconds = model_bench.run_pair([(deck, work)])
    located = model_bench.read_ring(deck, windows)
    for band, value in zip(LOCATE_BANDS, located):
        print(f"locate band {band:3d} fine {LOCATE_FINE}: {1e-6 / value:8.2f} MHz")
    estimate = band_estimate(LOCATE_BANDS, located, period)
    centre = int(np.clip(round(estimate), 1, 126))

    def guess(band, fine):
        return 1 / (period * (1 + (band - estimate) * 0.02 + 0.0007 * (fine - LOCATE_FINE)))

    grid_holds = [model_bench.hold(centre, fine, vdd, guess(centre, fine), LOCAL_HOLD)
                  for fine in LOCAL_FINE]
    grid_holds += [model_bench.hold(band, fine, vdd, guess(band, fine), LOCAL_HOLD)
                   for band in (centre - 1, centre + 1) for fine in SIDE_FINE]

    # The load runs follow their own unloaded run, as in the model bench,
    # because the dither load moves the period by about a picosecond.
    load_holds = [model_bench.hold(centre, 64, vdd, guess(centre, 64), model_bench.LOAD_HOLD,
                                   prop=prop, dith=dith)
                  for prop, dith in ((False, False), (True, False), (False, True))]
    deck, windows = model_bench.prepare_ring("ring_local", grid_holds + load_holds, work,
                                             resistors=False)
    seconds += model_bench.run_pair([(deck, work)])
    periods = model_bench.read_ring(deck, windows)
    grid = [(item["band"], item["fine"], value)
            for item, value in zip(grid_holds, periods[:len(grid_holds)])]
    loads = dict(zip(("unloaded", "prop", "dith"), periods[len(grid_holds):]), band=centre)
    print(f"band estimate {estimate:.2f} for {1e-6 / period:.0f} MHz, band {centre} held at "
          f"{len(LOCAL_FINE)} fine codes and its neighbours at {len(SIDE_FINE)}")
    return grid, loads, seconds


def fit_local(work, vdd, grid, loads):
    """Period law through the local grid, written for the model ring.

    The extended law is fitted, so that the band's curvature seen at the
    neighbours does not tilt the line through the band that the loop runs
    on. The run holds the corner's supply, so the supply terms are set to
    zero.
    """
    params = fit_codes(grid, extended=True)
    params.update(vnom=vdd, kv=0.0, kv2=0.0)
    model_bench.add_load_weights(params, loads)
    worst = 0.0
    for band, fine, period in grid:
        error = law_period(params, band, fine, vdd) / period - 1
        worst = max(worst, abs(error))
        print(f"fit band {band:3.0f} fine {fine:3.0f}: {period * 1e12:8.2f} ps, "
              f"law {100 * error:+.3f} %")
    print(f"local ring law (largest residual {100 * worst:.3f} %): t0 {params['t0'] * 1e12:.3f} ps, "
          f"tb {params['tb'] * 1e12:.4f} ps, tb2 {params['tb2'] * 1e15:.4f} fs, "
          f"tf {params['tf'] * 1e12:.4f} ps, tfb {params['tfb'] * 1e15:.4f} fs, "
          f"wp {params['wp']:.4f}, wd {params['wd']:.4f}")

    names = ("t0", "tb", "tb2", "tf", "tfb", "kv", "kv2", "vnom", "wp", "wd")
    text = ["* ring model parameters fitted by the loop bench"]
    text += [f".param ring_{name:<5s} = {params[name]:.6e}" for name in names]
    (work / "ring_params.inc").write_text("\n".join(text) + "\n")
    return params


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

WAKE = 131e-9


def start_rows(band, fine, control):
    """Register rows of a start: reset, presets and control word in standby, then the wake.

    The controller leaves reset with run set and starts the ring on the
    first falling edge that sees the wake, so the control word is taken
    in standby and the wake comes just after the rising edge that takes
    it, well before the falling edge for any high time of 9 to 12 ns.
    """
    return [(0.0, 0, 1, None), (12e-9, 1, 1, None), (61e-9, 1, 1, (0, N)),
            (81e-9, 1, 1, (2, band)), (101e-9, 1, 1, (3, fine)),
            (121e-9, 1, 1, (1, control)), (WAKE, 1, 0, None)]


def register_writes(path, rows):
    """d_source file of (time, rst_n, standby, (address, data) or None) rows."""
    lines = ["* register writes of the loop bench",
             "* time rst_n standby reg_we reg_addr[2:0] reg_wdata[7:0]"]
    for time, reset, standby, write in rows:
        address, data = write if write else (0, 0)
        bits = [reset, standby, int(write is not None)]
        bits += [(address >> bit) & 1 for bit in (2, 1, 0)]
        bits += [(data >> bit) & 1 for bit in range(7, -1, -1)]
        lines.append(f"{time * 1e9:g}n " + " ".join(f"{bit}s" for bit in bits))
    Path(path).write_text("\n".join(lines) + "\n")


def first_edge(high):
    """First decision edge of a start, three reference periods after the rising
    edge before the falling edge that starts the ring.

    The controller presents the start's codes on the first falling edge after
    the wake and raises ring_en on the next.
    """
    codes_given = REF_DELAY + high + TREF * np.ceil((WAKE - REF_DELAY - high) / TREF)
    ring_start = codes_given + TREF
    return ring_start - high + 3 * TREF


def build_ctrl(work):
    target = work / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "jiastride_ctrl_cosim", "-o",
               str(target), str(RTL / "jiastride_ctrl.sv"), str(RTL / "jiastride_ctrl_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def prepare_transistors(name, work, rows, high, stop, ctrl):
    register_writes(work / f"{name}_regs.txt", rows)
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "analog": str(ROOT / "spice" / "jiastride_analog.spice"),
              "writes": str(work / f"{name}_regs.txt"), "ctrl": str(ctrl),
              "ref_high": f"{high:.4e}", "stop": f"{stop:.4e}", "wave": f"{name}_wave.txt"}
    deck = work / f"{name}.sp"
    deck.write_text(fill_template(ROOT / "benches" / "loop.sp", fields, BenchError))
    return deck, work


def model_program(band, fine):
    program = Program()
    program.levels(rst_n=0, standby=1)
    program.wait(2)
    program.levels(standby=1)
    program.wait(2)
    program.write(0, N)
    program.write(2, band)
    program.write(3, fine)
    program.write(1, CONTROL)
    program.levels()
    program.wait(SETTLE + 2 + MODEL_PERIODS)
    program.add(0, 0)
    return program


def prepare_model(name, band, fine, work, build, vdd, high):
    """Model deck with the reference high time given and the decisions saved."""
    deck, case = model_bench.prepare_loop(name, model_program(band, fine), work, build, vdd)
    text = deck.read_text()
    replacements = (("{tref/2 - 100p}", f"{high - 100e-12:.5e}", 1),
                    ("v(range_err) v(done)", "v(range_err) v(done) v(early)", 2))
    for old, new, count in replacements:
        if text.count(old) != count:
            raise BenchError(f"loop_bench.sp no longer holds '{old}' as the bench expects")
        text = text.replace(old, new)
    deck.write_text(text)
    return deck, case


# ----------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------

def read_transistors(wave, vdd, start):
    """Trajectory of a transistor run from the start whose ring or restart is at start."""
    level = vdd / 2
    time = wave["time"]
    ring_edges = crossings(time, wave["ck_loop"], level, "rise")
    bits = [wave[name] for name in CODE_LINES]
    band = read_code(time, [wave[name] for name in BAND_LINES], time[-1], level)
    result = trajectory(time, crossings(time, wave["ref_clk"], level, "rise"), start, bits,
                        wave["early"], lambda at: phase_from_edges(ring_edges, at), level)
    result["band"] = int(band[0])
    result["cycles"] = (ring_edges, np.arange(ring_edges.size, dtype=float))
    return result


def ring_start(wave, vdd):
    rises = crossings(wave["time"], wave["ring_en"], vdd / 2, "rise")
    if rises.size != 1:
        raise BenchError(f"ring_en rose {rises.size} times")
    return float(rises[0])


def read_model(case, vdd):
    wave = read_wrdata(case / "wave.txt")
    level = vdd / 2
    time = wave["time"]
    if wave["done"][-1] < level:
        raise BenchError(f"{case.name}: the program did not finish")
    started = crossings(time, wave["ring_en"], level, "rise")
    if started.size != 1:
        raise BenchError(f"{case.name}: ring_en rose {started.size} times")
    ref_edges = np.arange(0.0, time[-1], TREF) + MODEL_REF_EDGE
    bits = [wave[f"int{bit}"] for bit in range(6, -1, -1)] + [wave["frac1"], wave["frac0"]]
    band = read_code(time, [wave[f"band{bit}"] for bit in range(6, -1, -1)], time[-1], level)
    result = trajectory(time, ref_edges, started[0], bits, wave["early"],
                        lambda at: float(sample(time, wave["nring#phase"], at)[0] % 1), level)
    result["band"] = int(band[0])
    first = result["edges"][0]
    turns = sample(time, wave["nring#phase"], [first - TREF, first])
    result["frequency"] = float(np.diff(turns)[0] / TREF)
    result["cycles"] = (time, wave["nring#phase"])
    return result


def matched_high(model, transistors, high):
    """Model reference high time that puts its first decision at the transistors' phase.

    A later falling edge starts the ring later, and the phase at the
    first decision falls by the delay times the ring frequency.
    """
    if not model["frequency"] > 0:
        raise MeasureError("the model ring does not run before the first decision")
    difference = (model["phase"] - transistors["phase"] + 0.5) % 1 - 0.5
    return high + difference / model["frequency"]


def judged(label, run, band, fine, count=DECISIONS):
    """Return time over the first count periods of a run, with its band and
    first code checked against the presets."""
    if run["early"].size < count:
        raise BenchError(f"{run['early'].size} decisions, {count} needed")
    early = run["early"][:count]
    if run["band"] != band:
        raise BenchError(f"band {run['band']} at the ring, {band} preset")
    moves = edge_moves(run["codes"][:count + 1], early, STEP_QUARTERS, KICK_UNITS, 4 * fine)
    first = run["edges"][0]
    middles, frequencies = window_means(*run["cycles"], first, first + count * TREF,
                                        WINDOW * TREF)
    cycle = limit_cycle(early)
    print(f"{label}: ring phase {run['phase']:.3f} cycle at the first decision, codes sent "
          + " ".join(str(code) for code in run["codes"][:count + 1]))
    print(f"{label}: decisions " + "".join("E" if item else "L" for item in early) +
          (f", the last {2 * cycle} repeat every {cycle}" if cycle else ", no repeat at the end"))
    if np.any(moves):
        print(f"{label}: edge-count moves of the integral, quarter units, "
              + " ".join(f"{move:+d}" for move in moves))
    at_edges = np.round((middles - WINDOW * TREF / 2) / TREF, 6)
    whole = np.nonzero(at_edges == np.round(at_edges))[0]
    print(f"{label}: mean over {WINDOW} periods from each decision, % " +
          " ".join(f"{100 * (frequencies[index] / (N * FREF) - 1):+.2f}" for index in whole))
    if cycle and WINDOW % cycle:
        raise BenchError(f"a limit cycle of {cycle} periods does not divide the "
                         f"{WINDOW}-period window")
    time, floor = return_time(middles, frequencies, N * FREF)
    if floor:
        print(f"{label}: within {100 * TOLERANCE:g} % from the first window, so the time is "
              "that window's middle")
    return time, floor


def single_changes(wave, level):
    changes = code_changes(wave, level, BAND_LINES + CODE_LINES + GAIN_LINES + ["upd"])
    if changes > 1:
        raise BenchError(f"the code at the core changed {changes} times in one reference period")


def limit_figures(wave, vdd, restart):
    """Dither of the slow gear's last periods before the restart."""
    level = vdd / 2
    single_changes(wave, level)
    time = wave["time"]
    ring = crossings(time, wave["ck_loop"], level, "rise")
    start = ring_start(wave, vdd)
    limit = trajectory(time, crossings(time, wave["ref_clk"], level, "rise"), start,
                       [wave[name] for name in CODE_LINES], wave["early"],
                       lambda at: phase_from_edges(ring, at), level)
    decided = limit["early"][limit["edges"] < restart]
    print(f"limit: ring phase {limit['phase']:.3f} cycle at the first decision, slow-gear "
          "decisions " + "".join("E" if item else "L" for item in decided) + ", codes sent "
          + " ".join(str(code) for code in limit["codes"][:decided.size + 1]))

    window = (restart - DITHER_PERIODS * TREF, restart)
    kicked = kick_share(wave, level, *window)
    figure = dither_pp(ring, *window)
    print(f"limit: dither window {1e9 * window[0]:.2f} to {1e9 * window[1]:.2f} ns, "
          f"{1e12 * figure:.2f} ps, kick loaded {100 * kicked:.0f} % of it")
    if kicked == 0:
        raise BenchError("the dither window holds no proportional kick")
    return figure


def table_figures(wave, vdd, first, lock_fine):
    """lock_ok of the ten periods from a wake four units slow of the lock code."""
    level = vdd / 2
    single_changes(wave, level)
    ring = crossings(wave["time"], wave["ck_loop"], level, "rise")
    rows = period_table(wave, level, first - 1e-9, TABLE_PERIODS, 1)
    if rows[0]["code"] != 4 * (lock_fine + TABLE_OFFSET):
        raise BenchError(f"code {rows[0]['code']} at the table's first decision, "
                         f"{4 * (lock_fine + TABLE_OFFSET)} preset")
    print("period  start ns  edges  error %   decision  code   change  pgain  kick   ok")
    for index, row in enumerate(rows, 1):
        print(f"{index:6d}  {row['start'] * 1e9:8.2f}  {row['edges']:5d}  {row['error_pct']:+7.4f}  "
              f"{'early' if row['early'] else 'late':>8s}  {row['code'] / 4:6.2f}  "
              f"{row['change'] / 4:+6.2f}  {row['pgain']:5d}  {row['kick']:4.2f}  "
              f"{'yes' if row['ok'] else 'no'}")
    ring_phase = phase_from_edges(ring, rows[1]["start"])
    print(f"table: ring phase {ring_phase:.3f} cycle at the table's first decision")
    return lock_ok(rows)


def core_lock(run, params, band, vdd, periods=WINDOW, count=DECISIONS):
    """Fine code, with its fraction, at which the core runs at N times the reference.

    The mean ring frequency of the last periods of a run whose decisions
    there are all late, so that the kick stands, is moved to the target
    along the law's local slope from the mean code sent.
    """
    early = run["early"][:count]
    if early.size < count or np.any(early[-periods:]):
        raise MeasureError("the last periods of the return run are not all late")
    stop = run["edges"][0] + count * TREF
    cycles = ring_cycles(*run["cycles"], [stop - periods * TREF, stop])
    frequency = float(np.diff(cycles)[0] / (periods * TREF))
    code = float(np.mean(run["codes"][count - periods:count + 1]))
    slope = (law_frequency(params, band, int(round(code)) + 2, vdd)
             - law_frequency(params, band, int(round(code)) - 2, vdd)) / 4
    if not slope < 0:
        raise MeasureError("the law's frequency does not fall with the code")
    return (code + (N * FREF - frequency) / slope) / 4


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    begin = monotonic()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in REFERENCE:
        raise BenchError(f"no reference start for the corner {corner}")
    kit_spiceinit(work)

    # One ngspice process at a time, because signoff counts the bench as one core.
    os.environ["MODEL_BENCH_JOBS"] = "1"

    # ring fit and lock code
    grid, loads, ring_seconds = measure_local(work, vdd)
    params = fit_local(work, vdd, grid, loads)
    bands = sorted({int(row[0]) for row in grid})
    try:
        band, lock_fine = codes_for(params, N * FREF, vdd, bands=range(bands[0], bands[-1] + 1))
    except MeasureError as error:
        raise BenchError(f"N = {N} falls outside the held bands {bands[0]} to {bands[-1]}") from error
    fine = lock_fine + OFFSET
    if fine > 127 or lock_fine < 0:
        raise BenchError(f"the preset fine code {fine} is outside the array")
    offset_frequency = law_frequency(params, band, 4 * fine, vdd)
    start_error = offset_frequency / (N * FREF) - 1
    print(f"N = {N}: lock code band {band} fine {lock_fine}, return run from fine {fine} "
          f"({100 * start_error:+.3f} % by the law)")
    if abs(start_error) <= TOLERANCE:
        raise BenchError("the preset already lies within the tolerance")

    # return run on transistors, and the model at the same reference
    return_high = start_high(RETURN_PHASE[corner], offset_frequency, REFERENCE[corner],
                             offset_frequency)
    print(f"return run: reference high time {1e9 * return_high:.3f} ns for ring phase "
          f"{RETURN_PHASE[corner]:.2f} at the first decision")
    ctrl = build_ctrl(work)
    build = model_bench.build_loop(work)
    return_stop = first_edge(return_high) + DECISIONS * TREF + DECISION_SAMPLE + 1e-9
    returned = prepare_transistors("return", work, start_rows(band, fine, CONTROL), return_high,
                                   return_stop, ctrl)
    trial = prepare_model("trial", band, fine, work, build, vdd, return_high)
    seconds = model_bench.run_pair([returned, trial])
    wave = read_wrdata(work / "return_wave.txt")
    ours = read_transistors(wave, vdd, ring_start(wave, vdd))
    first = read_model(trial[1], vdd)

    # The core's own lock code, from the return run's last periods, sets the
    # limit run, because the ring deck misses the loads of the other blocks.
    core_fine = core_lock(ours, params, band, vdd)
    lock_code = int(round(core_fine))
    limit_high = start_high(LOCK_PHASE[corner], law_frequency(params, band, 4 * lock_code, vdd),
                            (return_high, ours["phase"]), offset_frequency)
    print(f"core lock code fine {core_fine:.2f} ({core_fine - lock_fine:+.2f} units from the "
          f"law), limit run from fine {lock_code}, reference high time {1e9 * limit_high:.3f} ns")
    # The limit run stops just after its restart. The ten table periods
    # start from a wake of their own in a deck beside it, so the two
    # decks of the bench's longest stage run at once.
    restart = first_edge(limit_high) + LIMIT_PERIODS * TREF
    limit_rows = start_rows(band, lock_code, LIMIT_CONTROL) + [
        (restart - 29e-9, 1, 0, (3, lock_code + TABLE_OFFSET)),
        (restart - 9e-9, 1, 0, (1, LIMIT_CONTROL)), (restart + 1e-9, 1, 0, None)]
    limit_stop = restart + DECISION_SAMPLE + 1e-9
    limit = prepare_transistors("limit", work, limit_rows, limit_high, limit_stop, ctrl)
    # The table's first period ends on the wake's first decision.
    table_first = first_edge(limit_high) - TREF
    table_stop = table_first + (TABLE_PERIODS + 1) * TREF + DECISION_SAMPLE + 1e-9
    table = prepare_transistors("table", work,
                                start_rows(band, lock_code + TABLE_OFFSET, LIMIT_CONTROL),
                                limit_high, table_stop, ctrl)
    seconds += sum(run_decks([limit, table], 2, BenchError, background=False))

    # model again from the transistors' phase at the first decision
    matched_time = matched_high(first, ours, return_high)
    matched = prepare_model("matched", band, fine, work, build, vdd, matched_time)
    seconds += model_bench.run_pair([matched])
    model = read_model(matched[1], vdd)

    # Each figure is judged before any can stop the bench.
    figures, failures = {}, []
    try:
        dither = limit_figures(read_wrdata(work / "limit_wave.txt"), vdd, restart)
        figures["dither_pp_ps"] = 1e12 * dither
    except (MeasureError, BenchError) as error:
        failures.append(f"limit run: {error}")
    try:
        figures["lock_ok"] = table_figures(read_wrdata(work / "table_wave.txt"), vdd,
                                           table_first, lock_code)
    except (MeasureError, BenchError) as error:
        failures.append(f"table run: {error}")

    shift = (model["phase"] - ours["phase"] + 0.5) % 1 - 0.5
    print(f"first decision at ring phase {ours['phase']:.3f} cycle on transistors, "
          f"{first['phase']:.3f} on the model, {model['phase']:.3f} with its reference "
          f"high for {1e9 * matched_time:.3f} ns")
    times, floors = {}, {}
    if abs(shift) > PHASE_TOLERANCE:
        failures.append(f"model phase {model['phase']:.3f} against {ours['phase']:.3f} cycle "
                        "at the first decision")
    for label, run in (("model", model), ("transistors", ours)):
        try:
            times[label], floors[label] = judged(label, run, band, fine)
            print(f"t_{label}_us = {1e6 * times[label]:.4f}")
        except (MeasureError, BenchError) as error:
            failures.append(f"{label}: {error}")
    if len(times) == 2 and abs(shift) <= PHASE_TOLERANCE:
        if all(floors.values()):
            failures.append("both runs return within their first window, so the return time "
                            "is not resolved")
        else:
            figures["agreement_pct"] = agreement_pct(times["transistors"], times["model"])

    print(f"ring runs {ring_seconds:.0f} s, loop runs {seconds:.0f} s of ngspice, "
          f"bench {monotonic() - begin:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "lock_ok" else f"{name} = {value:.3f}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
