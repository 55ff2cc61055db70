# ----------------------------------------------------------------------
# osc.py  ring tuning curves over band and fine codes
# ----------------------------------------------------------------------
"""Command bench osc: the ring leaf cell with its real loads, stepped
through band and fine codes in one transient a deck.

The ring settles within the period that holds a code step, so each code is
held for three and a half cycles, and the last two and a bit are read from
both edges of all seven stages.
"""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiastride.kit import RING_WIRE, kit_spiceinit, run_decks
from jiastride.fine import hold_frequency
from jiastride.measure import MeasureError, read_wrdata

BANDS           = 128
FINE_FULL       = 127
SERVE_LOW_MHZ   = 300.0
SERVE_HIGH_MHZ  = 600.0
HOLD_CYCLES     = 3.5
DROP_CYCLES     = 1.2
EDGE_S          = 100e-12
START_S         = 4e-9
STEPS_PER_CYCLE = 50
DECK_SPAN       = 2.0
SURVEY_BANDS    = [0, 32, 64, 96, 127]
CARRY_SPACING   = 16
FINE_GROUP      = 16
# Decks beside the first start only on idle cores, because decks side by
# side slowed the rest of the sign-off on a loaded machine.
SLOTS           = 3
NODES           = [f"xring.x0.stage[{index}]" for index in range(7)]

# Kit rppd near the pull-up of the kit drivers they stand for (1.8 kOhm for
# an inv_1, 0.44 kOhm for the inv_4 of a band bit or 16 fine lines), because
# f_high reads the ring with every line high
DRIVE_INV1      = "rppd w=0.5u l=4u"
DRIVE_INV4      = "rppd w=2u l=4u"

# Frequency estimate that only sets hold times and the time step. It reads
# up to 3 % high at typ, 1 % high to 10 % low at ss and 20 % high to 5 %
# low at ff. A hold needs half of its edge series to span a period, so an
# estimate up to 40 % high still measures.
F_BAND0_TT_MHZ  = 1040.0
BAND_SLOPE      = 0.04
FINE_SPAN       = 0.05
PROCESS_SCALE   = {"tt": 1.0, "ss": 0.69, "ff": 1.3, "sf": 0.85, "fs": 0.85}


class OscError(RuntimeError):
    pass


@dataclass
class Step:
    band: int
    fine: int
    start: float
    stop: float


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------

def estimate_mhz(band, fine, process="tt", vdd=1.2):
    scale = PROCESS_SCALE.get(process, 0.6) * (vdd / 1.2) ** 1.5
    return scale * F_BAND0_TT_MHZ / (1 + BAND_SLOPE * band) * (1 - FINE_SPAN * fine / FINE_FULL)


def schedule(settings, process, vdd):
    """Steps of (band, fine) held HOLD_CYCLES estimated cycles each."""
    steps, time = [], START_S
    for band, fine in settings:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_FULL):
            raise OscError(f"code out of range: band {band} fine {fine}")
        hold = HOLD_CYCLES / (estimate_mhz(band, fine, process, vdd) * 1e6)
        steps.append(Step(band, fine, time, time + hold))
        time += hold
    return steps


