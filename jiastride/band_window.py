# ----------------------------------------------------------------------
# band_window.py  band latch windows against their protected nodes
# ----------------------------------------------------------------------
"""Runs benches/band_window.sp at band 0 and fine 0 and prints, for every
band latch window, its close before the rise of each node it protects
and its open after their fall, in stage delays.

Run from the project root after make netlists:
    python3 -m jiastride.band_window --points slow,fast
"""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jiastride.band_hop import Corner, header
from jiastride.kit import RING_WIRE, fill_template, kit_spiceinit, run_deck
from jiastride.measure import MeasureError, crossings
from jiastride.osc import estimate_mhz

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "band_window.sp"
NETLISTS = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "band_window"

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
POINTS = {
    "slow": Corner("slow", "ss", 125, 1.12, 1.12, "wcs"),
    "fast": Corner("fast", "ff", -40, 1.26, 1.26, "bcs"),
}

# Window (by its leading node) and the nodes whose switches it serves
WINDOWS = {6: (6, 4), 5: (5, 3), 2: (2, 0), 1: (1,)}
STAGES = 7

CLOSE_MARGIN = 0.3              # stage delays before the node rises
SWING = 0.9                     # least swing of a window, of the supply
GATE_LOW, GATE_HIGH = 0.2, 0.8  # a gate line moves between these
TOGGLE = 2.93e-9                # band bit 0 flips this often
CYCLES = 40
SETTLE_CYCLES = 4
STEPS_PER_CYCLE = 200


class BandWindowError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def pass_level(win, win_n, vdd):
    """How far the pass gates of a window are on: the stronger of the two."""
    return np.maximum(np.asarray(win, dtype=float), vdd - np.asarray(win_n, dtype=float))


def window_pulses(time, win, win_n, vdd, start):
    """(open, close, swing) of every whole window pulse that opens after start.

    A pass gate counts as open while either of its devices is past
    mid-rail, and the swing is the lesser of the two gates' own swings.
    """
    level = pass_level(win, win_n, vdd)
    opens = crossings(time, level, vdd / 2, "rise")
    closes = crossings(time, level, vdd / 2, "fall")
    pulses = []
    for begin in opens[opens >= start]:
        after = closes[closes > begin]
        if after.size == 0:
            break
        end = after[0]
        inside = (time >= begin) & (time <= end)
        if not np.any(inside):
            raise MeasureError("a window pulse holds no time point")
        swing = min(win[inside].max(), vdd - win_n[inside].min()) / vdd
        pulses.append((begin, end, swing))
    return pulses


def node_phase(falls, rises, close):
    """Fall and next rise of the node's low phase that holds the close."""
    before = falls[falls <= close]
    if before.size == 0:
        return None
    fall = before[-1]
    later = rises[rises > fall]
    if later.size == 0:
        return None
    return fall, later[0]


def gate_moves(time, line, vdd):
    """(start, end) of every full move of a gate line from GATE_LOW to GATE_HIGH of the supply, or back.

    A move that turns back before it reaches the far level is not counted.
    """
    low, high = GATE_LOW * vdd, GATE_HIGH * vdd
    up_low, up_high = crossings(time, line, low, "rise"), crossings(time, line, high, "rise")
    down_high, down_low = crossings(time, line, high, "fall"), crossings(time, line, low, "fall")
    moves = []
    for starts, ends, backs in ((up_low, up_high, down_low), (down_high, down_low, up_high)):
        for begin in starts:
            end, back = ends[ends > begin], backs[backs > begin]
            if end.size and (back.size == 0 or end[0] < back[0]):
                moves.append((begin, end[0]))
    return sorted(moves)


