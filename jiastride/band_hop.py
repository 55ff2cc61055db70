# ----------------------------------------------------------------------
# band_hop.py  band hop 63 to 64 and back on transistors
# ----------------------------------------------------------------------
"""Runs benches/band_hop.sp on the analog core at a corner and measures
clk_tile around the two hops, the frequency of each code, and the state
of every stage node while each band switch turns.

Run from the project root after make netlists:
    python3 -m jiastride.band_hop --corners typ,slow,fast
"""

import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiastride.kit import RING_WIRE, fill_template, kit_spiceinit, run_deck
from jiastride.measure import MeasureError, crossings, read_wrdata
from jiastride.osc import estimate_mhz

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "band_hop.sp"
CORE = ROOT / "spice" / "jiastride_analog.spice"
NETLISTS = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "band_hop"

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
# Codes of the four updates, as the deck drives them
def hop_codes(band):
    """The four updates of a hop from band to band + 1 and back."""
    if not 0 <= band < 127:
        raise ValueError(f"no hop from band {band}")
    return [(band, 120), (band + 1, 100), (band, 120), (band, 116)]


CODES = hop_codes(63)
HOPS = {"up": 1, "down": 2}
FINE_STEP_UNITS = CODES[2][1] - CODES[3][1]

TREF = 20e-9
FIRST_UPDATE = 20.55e-9         # 0.5 ns after the first falling reference edge
STAGES = 7
BITS = 7

# Counts of ring cycles. An update loads about three cycles after its
# toggle. The pulses of HOP_BEFORE cycles ahead of a load and HOP_AFTER
# after it are judged against the steady ones, which are the cycles from
# SETTLE_CYCLES after a load to the next update.
LOAD_CYCLES   = 3
SETTLE_CYCLES = 4
STEADY_CYCLES = 8
START_CYCLES  = 4
HOP_BEFORE    = 2
HOP_AFTER     = 4
STEPS_PER_CYCLE = 100

# A pulse of clk_tile is a runt when it is shorter than RUNT_FRACTION of
# the steady half period, when it does not reach SWING_FRACTION of the
# supply from the other rail, or when it dips back by DIP_FRACTION of the
# supply inside its flat part. A hop can change a half period by the band
# step and the fine change at most (a few per cent), and the clock gate's
# shortest pulse is 48 % of the period, so 40 % of the half period flags
# only a pulse that the ring did not make.
RUNT_FRACTION  = 0.40
SWING_FRACTION = 0.90
DIP_FRACTION   = 0.25


class BandHopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vdd_ref: float
    passives: str


CORNERS = {
    "typ":  Corner("typ",  "tt", 25,  1.20, 1.20, "typ"),
    "slow": Corner("slow", "ss", 125, 1.14, 1.26, "wcs"),
    "fast": Corner("fast", "ff", -40, 1.26, 1.14, "bcs"),
}


# ----------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------

def schedule(corner, codes=CODES):
    """Update times and stop time, each segment long enough in ring cycles."""
    slowest = min(estimate_mhz(band, fine, corner.process, corner.vdd) for band, fine in codes)
    cycles_per_ref = slowest * 1e6 * TREF
    per_segment = math.ceil((LOAD_CYCLES + SETTLE_CYCLES + STEADY_CYCLES) / cycles_per_ref)
    first = math.ceil(START_CYCLES / cycles_per_ref)
    updates = [FIRST_UPDATE]
    updates.append(updates[0] + TREF * (first + per_segment))
    for _ in codes[2:]:
        updates.append(updates[-1] + TREF * per_segment)
    stop = updates[-1] + TREF * per_segment
    fastest = max(estimate_mhz(band, fine, corner.process, corner.vdd) for band, fine in codes)
    return updates, stop, 1 / (STEPS_PER_CYCLE * fastest * 1e6 * 1.2)


def probe_names():
    names = [f"stage{node}" for node in range(STAGES)]
    names += [f"plate{bit}_{node}" for bit in (6, 0) for node in range(STAGES)]
    return names


