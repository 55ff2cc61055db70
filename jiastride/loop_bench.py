# ----------------------------------------------------------------------
# loop_bench.py  model against transistors, widest gear held
# ----------------------------------------------------------------------
"""Command bench `loop`.

The ring is fitted near the lock code of N = 10, and the loop starts
from that code plus ten fine steps, in the widest gear held, once on the
fitted model and once on transistors, from the same ring phase at the
first decision.

The ring's start-up, until retime has loaded the presets, differs
between the two, so the model is run twice. Its second run moves the
reference's falling edge, on which the controller starts the ring, by
the phase difference of the first run, at most half a ring period.

Both runs are judged by the ring's own mean frequency over a window of
whole limit cycles of the gear, from the ring's rising edges on
transistors and from its phase in the model. The phase returns at the
end of every limit cycle, so such a window carries no dither once the
loop has settled. Each mean is placed at the middle of its window.
"""

import os
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from jiastride import model_bench
from jiastride.kit import fill_template, kit_spiceinit
from jiastride.measure import MeasureError, crossings, read_wrdata
from jiastride.model_bench import BenchError, Program
from jiastride.model_fit import codes_for, fit_codes, law_period, load_weight, PROP_QUARTERS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

TREF = 20e-9
FREF = 50e6
N = 10
OFFSET = 10                 # fine steps slow of the lock code
GEAR = 0
CONTROL = 0x01 | 0x02 | (GEAR << 2) | 0x20     # run, preset, gear, gear held
SETTLE = 2                  # periods of the preset state after the start
TOLERANCE = 0.003
PHASE_TOLERANCE = 0.02      # ring cycles

# Judged windows
LIMIT_CYCLE = 6             # periods of the gear's limit cycle at N = 10
WINDOW = LIMIT_CYCLE        # periods in each mean
WINDOW_STEP = 0.25e-9       # between window starts
HOLD = 2                    # periods judged after a return

# Local ring fit
LOCATE_BANDS = (0, 32, 64)
LOCATE_FINE = 64
LOCATE_HOLD = (5, 1.0)      # cycles held, cycles dropped at the start
LOCAL_FINE = (16, 40, 64, 88, 112)      # at the band of the estimate
SIDE_FINE = (40, 88)                    # at the bands either side
LOCAL_HOLD = (6, 2.0)

# Runs
DECISIONS = 14              # judged in both runs
MODEL_PERIODS = DECISIONS + 4
# The reference's high time sets the ring phase at the first decision.
# At every corner it places that decision near 0.18 cycle on transistors,
# about 0.4 cycle behind the lock phase, so that the first decisions are
# late, as the offset asks, and the ring must gain that much before it
# returns. Nearer the detector's wrap the edge count's sample falls on a
# rising ring edge, and from a smaller lag the loop returns within one
# window.
REF_HIGH = {"typ": 9.92e-9, "slow": 11.21e-9, "fast": 10.50e-9}
REF_DELAY = 10e-9           # first transistor reference edge
MODEL_REF_EDGE = 50e-12     # middle of the model reference's rising edge
CODE_SAMPLE = 2e-9          # before the decision edge
DECISION_SAMPLE = 5e-9      # after the decision edge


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
    deck, windows = model_bench.prepare_ring("ring_locate", holds, work)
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
    deck, windows = model_bench.prepare_ring("ring_local", grid_holds + load_holds, work)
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
    params["wp"] = load_weight(params, loads["band"], loads["unloaded"], loads["prop"],
                               PROP_QUARTERS)
    params["wd"] = load_weight(params, loads["band"], loads["unloaded"], loads["dith"], 1)
    if params["wp"] <= 0 or params["wd"] <= 0:
        raise BenchError(f"a load weight is not positive (wp {params['wp']:.4g}, "
                         f"wd {params['wd']:.4g})")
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
# Runs
# ----------------------------------------------------------------------