def sweep_settings(bands):
    """Fine 0 and full fine load on each band, slowest band last."""
    return [(band, fine) for band in sorted(set(bands)) for fine in (0, FINE_FULL)]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def pwl(levels, steps, vdd):
    """PWL text of a line that holds levels[i] (0 or 1) during steps[i]."""
    points = [(0.0, vdd * levels[0])]
    for previous, step, level in zip(levels[:-1], steps[1:], levels[1:]):
        if level != previous:
            points.append((step.start, vdd * previous))
            points.append((step.start + EDGE_S, vdd * level))
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def deck(steps, vdd, header, netlist, wave_file, process="tt"):
    fine_groups = (FINE_FULL + FINE_GROUP - 1) // FINE_GROUP
    f_max = max(estimate_mhz(step.band, step.fine, process, vdd) for step in steps) * 1.2e6
    probes = [f'"{node}"' for node in NODES] + [f"v(offbit{bit})" for bit in range(7)]
    lines = [
        "* osc  ring tuning sweep over band and fine codes",
        f".include {header}",
        ".include sg13g2_stdcell.spice",
        f".include {netlist}",
        f".include {RING_WIRE}",
        "",
        "* supply and enable",
        "vdd      vdd   0  {vdd}",
        f"ven      en_in 0  pwl(0 {vdd:.4f} 1n {vdd:.4f} {1e-9 + EDGE_S:.4e} 0)",
        "xen      en    en_in vdd 0 sg13g2_inv_1",
        "",
        "* Codes come from PWL sources through kit resistors near the output",
        "* resistance of the kit drivers, because static inverters would cost",
        "* more time points than the ring itself.",
        "",
        "* band bits",
    ]
    for bit in range(7):
        levels = [(step.band >> bit) & 1 for step in steps]
        lines.append(f"vband{bit}  band_in{bit} 0 pwl({pwl(levels, steps, vdd)})")
        lines.append(f"xrband{bit} band_in{bit} b{bit} 0 {DRIVE_INV4}")

    # Only the two ends of the fine range are measured, so one driver
    # serves 16 lines, each group spread over every stage.
    if any(step.fine not in (0, FINE_FULL) for step in steps):
        raise OscError("the fine lines are driven in groups, so only fine 0 and 127 are allowed")
    lines += ["", "* fine thermometer in groups of 16 lines, active low"]
    for group in range(fine_groups):
        levels = [0 if step.fine > group * FINE_GROUP else 1 for step in steps]
        lines.append(f"vfine{group}  fine_in{group} 0 pwl({pwl(levels, steps, vdd)})")
        lines.append(f"xrfine{group} fine_in{group} fg{group} 0 {DRIVE_INV4}")

    lines += ["", "* proportional and dither loads held off"]
    lines += [f"xr{net:<6} vdd {net} 0 {DRIVE_INV1}" for net in ("pn3", "pn2", "pn1", "pn0", "dn")]
    lines += ["", "* ring"]
    fine_nodes = [f"fg{line // FINE_GROUP}" for line in range(FINE_FULL - 1, -1, -1)]
    ports = ["vdd", "0", "en"] + [f"b{bit}" for bit in range(6, -1, -1)] + fine_nodes
    ports += ["pn3", "pn2", "pn1", "pn0", "dn", "ck_loop", "ck_out"]
    lines.append("xring " + " ".join(ports[:10]))
    for first in range(10, len(ports), 16):
        lines.append("+ " + " ".join(ports[first:first + 16]))
    lines.append("+ ring_wire")

    lines += [
        "",
        "* ck_loop: entry inverters of divider and retime, and wire",
        "xlddiv   ld_div  ck_loop vdd 0 sg13g2_inv_1",
        "xldret   ld_ret  ck_loop vdd 0 sg13g2_inv_1",
        "cwloop   ck_loop 0 12f",
        "",
        "* ck_out: entry inverter of the clock gate, and wire",
        "xldgate  ld_gate ck_out  vdd 0 sg13g2_inv_1",
        "cwout    ck_out  0 6f",
        "",
        "* sense-only probes on the bank nodes of stage 0",
    ]
    lines += [f"eoffbit{bit}  offbit{bit} 0 xring.x0.bank{bit}[0] 0 1" for bit in range(7)]
    lines += [
        "",
        "* run: reltol 1e-4 with trtol at its default of 7. Against trtol 1",
        "* the deck takes under half the time and reads f_high 0.18 %",
        "* and f_low 0.03 % low at fast and 1.14 V, the ratios within 0.004",
        "* points (design note on CI on a slower machine).",
        ".options method=trap reltol=1e-4",
        f".tran 5p {steps[-1].stop + EDGE_S:.6e} 0 {1 / (STEPS_PER_CYCLE * f_max):.4e}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(probes),
        "run",
        f"wrdata {wave_file} " + " ".join(probes),
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_deck(deck_text, folder, name):
    """Writes one deck and the kit start-up file beside it; returns the deck's path."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    wave_path = folder / f"{name}_wave.txt"
    deck_path.write_text(deck_text)
    if wave_path.exists():
        wave_path.unlink()

    try:
        kit_spiceinit(folder)
    except FileNotFoundError as error:
        raise OscError(str(error)) from error
    return deck_path


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def measure_steps(wave, steps, vdd):
    """Frequency in MHz of every step, and the lowest voltage of each off band node.

    The first DROP_CYCLES of each hold are left out while the ring settles.
    """
    wave = {name.strip('"'): values for name, values in wave.items()}
    if "time" not in wave or wave["time"][-1] < steps[-1].stop * 0.999:
        raise MeasureError("the run stopped before its last code step")
    frequencies, off_lows = {}, {}
    for step in steps:
        settle = step.start + (step.stop - step.start) * DROP_CYCLES / HOLD_CYCLES
        frequencies[(step.band, step.fine)] = hold_frequency(wave, NODES, vdd / 2, settle, step.stop,
                                                             len(NODES)) / 1e6
        window = (wave["time"] > step.start + EDGE_S * 5) & (wave["time"] < step.stop)
        for bit in range(7):
            node = f"offbit{bit}"
            if (step.band >> bit) & 1 == 0 and node in wave:
                low = float(np.min(wave[node][window]))
                off_lows[bit] = min(off_lows.get(bit, low), low)
    return frequencies, off_lows


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def column(frequencies, fine):
    return {band: value for (band, code), value in frequencies.items() if code == fine}


def check_monotonic(frequencies):
    """A higher band code and a heavier fine load must both be slower."""
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    for band in sorted(set(fastest) & set(slowest)):
        if not slowest[band] < fastest[band]:
            raise MeasureError(f"band {band}: full fine load is not slower than fine 0")
    for values in (fastest, slowest):
        bands = sorted(values)
        for lower, higher in zip(bands[:-1], bands[1:]):
            if not values[higher] < values[lower]:
                raise MeasureError(f"band {higher} is not slower than band {lower}")


def serving_edges(frequencies, low=SERVE_LOW_MHZ, high=SERVE_HIGH_MHZ):
    """Fastest and slowest band whose range meets low to high MHz.

    Returns (first, last, settled): settled is False while a neighbour that
    proves an edge is not measured yet.
    """
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    reach_high = [band for band in sorted(slowest) if slowest[band] <= high]
    reach_low = [band for band in sorted(fastest) if fastest[band] >= low]
    if not reach_high or not reach_low:
        raise MeasureError("no measured band reaches into 300 to 600 MHz")
    first, last = reach_high[0], reach_low[-1]
    if first > last:
        raise MeasureError(f"no band serves {low:g} to {high:g} MHz")
    first_settled = first == 0 or slowest.get(first - 1, 0.0) > high
    last_settled = last == BANDS - 1 or fastest.get(last + 1, math.inf) < low
    return first, last, first_settled and last_settled


def overlap_pct(faster_slowest, slower_fastest):
    """How far the slowest setting of the faster band reaches below the fastest
    setting of the slower band, in percent of the latter. Negative is a gap."""
    return (slower_fastest - faster_slowest) / slower_fastest * 100


def fine_range_pct(band):
    fastest, slowest = band
    return (fastest - slowest) / fastest * 100


def figures(frequencies, first, last):
    """Overlaps of measured adjacent pairs and fine ranges within first to last."""
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    pairs = {band: overlap_pct(slowest[band], fastest[band + 1])
             for band in range(first, last) if band in slowest and band + 1 in fastest}
    ranges = {band: fine_range_pct((fastest[band], slowest[band]))
              for band in range(first, last + 1) if band in fastest and band in slowest}
    if not pairs:
        raise MeasureError("no adjacent pair of serving bands was measured")
    if last not in ranges:
        raise MeasureError(f"the slowest serving band {last} was not measured at both fine ends")
    return pairs, ranges


def carry_steps(frequencies, first, last):
    """Period step at each measured carry, relative to the mean step a code
    between the nearest other measured bands at fine 0."""
    periods = {band: 1 / value for band, value in column(frequencies, 0).items()}
    steps = {}
    for carry in range(CARRY_SPACING, BANDS, CARRY_SPACING):
        if not (first <= carry - 1 and carry <= last and carry - 1 in periods and carry in periods):
            continue
        below = [band for band in periods if band < carry - 1]
        above = [band for band in periods if band > carry]
        if not below or not above:
            continue
        low, high = max(below), min(above)
        mean = (periods[high] - periods[low]) / (high - low)
        steps[carry] = (periods[carry] - periods[carry - 1]) / mean
    return steps


def estimate_edge(values, target):
    """Band code where a column crosses target MHz, from the period, which is
    close to linear in band code."""
    bands = sorted(values)
    periods = [1 / values[band] for band in bands]
    if 1 / target <= periods[0]:
        return bands[0]
    if 1 / target >= periods[-1]:
        return bands[-1]
    return float(np.interp(1 / target, periods, bands))


def detail_settings(frequencies):
    """Carries and edge neighbours to measure after the survey."""
    first = estimate_edge(column(frequencies, FINE_FULL), SERVE_HIGH_MHZ)
    last = estimate_edge(column(frequencies, 0), SERVE_LOW_MHZ)
    wanted = set()
    for center in (first, last):
        for band in range(math.floor(center) - 1, math.ceil(center) + 2):
            wanted.update(((band, 0), (band, FINE_FULL)))
    for carry in range(CARRY_SPACING, BANDS, CARRY_SPACING):
        if first - 1 <= carry <= last + 1:
            wanted.update(((carry - 1, 0), (carry - 1, FINE_FULL), (carry, 0)))
    return sorted(setting for setting in wanted
                  if 0 <= setting[0] < BANDS and setting not in frequencies)


def edge_settings(frequencies, first, last):
    """Settings still needed to settle the serving edges."""
    wanted = {(first - 1, FINE_FULL), (first, 0), (first, FINE_FULL),
              (last, 0), (last, FINE_FULL), (last + 1, 0)}
    return sorted(setting for setting in wanted
                  if 0 <= setting[0] < BANDS and setting not in frequencies)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def split_settings(settings, process, vdd, span=DECK_SPAN):
    """Settings in decks whose estimated frequencies lie within span, because
    the time step of a deck is set by its fastest setting."""
    ordered = sorted(settings, key=lambda setting: -estimate_mhz(*setting, process, vdd))
    decks = []
    for setting in ordered:
        if decks and estimate_mhz(*decks[-1][0], process, vdd) <= span * estimate_mhz(*setting, process, vdd):
            decks[-1].append(setting)
        else:
            decks.append([setting])
    return decks


def sweep(settings, process, vdd, folder, name, header, netlist, frequencies, off_lows):
    """Runs the decks of one pass, up to SLOTS at a time; returns the simulated time."""
    runs = []
    for index, group in enumerate(split_settings(settings, process, vdd)):
        deck_name = f"{name}{index}"
        steps = schedule(group, process, vdd)
        text = deck(steps, vdd, header, netlist, f"{deck_name}_wave.txt", process)
        runs.append((write_deck(text, folder, deck_name), steps))

    # longest simulated time first
    longest = sorted(runs, key=lambda run: -run[1][-1].stop)
    run_decks([(deck_path, folder) for deck_path, _ in longest], SLOTS, OscError, when_idle=True)

    simulated = 0.0
    for deck_path, steps in runs:
        wave = read_wrdata(deck_path.with_name(f"{deck_path.stem}_wave.txt"))
        measured, lows = measure_steps(wave, steps, vdd)
        frequencies.update(measured)
        for bit, low in lows.items():
            off_lows[bit] = min(off_lows.get(bit, low), low)
        simulated += steps[-1].stop
    return simulated


def write_curve(path, frequencies, first, last):
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_mhz", "f_fine127_mhz", "serves"])
        for band in sorted(set(fastest) | set(slowest)):
            writer.writerow([band,
                             f"{fastest[band]:.3f}" if band in fastest else "",
                             f"{slowest[band]:.3f}" if band in slowest else "",
                             int(first <= band <= last)])


def report(frequencies, first, last, pairs, ranges, off_lows, process, vdd, simulated):
    """Log table of the run; figures are printed by main."""
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    print(f"run: process {process}, vdd {vdd:.3f} V, {simulated * 1e9:.0f} ns simulated")
    print(f"serving bands: {first} to {last}")
    print("band  fine0_MHz  fine127_MHz  fine_range_%  overlap_with_next_%")
    for band in sorted(set(fastest) | set(slowest)):
        high = f"{fastest[band]:9.2f}" if band in fastest else "        -"
        low = f"{slowest[band]:11.2f}" if band in slowest else "          -"
        both = band in fastest and band in slowest
        span = f"{fine_range_pct((fastest[band], slowest[band])):12.2f}" if both else "           -"
        overlap = f"{pairs[band]:8.2f}" if band in pairs else "       -"
        print(f"{band:4d}  {high}  {low}  {span}  {overlap}")
    for carry, ratio in carry_steps(frequencies, first, last).items():
        print(f"carry {carry - 1}/{carry}: period step {ratio:.2f} of the local mean a code")
    for bit in sorted(off_lows):
        print(f"off band bit {bit}: bank node of stage 0 reaches {off_lows[bit]:+.3f} V")
    print(f"least overlap at bands {min(pairs, key=pairs.get)}/{min(pairs, key=pairs.get) + 1}, "
          f"least fine range on band {min(ranges, key=ranges.get)}")
    print(f"fastest serving setting: band {first} fine 0, {fastest[first]:.1f} MHz")


def survey_report(frequencies, off_lows, process, vdd, simulated):
    """Log table of a survey-only run; figures are printed by main."""
    fastest, slowest = column(frequencies, 0), column(frequencies, FINE_FULL)
    print(f"run: process {process}, vdd {vdd:.3f} V, {simulated * 1e9:.0f} ns simulated, "
          "survey only")
    print("band  fine0_MHz  fine127_MHz")
    for band in sorted(fastest):
        print(f"{band:4d}  {fastest[band]:9.2f}  {slowest[band]:11.2f}")
    for bit in sorted(off_lows):
        print(f"off band bit {bit}: bank node of stage 0 reaches {off_lows[bit]:+.3f} V")


def serving_supply(argv):
    """Supply given by --serving-at, at which alone the serving bands are measured.

    None (no option) measures them at every supply.
    """
    if not argv:
        return None
    if len(argv) != 2 or argv[0] != "--serving-at":
        raise OscError(f"usage: python3 -m jiastride.osc [--serving-at VOLTS], not {' '.join(argv)}")
    try:
        value = float(argv[1])
    except ValueError as error:
        raise OscError(f"--serving-at needs a supply in volts, not {argv[1]}") from error
    if not 0.5 < value < 2.0:
        raise OscError(f"--serving-at {value:g} V is not a supply of this kit's core devices")
    return value


def main(argv=()):
    try:
        serving_at = serving_supply(list(argv))
    except OscError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete: {error}", file=sys.stderr)
        return 2

    frequencies, off_lows = {}, {}
    run = dict(process=process, vdd=vdd, folder=folder, header=header, netlist=netlist,
               frequencies=frequencies, off_lows=off_lows)
    simulated = 0.0
    try:
        simulated += sweep(sweep_settings(SURVEY_BANDS), name="osc_survey", **run)
        check_monotonic(frequencies)

        # Away from the supply of the serving-band rows the survey's end
        # codes give f_low and f_high, and the carries are not run.
        if serving_at is not None and abs(vdd - serving_at) > 1e-6:
            survey_report(frequencies, off_lows, process, vdd, simulated)
            print(f"f_low_mhz = {frequencies[(BANDS - 1, FINE_FULL)]:.3f}")
            print(f"f_high_mhz = {frequencies[(0, 0)]:.3f}")
            return 0

        simulated += sweep(detail_settings(frequencies), name="osc_detail", **run)
        check_monotonic(frequencies)

        # A third pass only when the survey misplaced an edge of the range
        first, last, settled = serving_edges(frequencies)
        if not settled:
            simulated += sweep(edge_settings(frequencies, first, last), name="osc_edges", **run)
            check_monotonic(frequencies)
            first, last, settled = serving_edges(frequencies)
            if not settled:
                raise MeasureError("the edges of the serving bands are still not measured")

        pairs, ranges = figures(frequencies, first, last)
    except (OscError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_curve(folder / "osc_curve.csv", frequencies, first, last)
    report(frequencies, first, last, pairs, ranges, off_lows, process, vdd, simulated)

    print(f"f_low_mhz = {frequencies[(BANDS - 1, FINE_FULL)]:.3f}")
    print(f"f_high_mhz = {frequencies[(0, 0)]:.3f}")
    print(f"overlap_min_pct = {min(pairs.values()):.3f}")
    print(f"fine_range_min_pct = {min(ranges.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
