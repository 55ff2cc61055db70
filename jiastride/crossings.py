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
import tomllib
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
    top_rate: bool = False

    @property
    def vdd_ref(self):
        if abs(self.vdd - 1.2) < 1e-6:
            return 1.2
        return 1.26 if self.vdd < 1.2 else 1.14

    def describe(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:.2f} V, res and cap {self.passives}"


CROSSINGS = {
    "slow_cold": Crossing("slow_cold", "ss", -40, 1.14, "wcs", top_rate=True),
    "fast_hot":  Crossing("fast_hot",  "ff", 125, 1.14, "bcs"),
    "fast_wcs":  Crossing("fast_wcs",  "ff", -40, 1.26, "wcs"),
    "slow_bcs":  Crossing("slow_bcs",  "ss", 125, 1.14, "bcs", top_rate=True),
    "typ":       Crossing("typ",       "tt", 25,  1.20, "typ"),
    "slow":      Crossing("slow",      "ss", 125, 1.14, "wcs"),
    "fast":      Crossing("fast",      "ff", -40, 1.26, "bcs"),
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
    ramp: bool = False


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

DECKS = {
    "ref_rx": Deck(
        "ref_rx_tb.sp", r"ref_rx_tb failures " + NUMBER, 1, 2,
        {"hysteresis_mv": r"hysteresis_mv " + NUMBER,
         "delay_rise_ps": r"ref_to_ref_clk_rise_ps " + NUMBER,
         "delay_fall_ps": r"ref_to_ref_clk_fall_ps " + NUMBER}),
    "divider": Deck(
        "divider_tb.sp", r"divider_tb failures " + NUMBER, 1, 12, params={"mode": 1}, ramp=True),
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
# the block budget of 45 to 55 %. The divider deck starts from a DC
# operating point, which does not converge at every crossing, so its
# copy starts from a supply ramp (the retime deck ramps by itself).
# At the crossings on the slow process retime also runs at the ring's own
# top rate, the coverage_high figure of the osc bench at the same crossing
# (1.14 V, the crossing's own supply).

RAMP = "0.5n"
TOP_RATE_ROW = "coverage_high"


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


def ramped(text):
    """The deck with its constant supplies ramped up from zero, and every
    transient started from zero (uic), so that it needs no operating point."""
    text, count = re.subn(r"(?im)^(V\w+\s+(vdd\w*)\s+0\s+)\{(vdd\w*)\}\s*$",
                          lambda match: f"{match.group(1)}pwl(0 0 {RAMP} {{{match.group(3)}}})", text)
    if count == 0:
        raise CrossingsError("the deck has no constant supply to ramp")
    text, count = re.subn(r"(?im)^(\s*\.?tran\s+\S+\s+\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$",
                          lambda match: (match.group(1) + " " + (match.group(2) or "0") + " "
                                         + (match.group(3) or match.group(1).split()[1]) + " uic"),
                          text)
    if count == 0:
        raise CrossingsError("the deck has no transient to start from zero")
    if re.search(r"(?im)^\s*\.?tran\b(?!.*\buic\s*$)", text):
        raise CrossingsError("a transient of the deck does not start from zero")
    return text


def read_log(block, text, runs=None):
    """Failures, failed measures and figures of one run of a block deck."""
    deck = DECKS[block]
    runs = deck.runs if runs is None else runs
    if re.search(r"operating point could not be simulated", text):
        raise CrossingsError(f"{block}: no DC operating point")
    # a failed measure is counted below, and by the deck where it checks it
    if re.search(r"(?im)^\s*error(?!: measure )|timestep too small|aborted|no such vector", text):
        raise CrossingsError(f"{block}: ngspice reported an error")

    result = {"failures": 0, "checks": deck.checks, "figures": {}}
    if deck.count:
        counts = re.findall(r"(?m)" + deck.count + r"\s*$", text)
        if len(counts) != runs:
            raise CrossingsError(f"{block}: {len(counts)} failure counts, {runs} expected")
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


def top_rate(crossing, out=OUT):
    """The ring's top rate in Hz at the crossing, from its osc run."""
    path = out / "osc" / folder_name(crossing, False) / "result.json"
    try:
        result = json.loads(path.read_text())
        return float(result["figures"][TOP_RATE_ROW][0]) * 1e6
    except (OSError, ValueError, KeyError, IndexError, TypeError):
        raise CrossingsError(f"no ring top rate at {crossing.name}: the osc bench has no result there")


def run_deck(block, crossing, shunt=False, out=OUT):
    """One block deck at one crossing, in its own folder."""
    folder = out / block / folder_name(crossing, shunt)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = DECKS[block].deck
    params = dict(DECKS[block].params)
    runs = DECKS[block].runs
    if block == "retime" and crossing.top_rate:
        params["ftop"] = f"{top_rate(crossing, out):.6g}"
        runs += 1
    text = corner_deck((ROOT / "benches" / deck).read_text(), crossing, params)
    if DECKS[block].ramp:
        text = ramped(text)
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
    result = read_log(block, text, runs)
    if "ftop" in params:
        result["figures"]["top_rate_mhz"] = [float(params["ftop"]) / 1e6]
    if finished.returncode != 0:
        raise CrossingsError(f"{block} at {crossing.name}: ngspice exit {finished.returncode}")
    result["wall_s"] = wall
    return result


# ----------------------------------------------------------------------
# Ring benches through signoff
# ----------------------------------------------------------------------
# Each runs through signoff sim on a configuration whose one corner is
# the crossing, with its rows taken from the locked limits file. The osc
# rows set their own supply, so they do not follow the crossing's vdd.

LIMITS = ROOT / "signoff" / "jiastride.limits.toml"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CrossingsError(f"limit value {value!r} cannot be written")


def limit_rows(names, limits=LIMITS):
    """The named [[spec]] rows of the limits file, as TOML text."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"limits file {limits} not read: {error}") from error
    text = ""
    for name in names:
        if name not in rows:
            raise CrossingsError(f"no row {name} in {limits}")
        text += "\n[[spec]]\n" + "".join(f"{key:6} = {toml_value(value)}\n"
                                         for key, value in rows[name].items())
    return text


@dataclass(frozen=True)
class RingBench:
    bench: str
    command: str
    minutes: int
    names: tuple


RING_BENCHES = {
    "ring": RingBench("droop", "python3 -m jiastride.droop", 20, ("droop_stretch",)),
    "osc": RingBench("osc", "python3 -m jiastride.osc", 30,
                     ("coverage_low", "coverage_high", "reach_low_fast_supply", "reach_high_droop",
                      "band_overlap", "fine_range")),
    "fine": RingBench("fine", "python3 -m jiastride.fine_bench", 30, ("fine_step",)),
}


def ring_config(crossing, block="ring"):
    """A configuration whose one corner is the crossing."""
    bench = RING_BENCHES[block]
    return f"""kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "the ring's {bench.bench} bench at one crossing of the ranges"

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
name    = "{bench.bench}"
command = "{bench.command}"
cell    = "ring"
minutes = {bench.minutes}
""" + limit_rows(bench.names)


def droop_config(crossing):
    return ring_config(crossing, "ring")


def read_rows(text, names):
    """Verdict and figure of every named row in the output of signoff sim."""
    figures = {}
    status = {}
    failures = 0
    for name in names:
        rows = re.findall(r"(?m)^row " + name + r", ([^:\n]+): " + NUMBER, text)
        if len(rows) != 1:
            raise CrossingsError(f"{len(rows)} verdicts of {name} in the output")
        verdict_text, value = rows[0]
        if not (verdict_text.startswith("met") or verdict_text.startswith("missed")):
            raise CrossingsError(f"{name}: verdict '{verdict_text}' not read")
        figures[name] = [float(value)]
        status[name] = verdict_text
        if not verdict_text.startswith("met"):
            failures += 1
    return {"failures": failures, "checks": len(names), "measures_failed": 0,
            "figures": figures, "status": status}


def read_droop(text):
    """Row verdict and figures from the output of signoff sim on the droop bench."""
    rows = read_rows(text, ("droop_stretch",))
    figures = {"stretch_pct": rows["figures"]["droop_stretch"]}
    for name in ("f_mhz_300", "f_mhz_600", "stretch_pct_300", "stretch_pct_600"):
        found = re.findall(r"\b" + name + r"=" + NUMBER, text)
        if len(found) != 1:
            raise CrossingsError(f"droop: no single {name} in the output")
        figures[name] = [float(found[0])]
    return {"failures": rows["failures"], "checks": 1, "measures_failed": 0,
            "figures": figures, "status": rows["status"]["droop_stretch"]}


def read_ring(block, text):
    if block == "ring":
        return read_droop(text)
    return read_rows(text, RING_BENCHES[block].names)


def run_ring(block, crossing, out=OUT):
    bench = RING_BENCHES[block]
    folder = out / block
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"crossings_{bench.bench}_{crossing.name}.toml"
    config.write_text(ring_config(crossing, block))
    start = time.monotonic()
    finished = subprocess.run(["signoff", "sim", "-j", "1", str(config.relative_to(ROOT)), bench.bench,
                               "--corner", crossing.name,
                               "--out", str((folder / f"signoff_{crossing.name}").relative_to(ROOT))],
                              cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - start
    (folder / f"{crossing.name}.log").write_text(finished.stdout)
    if finished.returncode != 0 and "\nrow " not in finished.stdout:
        raise CrossingsError(f"{block} at {crossing.name}: signoff sim exit {finished.returncode}")
    result = read_ring(block, finished.stdout)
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
        if shunt and block not in RING_BENCHES:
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
        if block in RING_BENCHES:
            result = run_ring(block, crossing)
        else:
            result = run_deck(block, crossing, shunt)
    except (CrossingsError, OSError) as error:
        result = {"error": str(error)}
    folder = OUT / block / folder_name(crossing, shunt and block not in RING_BENCHES)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def collected(block, name, shunt=False):
    """Result of an earlier run, or an error where there is none."""
    path = OUT / block / folder_name(CROSSINGS[name], shunt and block not in RING_BENCHES) / "result.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {"error": "not run"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiastride.crossings")
    # longest runs first, so that two workers end together
    # the osc runs go first, because retime on the slow process takes the
    # ring's top rate from them
    parser.add_argument("--blocks", default="osc,fine,retime,divider,ring,clock_gate,ref_rx,sa_flop,out_buf")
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
        if block not in RING_BENCHES and block not in DECKS:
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
