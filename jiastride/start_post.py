# ----------------------------------------------------------------------
# start_post.py  ring frequency after starts that move the band
# ----------------------------------------------------------------------
"""Reads start_wave.txt and run.log from the start bench's run folder.

The bench starts the stopped ring five times (tests/cases/start_regs.txt).
Starts 1, 3 and 5 run the same code; start 1 moves no band bit, start 3
follows a run at band 127 and start 5 a run at band 64. The ring's mean
frequency over the same window after each start is compared with start 1.
"""

import re
from pathlib import Path

import numpy as np

from jiastride.measure import MeasureError, crossings, read_wrdata, run_post

STARTS = 5
# Start index, the band that the ring ran before it, and the figure's name
MEASURED = ((0, 0, "fresh"), (2, 127, "from_b127"), (4, 64, "from_b64"))
# Window after ring_en rises: past the first cycles, and inside the two
# periods in which a preset start holds its codes
WINDOW = (3e-9, 38e-9)
MIN_EDGES = 6
# The band before a start is read this long before ring_en rises, inside
# the run before it whichever order the start gives codes and ring_en
BEFORE = 30e-9
BAND_LINES = [f"bi{bit}" for bit in range(6, -1, -1)]
FINE_LINES = [f"fi{bit}" for bit in range(6, -1, -1)]


def code_at(wave, lines, at, level):
    """Binary code of logic lines (most significant first) at an instant."""
    code = 0
    for line in lines:
        value = float(np.interp(at, wave["time"], wave[line]))
        if abs(value - level) < 0.25 * level:
            raise MeasureError(f"{line} is mid-rail ({value:.3f} V) at {at * 1e9:.2f} ns")
        code = 2 * code + (value > level)
    return code


def window_frequency(wave, start, level):
    """Mean frequency of ck_loop's rising edges inside the window after a start."""
    rises = crossings(wave["time"], wave["ck_loop"], level, "rise")
    edges = rises[(rises > start + WINDOW[0]) & (rises < start + WINDOW[1])]
    if edges.size < MIN_EDGES:
        raise MeasureError(f"{edges.size} ring edges in the window after the start at "
                           f"{start * 1e9:.2f} ns")
    if start + WINDOW[1] > wave["time"][-1]:
        raise MeasureError("the run ends inside a window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def start_report(wave, vdd):
    """Frequencies after the measured starts and the worst error against the fresh one."""
    level = vdd / 2
    for line in ["ck_loop", "ring_en"] + BAND_LINES + FINE_LINES:
        if line not in wave:
            raise MeasureError(f"the wave has no column {line}")
    starts = crossings(wave["time"], wave["ring_en"], level, "rise")
    if starts.size != STARTS:
        raise MeasureError(f"ring_en rose {starts.size} times, not {STARTS}")

    report = {}
    codes = set()
    for index, band_before, name in MEASURED:
        start = starts[index]
        before = code_at(wave, BAND_LINES, start - BEFORE, level)
        if before != band_before:
            raise MeasureError(f"start {index + 1} follows band {before}, not {band_before}")
        middle = start + 0.5 * (WINDOW[0] + WINDOW[1])
        codes.add((code_at(wave, BAND_LINES, middle, level), code_at(wave, FINE_LINES, middle, level)))
        report[f"f_{name}_mhz"] = window_frequency(wave, start, level) / 1e6
    if len(codes) != 1:
        raise MeasureError(f"the measured starts run different codes: {sorted(codes)}")
    band, fine = codes.pop()
    report["start_band"] = band
    report["start_fine"] = fine

    errors = []
    for _, _, name in MEASURED[1:]:
        error = 100.0 * (report[f"f_{name}_mhz"] / report["f_fresh_mhz"] - 1.0)
        report[f"error_{name}_pct"] = error
        errors.append(abs(error))
    report["start_error_pct"] = max(errors)
    return report


def main(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    vdd = re.findall(r"(?m)^supply_v\s*=\s*([0-9.eE+-]+)", log)
    if len(vdd) != 1:
        raise MeasureError("run.log must print supply_v once")
    report = start_report(read_wrdata(folder / "start_wave.txt"), float(vdd[0]))
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post(main, "start_post")
