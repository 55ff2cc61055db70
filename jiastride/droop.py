# ----------------------------------------------------------------------
# droop.py  ring period stretch after a supply step
# ----------------------------------------------------------------------
"""Command bench droop: finds the band codes of the 300 and 600 MHz settings
at the corner, steps the ring's supply down and prints the period stretch."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from jiastride.kit import RING_WIRE, kit_spiceinit
from jiastride.measure import MeasureError, crossings, read_wrdata

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "droop.sp"

TARGETS_MHZ = (300.0, 600.0)
FINE = 64                   # held in droop.sp
DROOP_V = 0.06
STEP_MARK_V = 1e-3

START_EDGES = 4
PROBE_CYCLES = 16
REFERENCE_CYCLES = 14
AFTER_CYCLES = 12
STRETCH_CYCLES = 3
SETTLED_FROM = 5
SETTLED_CYCLES = 4


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def ring_frequency(time, clock, level, skip=START_EDGES, needed=6):
    """Mean frequency from the rising edges after the first skip edges."""
    edges = crossings(time, clock, level, "rise")[skip:]
    if edges.size < needed + 1:
        raise MeasureError(f"{edges.size} rising edges after start, {needed + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def step_start(time, supply, mark=STEP_MARK_V):
    """First instant at which supply falls mark below its starting level."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.size < 2 or time.shape != supply.shape:
        raise MeasureError("the supply waveform is empty or unequal to its time")
    below = crossings(time, supply, supply[0] - mark, "fall")
    if below.size == 0:
        raise MeasureError("the supply never steps down")
    return float(below[0])