def measure(wave, vdd, windows=WINDOWS):
    """Worst figures of every window, in seconds and stage delays."""
    needed = ["time"] + [f"stage{node}" for node in range(STAGES)]
    for window in windows:
        needed += [f"win{window}", f"winn{window}", f"gate{window}"]
    missing = [name for name in needed if name not in wave]
    if missing:
        raise MeasureError(f"the waveform has no {', '.join(missing)}")
    time = wave["time"]
    level = vdd / 2
    rises = {node: crossings(time, wave[f"stage{node}"], level, "rise") for node in range(STAGES)}
    falls = {node: crossings(time, wave[f"stage{node}"], level, "fall") for node in range(STAGES)}
    if rises[0].size < SETTLE_CYCLES + 3:
        raise MeasureError(f"stage 0 rises only {rises[0].size} times")
    start = rises[0][SETTLE_CYCLES]
    edges = rises[0][SETTLE_CYCLES:]
    stage = float(np.mean(np.diff(edges))) / (2 * STAGES)

    results = {}
    for window, nodes in windows.items():
        pulses = window_pulses(time, wave[f"win{window}"], wave[f"winn{window}"], vdd, start)
        if len(pulses) < 3:
            raise MeasureError(f"window {window} opens only {len(pulses)} times")
        close_margin, open_margin = {}, {}
        for node in nodes:
            closes, opens = [], []
            for begin, end, _ in pulses:
                phase = node_phase(falls[node], rises[node], end)
                if phase is None:
                    continue
                opens.append(begin - phase[0])
                closes.append(phase[1] - end)
            if len(closes) < 3:
                raise MeasureError(f"node {node} has no low phase around window {window}")
            close_margin[node] = min(closes)
            open_margin[node] = min(opens)
        moves = gate_moves(time, wave[f"gate{window}"], vdd)
        moves = [move for move in moves if move[0] >= start]
        high = 0
        for begin, end in moves:
            inside = (time >= begin) & (time <= end)
            if any(wave[f"stage{node}"][inside].max() >= level for node in nodes):
                high += 1
        results[window] = {
            "close": close_margin, "open": open_margin,
            "width": min(end - begin for begin, end, _ in pulses),
            "swing": min(swing for _, _, swing in pulses),
            "moves": len(moves), "moves_high": high,
        }
    clocks = {}
    for clock, node in (("ck_loop", 3), ("ck_out", 5)):
        if clock in wave:
            clocks[clock] = {edge: clock_delay(time, wave[f"stage{node}"], wave[clock], level, edge, start)
                             for edge in ("rise", "fall")}
    return {"stage": stage, "mhz": 1e-6 / (2 * STAGES * stage), "windows": results, "clocks": clocks}


def clock_delay(time, node, clock, level, edge, start):
    """Mean delay from an edge of the node to the same edge of its clock buffer."""
    node_edges = crossings(time, node, level, edge)
    clock_edges = crossings(time, clock, level, edge)
    delays = [clock_edges[clock_edges > begin][0] - begin for begin in node_edges[node_edges >= start]
              if np.any(clock_edges > begin)]
    if not delays:
        raise MeasureError("no clock edge follows the node")
    return float(np.mean(delays))


def failures(result):
    """Windows that close late, open early, fall short of a full swing or never pass a band move.

    A gate line that finishes its move over a high node is reported but
    not failed here: it measures the latch and driver behind the window,
    which the band hop bench judges.
    """
    stage = result["stage"]
    found = []
    for window, figures in result["windows"].items():
        for node, margin in figures["close"].items():
            if margin < CLOSE_MARGIN * stage:
                found.append(f"window {window} closes {margin / stage:.2f} d before node {node} rises")
        for node, margin in figures["open"].items():
            if margin <= 0:
                found.append(f"window {window} opens {-margin * 1e12:.0f} ps before node {node} falls")
        if figures["swing"] < SWING:
            found.append(f"window {window} swings only {figures['swing'] * 100:.0f} % of the supply")
        if figures["moves"] == 0:
            found.append(f"window {window} never moved its gate line")
    return found


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def probe_lines(windows=WINDOWS):
    lines = [f"e_stage{node} stage{node} 0 xring.x0.stage[{node}] 0 1" for node in range(STAGES)]
    for window in windows:
        lines += [f"e_win{window} win{window} 0 xring.x0.win[{window}] 0 1",
                  f"e_winn{window} winn{window} 0 xring.x0.win_n[{window}] 0 1",
                  f"e_gate{window} gate{window} 0 xring.x0.bgate0[{window}] 0 1"]
    return "\n".join(lines)


def saved(windows=WINDOWS):
    nets = ["ck_loop", "ck_out", "band0"] + [f"stage{node}" for node in range(STAGES)]
    for window in windows:
        nets += [f"win{window}", f"winn{window}", f"gate{window}"]
    return " ".join(f"v({net})" for net in nets)