def gate_names():
    return [f"gate{bit}_{node}" for bit in range(BITS) for node in range(STAGES)]


def switch_gates(ring_netlist):
    """Net on the gate of every band switch, by (bit, node).

    None where the band lines drive the switches straight. Two nodes can
    share a gate line where one latch serves both.
    """
    text = Path(ring_netlist).read_text()
    gates = {}
    for bit in range(BITS):
        for node in range(STAGES):
            match = re.search(rf"^XMB{bit}\[{node}\] \S+ (\S+) ", text, re.MULTILINE)
            if match is None:
                raise BandHopError(f"no band switch XMB{bit}[{node}] in {ring_netlist}")
            gates[(bit, node)] = match.group(1)
    if all(net.startswith("bgate") for net in gates.values()):
        return gates
    if any(net.startswith("bgate") for net in gates.values()):
        raise BandHopError(f"some band switches of {ring_netlist} have gate lines and some not")
    return None


def probe_lines(gates):
    lines = [f"e_stage{node} stage{node} 0 xcore.xring.x0.stage[{node}] 0 1" for node in range(STAGES)]
    for bit in (6, 0):
        lines += [f"e_plate{bit}_{node} plate{bit}_{node} 0 xcore.xring.x0.bank{bit}[{node}] 0 1"
                  for node in range(STAGES)]
    if gates:
        lines += [f"e_gate{bit}_{node} gate{bit}_{node} 0 xcore.xring.x0.{gates[(bit, node)]} 0 1"
                  for bit in range(BITS) for node in range(STAGES)]
    return "\n".join(lines)


def saved(gates):
    nets = ["clk_tile", "ck_loop", "upd", "xcore.ck_out", "xcore.xretime.load"]
    nets += [f"xcore.b{bit}" for bit in range(BITS)]
    nets += ["xcore.fn100", "xcore.fn119"] + probe_names()
    if gates:
        nets += gate_names()
    return " ".join(f"v({net})" for net in nets)


def header(corner):
    return "\n".join([
        f"* corner {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.passives}",
        f".lib cornerRES.lib res_{corner.passives}",
        f".temp {corner.temp:g}",
        f".param vdd     = {corner.vdd:.2f}",
        f".param vdd_ref = {corner.vdd_ref:.2f}",
    ]) + "\n"


def band_inputs(codes):
    """Inverter input of each band bit: held, set on the hop or cleared on it."""
    low, high = codes[0][0], codes[1][0]
    inputs = {}
    for bit in range(BITS):
        before, after = low >> bit & 1, high >> bit & 1
        if before == after:
            inputs[f"in_b{bit}"] = "0" if before else "vdd"
        else:
            inputs[f"in_b{bit}"] = "l_up" if after else "l_dn"
    return inputs


def prepare(corner, folder, netlists=NETLISTS, codes=CODES):
    """Writes the deck, its corner header and netlists into folder."""
    updates, stop, max_step = schedule(corner, codes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner))
    cells = sorted(Path(netlists).glob("*.spice"))
    if not any(cell.name == "ring.spice" for cell in cells):
        raise BandHopError(f"no ring netlist in {netlists} (make netlists)")
    gates = switch_gates(Path(netlists) / "ring.spice")
    for cell in cells:
        shutil.copyfile(cell, folder / cell.name)
    (folder / "cells.spice").write_text("".join(f".include {cell.name}\n" for cell in cells))
    shutil.copyfile(CORE, folder / CORE.name)
    shutil.copyfile(RING_WIRE, folder / RING_WIRE.name)
    fields = {f"tu{index}": f"{value:.6e}" for index, value in enumerate(updates)}
    fields.update(header="corner.spice", netlist="cells.spice", core=CORE.name,
                  stop=f"{stop:.6e}", max_step=f"{max_step:.4e}",
                  probes=probe_lines(gates), saves=saved(gates),
                  band_low=str(codes[0][0]), band_high=str(codes[1][0]), **band_inputs(codes))
    (folder / "band_hop.sp").write_text(fill_template(TEMPLATE, fields, BandHopError))
    kit_spiceinit(folder)
    return updates, stop