def register_writes(path, band, fine):
    """d_source file: reset, presets and control word in standby, then the wake.

    The controller leaves reset with run set and starts the ring on the
    first falling edge that sees the wake, so the control word is taken
    in standby and the wake comes just after the rising edge that takes
    it, well before the falling edge for any high time of 9 to 12 ns.
    Returns the wake time.
    """
    rows = [(0.0, 0, 1, None), (12e-9, 1, 1, None), (61e-9, 1, 1, (0, N)),
            (81e-9, 1, 1, (2, band)), (101e-9, 1, 1, (3, fine)),
            (121e-9, 1, 1, (1, CONTROL)), (131e-9, 1, 0, None)]
    lines = ["* register writes of the loop bench",
             "* time rst_n standby reg_we reg_addr[2:0] reg_wdata[7:0]"]
    for time, reset, standby, write in rows:
        address, data = write if write else (0, 0)
        bits = [reset, standby, int(write is not None)]
        bits += [(address >> bit) & 1 for bit in (2, 1, 0)]
        bits += [(data >> bit) & 1 for bit in range(7, -1, -1)]
        lines.append(f"{time * 1e9:g}n " + " ".join(f"{bit}s" for bit in bits))
    Path(path).write_text("\n".join(lines) + "\n")
    return rows[-1][0]


def build_ctrl(work):
    target = work / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "jiastride_ctrl_cosim", "-o",
               str(target), str(RTL / "jiastride_ctrl.sv"), str(RTL / "jiastride_ctrl_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def prepare_transistors(work, band, fine, high):
    wake = register_writes(work / "loop_regs.txt", band, fine)

    # The ring starts on the first falling edge after the wake and the
    # divider restarts on the rising edge after that.
    ring_start = REF_DELAY + high + TREF * np.ceil((wake - REF_DELAY - high) / TREF)
    restart = ring_start - high + TREF
    stop = restart + (SETTLE + DECISIONS) * TREF + DECISION_SAMPLE + 1e-9
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "analog": str(ROOT / "spice" / "jiastride_analog.spice"),
              "writes": str(work / "loop_regs.txt"), "ctrl": str(build_ctrl(work)),
              "ref_high": f"{high:.4e}", "stop": f"{stop:.4e}", "wave": "loop_wave.txt"}
    text = fill_template(ROOT / "benches" / "loop.sp", fields, BenchError)
    deck = work / "loop_transistors.sp"
    deck.write_text(text)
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


def read_transistors(work, vdd):
    wave = read_wrdata(work / "loop_wave.txt")
    level = vdd / 2
    time = wave["time"]
    ring_start = crossings(time, wave["ring_en"], level, "rise")
    if ring_start.size != 1:
        raise BenchError(f"ring_en rose {ring_start.size} times")
    ring_edges = crossings(time, wave["ck_loop"], level, "rise")
    bits = [wave[f"fi{bit}"] for bit in range(6, -1, -1)] + [wave["fr1"], wave["fr0"]]
    band = read_code(time, [wave[f"bi{bit}"] for bit in range(6, -1, -1)], time[-1], level)
    result = trajectory(time, crossings(time, wave["ref_clk"], level, "rise"), ring_start[0],
                        bits, wave["early"], lambda at: phase_from_edges(ring_edges, at), level)
    result["band"] = int(band[0])
    result["cycles"] = (ring_edges, np.arange(ring_edges.size, dtype=float))
    return result


