# ----------------------------------------------------------------------
# fine_bench.py  fine-step bench of the ring at one corner
# ----------------------------------------------------------------------
"""Largest fine step over every code of the 300 and 600 MHz bands.

Run by signoff as a command bench. Each transient holds one code after
another on the ring leaf cell with its loads, so one run gives every fine
step of a band (see benches/fine.sp).
"""

import os
import sys
from pathlib import Path

import numpy as np

from jiastride.fine import (MeasureError, band_estimate, fine_steps, hold_frequencies, largest_step,
                            serving_band)
from jiastride.kit import RING_WIRE, fill_template, kit_spiceinit, run_decks
from jiastride.measure import read_wrdata
from jiastride.osc import estimate_mhz

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "fine.sp"

TARGETS_MHZ = (600, 300)
SEARCH_CODE = 64            # fine preset during the controller's band search
FINE_CODES = 128            # codes 0 to 127, so 127 steps

# Holds in ring cycles at the band's middle-code frequency. Against
# static runs of 28 cycles at trtol 1 (steps 0-1, 1-2 and 7-8 of band 17
# at typ: 0.0831, 0.0888 and 0.0818 %), a hold of 2 cycles read within
# 0.003 % and a hold of 1.5 cycles within 0.005 %. On band 16 at typ,
# holds of 1.7 cycles gave the mean step of holds of 2 (0.0834 %), and
# any two runs of the sweep part by 0.004 to 0.006 % rms a step, so the
# largest step errs high rather than low. The holds are set from the
# middle code, and the end codes run up to 7 % apart from it (600 MHz at
# slow), so every window still holds the series it needs. The 300 MHz
# band has about twice the node capacitance, so its steps are about half
# as large and the shorter hold serves it. Longer holds read low,
# because the ring still speeds up by about 0.01 ps a cycle for a hundred
# cycles after its start. Search holds only need to tell bands 1 % apart.
SEARCH_START = 5
SEARCH_HOLD = 2.5
SEARCH_DROP = 0.7
SEARCH_SERIES = 4
SEARCH_SCALE = {"tt": 0.98, "ss": 0.72, "ff": 1.39}   # ring at fine 64 against the typ estimate
SWEEP_START = 10
SWEEP = {                   # target MHz: hold, drop, edge series of 14 that span a period
    600: (1.8, 0.45, 3),
    300: (1.4, 0.2, 1),
}
STEPS_PER_CYCLE = 75
SLOTS = 2                   # the second only on idle cores, as osc
EDGE = 50e-12               # driver input edge

NODES = [f"xring.x0.stage[{index}]" for index in range(7)]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def source(name, node, levels, vdd):
    """Line held at levels[i][1] (0 or 1) from time levels[i][0] on.

    A PWL source with finite edges drives the line through a kit rppd of
    about 1.1 kOhm, near the pull-down resistance of the kit inverter that
    retime drives it with.
    """
    points = [f"0 {levels[0][1] * vdd:g}"]
    level = levels[0][1]
    for time, new in levels[1:]:
        if new != level:
            points.append(f"{time:.6e} {level * vdd:g} {time + EDGE:.6e} {new * vdd:g}")
            level = new
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"xr{name} {name}_src {node} 0 rppd w=1u l=4u")


def write_deck(path, schedule, tstop, tmax, wave, vdd):
    """Deck holding (time, band, fine) codes from each time on.

    A band bit is on when high, and a fine line loads when low.
    """
    band_lines = [source(f"band{bit}", f"band[{bit}]",
                         [(time, (band >> bit) & 1) for time, band, _ in schedule], vdd)
                  for bit in range(7)]
    fine_lines = [source(f"fine{line}", f"fine_n[{line}]",
                         [(time, int(fine <= line)) for time, _, fine in schedule], vdd)
                  for line in range(127)]

    fields = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "wire": str(RING_WIRE),
        "band_drivers": "\n".join(band_lines),
        "fine_drivers": "\n".join(fine_lines),
        "tstop": f"{tstop:.6e}",
        "tmax": f"{tmax:.6e}",
        "wave": wave,
        "probes": " ".join(f'"{node}"' for node in NODES),
    }
    Path(path).write_text(fill_template(TEMPLATE, fields, BenchError))


def prepare_held(name, holds, start_cycles, hold_cycles, vdd):
    """Deck of (band, fine, estimate) holds, each held hold_cycles.

    The estimate (Hz) sets each hold's length, and the slowest one the
    largest time step; the ring runs start_cycles of the first hold
    before its first hold begins. Returns the run for run_held and
    read_held.
    """
    periods = np.array([1 / estimate for _, _, estimate in holds])
    lengths = hold_cycles * periods
    lengths[0] += start_cycles * periods[0]
    switches = np.concatenate([[0.0], np.cumsum(lengths)])
    schedule = [(time, band, fine) for time, (band, fine, _) in zip(switches, holds)]
    frequency = min(estimate for _, _, estimate in holds)
    tstop = switches[-1] + 0.1 * periods[-1]

    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / f"{name}.sp"
    wave = work / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    write_deck(deck, schedule, tstop, 1 / (STEPS_PER_CYCLE * frequency), wave.name, vdd)
    switches[0] = start_cycles * periods[0]
    return {"deck": deck, "tstop": tstop, "switches": switches, "periods": periods}