def run_folder(out, corner, codes):
    return out / corner.name if codes == CODES else out / f"{corner.name}_hop{codes[0][0]}"


def simulate(corner, out=OUT, netlists=NETLISTS, codes=CODES):
    folder = run_folder(out, corner, codes)
    if folder.exists():
        shutil.rmtree(folder)
    updates, stop = prepare(corner, folder, netlists, codes)
    wave, wall = run_deck(folder, "band_hop.sp", BandHopError, stop)
    return wave, updates, wall


# ----------------------------------------------------------------------
# Pulses of clk_tile
# ----------------------------------------------------------------------

def pulses(time, value, vdd):
    """Every whole pulse between mid-rail crossings.

    Each pulse is (start, stop, level, extreme, dip): level 1 for a high
    pulse, extreme the voltage nearest the pulse's own rail, and dip the
    largest return towards the other rail between the first and the last
    instant at which the pulse is within (1 - SWING_FRACTION) of its rail.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    level = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, value, level, "rise"),
                                    crossings(time, value, level, "fall")]))
    result = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        if not np.any(inside):
            raise MeasureError(f"no sample inside the pulse at {start * 1e9:.3f} ns")
        segment = value[inside]
        high = int(segment.mean() > level)
        shown = segment if high else vdd - segment
        extreme = float(shown.max())
        flat = np.nonzero(shown >= SWING_FRACTION * vdd)[0]
        dip = float(extreme - shown[flat[0]:flat[-1] + 1].min()) if flat.size else 0.0
        result.append((float(start), float(stop), high,
                       float(segment.max() if high else segment.min()), dip))
    return result


def is_runt(pulse, half, vdd):
    start, stop, high, extreme, dip = pulse
    reach = extreme if high else vdd - extreme
    return (stop - start < RUNT_FRACTION * half or reach < SWING_FRACTION * vdd
            or dip > DIP_FRACTION * vdd)


def rising_edges(wave, name, vdd):
    return crossings(wave["time"], wave[name], vdd / 2, "rise")


def load_instants(wave, updates, vdd):
    """The rising edge of the load strobe that follows each update toggle."""
    strobe = rising_edges(wave, "xcore.xretime.load", vdd)
    loads = []
    for index, toggle in enumerate(updates):
        following = strobe[strobe > toggle]
        limit = updates[index + 1] if index + 1 < len(updates) else wave["time"][-1]
        if following.size == 0 or following[0] > limit:
            raise MeasureError(f"update {index} never loaded")
        loads.append(float(following[0]))
    return loads


def segment_windows(edges, loads, stop):
    """Rising edges of the steady part of every segment."""
    windows = []
    for index, load in enumerate(loads):
        end = loads[index + 1] if index + 1 < len(loads) else stop
        after = edges[(edges > load) & (edges < end)]
        steady = after[SETTLE_CYCLES:]
        if steady.size < STEADY_CYCLES + 1:
            raise MeasureError(f"segment {index} holds {max(steady.size - 1, 0)} steady periods, "
                               f"{STEADY_CYCLES} needed")
        windows.append(steady)
    return windows


def steady_halves(pulse_list, start, stop):
    """Median high and low time of the pulses inside [start, stop]."""
    highs = [p[1] - p[0] for p in pulse_list if p[0] >= start and p[1] <= stop and p[2] == 1]
    lows = [p[1] - p[0] for p in pulse_list if p[0] >= start and p[1] <= stop and p[2] == 0]
    if len(highs) < 2 or len(lows) < 2:
        raise MeasureError("too few steady pulses")
    return float(np.median(highs)), float(np.median(lows))


def hop_report(wave, loads, windows, hop, vdd, net="clk_tile"):
    """Pulses and periods of clk_tile across one hop against the steady ones before it."""
    index = HOPS[hop]
    edges = rising_edges(wave, net, vdd)
    pulse_list = pulses(wave["time"], wave[net], vdd)
    before = windows[index - 1]
    high, low = steady_halves(pulse_list, before[0], before[-1])
    load = loads[index]

    earlier = edges[edges < load]
    later = edges[edges > load]
    if earlier.size < HOP_BEFORE + 1 or later.size < HOP_AFTER + 1:
        raise MeasureError(f"hop {hop}: too few edges around the load")
    start, stop = earlier[-HOP_BEFORE - 1], later[HOP_AFTER]
    around = [p for p in pulse_list if p[0] >= start and p[1] <= stop]
    ratios = [(p[1] - p[0]) / (high if p[2] else low) for p in around]
    runts = sum(is_runt(p, high if p[2] else low, vdd) for p in around)

    steady_dip = max(p[4] for p in pulse_list if p[0] >= before[0] and p[1] <= before[-1])
    steady_period = float(np.mean(np.diff(before)))
    window_edges = edges[(edges >= start) & (edges <= stop)]
    steps = (np.diff(window_edges) / steady_period - 1) * 100
    return {
        "pulses": len(around),
        "runts": int(runts),
        "shortest_ratio": float(min(ratios)),
        "longest_ratio": float(max(ratios)),
        "largest_dip_v": float(max(p[4] for p in around)),
        "steady_dip_v": float(steady_dip),
        "least_reach_v": float(min(p[3] if p[2] else vdd - p[3] for p in around)),
        "period_steps_pct": [float(step) for step in steps],
        "steady_high_s": high,
        "steady_low_s": low,
    }


# ----------------------------------------------------------------------
# Frequencies
# ----------------------------------------------------------------------

def segment_mhz(windows):
    return [(window.size - 1) / (window[-1] - window[0]) / 1e6 for window in windows]


def frequency_report(mhz):
    """Hop steps in fine units of the local step, positive when the ring speeds up."""
    unit = (mhz[3] / mhz[2] - 1) / FINE_STEP_UNITS
    if unit <= 0:
        raise MeasureError("the fine step does not speed the ring up")
    up = mhz[1] / mhz[0] - 1
    down = mhz[2] / mhz[1] - 1
    return {
        "fine_step_pct": unit * 100,
        "hop_up_pct": up * 100,
        "hop_down_pct": down * 100,
        "hop_up_units": up / unit,
        "hop_down_units": down / unit,
        "return_pct": (mhz[2] / mhz[0] - 1) * 100,
    }


# ----------------------------------------------------------------------
# Band switches against their nodes
# ----------------------------------------------------------------------

def gate_window(time, line, after, vdd, what):
    """First passage of a gate line through 0.2 to 0.8 of the supply after a time."""
    low = np.concatenate([crossings(time, line, 0.2 * vdd, edge) for edge in ("rise", "fall")])
    high = np.concatenate([crossings(time, line, 0.8 * vdd, edge) for edge in ("rise", "fall")])
    low, high = low[low > after], high[high > after]
    if low.size == 0 or high.size == 0:
        raise MeasureError(f"{what} does not move after the load")
    return tuple(sorted((float(low.min()), float(high.min()))))


def switch_report(wave, loads, vdd, gates, bits_moved=range(BITS)):
    """Voltage of each node while the gate of its band switch turns.

    The gate of a node's switch is its own line gate<bit>_<node> where the
    ring has one, or else the band line, which then serves all seven nodes.
    For each hop, bit and node this gives the highest voltage of the node
    while the gate moves between 0.2 and 0.8 of the supply, and the nodes
    that stood above mid-rail then. Only the bits that the hop moves are
    judged.
    """
    time = wave["time"]
    report = {}
    for hop, index in HOPS.items():
        after = loads[index] - 0.2e-9
        bits = {}
        for bit in bits_moved:
            windows, peaks = [], []
            for node in range(STAGES):
                line = wave[f"gate{bit}_{node}"] if gates else wave[f"xcore.b{bit}"]
                begin, end = gate_window(time, line, after, vdd, f"the gate of bit {bit} on node {node}")
                window = (time >= begin) & (time <= end)
                if not np.any(window):
                    window = np.abs(time - begin) == np.min(np.abs(time - begin))
                windows.append((begin, end))
                peaks.append(float(wave[f"stage{node}"][window].max()))
            bits[bit] = {
                "windows_s": windows,
                "node_peak_v": peaks,
                "nodes_high": [node for node, peak in enumerate(peaks) if peak > vdd / 2],
            }
        report[hop] = bits
    return report


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def moving_bits(codes):
    """Band bits that differ between the two bands of the hop."""
    return [bit for bit in range(BITS) if (codes[0][0] ^ codes[1][0]) >> bit & 1]


def measure(wave, updates, vdd, codes=CODES):
    for name in ("time", "clk_tile", "xcore.xretime.load", *(f"xcore.b{bit}" for bit in range(BITS)),
                 *probe_names()):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    present = [name in wave for name in gate_names()]
    if any(present) and not all(present):
        raise MeasureError("the waveform holds some of the node gate lines but not all")
    loads = load_instants(wave, updates, vdd)
    edges = rising_edges(wave, "clk_tile", vdd)
    windows = segment_windows(edges, loads, wave["time"][-1])
    mhz = segment_mhz(windows)
    result = {"loads_s": loads, "segment_mhz": mhz}
    result.update(frequency_report(mhz))
    result["hops"] = {hop: hop_report(wave, loads, windows, hop, vdd) for hop in HOPS}
    result["switches"] = switch_report(wave, loads, vdd, all(present), moving_bits(codes))
    return result


def figures(result, codes=CODES):
    """The name = value lines of one corner."""
    lines = []
    for index, (band, fine) in enumerate(codes):
        lines.append(f"f_mhz_b{band}_f{fine}_u{index} = {result['segment_mhz'][index]:.4f}")
    for name in ("fine_step_pct", "hop_up_pct", "hop_down_pct", "hop_up_units",
                 "hop_down_units", "return_pct"):
        lines.append(f"{name} = {result[name]:.4f}")
    for hop, report in result["hops"].items():
        lines.append(f"runts_{hop} = {report['runts']}")
        lines.append(f"shortest_half_{hop}_pct = {report['shortest_ratio'] * 100:.2f}")
        lines.append(f"longest_half_{hop}_pct = {report['longest_ratio'] * 100:.2f}")
        lines.append(f"largest_dip_{hop}_mv = {report['largest_dip_v'] * 1e3:.1f}")
        lines.append(f"steady_dip_{hop}_mv = {report['steady_dip_v'] * 1e3:.1f}")
        steps = " ".join(f"{step:+.3f}" for step in report["period_steps_pct"])
        lines.append(f"period_steps_{hop}_pct: {steps}")
    for hop, bits in result["switches"].items():
        high = sum(len(entry["nodes_high"]) for entry in bits.values())
        lines.append(f"switches_on_high_nodes_{hop} = {high}")
        for bit, entry in bits.items():
            peaks = " ".join(f"{peak:.2f}" for peak in entry["node_peak_v"])
            spans = " ".join(f"{begin * 1e9:.3f}-{end * 1e9:.3f}" for begin, end in entry["windows_s"])
            lines.append(f"bit {bit} {hop}: gate windows {spans} ns,"
                         f" node peaks {peaks} V, high nodes {entry['nodes_high']}")
    return lines


def remeasure(folder, corner, codes=CODES):
    """Measures a run folder of the corner again from its saved waveform."""
    updates, _, _ = schedule(corner, codes)
    wave = read_wrdata(folder / "band_hop_wave.txt")
    result = measure(wave, updates, corner.vdd, codes)
    previous = folder / "result.json"
    if previous.exists():
        result["wall_s"] = json.loads(previous.read_text()).get("wall_s")
    previous.write_text(json.dumps(result, indent=1) + "\n")
    wall = result.get("wall_s") or 0.0
    text = "\n".join([f"corner {corner.name}, wall {wall:.0f} s"] + figures(result, codes)) + "\n"
    (folder / "figures.txt").write_text(text)
    return text


def run_corner(name, out=OUT, netlists=NETLISTS, codes=CODES):
    corner = CORNERS[name]
    wave, updates, wall = simulate(corner, out, netlists, codes)
    result = measure(wave, updates, corner.vdd, codes)
    result["wall_s"] = wall
    folder = run_folder(out, corner, codes)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    text = "\n".join([f"corner {name}, wall {wall:.0f} s"] + figures(result, codes)) + "\n"
    (folder / "figures.txt").write_text(text)
    return text


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def plot(folder, output, title):
    """clk_tile, the stage nodes and the bit 6 switch gates across both hops."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    wave = read_wrdata(folder / "band_hop_wave.txt")
    result = json.loads((folder / "result.json").read_text())
    time = wave["time"]
    figure, axes = plt.subplots(3, 2, figsize=(8, 5.2), dpi=100, sharex="col")
    for column, (hop, index) in enumerate(HOPS.items()):
        load = result["loads_s"][index]
        window = (time > load - 6e-9) & (time < load + 9e-9)
        shown = (time[window] - load) * 1e9
        top, middle, bottom = axes[0][column], axes[1][column], axes[2][column]
        top.plot(shown, wave["clk_tile"][window], color="black", linewidth=0.8)
        top.set_title(f"hop {hop}: {'63 to 64' if hop == 'up' else '64 to 63'}", fontsize=9)
        for node in range(STAGES):
            middle.plot(shown, wave[f"stage{node}"][window], linewidth=0.6, label=f"stage {node}")
        gate_lines = [f"gate6_{node}" for node in range(STAGES) if f"gate6_{node}" in wave]
        for name in gate_lines:
            bottom.plot(shown, wave[name][window], linewidth=0.6, label=name.replace("gate6_", "node "))
        bottom.plot(shown, wave["xcore.b6"][window], color="black", linestyle="--", linewidth=0.8,
                    label="band[6]")
        top.set_ylabel("clk_tile (V)", fontsize=8)
        middle.set_ylabel("stage (V)", fontsize=8)
        bottom.set_ylabel("bit 6 gates (V)", fontsize=8)
        bottom.set_xlabel("time from the load strobe (ns)", fontsize=8)
        for axis in (top, middle, bottom):
            axis.tick_params(labelsize=7)
            axis.grid(linewidth=0.3)
    axes[1][1].legend(fontsize=6, ncol=2, loc="upper right")
    axes[2][1].legend(fontsize=6, ncol=2, loc="upper right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiastride.band_hop")
    parser.add_argument("--corners", default="typ")
    parser.add_argument("--plot", nargs=2, metavar=("FOLDER", "PNG"),
                        help="plot a finished run folder, run nothing")
    parser.add_argument("--title", default="band hop")
    parser.add_argument("--measure", metavar="FOLDER",
                        help="measure a finished run folder again, run nothing")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3))
    parser.add_argument("--hop", type=int, default=CODES[0][0],
                        help="lower band of the hop, 63 unless given (0 hops near the top rate)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the cell netlists")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the run folders")
    options = parser.parse_args(argv)
    if options.plot:
        plot(*options.plot, options.title)
        return 0
    names = options.corners.split(",")
    if options.measure:
        print(remeasure(Path(options.measure), CORNERS[names[0]], hop_codes(options.hop)), end="")
        return 0
    for name in names:
        if name not in CORNERS:
            parser.error(f"unknown corner {name}")

    failed = False
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(run_corner, name, options.out, options.netlists,
                                     hop_codes(options.hop))
                   for name in names}
        for name, future in futures.items():
            try:
                print(future.result(), end="", flush=True)
            except (BandHopError, MeasureError, OSError) as error:
                print(f"corner {name}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
