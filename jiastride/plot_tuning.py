# ----------------------------------------------------------------------
# plot_tuning.py  ring tuning curves of an osc bench run
# ----------------------------------------------------------------------
"""Plots the fastest and slowest setting of every measured band."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no band")
    bands = [int(row["band"]) for row in rows]
    fastest = [float(row["f_fine0_mhz"] or "nan") for row in rows]
    slowest = [float(row["f_fine127_mhz"] or "nan") for row in rows]
    serves = [row["serves"] == "1" for row in rows]
    return bands, fastest, slowest, serves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the osc bench, with osc_curve.csv")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()

    bands, fastest, slowest, serves = read_curve(Path(arguments.folder) / "osc_curve.csv")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, high, low in zip(bands, fastest, slowest):
        axis.plot([band, band], [low, high], color="0.75", linewidth=0.8)
    for values, marker, label in ((fastest, "o", "fine 0 (no fine load)"),
                                  (slowest, "s", "fine 127 (full fine load)")):
        points = [(band, value) for band, value in zip(bands, values) if value == value]
        axis.plot(*zip(*points), marker + "-", markersize=2.5, linewidth=0.8, label=label)
    served = [band for band, flag in zip(bands, serves) if flag]
    if served:
        axis.axvspan(min(served) - 0.5, max(served) + 0.5, color="tab:green", alpha=0.08,
                     label="bands serving 300 to 600 MHz")
    axis.axhline(300, color="grey", linewidth=0.5, linestyle="--")
    axis.axhline(600, color="grey", linewidth=0.5, linestyle="--")
    axis.set_yscale("log")
    axis.set_yticks([150, 200, 300, 400, 600, 800, 1000])
    axis.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title(arguments.title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
