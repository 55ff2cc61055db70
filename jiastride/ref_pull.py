# ----------------------------------------------------------------------
# ref_pull.py  ring period against the reference phase
# ----------------------------------------------------------------------
"""Runs benches/ref_pull.sp at a corner with the reference running, with
it held, and running again at the whole-loop decks' tolerances, and
prints each ring cycle's mean period by its position after the rising
reference edge.

Run from the project root after make netlists:
    python3 -m jiastride.ref_pull --corners typ,slow
"""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jiastride.band_hop import CORNERS, header
from jiastride.kit import RING_WIRE, fill_template, kit_spiceinit, run_deck
from jiastride.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ref_pull.sp"
CORE = ROOT / "spice" / "jiastride_analog.spice"
NETLISTS = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "ref_pull"

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
# Codes near the lock code of N = 10 at each corner
CODES = {"typ": (25, 59), "slow": (9, 86)}

TREF      = 20e-9
REF_DELAY = 10e-9
REF_HIGH  = 10e-9
REF_EDGE  = 100e-12
UPDATE    = 0.5e-9              # upd after the falling reference edge
LOGIC_EDGE = 50e-12
SETTLE    = 24e-9
PERIODS   = 4
RUNS      = ("running", "held", "loop_tolerance")

# reltol, least and largest step of each run
TOLERANCES = {
    "running":        ("reltol=1e-4", 5e-12, 20e-12),
    "held":           ("reltol=1e-4", 5e-12, 20e-12),
    "loop_tolerance": ("reltol=2e-3", 10e-12, 40e-12),
}


class RefPullError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def by_position(ring, rises, falls):
    """Ring cycles grouped by their position after the rising reference edge.

    A cycle runs from one rising ring edge to the next. The cycle that
    holds a rising reference edge is position 0. Returns a dict with, for
    each position, the mean period and the number of cycles, the mean of
    the cycles that hold a rising edge, a falling edge or neither, and
    the largest difference of a position's mean from the cycles that hold
    neither.
    """
    ring = np.asarray(ring, dtype=float)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if ring.size < 3 or rises.size < 2 or falls.size < 1:
        raise MeasureError("too few ring or reference edges")
    if np.any(np.diff(ring) <= 0) or np.any(np.diff(rises) <= 0):
        raise MeasureError("edges are not in order")

    starts, period = ring[:-1], np.diff(ring)
    holds_rise = np.array([np.any((rises >= a) & (rises < b)) for a, b in zip(starts, ring[1:])])
    holds_fall = np.array([np.any((falls >= a) & (falls < b)) for a, b in zip(starts, ring[1:])])
    keep = starts >= rises[0] - period.max()
    keep &= ring[1:] <= rises[-1] + period.max()
    first = np.nonzero(holds_rise & keep)[0]
    if first.size < 2 or not np.any(holds_fall & keep):
        raise MeasureError("the ring edges do not span two reference periods")

    position = np.full(period.size, -1)
    for index in range(first[0], period.size):
        position[index] = 0 if holds_rise[index] else position[index - 1] + 1
    keep &= position >= 0
    neither = keep & ~holds_rise & ~holds_fall
    if not np.any(neither):
        raise MeasureError("no cycle without a reference edge")
    base = float(period[neither].mean())

    table = {}
    for place in sorted(set(position[keep])):
        chosen = keep & (position == place)
        table[int(place)] = {"mean": float(period[chosen].mean()), "count": int(chosen.sum()),
                             "falls": int((chosen & holds_fall).sum())}
    worst = max(abs(row["mean"] - base) for row in table.values())
    return {"positions": table, "neither": base,
            "rise": float(period[keep & holds_rise].mean()),
            "fall": float(period[keep & holds_fall].mean()),
            "worst": worst, "spread": float(np.ptp(period[keep]))}


def reference_edges(wave, level, held, stop):
    """Edges of ref_clk, or the instants of the source's edges when it is held."""
    if not held:
        rises = crossings(wave["time"], wave["ref_clk"], level, "rise")
        falls = crossings(wave["time"], wave["ref_clk"], level, "fall")
        if rises.size < 2:
            raise MeasureError("ref_clk has fewer than two rising edges")
        return rises, falls
    rises = np.arange(REF_DELAY, stop, TREF)
    return rises, rises + REF_HIGH


