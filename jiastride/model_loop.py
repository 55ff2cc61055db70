# ----------------------------------------------------------------------
# model_loop.py  lock, relock, recovery and spur from loop runs
# ----------------------------------------------------------------------
"""Figures of the behavioural loop from its ring phase and monitors.

The phase is the ring model's phase in cycles on a uniform output grid,
so the mean frequency over any window is a phase difference.
"""

import numpy as np

from jiastride.measure import MeasureError, crossings

# Flat-top window (SRS), so that a spur between bins reads its amplitude
FLAT_TOP = (1.0, 1.93, 1.29, 0.388, 0.028)
LOW_BINS = 6                # bins next to DC that the window and the detrend leave


# ----------------------------------------------------------------------
# Monitors
# ----------------------------------------------------------------------

def step_starts(time, bits, level):
    """Time at which each program step begins, from its index bits (MSB first)."""
    time = np.asarray(time, dtype=float)
    index = np.zeros(time.size, dtype=int)
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape:
            raise MeasureError("step bits and time differ in length")
        index = 2 * index + (bit > level)
    starts = {}
    for position in np.nonzero(np.diff(index))[0]:
        starts.setdefault(int(index[position + 1]), float(time[position + 1]))
    starts.setdefault(int(index[0]), float(time[0]))
    return starts


def first_rise(time, signal, level, after):
    """First rising crossing of level after a time, or None."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def first_fall(time, signal, level, after):
    edges = crossings(time, signal, level, "fall")
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def held_high(time, signal, level, start, stop):
    """True when signal stays above level from start to stop."""
    time = np.asarray(time, dtype=float)
    if stop > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    return bool(np.all(np.asarray(signal)[inside] > level))


# ----------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------

def phase_at(time, phase, at):
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a frequency window lies outside the run")
    return np.interp(at, time, phase)


def mean_frequency(time, phase, start, stop):
    if not stop > start:
        raise MeasureError("frequency window is empty")
    return float((phase_at(time, phase, stop) - phase_at(time, phase, start)) / (stop - start))


def lock_error_pct(time, phase, t_lock, target, span):
    """Error of the mean frequency over span after lock, percent of target."""
    return 100 * (mean_frequency(time, phase, t_lock, t_lock + span) / target - 1)


def recovery_time(time, phase, t_step, target, span, tolerance=0.005, observed=2):
    """Time from t_step until every later window of span stays within tolerance.

    At least observed spans of run must follow the point found, so that
    staying is seen and not assumed.
    """
    time = np.asarray(time, dtype=float)
    if t_step < time[0] or t_step + span > time[-1]:
        raise MeasureError("the step lies outside the run")
    starts = time[(time >= t_step) & (time + span <= time[-1])]
    if starts.size < 2:
        raise MeasureError("the run ends within a window of the step")
    frequency = (phase_at(time, phase, starts + span) - phase_at(time, phase, starts)) / span
    outside = np.nonzero(np.abs(frequency / target - 1) > tolerance)[0]
    if outside.size == 0:
        settled = starts[0]
    elif outside[-1] + 1 >= starts.size:
        raise MeasureError("the mean frequency is still off target at the end of the run")
    else:
        settled = starts[outside[-1] + 1]
    if time[-1] - settled < observed * span:
        raise MeasureError(f"only {1e9 * (time[-1] - settled):.0f} ns of run follow the recovery")
    return float(settled - t_step)


def cycles_gained(time, phase, start, stop, target):
    """Ring cycles ahead of a clock at target from start to stop (negative: lost)."""
    if not stop > start:
        raise MeasureError("cycle window is empty")
    turns = phase_at(time, phase, [start, stop])
    return float(turns[1] - turns[0] - target * (stop - start))


def largest_error_pct(time, phase, start, stop, target, span):
    """Largest error (signed, fast positive) of the mean frequency over span.

    Windows start on the grid from start and end by stop.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the error window lies outside the run")
    starts = time[(time >= start) & (time + span <= stop)]
    if starts.size == 0:
        raise MeasureError("the error window is shorter than the span")
    frequency = (phase_at(time, phase, starts + span) - phase_at(time, phase, starts)) / span
    return float(100 * np.max(frequency / target - 1))


# ----------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------

def flat_top(size):
    angle = 2 * np.pi * np.arange(size) / (size - 1)
    window = np.zeros(size)
    for order, weight in enumerate(FLAT_TOP):
        window += (-1) ** order * weight * np.cos(order * angle)
    return window


def spur_margin_db(time, phase, start, stop):
    """Carrier above the largest phase-modulation sideband, in dB.

    The phase (cycles) is detrended by a line, so the mean frequency is
    the carrier, and a tone of peak phase deviation beta radians gives a
    sideband of beta/2 against the carrier. The grid must be uniform.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    if t.size < 64:
        raise MeasureError(f"{t.size} samples in the spur window, 64 needed")
    step = np.diff(t)
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise MeasureError("the spur window is not on a uniform grid")
    cycles = np.asarray(phase, dtype=float)[inside]
    trend = np.polyval(np.polyfit(t - t[0], cycles, 1), t - t[0])
    radians = 2 * np.pi * (cycles - trend)
    window = flat_top(t.size)
    spectrum = np.abs(np.fft.rfft(radians * window)) * 2 / window.sum()
    sidebands = spectrum[LOW_BINS:] / 2
    largest = float(sidebands.max())
    if largest <= 0:
        raise MeasureError("the phase holds no modulation at all")
    return -20 * np.log10(largest)


# ----------------------------------------------------------------------
# Worst of cases
# ----------------------------------------------------------------------

def worst(values, largest=True):
    """Largest (or least) of named values, with the name that gave it."""
    if not values:
        raise MeasureError("no cases to take the worst of")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"case {name} has no value")
    name = (max if largest else min)(values, key=values.get)
    return name, values[name]
