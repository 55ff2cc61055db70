# ----------------------------------------------------------------------
# plot_model.py  standby, wake and step of N on the model
# ----------------------------------------------------------------------
"""Make target `model-plots`, on the ring fitted by `model-sweep`.

Codes are stored for every N from presets, so that the wake and the
writes of N load stored codes as in operation.
"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jiastride.gain_sweep import (WORK as FIT, build_logic, build_ring, loop_deck,  # noqa: E402
                                  read_fit)
from jiastride.kit import kit_spiceinit  # noqa: E402
from jiastride.measure import MeasureError, read_wrdata  # noqa: E402
from jiastride.model_bench import RTL, BenchError, Program, run_pair  # noqa: E402
from jiastride.model_fit import codes_for  # noqa: E402
from jiastride.model_loop import first_rise, step_starts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "plot_model"
DOC = ROOT / "doc"
COMMAND = "make model-plots (python3 -m jiastride.plot_model)"
SOURCE = "model, fitted at typ"

TREF = 20e-9
FREF = 50e6
PRESET_ORDER = (6, 7, 8, 9, 11, 12, 10)
HOLD = 20                   # periods that each lock must hold
TIMEOUT = 400
STANDBY_PERIODS = 10
BEFORE = 25                 # periods of lock shown ahead of each event
GRID = 0.5e-9
ERROR_SCALE = 2.0           # percent; larger errors are clipped and labelled
STOP_PERIODS = 2000


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def sequence(codes):
    """Presets at every N, stored-code start at N = 10, standby, wake, 10 to 8 to 12."""
    program = Program()
    program.reset()
    for index, n in enumerate(PRESET_ORDER):
        program.preset(n, *codes[n], first=index == 0)
    program.write(1, 1)
    program.wait_lock(HOLD + BEFORE, TIMEOUT, kind="stored", n=10)
    standby = program.levels(standby=1)
    program.wait(STANDBY_PERIODS)
    program.levels()
    program.wait_lock(HOLD, TIMEOUT, kind="wake", n=10)
    eight = program.write(0, 8)
    program.wait_lock(HOLD + BEFORE, TIMEOUT, kind="relock", n=8)
    twelve = program.write(0, 12)
    program.wait_lock(HOLD, TIMEOUT, kind="relock", n=12)
    program.add(0, 0)
    return program, standby, (eight, twelve)


def run(record):
    WORK.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("MODEL_BENCH_JOBS", "1")
    kit_spiceinit(WORK)
    vdd = record["vdd"]
    codes = {n: codes_for(record["params"], n * FREF, vdd) for n in PRESET_ORDER}
    program, standby, writes = sequence(codes)
    case = WORK / "loop_sequence"
    deck = loop_deck(case, build_logic(WORK / "build", RTL), build_ring(WORK / "build"),
                     FIT / "ring_params.inc", vdd, TREF, 0.75, STOP_PERIODS, GRID)
    program.save(case / "program.hex")
    seconds = run_pair([(deck, case)])
    return case, program, standby, writes, seconds


# ----------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------

def error_per_period(time, phase, running, n_value, level, tref=TREF, first=0.0):
    """Frequency error in percent of each reference period, NaN where the ring stopped.

    n_value gives N at each sample; a period takes the N at its middle.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(item, dtype=float) for item in (phase, running, n_value)]
    if time.ndim != 1 or time.size < 2 or any(item.shape != time.shape for item in arrays):
        raise MeasureError("time, phase, ring enable and N must be equal arrays")
    if not all(np.all(np.isfinite(item)) for item in [time] + arrays):
        raise MeasureError("a trace holds a value that is not finite")
    phase, running, n_value = arrays
    edges = np.arange(first, time[-1], tref)
    edges = edges[edges >= time[0]]
    if edges.size < 2:
        raise MeasureError("the run holds less than one reference period")
    cycles = np.diff(np.interp(edges, time, phase))
    middles = (edges[:-1] + edges[1:]) / 2
    ratio = np.interp(middles, time, n_value)
    error = 100 * (cycles / ratio - 1)
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= start) & (time <= stop)
        if np.any(running[inside] < level):
            error[index] = np.nan
    return middles, error


def bus(wave, names, level):
    value = np.zeros_like(wave["time"])
    for name in names:
        value = 2 * value + (wave[name] > level)
    return value


