# ----------------------------------------------------------------------
# lock_post.py  lock figures from the whole-loop lock run
# ----------------------------------------------------------------------
"""Reads lock_wave.txt and run.log from the run folder and prints the figures."""

import re
from pathlib import Path

from jiastride.measure import MeasureError, code_changes, lock_report, read_wrdata, run_post

HOLD_PERIODS = 4
CODE_LINES = ([f"bi{bit}" for bit in range(7)] + [f"fi{bit}" for bit in range(7)]
              + ["fr1", "fr0"] + [f"pg{bit}" for bit in range(4)] + ["upd"])


def main(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    ratio = re.findall(r"(?m)^divide_ratio\s*=\s*([0-9.eE+-]+)", log)
    vdd = re.findall(r"(?m)^supply_v\s*=\s*([0-9.eE+-]+)", log)
    if len(ratio) != 1 or len(vdd) != 1:
        raise MeasureError("run.log must print divide_ratio and supply_v once each")

    wave = read_wrdata(folder / "lock_wave.txt")

    # The controller updates once a period. Two changes in one period mean
    # that it stepped twice on one edge, and the run is no test of the loop.
    changes = code_changes(wave, float(vdd[0]) / 2, CODE_LINES)
    if changes > 1:
        raise MeasureError(f"the code at the core changed {changes} times in one reference period")

    report = lock_report(wave, float(ratio[0]), float(vdd[0]), HOLD_PERIODS)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post(main, "lock_post")
