# ----------------------------------------------------------------------
# fine.py  ring frequency per held code, fine steps, band pick
# ----------------------------------------------------------------------
"""Measurements of the fine bench.

A transient holds one code after another. Each hold gives one frequency,
taken from the rising and falling mid-supply crossings of the ring nodes
that lie inside the hold, after the first cycles have been dropped.
"""

import numpy as np

from jiastride.measure import MeasureError, crossings


# ----------------------------------------------------------------------
# Frequency of each hold
# ----------------------------------------------------------------------

def hold_frequency(wave, nodes, level, start, stop, least=None):
    """Mean frequency between start and stop from the crossings of nodes.

    Each node and edge gives one series of crossings, and a series that
    holds two crossings or more spans a whole number of periods, so its
    mean period is exact for a steady ring. The series are averaged to
    weigh down the interpolation error of one crossing. A window shorter
    than two periods leaves some series with one crossing, so at least
    least series (all of them by default) must span a period.
    """
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    time = wave["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:g} to {stop:g}")
    series = 2 * len(nodes)
    least = series if least is None else least
    if not 1 <= least <= series:
        raise MeasureError(f"cannot ask for {least} of {series} series")

    periods = []
    for node in nodes:
        if node not in wave:
            raise MeasureError(f"waveform has no node {node}")
        for edge in ("rise", "fall"):
            edges = crossings(time, wave[node], level, edge)
            edges = edges[(edges >= start) & (edges <= stop)]
            if edges.size >= 2:
                periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    if len(periods) < least:
        raise MeasureError(f"{len(periods)} of {series} edge series span a period from {start:g} to {stop:g}")
    period = np.mean(periods)
    if not np.isfinite(period) or period <= 0:
        raise MeasureError("no positive period")
    return 1.0 / period


def hold_frequencies(wave, nodes, level, switches, drop, least=None):
    """Frequency of every hold.

    switches holds the times at which the codes change, the first at the
    start of the first hold and the last at the end of the last. drop is
    the time left out at the start of each hold while the ring settles,
    one value for all holds or one for each.
    """
    switches = np.asarray(switches, dtype=float)
    if switches.ndim != 1 or switches.size < 2 or np.any(np.diff(switches) <= 0):
        raise MeasureError("switch times must be two or more rising times")
    try:
        drop = np.broadcast_to(np.asarray(drop, dtype=float), (switches.size - 1,))
    except ValueError as error:
        raise MeasureError("one drop for all holds or one for each") from error
    if np.any(drop < 0):
        raise MeasureError("negative drop")
    return np.array([hold_frequency(wave, nodes, level, begin + skip, end, least)
                     for begin, end, skip in zip(switches[:-1], switches[1:], drop)])


# ----------------------------------------------------------------------
# Fine steps
# ----------------------------------------------------------------------

def fine_steps(frequencies):
    """Step of each added fine unit in percent of the frequency before it.

    Codes add load, so a proper step is positive. A negative step (the
    frequency rising with the code) is returned with its sign.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasureError("fewer than two held codes")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a frequency is not a positive number")
    return 100.0 * (frequencies[:-1] - frequencies[1:]) / frequencies[:-1]


def largest_step(steps):
    """Largest step size and its index; a step of either sign counts."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("no steps to compare")
    index = int(np.argmax(np.abs(steps)))
    return float(abs(steps[index])), index


# ----------------------------------------------------------------------
# Band that serves a frequency
# ----------------------------------------------------------------------

def serving_band(measured, target):
    """Band that the controller's band search settles on for target.

    The search keeps the slowest band (highest code) whose frequency at
    the middle fine code is at or above target. measured maps band codes
    to that frequency; the chosen band's neighbour must be measured below
    target, unless the chosen band is the last one.
    """
    if not measured:
        raise MeasureError("no band measured")
    bands = sorted(measured)
    frequencies = np.array([measured[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a band frequency is not a positive number")
    if np.any(np.diff(frequencies) >= 0):
        raise MeasureError("band frequencies do not fall with the band code")

    fast = [band for band in bands if measured[band] >= target]
    if not fast:
        raise MeasureError(f"no measured band reaches {target:g}")
    band = max(fast)
    if band != 127 and band + 1 not in measured:
        raise MeasureError(f"band {band + 1} not measured, so band {band} is not proven the slowest")
    return band


def band_estimate(measured, target):
    """Band whose middle-code frequency is nearest target, by interpolation.

    The band bank is binary, so the period grows nearly linearly with the
    band code. The estimate interpolates the period between the measured
    bands and clamps to 0 to 127.
    """
    if len(measured) < 2:
        raise MeasureError("two bands or more are needed for an estimate")
    bands = np.array(sorted(measured), dtype=float)
    periods = np.array([1.0 / measured[int(band)] for band in bands])
    if np.any(np.diff(periods) <= 0):
        raise MeasureError("band periods do not grow with the band code")
    period = 1.0 / target
    if period <= periods[0]:
        slope = (periods[1] - periods[0]) / (bands[1] - bands[0])
        band = bands[0] + (period - periods[0]) / slope
    elif period >= periods[-1]:
        slope = (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
        band = bands[-1] + (period - periods[-1]) / slope
    else:
        band = np.interp(period, periods, bands)
    return int(np.clip(np.floor(band + 1e-6), 0, 127))
