# ----------------------------------------------------------------------
# crossings.py  block benches at the crossings of the ranges
# ----------------------------------------------------------------------
"""Runs each block's shortest bench at the crossings of process, supply,
temperature and passives, and writes the result table to build/crossings."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jiastride.kit import kit_spiceinit

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
NETLISTS = ROOT / "build" / "xschem"


class CrossingsError(ValueError):
    pass


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# vdd_ref sits at the opposite end of its range from the tile supply, as
# in the locked corners. Passives follow the process unless the crossing
# sets them against it.

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str

    @property
    def vdd_ref(self):
        if abs(self.vdd - 1.2) < 1e-6:
            return 1.2
        return 1.26 if self.vdd < 1.2 else 1.14

    def describe(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:.2f} V, res and cap {self.passives}"


CROSSINGS = {
    "slow_cold": Crossing("slow_cold", "ss", -40, 1.14, "wcs"),
    "fast_hot":  Crossing("fast_hot",  "ff", 125, 1.14, "bcs"),
    "fast_wcs":  Crossing("fast_wcs",  "ff", -40, 1.26, "wcs"),
    "slow_bcs":  Crossing("slow_bcs",  "ss", 125, 1.14, "bcs"),
    "typ":       Crossing("typ",       "tt", 25,  1.20, "typ"),
}
DEFAULT_CROSSINGS = ("slow_cold", "fast_hot", "fast_wcs", "slow_bcs")


# ----------------------------------------------------------------------
# Block testbenches
# ----------------------------------------------------------------------
# count: the deck's own failure count, one line for each run of the deck.
# checks: the checks that count adds up, or 0 where the deck varies them.
# figures: values read for the table, each one required.
# The divider runs its 750 MHz count checks (mode 1), the shorter of its
# two count runs and the one at the block's speed budget.

@dataclass(frozen=True)
class Deck:
    deck: str
    count: str
    runs: int
    checks: int
    figures: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

DECKS = {
    "ref_rx": Deck(
        "ref_rx_tb.sp", r"ref_rx_tb failures " + NUMBER, 1, 2,
        {"hysteresis_mv": r"hysteresis_mv " + NUMBER,
         "delay_rise_ps": r"ref_to_ref_clk_rise_ps " + NUMBER,
         "delay_fall_ps": r"ref_to_ref_clk_fall_ps " + NUMBER}),
    "divider": Deck(
        "divider_tb.sp", r"divider_tb failures " + NUMBER, 1, 12, params={"mode": 1}),
    "sa_flop": Deck(
        "sa_flop_tb.sp", r"sa_flop_tb failures " + NUMBER, 1, 6,
        {"clk_to_early_rise_ps": r"clk_to_early_rise_ps " + NUMBER,
         "clk_to_early_fall_ps": r"clk_to_early_fall_ps " + NUMBER}),
    "retime": Deck(
        "retime_tb.sp", r"^fails = " + NUMBER, 3, 0,
        {"edge_to_last_ps": r"^edge_to_last_ps = " + NUMBER,
         "worst_delay_ps": r"^worst_delay_ps = " + NUMBER}),
    "clock_gate": Deck(
        "clock_gate_tb.sp", r"^fails = " + NUMBER, 1, 8,
        {"shortest_pct": r"^shortest_pct = " + NUMBER}),
    "out_buf": Deck(
        "out_buf_tb.sp", "", 0, 1,
        {"duty_out_pct": r"^duty_out_pct = " + NUMBER,
         "duty_added_pct": r"^duty_added_pct = " + NUMBER,
         "delay_rise_ps": r"^delay_rise_ps = " + NUMBER,
         "delay_fall_ps": r"^delay_fall_ps = " + NUMBER,
         "power_uw": r"^power_uw = " + NUMBER},
        {"duty_out_pct": (45.0, 55.0)}),
}

# The out_buf deck counts no failures, so its duty cycle is held here to
# the block budget of 45 to 55 %.


def corner_deck(text, crossing, params=None):
    """The deck with its corner block set to the crossing."""
    process = crossing.process
    passives = crossing.passives
    swaps = [
        (r"(?m)^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$", f".lib cornerMOSlv.lib mos_{process}", True),
        (r"(?m)^\.lib\s+cornerCAP\.lib\s+cap_\w+\s*$", f".lib cornerCAP.lib cap_{passives}", True),
        (r"(?m)^\.lib\s+cornerRES\.lib\s+res_\w+\s*$", f".lib cornerRES.lib res_{passives}", True),
        (r"(?m)^\.temp\s+\S+\s*$", f".temp {crossing.temp:g}", True),
        (r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd     = {crossing.vdd:.2f}", True),
        (r"(?m)^\.param\s+vdd_ref\s*=\s*\S+\s*$", f".param vdd_ref = {crossing.vdd_ref:.2f}", False),
    ]
    for name, value in (params or {}).items():
        swaps.append((rf"(?m)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name} = {value}", True))
    for pattern, line, required in swaps:
        text, count = re.subn(pattern, line, text)
        if count > 1 or (required and count == 0):
            raise CrossingsError(f"the deck has {count} lines matching {pattern}")
    return text


def read_log(block, text):
    """Failures, failed measures and figures of one run of a block deck."""
    deck = DECKS[block]
    if re.search(r"operating point could not be simulated", text):
        raise CrossingsError(f"{block}: no DC operating point")
    # a failed measure is counted below, and by the deck where it checks it
    if re.search(r"(?im)^\s*error(?!: measure )|timestep too small|aborted|no such vector", text):
        raise CrossingsError(f"{block}: ngspice reported an error")

    result = {"failures": 0, "checks": deck.checks, "figures": {}}
    if deck.count:
        counts = re.findall(r"(?m)" + deck.count + r"\s*$", text)
        if len(counts) != deck.runs:
            raise CrossingsError(f"{block}: {len(counts)} failure counts, {deck.runs} expected")
        for count in counts:
            value = float(count)
            if value < 0 or value != int(value):
                raise CrossingsError(f"{block}: failure count {count} is not a count")
            result["failures"] += int(value)

    for name, pattern in deck.figures.items():
        values = re.findall(r"(?m)" + pattern + r"(?=\s|$)", text)
        if not values:
            raise CrossingsError(f"{block}: no {name} in the log")
        result["figures"][name] = [float(value) for value in values]

    for name, (low, high) in deck.limits.items():
        for value in result["figures"][name]:
            if not low <= value <= high:
                result["failures"] += 1

    if deck.checks and result["failures"] > deck.checks:
        raise CrossingsError(f"{block}: {result['failures']} failures of {deck.checks} checks")

    result["measures_failed"] = len(re.findall(r"(?m)^\s*meas\s.*failed!\s*$", text))
    if deck.checks == 0 and result["failures"] == 0 and result["measures_failed"]:
        raise CrossingsError(f"{block}: a measure failed that the deck did not count")
    return result


def shunted(text):
    """The deck with 1 Tohm from every node to ground, for its DC start only.

    The time constant with a few fF is over a millisecond, so the runs of
    100 ns to 1 us do not see it.
    """
    text, count = re.subn(r"(?m)^\.control\s*$", ".options rshunt=1e12\n.control", text, count=1)
    if count != 1:
        raise CrossingsError("the deck has no .control section")
    return text


def folder_name(crossing, shunt):
    return crossing.name + ("_rshunt" if shunt else "")


def run_deck(block, crossing, shunt=False, out=OUT):
    """One block deck at one crossing, in its own folder."""
    folder = out / block / folder_name(crossing, shunt)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = DECKS[block].deck
    text = corner_deck((ROOT / "benches" / deck).read_text(), crossing, DECKS[block].params)
    if shunt:
        text = shunted(text)
    (folder / deck).write_text(text)
    for netlist in sorted(NETLISTS.glob("*.spice")):
        shutil.copyfile(netlist, folder / netlist.name)
    kit_spiceinit(folder)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    result = read_log(block, text)
    if finished.returncode != 0:
        raise CrossingsError(f"{block} at {crossing.name}: ngspice exit {finished.returncode}")
    result["wall_s"] = wall
    return result


# ----------------------------------------------------------------------
# Ring droop bench through signoff
# ----------------------------------------------------------------------

DROOP_ROW = """
[[spec]]
name   = "droop_stretch"
figure = "droop.stretch_pct"
min    = 3
unit   = "%"
about  = "period increase within three cycles of a 60 mV supply step down with a 1 ns edge"
"""


def droop_config(crossing):
    """A configuration whose one corner is the crossing."""
    return f"""kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "the ring's droop bench at one crossing of the ranges"