def run_held(runs):
    """Run the decks of runs, up to SLOTS at a time, the longest simulated time first."""
    longest = sorted(runs, key=lambda run: -run["tstop"])
    seconds = run_decks([(run["deck"], run["deck"].parent) for run in longest], SLOTS, BenchError,
                        when_idle=True)
    for run, wall in zip(longest, seconds):
        run["seconds"] = wall


def read_held(run, drop_cycles, vdd, least=None):
    """Frequency of every hold of a run, the first drop_cycles of each left out."""
    print(f"{run['deck'].name}: {run['tstop'] * 1e9:.1f} ns simulated in {run['seconds']:.0f} s", flush=True)
    wave = read_wrdata(run["deck"].with_suffix(".txt"))
    wave = {name.strip('"'): values for name, values in wave.items()}
    return hold_frequencies(wave, NODES, vdd / 2, run["switches"], drop_cycles * run["periods"], least)


# ----------------------------------------------------------------------
# Band search and sweeps
# ----------------------------------------------------------------------

def measure_bands(name, bands, estimates, vdd):
    """Frequency at the search code of each band, in one transient."""
    holds = [(band, SEARCH_CODE, estimates(band)) for band in bands]
    run = prepare_held(name, holds, SEARCH_START, SEARCH_HOLD, vdd)
    run_held([run])
    return dict(zip(bands, read_held(run, SEARCH_DROP, vdd, SEARCH_SERIES)))


def interpolator(measured):
    """Frequency of any band from the measured ones, by period."""
    bands = sorted(measured)
    periods = [1 / measured[band] for band in bands]
    return lambda band: 1 / np.interp(band, bands, periods)


def find_bands(vdd, process):
    """Bands that the band search picks for each target, at this corner.

    The first search holds the band that the corner's estimate gives for
    each target and two on either side. Further rounds follow only when
    the estimate missed.
    """
    def estimate(band):
        return estimate_mhz(band, SEARCH_CODE, "tt", vdd) * SEARCH_SCALE[process] * 1e6

    model = {band: estimate(band) for band in (0, 127)}
    wanted = set()
    for target in TARGETS_MHZ:
        band = band_estimate(model, target * 1e6)
        wanted |= {b for b in range(band - 2, band + 3) if 0 <= b <= 127}
    measured = measure_bands("search0", sorted(wanted), estimate, vdd)

    chosen = {}
    for round_index in range(1, 5):
        wanted = set()
        for target in TARGETS_MHZ:
            if target in chosen:
                continue
            try:
                chosen[target] = serving_band(measured, target * 1e6)
                continue
            except MeasureError:
                pass
            band = band_estimate(measured, target * 1e6)
            wanted |= {b for b in (band, band + 1, band + 2) if b <= 127}
        wanted -= set(measured)
        if not wanted:
            break
        measured.update(measure_bands(f"search{round_index}", sorted(wanted), interpolator(measured), vdd))
    for target in TARGETS_MHZ:
        if target not in chosen:
            chosen[target] = serving_band(measured, target * 1e6)
    return chosen, measured


def prepare_sweep(target, band, frequency, vdd):
    """Every fine code of a band, held in rising order.

    The fine range is about 5 %, so the middle-code frequency serves as
    the estimate of every hold.
    """
    hold = SWEEP[target][0]
    holds = [(band, code, frequency) for code in range(FINE_CODES)]
    return prepare_held(f"sweep_{target}", holds, SWEEP_START, hold, vdd)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_spiceinit(work)

    chosen, measured = find_bands(vdd, os.environ["SIGNOFF_PROCESS"])
    for band in sorted(measured):
        print(f"band {band:3d} at fine {SEARCH_CODE}: {measured[band] / 1e6:9.3f} MHz")

    sweeps = {target: prepare_sweep(target, chosen[target], measured[chosen[target]], vdd)
              for target in TARGETS_MHZ}
    run_held(list(sweeps.values()))

    worst = []
    rows = []
    for target in TARGETS_MHZ:
        band = chosen[target]
        _, drop, least = SWEEP[target]
        frequencies = read_held(sweeps[target], drop, vdd, least)
        steps = fine_steps(frequencies)
        step, code = largest_step(steps)
        worst.append(step)
        print(f"{target} MHz: band {band}, fine 0 to 127 from {frequencies[0] / 1e6:.3f} to "
              f"{frequencies[-1] / 1e6:.3f} MHz, largest step {step:.4f} % at code {code} to {code + 1} "
              f"(element {code} on stage {code % 7}), smallest {steps.min():.4f} %")
        print(f"{target} MHz: largest step of the elements on stage 0 to 6: "
              + " ".join(f"{steps[node::7].max():.4f}" for node in range(7)))
        rows += [(target, band, index, frequencies[index], frequencies[index + 1], value)
                 for index, value in enumerate(steps)]

    with open(work / "fine_steps.csv", "w") as handle:
        handle.write("target_mhz,band,code,f_mhz,f_next_mhz,step_pct\n")
        for target, band, code, before, after, value in rows:
            handle.write(f"{target},{band},{code},{before / 1e6:.6f},{after / 1e6:.6f},{value:.6f}\n")
    print(f"step_max_pct = {max(worst):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
