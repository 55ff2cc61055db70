# ----------------------------------------------------------------------
# loop_bench.py  model against transistors, widest gear held
# ----------------------------------------------------------------------
"""Command bench `loop`.

The ring is fitted at the corner as in the model bench, and the loop
starts from the lock code of N = 10 plus ten fine steps, in the widest
gear held, once on the fitted model and once on transistors, from the
same ring phase at the first decision.

The ring's start-up, until retime has loaded the presets, differs
between the two, so the model is run twice. Its second run moves the
reference's falling edge, on which the controller starts the ring, by
the phase difference of the first run, at most half a ring period.

The mean judged is the integral code, converted to a frequency by the
fitted law and averaged over six decisions. In the
widest gear the kick swings the period by about 2 % from one period to
the next, and a two-period mean of the ring frequency still moves by the
whole kick wherever two decisions in a row agree. The integral code is
free of the kick, but it runs a limit cycle of four or six periods whose
swing (0.3 to 0.6 %) is as wide as the tolerance, so it is averaged. Each
mean is placed at the middle of its decisions, so that the window adds
no delay, and a return faster than half the window reads as that half.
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
from jiastride.model_fit import codes_for, law_period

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
WINDOW = 6                  # decisions in the mean
HOLD = 4                    # means that must stay within after a return
PHASE_TOLERANCE = 0.02      # ring cycles

# Runs
DECISIONS = 34              # judged in both runs
MODEL_PERIODS = DECISIONS + 4
# A reference high time of 10.2 ns starts the ring so that the first
# decision falls near 0.1 cycle at typ, where the first decisions agree
# with the sign of the offset.
REF_HIGH = 10.2e-9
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


def integral_codes(codes, decisions):
    """Integral code after each decision, and the step and kick.

    codes[0] is the code sent before the first decision (the preset,
    without a kick) and codes[j + 1] the code sent after decision j. In a
    held acquisition gear the code is the integral plus the kick in the
    direction of the decision, and the integral moves by one step in
    that direction:

        c[j+1] - c[j] = s[j] step + (s[j] - s[j-1]) kick,  s[-1] = 0

    Step and kick are solved from every period and must fit exactly.
    """
    codes = np.asarray(codes, dtype=float)
    decisions = np.asarray(decisions)
    if codes.ndim != 1 or decisions.ndim != 1 or codes.size != decisions.size + 1:
        raise MeasureError("there must be one code more than decisions")
    if decisions.size < 2:
        raise MeasureError("two decisions or more are needed")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not a number")
    signs = np.where(decisions.astype(bool), 1.0, -1.0)
    before = np.concatenate([[0.0], signs[:-1]])
    matrix = np.column_stack([signs, signs - before])
    if np.linalg.matrix_rank(matrix) < 2:
        raise MeasureError("the decisions do not fix both step and kick")
    solution = np.linalg.lstsq(matrix, np.diff(codes), rcond=None)[0]
    step, kick = np.round(solution)
    if step <= 0 or kick < 0:
        raise MeasureError(f"step {step:.0f} and kick {kick:.0f} do not suit an acquisition gear")
    misfit = np.abs(matrix @ np.array([step, kick]) - np.diff(codes))
    if misfit.max() > 0.01:
        worst = int(np.argmax(misfit))
        raise MeasureError(f"the codes do not follow one step and kick (decision {worst})")
    return codes[1:] - signs * kick, int(step), int(kick)


def law_frequency(params, band, integral, vdd):
    """Ring frequency of an integral code in quarter units, by the fitted law.

    The fraction reaches the ring as the dither load at its duty.
    """
    integral = np.asarray(integral)
    load = integral // 4 + params["wd"] * (integral % 4) / 4
    return 1 / law_period(params, band, load, vdd)


def window_mean(values, window=WINDOW):
    """Mean of each run of window consecutive values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < window or window < 1:
        raise MeasureError(f"{values.size} values, a window of {window} needs more")
    return np.convolve(values, np.ones(window) / window, mode="valid")