def mean_over(time, value, start, stop):
    """Time average of value between two instants."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def stretch(wave, level, clock="ck_loop", source="vdd_src", ring_supply="vdd",
            skip=START_EDGES, cycles=STRETCH_CYCLES, settled_from=SETTLED_FROM,
            settled_cycles=SETTLED_CYCLES):
    """Period stretch after the supply step, against the period before it.

    The reference period is the mean over the whole cycles after the first
    skip rising edges and before the step starts. The stretch is that of the
    longest of the first cycles wholly after the start of the step. The
    settled stretch and the droop at the ring are taken over settled_cycles
    cycles from the edge settled_from after the step.
    """
    for name in ("time", clock, source, ring_supply):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    time = wave["time"]
    start = step_start(time, wave[source])
    edges = crossings(time, wave[clock], level, "rise")

    before = edges[skip:][edges[skip:] < start]
    if before.size < 6:
        raise MeasureError(f"{before.size} rising edges before the step, 6 needed")
    period = (before[-1] - before[0]) / (before.size - 1)

    after = edges[edges > start]
    settled_to = settled_from + settled_cycles
    if after.size < settled_to + 1:
        raise MeasureError(f"{after.size} rising edges after the step, {settled_to + 1} needed")
    first = np.diff(after[:cycles + 1])
    settled = (after[settled_to] - after[settled_from]) / settled_cycles

    droop = (mean_over(time, wave[ring_supply], before[0], before[-1])
             - mean_over(time, wave[ring_supply], after[settled_from], after[settled_to]))
    return {
        "f_mhz": 1e-6 / period,
        "stretch_pct": 100 * (first.max() / period - 1),
        "settled_pct": 100 * (settled / period - 1),
        "droop_mv": 1e3 * droop,
    }


def least(values):
    """Smallest figure of the settings, with the setting that gives it."""
    if not values:
        raise MeasureError("no settings measured")
    setting = min(values, key=lambda key: values[key])
    return setting, values[setting]


def fit_period(probes):
    """Offset and slope of the ring period against the band code, from two runs.

    The period is taken as linear in the band code, because the band bank
    adds capacitance in proportion to its code.
    """
    if len(probes) != 2:
        raise MeasureError("two probe runs are needed")
    (band_a, f_a), (band_b, f_b) = sorted(probes.items())
    if band_a == band_b or f_a <= 0 or f_b <= 0:
        raise MeasureError("probe runs must be at two bands with positive frequencies")
    slope = (1 / f_b - 1 / f_a) / (band_b - band_a)
    if slope <= 0:
        raise MeasureError("the ring does not slow down with the band code")
    return 1 / f_a - slope * band_a, slope


def band_for(target, offset, slope, highest=127):
    band = int(round((1 / target - offset) / slope))
    if not 0 <= band <= highest:
        raise MeasureError(f"no band reaches {target / 1e6:.0f} MHz (code {band})")
    return band


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def band_lines(band):
    """Kit inverters that hold the band bits, tied at their inputs."""
    return "\n".join(f"xd_band{bit}  band[{bit}]  {'0' if (band >> bit) & 1 else 'vdd':<4} vdd 0 sg13g2_inv_1"
                     for bit in range(7))


def write_deck(path, wave, band, droop, step, stop, frequency, steps):
    fields = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "WIRE": str(RING_WIRE),
        "DROOP": f"{droop:g}",
        "TSTEP": f"{step:.6g}",
        "TSTOP": f"{stop:.6g}",
        "TMAX": f"{1 / (steps * frequency):.6g}",
        "BANDS": band_lines(band),
        "WAVE": wave,
    }
    text = TEMPLATE.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if re.search(r"@[A-Z]+@", text):
        raise MeasureError("the deck template holds a field that was not filled")
    Path(path).write_text(text)


def simulate(folder, name, band, droop, step, stop, frequency, steps):
    step, stop = float(f"{step:.6g}"), float(f"{stop:.6g}")
    deck = folder / f"{name}.sp"
    wave = folder / f"{name}_wave.txt"
    if wave.exists():
        wave.unlink()
    write_deck(deck, wave.name, band, droop, step, stop, frequency, steps)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if re.search(r"(?im)^\s*error|timestep too small|aborted", log_text):
        raise MeasureError(f"ngspice reported an error on {deck.name}, see {name}.log")
    data = read_wrdata(wave)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{deck.name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def typical_frequency(band):
    """Ring frequency at typ and fine 64 (ring_tune), only to size runs."""
    return 1040e6 / (1 + 0.04 * band)


def typical_band(target):
    return int(round((1040e6 / target - 1) / 0.04))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_spiceinit(folder)

    # Probe runs at the typical bands of the two settings. 40 steps a cycle
    # are close enough for a band code. The length holds PROBE_CYCLES at
    # typ, which leaves five whole periods at the slow corner.
    probes = {}
    for target in TARGETS_MHZ:
        band = typical_band(target * 1e6)
        estimate = typical_frequency(band)
        stop = 1e-9 + PROBE_CYCLES / estimate
        wave = simulate(folder, f"probe_b{band}", band, 0, stop, stop, estimate, 40)
        probes[band] = ring_frequency(wave["time"], wave["ck_loop"], vdd / 2, skip=3, needed=4)
        print(f"probe band {band}: {probes[band] / 1e6:.1f} MHz", file=sys.stderr)
    offset, slope = fit_period(probes)

    # Step runs
    results = {}
    for target in TARGETS_MHZ:
        band = band_for(target * 1e6, offset, slope)
        estimate = 1 / (offset + slope * band)
        step = 1e-9 + REFERENCE_CYCLES / estimate
        stop = step + 1e-9 + AFTER_CYCLES / estimate
        wave = simulate(folder, f"droop_{target:.0f}", band, DROOP_V, step, stop, estimate, 75)
        figures = stretch(wave, vdd / 2)
        if abs(figures["f_mhz"] / target - 1) > 0.05:
            raise MeasureError(f"band {band} runs at {figures['f_mhz']:.1f} MHz, "
                               f"not near {target:.0f}")
        if abs(figures["droop_mv"] - 1e3 * DROOP_V) > 6:
            raise MeasureError(f"the step at the ring is {figures['droop_mv']:.1f} mV")
        results[target] = dict(figures, band=band)

    for target, figures in results.items():
        print(f"{target:.0f} MHz setting: band {figures['band']}, fine {FINE}", file=sys.stderr)
        for name in ("f_mhz", "stretch_pct", "settled_pct", "droop_mv"):
            print(f"{name}_{target:.0f} = {figures[name]:.6g}")
    setting, value = least({target: figures["stretch_pct"] for target, figures in results.items()})
    print(f"least stretch at the {setting:.0f} MHz setting", file=sys.stderr)
    print(f"stretch_pct = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