def prepare(point, folder, node_wire_ff, netlists=NETLISTS, wire=RING_WIRE, band=0, cycles=CYCLES):
    if band % 2 or not 0 <= band < 127:
        raise BandWindowError(f"band {band} is not an even code below 127 (bit 0 toggles)")
    mhz = estimate_mhz(band, 0, point.process, point.vdd)
    stop = 2e-9 + cycles / (mhz * 1e6)
    max_step = 1 / (STEPS_PER_CYCLE * mhz * 1e6 * 1.3)
    ring = Path(netlists) / "ring.spice"
    if not ring.is_file():
        raise BandWindowError(f"no ring netlist in {netlists} (make netlists)")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ring, folder / ring.name)
    shutil.copyfile(wire, folder / RING_WIRE.name)
    (folder / "corner.spice").write_text(header(point))
    fields = {"header": "corner.spice", "netlist": ring.name, "wire": RING_WIRE.name,
              "node_wire": f"{node_wire_ff:g}f", "toggle": f"{TOGGLE:.4e}", "stop": f"{stop:.6e}",
              "max_step": f"{max_step:.4e}", "probes": probe_lines(), "saves": saved(),
              "band": str(band), "band_odd": str(band + 1)}
    fields.update({f"b{bit}": "code_high" if band >> bit & 1 else "code_low" for bit in range(1, 7)})
    (folder / "band_window.sp").write_text(fill_template(TEMPLATE, fields, BandWindowError))
    kit_spiceinit(folder)
    return stop


def run_point(name, node_wire_ff, out=OUT, netlists=NETLISTS, wire=RING_WIRE, band=0, cycles=CYCLES):
    point = POINTS[name]
    folder = Path(out) / f"{name}_{node_wire_ff:g}fF" if band == 0 else Path(out) / f"{name}_{node_wire_ff:g}fF_band{band}"
    if folder.exists():
        shutil.rmtree(folder)
    stop = prepare(point, folder, node_wire_ff, netlists, wire, band, cycles)
    wave, wall = run_deck(folder, "band_window.sp", BandWindowError, stop)
    return measure(wave, point.vdd), wall, folder


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(name, result, wall, folder):
    stage = result["stage"]
    ps = 1e12
    lines = [f"== {name}, run {folder.name}: {result['mhz']:.1f} MHz, "
             f"d = {stage * ps:.1f} ps, ngspice {wall:.0f} s"]
    for window, figures in result["windows"].items():
        close = "  ".join(f"node {node} {margin * ps:6.1f} ps {margin / stage:5.2f} d"
                          for node, margin in figures["close"].items())
        opens = "  ".join(f"node {node} {margin * ps:6.1f} ps"
                          for node, margin in figures["open"].items())
        lines.append(f"window {window}: close before rise {close} | open after fall {opens} | "
                     f"width {figures['width'] * ps:.0f} ps, swing {figures['swing'] * 100:.0f} %, "
                     f"gate moves {figures['moves']} ({figures['moves_high']} over a high node)")
    for clock, delays in result.get("clocks", {}).items():
        lines.append(f"{clock} after its node: rise {delays['rise'] * ps:.1f} ps, fall {delays['fall'] * ps:.1f} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiastride.band_window")
    parser.add_argument("--points", default="slow,fast")
    parser.add_argument("--node-wire", type=float, default=18.5, help="node wire estimate in fF")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2, 3))
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--wire", type=Path, default=RING_WIRE, help="wire-estimate wrapper of the ring")
    parser.add_argument("--band", type=int, default=0, help="even band code, bit 0 toggles")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="ring cycles to run")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    names = options.points.split(",")
    for name in names:
        if name not in POINTS:
            parser.error(f"unknown point {name}")

    failed = False
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(run_point, name, options.node_wire, options.out, options.netlists,
                                       options.wire, options.band, options.cycles)
                   for name in names}
        for name, future in futures.items():
            try:
                result, wall, folder = future.result()
            except (BandWindowError, MeasureError, OSError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(report(name, result, wall, folder), flush=True)
            for problem in failures(result):
                print(f"{name}: FAIL {problem}")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