def return_time(times, frequencies, target, tolerance=TOLERANCE, hold=HOLD):
    """Time from which every later frequency stays within tolerance.

    times and frequencies are in order, with times counted from the first
    decision. A return must be held for at least hold values before the
    run ends.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.ndim != 1 or times.shape != frequencies.shape or times.size == 0:
        raise MeasureError("times and frequencies must be equal lists")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a time or frequency is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("decision times must rise")
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    outside = np.nonzero(np.abs(frequencies / target - 1) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if times.size - first < hold:
        raise MeasureError(f"no return within {100 * tolerance:g} % held for {hold} values "
                           "before the run ends")
    return float(times[first])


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
# Runs
# ----------------------------------------------------------------------

def register_writes(path, band, fine):
    """d_source file: reset, presets in standby, then wake with the control word."""
    rows = [(0.0, 0, 1, None), (12e-9, 1, 1, None), (61e-9, 1, 1, (0, N)),
            (81e-9, 1, 1, (2, band)), (101e-9, 1, 1, (3, fine)),
            (121e-9, 1, 0, (1, CONTROL)), (141e-9, 1, 0, None)]
    lines = ["* register writes of the loop bench",
             "* time rst_n standby reg_we reg_addr[2:0] reg_wdata[7:0]"]
    for time, reset, standby, write in rows:
        address, data = write if write else (0, 0)
        bits = [reset, standby, int(write is not None)]
        bits += [(address >> bit) & 1 for bit in (2, 1, 0)]
        bits += [(data >> bit) & 1 for bit in range(7, -1, -1)]
        lines.append(f"{time * 1e9:g}n " + " ".join(f"{bit}s" for bit in bits))
    Path(path).write_text("\n".join(lines) + "\n")
    return rows[-2][0]


def build_ctrl(work):
    target = work / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "jiastride_ctrl_cosim", "-o",
               str(target), str(RTL / "jiastride_ctrl.sv"), str(RTL / "jiastride_ctrl_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def prepare_transistors(work, band, fine):
    wake = register_writes(work / "loop_regs.txt", band, fine)

    # The control word is taken on the rising edge after the wake and the
    # ring starts on the falling edge after that.
    restart = REF_DELAY + TREF * np.ceil((wake - REF_DELAY) / TREF) + TREF
    stop = restart + (SETTLE + DECISIONS) * TREF + DECISION_SAMPLE + 1e-9
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "analog": str(ROOT / "spice" / "jiastride_analog.spice"),
              "writes": str(work / "loop_regs.txt"), "ctrl": str(build_ctrl(work)),
              "ref_high": f"{REF_HIGH:.4e}", "stop": f"{stop:.4e}", "wave": "loop_wave.txt"}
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
    return result


def matched_high(model, transistors, high=REF_HIGH):
    """Model reference high time that puts its first decision at the transistors' phase.

    A later falling edge starts the ring later, and the phase at the
    first decision falls by the delay times the ring frequency.
    """
    if not model["frequency"] > 0:
        raise MeasureError("the model ring does not run before the first decision")
    difference = (model["phase"] - transistors["phase"] + 0.5) % 1 - 0.5
    return high + difference / model["frequency"]


def judged(label, run, params, band, fine, vdd, count=DECISIONS):
    """Return time over the first count decisions of a run, with its codes
    checked against the presets."""
    if run["early"].size < count:
        raise BenchError(f"{label}: {run['early'].size} decisions, {count} needed")
    run = dict(run, early=run["early"][:count], codes=run["codes"][:count + 1],
               edges=run["edges"][:count])
    if run["band"] != band:
        raise BenchError(f"{label}: band {run['band']} at the ring, {band} preset")
    if run["codes"][0] != 4 * fine:
        raise BenchError(f"{label}: code {run['codes'][0]} before the first decision, "
                         f"{4 * fine} preset")
    integral, step, kick = integral_codes(run["codes"], run["early"])
    frequency = law_frequency(params, band, integral, vdd)
    mean = window_mean(frequency)
    times = window_mean(run["edges"] - run["edges"][0])
    print(f"{label}: ring phase {run['phase']:.3f} cycle at the first decision, "
          f"step {step} and kick {kick} quarter units, {len(times)} decisions")
    print(f"{label}: decisions " + "".join("E" if item else "L" for item in run["early"]))
    print(f"{label}: integral code error by the law, % " +
          " ".join(f"{100 * (value / (N * FREF) - 1):+.2f}" for value in frequency))
    print(f"{label}: its mean over {WINDOW} decisions, % " +
          " ".join(f"{100 * (value / (N * FREF) - 1):+.2f}" for value in mean))
    return return_time(times, mean, N * FREF)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    begin = monotonic()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_spiceinit(work)

    # ring fit and lock code
    bands, grid, supply, loads, ring_seconds = model_bench.measure_ring(work, vdd)
    params = model_bench.fit_ring(work, vdd, grid, supply, loads)
    band, lock_fine = codes_for(params, N * FREF, vdd)
    if not bands[0] <= band <= bands[-1]:
        raise BenchError(f"N = {N} falls on band {band}, outside the fitted bands")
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
    transistors = prepare_transistors(work, band, fine)
    trial = prepare_model("trial", band, fine, work, build, vdd, REF_HIGH)
    loop_seconds = model_bench.run_pair([transistors, trial])
    ours = read_transistors(work, vdd)
    first = read_model(trial[1], vdd)

    # model again from the transistors' phase at the first decision
    high = matched_high(first, ours)
    matched = prepare_model("matched", band, fine, work, build, vdd, high)
    loop_seconds += model_bench.run_pair([matched])
    model = read_model(matched[1], vdd)
    shift = (model["phase"] - ours["phase"] + 0.5) % 1 - 0.5
    print(f"first decision at ring phase {ours['phase']:.3f} cycle on transistors, "
          f"{first['phase']:.3f} on the model, {model['phase']:.3f} with its reference high "
          f"for {1e9 * high:.3f} ns")
    if abs(shift) > PHASE_TOLERANCE:
        raise BenchError(f"model phase {model['phase']:.3f} against {ours['phase']:.3f} "
                         "cycle at the first decision")

    # Both runs are judged before either can stop the bench.
    times, failures = {}, []
    for label, run in (("model", model), ("transistors", ours)):
        try:
            times[label] = judged(label, run, params, band, fine, vdd)
            print(f"t_{label}_us = {1e6 * times[label]:.4f}")
        except MeasureError as error:
            failures.append(f"{label}: {error}")
    print(f"ring runs {ring_seconds:.0f} s, loop runs {loop_seconds:.0f} s of ngspice, "
          f"bench {monotonic() - begin:.0f} s")
    if failures:
        raise BenchError("; ".join(failures))
    print(f"agreement_pct = {agreement_pct(times['transistors'], times['model']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