def measure(wave, vdd, held, stop):
    missing = [net for net in ("time", "ref_clk", "ck_loop", "stage0") if net not in wave]
    if missing:
        raise MeasureError(f"the waveform has no {', '.join(missing)}")
    rises, falls = reference_edges(wave, vdd / 2, held, stop)
    results = {}
    for net in ("stage0", "ck_loop"):
        ring = crossings(wave["time"], wave[net], vdd / 2, "rise")
        ring = ring[ring >= SETTLE]
        results[net] = by_position(ring, rises[rises >= SETTLE], falls[falls >= SETTLE])
    return results


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def bit_fields(band, fine):
    """Inverter inputs that hold each code bit, the complement of the bit."""
    fields = {}
    for name, value in (("b", band), ("f", fine)):
        if not 0 <= value < 128:
            raise RefPullError(f"code {value} out of range")
        for bit in range(7):
            fields[f"{name}{bit}"] = "0" if value >> bit & 1 else "vdd"
    return fields


def prepare(corner, run, folder, netlists=NETLISTS, codes=None):
    band, fine = codes or CODES[corner.name]
    stop = SETTLE + PERIODS * TREF
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner))
    cells = sorted(Path(netlists).glob("*.spice"))
    if not any(cell.name == "ring.spice" for cell in cells):
        raise RefPullError(f"no ring netlist in {netlists} (make netlists)")
    for cell in cells:
        shutil.copyfile(cell, folder / cell.name)
    (folder / "cells.spice").write_text("".join(f".include {cell.name}\n" for cell in cells))
    shutil.copyfile(CORE, folder / CORE.name)
    shutil.copyfile(RING_WIRE, folder / RING_WIRE.name)
    if run == "held":
        reference, update = "dc 0", "dc {vdd}"
    else:
        reference = (f"pulse(0 {{vdd_ref}} {REF_DELAY:g} {REF_EDGE:g} {REF_EDGE:g} "
                     f"{REF_HIGH - REF_EDGE:g} {TREF:g})")
        update = (f"pulse({{vdd}} 0 {REF_DELAY + REF_HIGH + UPDATE:g} {LOGIC_EDGE:g} "
                  f"{LOGIC_EDGE:g} {TREF - LOGIC_EDGE:g} {2 * TREF:g})")
    tolerance, step, max_step = TOLERANCES[run]
    fields = bit_fields(band, fine)
    fields.update(header="corner.spice", netlist="cells.spice", core=CORE.name,
                  reference=reference, update=update, tolerance=tolerance, step=f"{step:.4e}",
                  stop=f"{stop:.6e}", max_step=f"{max_step:.4e}")
    (folder / "ref_pull.sp").write_text(fill_template(TEMPLATE, fields, RefPullError))
    kit_spiceinit(folder)
    return stop


def simulate(corner, run, out=OUT, netlists=NETLISTS, codes=None):
    folder = out / f"{corner.name}_{run}"
    if folder.exists():
        shutil.rmtree(folder)
    stop = prepare(corner, run, folder, netlists, codes)
    wave, wall = run_deck(folder, "ref_pull.sp", RefPullError, stop)
    return measure(wave, corner.vdd, run == "held", stop), wall


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(corner, run, results, wall):
    ps = 1e12
    print(f"== {corner.name} reference {run} (band {CODES[corner.name][0]} "
          f"fine {CODES[corner.name][1]}, ngspice {wall:.0f} s)")
    for net, result in results.items():
        base = result["neither"]
        print(f"{net}: no-edge mean {base * ps:.2f} ps, {1e-6 / base:.2f} MHz")
        print(f"  {'position':>8} {'cycles':>6} {'falls':>5} {'mean ps':>10} {'offset ps':>9}")
        for place, row in result["positions"].items():
            print(f"  {place:8d} {row['count']:6d} {row['falls']:5d} {row['mean'] * ps:10.2f} "
                  f"{(row['mean'] - base) * ps:9.2f}")
        prefix = f"{corner.name}_{run}_{net}"
        print(f"{prefix}_rise_ps  = {(result['rise'] - base) * ps:.3f}")
        print(f"{prefix}_fall_ps  = {(result['fall'] - base) * ps:.3f}")
        print(f"{prefix}_worst_ps = {result['worst'] * ps:.3f}")
        print(f"{prefix}_pp_ps    = {result['spread'] * ps:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in args.corners.split(",")]
    cases = [(corner, run) for run in RUNS for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(simulate, corner, run, args.out) for corner, run in cases]
        failed = False
        for (corner, run), job in zip(cases, jobs):
            try:
                results, wall = job.result()
            except (RefPullError, MeasureError) as error:
                print(f"{corner.name} {run}: {error}")
                failed = True
                continue
            report(corner, run, results, wall)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
