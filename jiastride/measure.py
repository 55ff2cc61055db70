# ----------------------------------------------------------------------
# measure.py  edges, periods, mean frequency and lock from waveforms
# ----------------------------------------------------------------------
"""Waveform measurements used by the loop benches.

Every function raises MeasureError where the data cannot give an answer, so
that a bench never reports a figure it did not measure.
"""

import os
import re
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------
# Reading ngspice wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a file written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a time column and unique names")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def cycles_between(edges, start, stop):
    """Ring cycles between two instants, with the phase interpolated between edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise MeasureError("the window is not inside the edges")
    phase = np.interp([start, stop], edges, np.arange(edges.size, dtype=float))
    return float(phase[1] - phase[0])


# ----------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------

def lock_report(wave, ratio, vdd, hold_periods=4, lock="lock", ref="ref_clk", ring="ck_loop"):
    """Lock time, held reference periods and mean frequency error after lock.

    Lock counts only if the flag rises once more and then stays high to the end
    of the run. The error is that of the ring's mean frequency against ratio
    times the reference's, over whole reference periods after lock.
    """
    for name in ("time", lock, ref, ring):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    time, level = wave["time"], vdd / 2

    rises = crossings(time, wave[lock], level, "rise")
    falls = crossings(time, wave[lock], level, "fall")
    asserted = wave[lock][-1] >= level and rises.size > 0
    if not asserted or (falls.size and falls[-1] > rises[-1]):
        return {"lock_ok": 0, "held_periods": 0}
    lock_time = float(rises[-1])

    ref_edges = crossings(time, wave[ref], level, "rise")
    ref_edges = ref_edges[ref_edges > lock_time]
    held = ref_edges.size - 1
    if held < 1:
        return {"lock_ok": 0, "held_periods": 0, "lock_time_us": lock_time * 1e6}

    ring_edges = crossings(time, wave[ring], level, "rise")
    cycles = cycles_between(ring_edges, ref_edges[0], ref_edges[-1])
    error = cycles / (ratio * held) - 1
    return {
        "lock_ok": int(held >= hold_periods),
        "held_periods": held,
        "lock_time_us": lock_time * 1e6,
        "mean_error_pct": error * 100,
    }


# ----------------------------------------------------------------------
# Code changes
# ----------------------------------------------------------------------

def code_changes(wave, level, lines, ref="ref_clk", cluster=0.5e-9):
    """Most changes of the code on lines within one reference period.

    Crossings of all lines closer than cluster make one change, because the
    bits of one update arrive with a skew of some tens of ps. A line that
    crosses twice in a period counts twice however close its edges are, so
    a glitch that steps the code and steps it back is not hidden.
    """
    for name in ("time", ref, *lines):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    time = wave["time"]
    ref_edges = crossings(time, wave[ref], level, "rise")
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")

    edges = []
    per_line = []
    for name in lines:
        line_edges = np.sort(np.concatenate([crossings(time, wave[name], level, "rise"),
                                             crossings(time, wave[name], level, "fall")]))
        edges.append(line_edges)
        per_line.append(np.histogram(line_edges, bins=ref_edges)[0])
    worst = int(np.max(per_line)) if per_line else 0

    merged = np.sort(np.concatenate(edges)) if edges else np.array([])
    if merged.size:
        starts = merged[np.concatenate([[True], np.diff(merged) > cluster])]
        worst = max(worst, int(np.max(np.histogram(starts, bins=ref_edges)[0])))
    return worst


# ----------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------

def run_post(main, name):
    """Runs a bench's post script on its run folder (argument or SIGNOFF_DIR).

    A figure that cannot be measured ends the script with a message and exit 1.
    """
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