[[corner]]
name    = "{crossing.name}"
process = "{crossing.process}"
vdd     = {crossing.vdd:.2f}
temp    = {crossing.temp:g}
res     = "{crossing.passives}"
cap     = "{crossing.passives}"
hbt     = "{crossing.passives}"
params  = {{vdd_ref = {crossing.vdd_ref:.2f}}}

[library]
cells     = ["ring", "ref_rx", "divider", "sa_flop", "retime", "clock_gate", "out_buf"]
schematic = "build/xschem/{{cell}}.spice"

[[bench]]
name    = "droop"
command = "python3 -m jiastride.droop"
cell    = "ring"
minutes = 20
""" + DROOP_ROW


def read_droop(text):
    """Row verdict and figures from the output of signoff sim on the droop bench."""
    row = re.findall(r"(?m)^row droop_stretch, ([^:]+): " + NUMBER, text)
    if len(row) != 1:
        raise CrossingsError(f"droop: {len(row)} verdicts of droop_stretch in the output")
    status, value = row[0]
    figures = {"stretch_pct": [float(value)]}
    for name in ("f_mhz_300", "f_mhz_600", "stretch_pct_300", "stretch_pct_600"):
        found = re.findall(r"\b" + name + r"=" + NUMBER, text)
        if len(found) != 1:
            raise CrossingsError(f"droop: no single {name} in the output")
        figures[name] = [float(found[0])]
    met = status.startswith("met")
    return {"failures": 0 if met else 1, "checks": 1, "measures_failed": 0,
            "figures": figures, "status": status}


def run_droop(crossing, out=OUT):
    folder = out / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"crossings_droop_{crossing.name}.toml"
    config.write_text(droop_config(crossing))
    start = time.monotonic()
    finished = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "droop", "--corner", crossing.name],
                              cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - start
    (folder / f"{crossing.name}.log").write_text(finished.stdout)
    if finished.returncode != 0 and "row droop_stretch" not in finished.stdout:
        raise CrossingsError(f"ring at {crossing.name}: signoff sim exit {finished.returncode}")
    result = read_droop(finished.stdout)
    result["wall_s"] = wall
    return result


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def verdict(result):
    if "error" in result:
        return "error"
    return "pass" if result["failures"] == 0 and result["measures_failed"] == 0 else "fail"


def figure_text(figures):
    parts = []
    for name, values in figures.items():
        parts.append(f"{name} " + "/".join(f"{value:.4g}" for value in values))
    return ", ".join(parts)


def table(results, shunt=False):
    lines = ["| Block | Crossing | Corner | Verdict | Checks passed | Failures "
             "| Failed measures | Figures | Wall s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (block, name), result in results.items():
        corner = CROSSINGS[name].describe()
        if shunt and block != "ring":
            corner += ", rshunt 1 Tohm"
        if "error" in result:
            lines.append(f"| {block} | {name} | {corner} | error | | | | {result['error']} | |")
            continue
        checks = result["checks"]
        passed = f"{checks - result['failures']} of {checks}" if checks else ""
        lines.append(f"| {block} | {name} | {corner} | {verdict(result)} | {passed} "
                     f"| {result['failures']} | {result['measures_failed']} "
                     f"| {figure_text(result['figures'])} | {result['wall_s']:.0f} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def task(block, crossing, shunt=False):
    try:
        if block == "ring":
            result = run_droop(crossing)
        else:
            result = run_deck(block, crossing, shunt)
    except (CrossingsError, OSError) as error:
        result = {"error": str(error)}
    folder = OUT / block / folder_name(crossing, shunt and block != "ring")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def collected(block, name, shunt=False):
    """Result of an earlier run, or an error where there is none."""
    path = OUT / block / folder_name(CROSSINGS[name], shunt and block != "ring") / "result.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {"error": "not run"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiastride.crossings")
    # longest runs first, so that two workers end together
    parser.add_argument("--blocks", default="retime,divider,ring,clock_gate,ref_rx,sa_flop,out_buf")
    parser.add_argument("--crossings", default=",".join(DEFAULT_CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--table", default="results")
    parser.add_argument("--collect", action="store_true",
                        help="write the table from earlier runs, run nothing")
    parser.add_argument("--shunt", action="store_true",
                        help="add 1 Tohm from every node of the block decks to ground")
    options = parser.parse_args(argv)

    blocks = options.blocks.split(",")
    names = options.crossings.split(",")
    for block in blocks:
        if block != "ring" and block not in DECKS:
            parser.error(f"unknown block {block}")
    for name in names:
        if name not in CROSSINGS:
            parser.error(f"unknown crossing {name}")

    jobs = [(block, name) for block in blocks for name in names]
    if options.collect:
        results = {job: collected(*job, options.shunt) for job in jobs}
    else:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {job: pool.submit(task, job[0], CROSSINGS[job[1]], options.shunt)
                       for job in jobs}
            results = {job: futures[job].result() for job in jobs}

    OUT.mkdir(parents=True, exist_ok=True)
    text = table(results, options.shunt)
    (OUT / f"{options.table}.md").write_text(text)
    print(text, end="")

    if any("error" in result for result in results.values()):
        return 2
    return 0 if all(verdict(result) == "pass" for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