def read_model(case, vdd):
    wave = read_wrdata(case / "wave.txt")
    level = vdd / 2
    time = wave["time"]
    if wave["done"][-1] < level:
        raise BenchError(f"{case.name}: the program did not finish")
    ring_start = crossings(time, wave["ring_en"], level, "rise")
    if ring_start.size != 1:
        raise BenchError(f"{case.name}: ring_en rose {ring_start.size} times")
    ref_edges = np.arange(0.0, time[-1], TREF) + MODEL_REF_EDGE
    bits = [wave[f"int{bit}"] for bit in range(6, -1, -1)] + [wave["frac1"], wave["frac0"]]
    band = read_code(time, [wave[f"band{bit}"] for bit in range(6, -1, -1)], time[-1], level)
    result = trajectory(time, ref_edges, ring_start[0], bits, wave["early"],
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
    if run["codes"][0] != 4 * fine:
        raise BenchError(f"code {run['codes'][0]} before the first decision, "
                         f"{4 * fine} preset")
    first = run["edges"][0]
    middles, frequencies = window_means(*run["cycles"], first, first + count * TREF,
                                        WINDOW * TREF)
    cycle = limit_cycle(early)
    print(f"{label}: ring phase {run['phase']:.3f} cycle at the first decision, codes sent "
          + " ".join(str(code) for code in run["codes"][:count + 1]))
    print(f"{label}: decisions " + "".join("E" if item else "L" for item in early) +
          (f", the last {2 * cycle} repeat every {cycle}" if cycle else ", no repeat at the end"))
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
    if corner not in REF_HIGH:
        raise BenchError(f"no reference high time for the corner {corner}")
    high = REF_HIGH[corner]
    kit_spiceinit(work)

    # ring fit and lock code
    grid, loads, ring_seconds = measure_local(work, vdd)
    params = fit_local(work, vdd, grid, loads)
    bands = sorted({int(row[0]) for row in grid})
    band, lock_fine = codes_for(params, N * FREF, vdd)
    if not bands[0] <= band <= bands[-1]:
        raise BenchError(f"N = {N} falls on band {band}, outside the held bands")
    fine = lock_fine + OFFSET
    if fine > 127:
        raise BenchError(f"the preset fine code {fine} is outside the array")
    start_error = law_frequency(params, band, 4 * fine, vdd) / (N * FREF) - 1
    print(f"N = {N}: lock code band {band} fine {lock_fine}, preset fine {fine} "
          f"({100 * start_error:+.3f} % by the law)")
    if abs(start_error) <= TOLERANCE:
        raise BenchError("the preset already lies within the tolerance")

    # transistors, and the model at the same reference
    build = model_bench.build_loop(work)
    transistors = prepare_transistors(work, band, fine, high)
    trial = prepare_model("trial", band, fine, work, build, vdd, high)
    loop_seconds = model_bench.run_pair([transistors, trial])
    ours = read_transistors(work, vdd)
    first = read_model(trial[1], vdd)

    # model again from the transistors' phase at the first decision
    matched_time = matched_high(first, ours, high)
    matched = prepare_model("matched", band, fine, work, build, vdd, matched_time)
    loop_seconds += model_bench.run_pair([matched])
    model = read_model(matched[1], vdd)
    shift = (model["phase"] - ours["phase"] + 0.5) % 1 - 0.5
    print(f"first decision at ring phase {ours['phase']:.3f} cycle on transistors, "
          f"{first['phase']:.3f} on the model, {model['phase']:.3f} with its reference high "
          f"for {1e9 * matched_time:.3f} ns")
    if abs(shift) > PHASE_TOLERANCE:
        raise BenchError(f"model phase {model['phase']:.3f} against {ours['phase']:.3f} "
                         "cycle at the first decision")

    # Both runs are judged before either can stop the bench.
    times, floors, failures = {}, {}, []
    for label, run in (("model", model), ("transistors", ours)):
        try:
            times[label], floors[label] = judged(label, run, band, fine)
        except (MeasureError, BenchError) as error:
            failures.append(f"{label}: {error}")
    print(f"ring runs {ring_seconds:.0f} s, loop runs {loop_seconds:.0f} s of ngspice, "
          f"bench {monotonic() - begin:.0f} s")
    for label, time in times.items():
        print(f"t_{label}_us = {1e6 * time:.4f}")
    if failures:
        raise BenchError("; ".join(failures))
    if all(floors.values()):
        raise BenchError("both runs return within their first window, so the return time "
                         "is not resolved")
    print(f"agreement_pct = {agreement_pct(times['transistors'], times['model']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
