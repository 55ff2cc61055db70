# ----------------------------------------------------------------------
# plot_lock.py  lock transient of the whole-loop run
# ----------------------------------------------------------------------
"""Plots frequency error per reference period, fine code and lock flag."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jiastride.measure import crossings, cycles_between, read_wrdata  # noqa: E402


def per_period_error(wave, ratio, level):
    ref_edges = crossings(wave["time"], wave["ref_clk"], level, "rise")
    ring_edges = crossings(wave["time"], wave["ck_loop"], level, "rise")
    middles, errors = [], []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        if ring_edges.size > 1 and start >= ring_edges[0] and stop <= ring_edges[-1]:
            middles.append((start + stop) / 2)
            errors.append((cycles_between(ring_edges, start, stop) / ratio - 1) * 100)
    return np.array(middles), np.array(errors)


def fine_code(wave, level):
    code = np.zeros_like(wave["time"])
    for bit in range(7):
        code += (wave[f"fi{bit}"] > level) * 2**bit
    for bit in range(2):
        code += (wave[f"fr{bit}"] > level) * 2**bit / 4
    return code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder with lock_wave.txt and run.log")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="Whole loop on transistors, bench lock at typ (schematic)")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    log = (folder / "run.log").read_text(errors="replace")
    ratio = float(re.search(r"(?m)^divide_ratio\s*=\s*(\S+)", log)[1])
    vdd = float(re.search(r"(?m)^supply_v\s*=\s*(\S+)", log)[1])
    wave = read_wrdata(folder / "lock_wave.txt")
    level = vdd / 2

    middles, errors = per_period_error(wave, ratio, level)
    time_us = wave["time"] * 1e6

    figure, axes = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    axes[0].plot(middles * 1e6, errors, "o-", markersize=2.5, linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    span = max(0.5, 1.2 * float(np.max(np.abs(errors)))) if errors.size else 0.5
    axes[0].set_ylim(-span, span)
    axes[0].set_ylabel("error (%)")
    code = fine_code(wave, level)
    running = code > 0
    axes[1].plot(time_us[running], code[running], linewidth=0.8)
    axes[1].set_ylabel("fine code")
    axes[2].plot(time_us, wave["lock"], linewidth=0.8)
    axes[2].set_ylabel("lock (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