def plot(wave, vdd, window, title, path, n_value, events):
    """Flags, error per period, code and band over a window.

    events holds (time, label, alignment) of the dashed markers.
    """
    level = vdd / 2
    time = wave["time"]
    inside = (time >= window[0]) & (time <= window[1])
    first = np.ceil(window[0] / TREF) * TREF
    middles, error = error_per_period(time, wave["nring#phase"], wave["ring_en"], n_value, level,
                                      first=first)
    code = bus(wave, [f"int{bit}" for bit in range(6, -1, -1)], level) \
        + bus(wave, ["frac1", "frac0"], level) / 4
    band = bus(wave, [f"band{bit}" for bit in range(6, -1, -1)], level)
    micro = 1e6 * time[inside]

    figure, axes = plt.subplots(4, 1, figsize=(7.0, 6.2), sharex=True,
                                gridspec_kw={"height_ratios": [1.1, 1.6, 1.3, 0.9]})
    for offset, name in enumerate(("lock", "gate_en", "ring_en")):
        axes[0].plot(micro, 1.4 * offset + (wave[name][inside] > level), lw=1)
        axes[0].text(micro[0], 1.4 * offset + 0.45, f" {name}", fontsize=7, va="center")
    axes[0].set_yticks([])
    axes[0].set_ylim(-0.2, 4.2)

    # Error clipped to the scale, with the first off-scale value written in
    keep = (middles >= window[0]) & (middles <= window[1])
    shown = np.clip(error[keep], -ERROR_SCALE, ERROR_SCALE)
    axes[1].step(1e6 * middles[keep], shown, where="mid", lw=1)
    axes[1].axhline(0, color="0.6", lw=0.6)
    axes[1].set_ylim(-1.15 * ERROR_SCALE, 1.15 * ERROR_SCALE)
    axes[1].set_ylabel("error per\nperiod (%)", fontsize=8)
    off = np.nonzero(np.abs(error[keep]) > ERROR_SCALE)[0]
    if off.size:
        worst = off[np.nanargmax(np.abs(error[keep][off]))]
        axes[1].annotate(f"{error[keep][worst]:+.0f} %", (1e6 * middles[keep][worst], shown[worst]),
                         xytext=(6, -10 if shown[worst] > 0 else 4), textcoords="offset points",
                         fontsize=7)

    axes[2].plot(micro, code[inside], lw=1)
    axes[2].set_ylabel("fine code\nfrom ctrl", fontsize=8)
    axes[3].plot(micro, band[inside], lw=1)
    axes[3].set_ylabel("band", fontsize=8)
    axes[3].set_xlabel("time (us)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
        for at, _, _ in events:
            axis.axvline(1e6 * at, color="0.4", lw=0.6, ls="--")
    for at, label, alignment in events:
        axes[0].text(1e6 * at, 4.25, f" {label} ", fontsize=7, ha=alignment, va="bottom")
    axes[0].set_title(f"{title}\n{SOURCE}: {COMMAND}, corner typ", fontsize=9, pad=14)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise BenchError(f"{path} is {size} bytes, over 100 kB")
    print(f"{Path(path).relative_to(ROOT)}: {size} bytes")


def n_trace(time, writes):
    """N at each sample from the (time, N) of each write, starting at 10."""
    value = np.full(np.asarray(time).shape, 10.0)
    for at, n in writes:
        value[np.asarray(time) >= at] = n
    return value


def draw(record, case, program, standby, writes):
    vdd = record["vdd"]
    wave = read_wrdata(case / "wave.txt")
    level = vdd / 2
    if wave["done"][-1] < level:
        raise BenchError("the program did not finish before the run ended")
    if np.any(wave["range_err"] > level):
        raise BenchError("the controller flagged a range error")
    steps = step_starts(wave["time"], [wave[f"step{bit}"] for bit in range(5, -1, -1)], level)
    locks = {}
    for event in program.events:
        begin = steps.get(event["step"])
        rise = None if begin is None else first_rise(wave["time"], wave["lock"], level, begin)
        if rise is None:
            raise BenchError(f"no lock after step {event['step']} ({event['kind']} N = {event['n']})")
        locks[event["step"]] = rise - begin
        print(f"{event['kind']} N = {event['n']}: lock {1e6 * (rise - begin):.3f} us after the step")

    # A step acts on the edge that ends it, where the next step begins, and
    # the controller samples a write half a period later.
    standby_at, wake_at = steps[standby + 1], steps[standby + 3]
    write_8, write_12 = steps[writes[0] + 1] + TREF / 2, steps[writes[1] + 1] + TREF / 2
    n_value = n_trace(wave["time"], [(write_8, 8), (write_12, 12)])
    wake_lock = locks[standby + 3]
    step_lock = locks[writes[1] + 1] - TREF / 2
    plot(wave, vdd, (standby_at - BEFORE * TREF, write_8 - TREF),
         "Standby and wake at N = 10, stored codes, no drift", DOC / "model_standby_wake.png",
         n_value, [(standby_at, "standby", "right"),
                   (wake_at, f"wake, lock after {1e6 * wake_lock:.2f} us", "left")])
    plot(wave, vdd, (write_12 - BEFORE * TREF, wave["time"][-1]),
         "Step of N from 8 to 12", DOC / "model_step_8_12.png", n_value,
         [(write_12, f"N = 12 written, lock after {1e6 * step_lock:.2f} us", "left")])


def main():
    record = read_fit()
    case, program, standby, writes, seconds = run(record)
    draw(record, case, program, standby, writes)
    print(f"loop run {seconds:.0f} s of ngspice")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError) as error:
        print(f"model plots failed: {error}", file=sys.stderr)
        sys.exit(1)
