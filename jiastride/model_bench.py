# ----------------------------------------------------------------------
# model_bench.py  ring fit and behavioural loop at one corner
# ----------------------------------------------------------------------
"""Command bench `model`.

The ring leaf cell is held at a sequence of codes and supplies in its own
decks, the period law of model/ring.va is fitted to it, the divider and
sa_flop delays are taken from a transistor run (model/block_delays.sp),
and the loop model (model/loop_bench.sp with the controller in d_cosim)
runs its cases with those parameters. Everything is measured again on
every run, except that a ring deck whose key (ring_key: its text, corner,
kit start-up file, the ring's netlist and the measure windows) was run
before in this build takes its periods from build/cache/model_ring, which
make clean empties. The planted divider faults leave every ring deck as
it was, so their runs measure the divider and sa_flop again, and the loop
with them, on the ring periods of the clean run.
"""

import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from jiastride.kit import RING_WIRE, fill_template, kit_spiceinit, run_decks
from jiastride.measure import MeasureError, read_wrdata
from jiastride.model_fit import (PROP_QUARTERS, band_step, codes_for, fit_law, held_periods, law_period,
                                 load_weight)
from jiastride.model_loop import (cycles_gained, first_fall, first_rise, held_high,
                                  largest_error_pct, lock_error_pct, recovery_time, spur_margin_db,
                                  step_starts)

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CACHE = ROOT / "build" / "cache" / "model_ring"   # emptied by make clean
RTL = ROOT / "rtl"

TREF = 20e-9
FREF = 50e6
N_ALL = (7, 8, 9, 10, 11, 12, 6)      # preset order; the table start is at the last
DROOP_N = (6, 7, 8, 9, 10, 11, 12)
SPUR_N = (6, 12)
RELOCK_STEPS = ((6, 12), (12, 6), (6, 8), (8, 12))
WAKE_RUNS = ((7, 9, 11), (6, 8, 10))   # N of each further run, woken at both drifts
DEEP_N = 10
N_RESET = 10                          # N of the controller after reset
CALIBRATION_N = (6, 7, 8, 9, 11, 12, 10)   # writes after the calibration

# Ring runs
STEPS_PER_CYCLE = 60
DRIVER = "rppd w=1u l=4u"   # kit resistor of a code line, about 1.1 kOhm
EDGE = 50e-12
SUPPLY_EDGE = 0.3e-9
GRID_BANDS = 4
GRID_FINE = (0, 64, 127)
SUPPLY_OFFSETS = (0.0, -0.04, -0.02, 0.04)
HOLD = (6, 1.5)             # cycles held, cycles dropped at the start
LOAD_HOLD = (8, 2.0)
SUPPLY_HOLD = (7, 2.0)
START_CYCLES = 4

# The fit runs one deck a band, so that the decks run side by side. The
# survey only places the grid and steps at its own period.
SURVEY_BANDS = (0, 64, 127)
FIT_START = 2

# Loop runs
LOOP_LAG = 5e-12            # time point after every ring and reference edge
LOOP_GRID = 0.5e-9
LOOP_STOP = 60e-6
CALIBRATION_STOP = 100e-6   # stop of the run that calibrates from reset
PRESET_OFFSET = 4           # fine codes slow of the fitted lock code
PRESET_GEAR = 1             # the gear of a start from stored codes
DROOP_FINE = 100            # lock code of a droop run, room for 3.4 %
LOCK_SPAN = 16              # periods of the lock accuracy mean
HOLD_AFTER_LOCK = 20
SPUR_PERIODS = 64
LOCK_TIMEOUT = 400
DROOP_TIMEOUT = 600
DROOP_HOLD = 20
DROOP_SETTLE = 50            # periods held before the droop, past the 64 locked periods
                             # after which the slow gear's integral step halves
CALIBRATION_TIMEOUT = 4000
CALIBRATION_DRIFT = 600     # periods from reset to the drift step
DROOP_V = 0.020
DEEP_V = 0.060
DEEP_PERIODS = 50           # 1 us
PAYBACK = 10e-6
PROGRAM_SIZE = 128          # steps of model/sequencer.v
STEP_BITS = 7


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------

def run_pair(jobs):
    """Total wall time of (deck, work) pairs, up to MODEL_BENCH_JOBS (default 6) at a
    time, those beside the first only on idle cores."""
    return sum(run_decks(jobs, int(os.environ.get("MODEL_BENCH_JOBS", "6")), BenchError,
                         when_idle=True))


# ----------------------------------------------------------------------
# Ring decks
# ----------------------------------------------------------------------

def pwl(name, node, levels, high):
    """Source stepping between 0 and high at the given (time, level) pairs."""
    points = [f"0 {levels[0][1] * high:g}"]
    level = levels[0][1]
    for time, new in levels[1:]:
        if new != level:
            points.append(f"{time:.6e} {level * high:g} {time + EDGE:.6e} {new * high:g}")
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def ring_deck(path, holds, switches, tstop, tmax, vctl, resistors=True):
    """Deck of the ring leaf cell held at each hold from its switch time on.

    With resistors, each code line is driven through a kit rppd of about
    1.1 kOhm, near the pull-down of the kit inverter that retime drives it
    with: from its rail when the line holds one level for the whole deck,
    so that it follows the supply, and otherwise from a stepped source,
    which needs a steady supply. Without, each line has its kit inverter,
    as in the core; 139 inverters cost about a quarter of a ring run.
    """
    lines = [
        "* model bench ring run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {RING_WIRE}",
        ".include sg13g2_stdcell.spice",
        "",
    ]
    supply = [f"0 {holds[0]['vdd']:g}"]
    for time, before, after in zip(switches[1:], holds, holds[1:]):
        if after["vdd"] != before["vdd"]:
            supply.append(f"{time:.6e} {before['vdd']:g} {time + SUPPLY_EDGE:.6e} {after['vdd']:g}")
    lines.append(f"vdd vdd 0 pwl({' '.join(supply)})")
    lines.append(f"ven en_n 0 pwl(0 {vctl:g} 1n {vctl:g} 1.08n 0)")
    lines.append("xen en en_n vdd 0 sg13g2_inv_1")

    steady = len({hold["vdd"] for hold in holds}) == 1

    # level(hold) is the line's level: a band bit high is on, and a fine,
    # prop or dith line low loads its element.
    def drive(name, node, level):
        levels = [(time, int(level(hold))) for time, hold in zip(switches, holds)]
        if not resistors:
            lines.append(pwl(f"v{name}", f"{name}_in", [(time, 1 - value) for time, value in levels],
                             vctl))
            lines.append(f"x{name} {node} {name}_in vdd 0 sg13g2_inv_1")
        elif len({value for _, value in levels}) == 1:
            lines.append(f"xr{name} {'vdd' if levels[0][1] else '0'} {node} 0 {DRIVER}")
        elif steady:
            lines.append(pwl(f"v{name}", f"{name}_src", levels, vctl))
            lines.append(f"xr{name} {name}_src {node} 0 {DRIVER}")
        else:
            raise BenchError(f"{path.name}: line {node} steps in a deck whose supply steps")

    for bit in range(7):
        drive(f"band{bit}", f"band[{bit}]", lambda hold, bit=bit: (hold["band"] >> bit) & 1)
    for line in range(127):
        drive(f"fine{line}", f"fine_n[{line}]", lambda hold, line=line: hold["fine"] <= line)
    for bit in range(4):
        drive(f"prop{bit}", f"prop_n[{bit}]", lambda hold: not hold["prop"])
    drive("dith", "dith_n", lambda hold: not hold["dith"])

    fine_ports = " ".join(f"fine_n[{line}]" for line in range(126, -1, -1))
    lines += [
        "",
        "xring vdd 0 en band[6] band[5] band[4] band[3] band[2] band[1] band[0]",
        f"+ {fine_ports}",
        "+ prop_n[3] prop_n[2] prop_n[1] prop_n[0] dith_n ck_loop ck_out ring_wire",
    ]
    # ck_loop inputs of the divider, retime and edge counter
    lines += [f"xloop{index} loop{index} ck_loop vdd 0 sg13g2_inv_1" for index in range(7)]
    lines += [f"xout{index} out{index} ck_out vdd 0 sg13g2_inv_1" for index in range(3)]
    lines += [
        "",
        ".options method=trap reltol=1e-4",
        f".tran {tmax:.6e} {tstop:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {path.stem}.txt v(ck_loop) v(vdd)",
        "quit 0",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def hold(band, fine, vdd, estimate, length, prop=False, dith=False):
    return {"band": band, "fine": fine, "vdd": vdd, "estimate": estimate, "cycles": length[0],
            "drop": length[1], "prop": prop, "dith": dith}


def prepare_ring(name, holds, work, start=START_CYCLES, tmax=None, resistors=True):
    """Write one ring deck; returns the deck and its measure windows.

    The step is at most tmax, or a STEPS_PER_CYCLE-th of the shortest
    period held. resistors chooses the line drivers (ring_deck).
    """
    periods = np.array([1 / item["estimate"] for item in holds])
    lengths = np.array([item["cycles"] for item in holds]) * periods
    lengths[0] += start * periods[0]
    switches = np.concatenate([[0.0], np.cumsum(lengths)])
    windows = []
    for index, item in enumerate(holds):
        begin = switches[index] + (start * periods[0] if index == 0 else 0.0)
        windows.append((begin + item["drop"] * periods[index], switches[index + 1], item["vdd"] / 2))
    tstop = switches[-1] + 0.05 * periods[-1]
    deck = work / f"{name}.sp"
    vctl = max(item["vdd"] for item in holds)
    if tmax is None:
        tmax = periods.min() / STEPS_PER_CYCLE
    ring_deck(deck, holds, switches[:-1], tstop, tmax, vctl, resistors)
    return deck, windows


def read_ring(deck, windows):
    wave = read_wrdata(deck.with_suffix(".txt"))
    return held_periods(wave["time"], wave["ck_loop"], windows)


def survey_estimate(band):
    """Period guess only for hold lengths and the step, near the slow corner."""
    return 0.7 * 1040e6 / (1 + 0.04 * band)


def run_bands(name, groups, work, tmax=None, beside=(), cache=CACHE):
    """Periods of every hold, the holds of each band in a deck of their own.

    The (deck, folder) pairs in beside run first, in the same slots. A
    deck whose key (ring_key) is in cache takes its periods from there;
    every deck that runs leaves its periods there.
    """
    decks = [prepare_ring(f"{name}{index}", holds, work, FIT_START, tmax)
             for index, holds in enumerate(groups)]
    keys = [ring_key(deck, windows, work) for deck, windows in decks]
    stored = [cached_periods(cache, key, len(windows)) for key, (_, windows) in zip(keys, decks)]
    longest = sorted((index for index in range(len(decks)) if stored[index] is None),
                     key=lambda index: -sum(item["cycles"] / item["estimate"] for item in groups[index]))
    seconds = run_pair(list(beside) + [(decks[index][0], work) for index in longest])
    periods = []
    for (deck, windows), key, values in zip(decks, keys, stored):
        if values is None:
            values = read_ring(deck, windows)
            store_periods(cache, key, deck.name, values)
        else:
            print(f"{deck.name}: periods from {cache.name} {key[:12]}, a run of this build with "
                  "the same deck, corner and ring netlist", flush=True)
        periods.append(np.asarray(values, dtype=float))
    return periods, seconds


# ----------------------------------------------------------------------
# Ring periods kept within a build
# ----------------------------------------------------------------------

def netlist_part(text, names):
    """Lines of a netlist that a deck instantiating the subcircuits names can use.

    These are the lines outside every subcircuit and the subcircuits that
    names reach through their X lines, in the order of the file.
    """
    blocks, order, top, current = {}, [], [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError("the netlist opens a subcircuit inside another, or one with no name")
            current = words[1].lower()
            blocks[current] = [line]
            order.append(current)
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise BenchError(f"the netlist leaves subcircuit {current} open")
    wanted, waiting = set(), [name.lower() for name in names]
    while waiting:
        name = waiting.pop()
        if name in blocks and name not in wanted:
            wanted.add(name)
            waiting += instantiated("\n".join(blocks[name][1:]))
    return "\n".join(top + [line for name in order if name in wanted for line in blocks[name]])


def instantiated(text):
    """Subcircuit names of the X lines of a netlist text, continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    names = []
    for statement in statements:
        words = [word for word in statement.split() if "=" not in word]
        if len(words) >= 2 and words[0][0] in "xX":
            names.append(words[-1].lower())
    return names


def ring_key(deck, windows, work):
    """Hash of everything that sets a ring deck's periods.

    The deck's text with the run's own paths named, the corner header, the
    kit start-up file, the netlist lines that the deck can reach, the wire
    wrapper, the measure windows and the ngspice version.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(deck).read_text()
    for path, label in ((header, "HEADER"), (netlist, "NETLIST"), (str(RING_WIRE), "RING_WIRE")):
        if f".include {path}\n" not in text:
            raise BenchError(f"{Path(deck).name} does not include {path}")
        text = text.replace(f".include {path}\n", f".include {label}\n")
    wrapper = RING_WIRE.read_text()
    parts = ["model ring periods 1", text, Path(header).read_text(),
             (Path(work) / ".spiceinit").read_text(),
             netlist_part(Path(netlist).read_text(), instantiated(text + "\n" + wrapper)),
             wrapper, repr([tuple(float(value) for value in window) for window in windows]),
             ngspice_version()]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode != 0 or not lines:
        raise BenchError("ngspice -v gave no version")
    return lines[0].strip()


def cached_periods(cache, key, count):
    """Periods kept under key, or None. An entry that cannot be read fails."""
    path = Path(cache) / f"{key}.json"
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        values = [float(value) for value in entry["periods"]]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"ring cache entry {path.name} cannot be read: {error}") from None
    if len(values) != count or not all(np.isfinite(values)) or min(values) <= 0:
        raise BenchError(f"ring cache entry {path.name} holds {len(values)} periods, "
                         f"{count} positive ones expected")
    return values


def store_periods(cache, key, deck_name, values):
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    entry = {"deck": deck_name, "periods": [float(value) for value in values]}
    part = cache / f"{key}.{os.getpid()}.part"
    part.write_text(json.dumps(entry) + "\n")
    part.replace(cache / f"{key}.json")


def measure_ring(work, vdd, beside=()):
    """Code grid at vdd, loads, and the supply points of the fit.

    Decks in beside run with the survey.
    """
    survey, seconds = run_bands("ring_survey", [[hold(band, 64, vdd, survey_estimate(band), HOLD)]
                                                for band in SURVEY_BANDS], work, beside=beside)
    survey = np.concatenate(survey)
    for band, period in zip(SURVEY_BANDS, survey):
        print(f"survey band {band:3d} fine 64: {1e-6 / period:8.2f} MHz")
    if np.any(np.diff(survey) <= 0):
        raise BenchError("ring period does not grow with band")

    # Bands that serve 300 to 600 MHz, with two bands either side. A ring
    # whose band 0 runs below 600 MHz at fine 64 is fitted from band 0, so
    # the loop shows what the controller does with it.
    fast = np.interp(1 / 600e6, survey, SURVEY_BANDS)
    slow = np.interp(1 / 300e6, survey, SURVEY_BANDS)
    if 1 / 300e6 > survey[-1]:
        raise BenchError("300 MHz is slower than the slowest surveyed band")
    first = max(0, int(np.floor(fast)) - 2)
    last = min(127, int(np.ceil(slow)) + 2)
    bands = sorted({int(round(value)) for value in np.linspace(first, last, GRID_BANDS)})
    middle = bands[len(bands) // 2]

    def estimate(band, fine=64, offset=0.0):
        return (1 / np.interp(band, SURVEY_BANDS, survey)) * (1 + 0.027 * (64 - fine) / 64) \
            * (1 + 1.7 * offset)

    # per band: the fine codes, with the loads at the middle band, and at
    # the end bands the supply steps in a deck of their own, whose lines
    # then hold one level and follow the supply
    groups, roles = [], []
    for band in bands:
        holds = [hold(band, fine, vdd, estimate(band, fine), HOLD) for fine in GRID_FINE]
        kinds = ["grid"] * len(GRID_FINE)
        if band == middle:
            holds += [hold(band, 64, vdd, estimate(band), LOAD_HOLD),
                      hold(band, 64, vdd, estimate(band), LOAD_HOLD, prop=True),
                      hold(band, 64, vdd, estimate(band), LOAD_HOLD, dith=True)]
            kinds += ["unloaded", "prop", "dith"]
        groups.append(holds)
        roles.append(kinds)
        if band in (bands[0], bands[-1]):
            groups.append([hold(band, 64, vdd + offset, estimate(band, 64, offset), SUPPLY_HOLD)
                           for offset in SUPPLY_OFFSETS])
            roles.append(["supply"] * len(SUPPLY_OFFSETS))
    # The held period moves by about 0.1 % from 60 to 120 steps a cycle,
    # so every band steps at the fastest band's step, as in one deck.
    fastest = min(1 / item["estimate"] for holds in groups for item in holds)
    periods, more = run_bands("ring_band", groups, work, fastest / STEPS_PER_CYCLE)
    seconds += more

    grid, supply, loads = [], [], {"band": middle}
    for holds, kinds, measured in zip(groups, roles, periods):
        for item, kind, period in zip(holds, kinds, measured):
            if kind == "grid":
                grid.append((item["band"], item["fine"], period))
            elif kind == "supply":
                supply.append((item["band"], item["fine"], item["vdd"], period))
            else:
                loads[kind] = period
    return bands, grid, supply, loads, seconds


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def add_load_weights(params, loads):
    """Proportional and dither load weights, in fine units, from their held runs."""
    params["wp"] = load_weight(params, loads["band"], loads["unloaded"], loads["prop"], PROP_QUARTERS)
    params["wd"] = load_weight(params, loads["band"], loads["unloaded"], loads["dith"], 1)
    if params["wp"] <= 0 or params["wd"] <= 0:
        raise BenchError(f"a load weight is not positive (wp {params['wp']:.4g}, wd {params['wd']:.4g})")
    return params


def fit_ring(work, vdd, grid, supply, loads):
    params, base_residual, kept = fit_law(grid, supply, vdd)
    add_load_weights(params, loads)
    for band, fine, period in grid:
        model = law_period(params, band, fine, vdd)
        print(f"fit band {band:3.0f} fine {fine:3.0f} at {vdd:.3f} V: {period * 1e12:8.2f} ps, "
              f"law {100 * (model / period - 1):+.3f} %")
    for band, fine, supply_v, period in supply:
        model = law_period(params, band, fine, supply_v)
        print(f"fit band {band:3.0f} fine {fine:3.0f} at {supply_v:.3f} V: {period * 1e12:8.2f} ps, "
              f"law {100 * (model / period - 1):+.3f} %")
    print(f"ring law ({kept}; linear law residual {base_residual:.3f} %): "
          f"t0 {params['t0'] * 1e12:.3f} ps, tb {params['tb'] * 1e12:.4f} ps, "
          f"tb2 {params['tb2'] * 1e15:.4f} fs, tf {params['tf'] * 1e12:.4f} ps, "
          f"tfb {params['tfb'] * 1e15:.4f} fs, kv {params['kv']:.4f} /V, kv2 {params['kv2']:.3f} /V2, "
          f"vnom {vdd:.3f} V, wp {params['wp']:.4f}, wd {params['wd']:.4f}")

    text = [
        "* ring model parameters fitted by the model bench",
        f".param ring_t0   = {params['t0']:.6e}",
        f".param ring_tb   = {params['tb']:.6e}",
        f".param ring_tb2  = {params['tb2']:.6e}",
        f".param ring_tf   = {params['tf']:.6e}",
        f".param ring_tfb  = {params['tfb']:.6e}",
        f".param ring_kv   = {params['kv']:.6f}",
        f".param ring_kv2  = {params['kv2']:.6f}",
        f".param ring_vnom = {vdd:.4f}",
        f".param ring_wp   = {params['wp']:.6f}",
        f".param ring_wd   = {params['wd']:.6f}",
    ]
    (work / "ring_params.inc").write_text("\n".join(text) + "\n")
    return params


# ----------------------------------------------------------------------
# Loop programs
# ----------------------------------------------------------------------

def preset_codes(params, n, vdd, fine_mid=64):
    """Band, fine code and band step (fine units) that the presets write."""
    band, fine = codes_for(params, n * FREF, vdd, fine_mid)
    return band, fine, int(round(band_step(params, band, fine, vdd)))


class Program:
    """Sequencer steps (model/sequencer.v) with the events to measure."""

    def __init__(self, stop=LOOP_STOP):
        self.words = []
        self.events = []
        self.stop = stop

    def add(self, op, field):
        self.words.append((op << 28) | field)
        return len(self.words) - 1

    def levels(self, rst_n=1, standby=0, droop=0, drift=0, deep=0):
        return self.add(4, (deep << 4) | (rst_n << 3) | (standby << 2) | (droop << 1) | drift)

    def write(self, addr, data):
        return self.add(1, (addr << 8) | (data & 0xFF))

    def wait(self, periods):
        return self.add(2, periods)

    def wait_lock(self, hold, timeout, fall_first=True, **event):
        index = self.add(3, (timeout << 16) | (int(fall_first) << 15) | hold)
        self.events.append(dict(event, step=index, fall_first=fall_first))
        return index

    def reset(self):
        self.levels(rst_n=0)
        self.wait(2)
        self.levels()
        self.wait(2)

    def preset(self, n, band, fine, step, first=False):
        self.write(6, step)
        self.write(2, band)
        self.write(3, min(127, fine + PRESET_OFFSET))
        self.write(0, n)
        if first:
            self.write(1, 1 | 2 | (PRESET_GEAR << 2))
        self.wait_lock(HOLD_AFTER_LOCK, LOCK_TIMEOUT, kind="preset", n=n, sampled=True)

    def save(self, path):
        if len(self.words) >= PROGRAM_SIZE:
            raise BenchError("the loop program has more steps than the sequencer holds")
        words = self.words + [0] * (PROGRAM_SIZE - len(self.words))
        Path(path).write_text("\n".join(f"{word:08x}" for word in words) + "\n")


def calibrated(codes, spur=False):
    """Reset, presets at every N, and the start from the table at the last N."""
    program = Program()
    program.reset()
    for index, n in enumerate(N_ALL):
        program.preset(n, *codes[n], first=index == 0)
        if spur and n in SPUR_N:
            program.wait_lock(HOLD_AFTER_LOCK + SPUR_PERIODS, LOCK_TIMEOUT, fall_first=False,
                              kind="spur", n=n, sampled=False)
    program.write(1, 1)
    program.wait_lock(HOLD_AFTER_LOCK, LOCK_TIMEOUT, kind="table", n=N_ALL[-1], sampled=True)
    return program


def relock(program, before, after):
    program.write(0, after)
    program.wait_lock(HOLD_AFTER_LOCK, LOCK_TIMEOUT, kind="relock", n=after, source=before,
                      sampled=True)


def wakes(program, n):
    """Standby and wake with the ring 2 % fast of its stored codes, then 2 % slow.

    The drift changes while the ring is stopped. The second wake takes it
    back, which is 2 % slow against the codes stored at the first.
    """
    for drift_before, drift_after, label in ((0, 1, "+2 %"), (1, 0, "-2 %")):
        program.levels(standby=1, drift=drift_before)
        program.wait(5)
        program.levels(standby=1, drift=drift_after)
        program.wait(5)
        program.levels(drift=drift_after)
        program.wait_lock(HOLD_AFTER_LOCK, LOCK_TIMEOUT, kind="wake", n=n, drift=label,
                          sampled=False)


def wake_after_droop(program, n):
    """Droop, relock on the drooped supply, supply back, then standby and a wake.

    The wake comes 0.2 us after the supply returns, so it loads whatever
    the relock on the drooped supply left in the table.
    """
    program.wait(30)
    program.levels(droop=1)
    program.wait_lock(DROOP_HOLD, DROOP_TIMEOUT, kind="droop", n=n, sampled=False)
    program.levels()
    program.wait(5)
    program.levels(standby=1)
    program.wait(5)
    program.levels()
    program.wait_lock(HOLD_AFTER_LOCK, LOCK_TIMEOUT, kind="wake", n=n, drift="none, after a droop",
                      sampled=False)


def table_program(codes):
    """Presets with the spur windows, writes of N, the wakes at N = 12 and a
    wake after a droop."""
    program = calibrated(codes, spur=True)
    n = N_ALL[-1]
    for before, after in RELOCK_STEPS:
        if before != n:
            raise BenchError("relock steps must follow on from each other")
        relock(program, before, after)
        n = after
    wakes(program, n)
    wake_after_droop(program, n)
    program.add(0, 0)
    return program


def calibration_program():
    """Calibration from reset with a 2 % drift step part way, then a write of every N."""
    program = Program(CALIBRATION_STOP)
    program.reset()
    program.wait(CALIBRATION_DRIFT)
    program.levels(drift=1)
    program.wait_lock(HOLD_AFTER_LOCK, CALIBRATION_TIMEOUT, kind="table", n=N_RESET, sampled=False)
    n = N_RESET
    for after in CALIBRATION_N:
        relock(program, n, after)
        n = after
    program.add(0, 0)
    return program


def wake_program(codes, targets):
    """Writes of N through the targets, each N woken at both drifts."""
    program = calibrated(codes)
    n = N_ALL[-1]
    for target in targets:
        if target != n:
            relock(program, n, target)
            n = target
        wakes(program, n)
    program.add(0, 0)
    return program


def droop_program(n, codes):
    """Preset start, lock, then a sustained supply step down.

    A preset start never hops bands, so the droop run starts from a lock
    code near the top of the fine range, which leaves room for the step.
    """
    program = Program()
    program.reset()
    program.preset(n, *codes[n], first=True)
    program.wait(DROOP_SETTLE)
    program.levels(droop=1)
    program.wait_lock(DROOP_HOLD, DROOP_TIMEOUT, kind="droop", n=n, sampled=False)
    program.add(0, 0)
    return program


def deep_program(codes):
    """Preset start at DEEP_N, lock, a deep droop of DEEP_PERIODS, then the payback."""
    program = Program()
    program.reset()
    program.preset(DEEP_N, *codes[DEEP_N], first=True)
    program.wait(30)
    program.levels(deep=1)
    program.wait(DEEP_PERIODS - 1)      # the levels step takes one period too
    program.levels()
    program.wait(int(round(PAYBACK / TREF)) + 2 * LOCK_SPAN)
    program.add(0, 0)
    return program


# ----------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------

def build_loop(work, delays=None):
    """Ring model and logic; delays (ps, from measure_delays) replace the fixed ones."""
    build = work / "loop_build"
    build.mkdir(exist_ok=True)
    overrides = [f"-Pjiastride_loop_bench.{name.upper()}={value / 1e3:.5f}"
                 for name, value in (delays or {}).items()]
    for command in (["openvaf", "-o", str(build / "ring.osdi"), str(MODEL / "ring.va")],
                    ["iverilog", "-g2012", "-I", str(RTL), "-s", "jiastride_loop_bench"] + overrides
                    + ["-o", str(build / "loop_bench.vvp"), str(MODEL / "sequencer.v"),
                     str(MODEL / "blocks.v"), str(RTL / "jiastride_ctrl.sv"),
                     str(RTL / "jiastride_ctrl_cosim.sv")]):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed: {result.stdout}{result.stderr}")
    return build


DELAY_NAMES = ("tc_rise", "tc_fall", "early_rise", "early_fall")


def prepare_delays(work):
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    deck = work / "block_delays.sp"
    deck.write_text(fill_template(MODEL / "block_delays.sp", fields, BenchError))
    return deck


def read_delays(log):
    """Delays in ps that block_delays.sp printed, by name."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "delay" and words[1].endswith("_ps"):
            try:
                found[words[1][:-3]] = float(words[2])
            except ValueError as error:
                raise BenchError(f"unreadable delay line '{line}'") from error
    missing = [name for name in DELAY_NAMES if name not in found]
    if missing:
        raise BenchError(f"{Path(log).name} gives no delay for {', '.join(missing)}")
    for name, value in found.items():
        if not 0 < value < 1000:
            raise BenchError(f"{name} delay of {value} ps is out of range")
    return {name: found[name] for name in DELAY_NAMES}


def prepare_loop(name, program, work, build, vdd):
    case = work / f"loop_{name}"
    case.mkdir(exist_ok=True)
    for item in ("ring.osdi", "loop_bench.vvp"):
        shutil.copyfile(build / item, case / item)
    program.save(case / "program.hex")
    fields = {"vdd": f"{vdd:.4f}", "params": str(work / "ring_params.inc"),
              "tstep": f"{LOOP_GRID:.3e}", "tstop": f"{program.stop:.3e}", "lag": f"{LOOP_LAG:.3e}",
              "wave": "wave.txt"}
    text = fill_template(MODEL / "loop_bench.sp", fields, BenchError)
    deck = case / "loop.sp"
    deck.write_text(text)
    return deck, case


def read_loop(case, vdd, stop, calibration=False):
    """Wave and step starts of a loop run, and whether its program finished.

    A calibration run may flag a range error and stop short of its last
    step, which its verdict then names. Any other run must do neither.
    """
    wave = read_wrdata(case / "wave.txt")
    level = vdd / 2
    finished = bool(wave["done"][-1] >= level)
    if not calibration:
        if not finished:
            raise BenchError(f"{case.name}: the program did not finish within {stop * 1e6:.0f} us")
        if np.any(wave["range_err"] > level):
            raise BenchError(f"{case.name}: the controller flagged a range error")
    steps = step_starts(wave["time"], [wave[f"step{bit}"] for bit in range(STEP_BITS - 1, -1, -1)],
                        level)
    return wave, steps, finished


def lock_events(case, wave, steps, program, vdd, short=False):
    """Lock time, hold and error of every waited lock of a run.

    With short, a run that stopped early gives no lock for the steps that
    never began.
    """
    time, lock, phase = wave["time"], wave["lock"], wave["nring#phase"]
    level = vdd / 2
    results = []
    for event in program.events:
        if event["step"] not in steps:
            if short:
                results.append(dict(event, origin=None, rise=None, steady=None))
                continue
            raise BenchError(f"{case.name}: step {event['step']} never began")
        begin = steps[event["step"]]
        locked = lock[np.searchsorted(time, begin)] > level
        if locked and not event["fall_first"]:
            rise = begin
        else:
            fall = first_fall(time, lock, level, begin) if locked else begin
            rise = first_rise(time, lock, level, fall) if fall is not None else None
        origin = begin + (TREF / 2 if event["sampled"] else 0.0)
        result = dict(event, origin=origin, rise=rise, steady=None)
        if rise is not None:
            result["held"] = held_high(time, lock, level, rise, rise + LOCK_SPAN * TREF)
            result["error"] = lock_error_pct(time, phase, rise, event["n"] * FREF, LOCK_SPAN * TREF)

        # first lock that holds for the step's hold, as the sequencer waited for it
        hold_time = (program.words[event["step"]] & 0x7FFF) * TREF
        candidate = rise
        while candidate is not None and candidate + hold_time <= time[-1]:
            if held_high(time, lock, level, candidate, candidate + hold_time - TREF / 2):
                result["steady"] = candidate
                break
            candidate = first_rise(time, lock, level, candidate)
        results.append(result)
    return results


def calibration_verdict(time, range_err, level, events, finished=True):
    """1 when calibration stored every N: no range error, and every lock held.

    The calibration from reset ends on the requested N, and the writes
    after it reach every N, so an entry that was not stored shows as a
    lock that never comes.
    """
    time, range_err = np.asarray(time, dtype=float), np.asarray(range_err, dtype=float)
    if time.size == 0 or time.size != range_err.size:
        raise MeasureError("no range_err samples")
    reasons = [] if finished else ["the program stopped before its last step"]
    flagged = first_rise(time, range_err, level, time[0]) if range_err[0] <= level else time[0]
    if flagged is not None:
        reasons.append(f"range error flagged at {1e6 * flagged:.3f} us")
    for event in events:
        if event["rise"] is None or not event.get("held"):
            reasons.append(f"{event['kind']} N={event['n']}: "
                           f"{'no lock' if event['rise'] is None else 'lock not held'}")
    return int(not reasons), reasons


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def print_cases(figure, cases, unmet):
    """Every case of a figure under the figure's name, each after its label.

    A case that could not be measured withholds every value of its figure,
    so that the row fails as unmeasured instead of being judged on the
    cases that were.
    """
    if figure in unmet:
        for label, value in cases:
            print(f"  {label}: {value:.4f}")
        print(f"{figure} not printed, so its row fails: " + "; ".join(unmet[figure]))
        return
    if not cases:
        raise BenchError(f"{figure}: no case measured")
    for label, value in cases:
        print(f"  {label}")
        print(f"{figure} = {value:.4f}")


def deep_droop(name, wave, vdd):
    """Cycles lost in the deep droop, overspeed after it and cycles paid back."""
    time, phase = wave["time"], wave["nring#phase"]
    level = vdd - DEEP_V / 2
    down = first_fall(time, wave["vdd"], level, time[0])
    if down is None:
        raise BenchError(f"{name}: no deep droop")
    back = first_rise(time, wave["vdd"], level, down)
    if back is None or back + PAYBACK > time[-1]:
        raise BenchError(f"{name}: the supply does not return with {PAYBACK * 1e6:.0f} us of run after")
    target = DEEP_N * FREF
    lost = -cycles_gained(time, phase, down, back, target)
    overspeed = largest_error_pct(time, phase, back, back + PAYBACK, target, LOCK_SPAN * TREF)
    paid = cycles_gained(time, phase, back, back + PAYBACK, target)
    print(f"{name}: {DEEP_V * 1e3:.0f} mV for {1e6 * (back - down):.3f} us at N = {DEEP_N}: "
          f"{lost:.2f} cycles lost, largest {LOCK_SPAN}-period error {overspeed:+.3f} % after, "
          f"{paid:.2f} cycles paid back in {PAYBACK * 1e6:.0f} us")
    print(f"droop60_lost_cycles = {lost:.4f}")
    print(f"droop60_overspeed_pct = {overspeed:.4f}")
    print(f"droop60_paid_cycles = {paid:.4f}")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    begin = monotonic()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_spiceinit(work)

    # ring, with the divider and sa_flop on transistors beside its survey
    delay_deck = prepare_delays(work)
    bands, grid, supply, loads, ring_seconds = measure_ring(work, vdd, [(delay_deck, work)])
    delays = read_delays(work / "block_delays.log")
    print("block delays at the corner: " + ", ".join(f"{name} {value:.1f} ps"
                                                     for name, value in delays.items()))
    for name, value in delays.items():
        print(f"{'divider' if name.startswith('tc') else 'sa_flop'}_{name}_ps = {value:.2f}")

    params = fit_ring(work, vdd, grid, supply, loads)
    codes = {n: preset_codes(params, n, vdd) for n in N_ALL}
    droop_codes = {n: preset_codes(params, n, vdd, DROOP_FINE) for n in DROOP_N}
    print("lock codes from the law: " + ", ".join(f"N = {n} band {band} fine {fine} step {step}"
                                                  for n, (band, fine, step) in sorted(codes.items())))
    print("droop run codes: " + ", ".join(f"N = {n} band {band} fine {fine} step {step}"
                                          for n, (band, fine, step) in sorted(droop_codes.items())))
    for n, (band, _, _) in list(codes.items()) + list(droop_codes.items()):
        if not bands[0] <= band <= bands[-1]:
            raise BenchError(f"N = {n} falls on band {band}, outside the fitted bands")

    # loop, longest runs first
    build = build_loop(work, delays)
    programs = {"calibration": calibration_program(), "table": table_program(codes)}
    programs.update({f"wake{index}": wake_program(codes, targets)
                     for index, targets in enumerate(WAKE_RUNS)})
    programs.update({f"droop{n}": droop_program(n, droop_codes) for n in DROOP_N})
    programs["deep"] = deep_program(codes)
    jobs = {name: prepare_loop(name, program, work, build, vdd) for name, program in programs.items()}
    loop_seconds = run_pair([jobs[name] for name in programs])

    # A case whose loop never locks, or does not hold it, is named with the
    # reason and withholds its figure (print_cases). Only a run that went
    # wrong as a simulation stops the bench.
    unmet = {}
    locks, errors, relock_times, wake_times, recovery, spur = [], [], [], [], [], []

    def miss(figure, text):
        unmet.setdefault(figure, []).append(text)

    for name, program in programs.items():
        deck, case = jobs[name]
        wave, steps, finished = read_loop(case, vdd, program.stop, name == "calibration")
        if name == "deep":
            deep_droop(name, wave, vdd)
        events = lock_events(case, wave, steps, program, vdd, short=not finished)
        if name == "calibration":
            calibration_ok, reasons = calibration_verdict(wave["time"], wave["range_err"], vdd / 2,
                                                          events, finished)
            print(f"calibration from reset and writes of every N: "
                  f"{'; '.join(reasons) if reasons else 'every N stored and locked'}")
        for event in events:
            label = f"{name} {event['kind']} N={event['n']}"
            if event["kind"] == "relock":
                label += f" from {event['source']}"
            if event.get("drift"):
                label += f" drift {event['drift']}"
            figure = {"spur": "spur_margin_db", "relock": "relock_n_us",
                      "wake": "relock_wake_us"}.get(event["kind"], "lock_error_pct")
            if event["rise"] is None:
                print(f"{label}: no lock within the timeout")
                # the droop row is judged on the mean frequency alone
                if event["kind"] != "droop":
                    locks.append(0)
                    miss(figure, f"{label}: no lock")
                continue
            delay = event["rise"] - event["origin"]
            print(f"{label}: lock {1e6 * delay:.3f} us after the "
                  f"{'write' if event['sampled'] else 'event'}, held {LOCK_SPAN} periods "
                  f"{'yes' if event['held'] else 'no'}, error {event['error']:+.4f} %")
            if event["kind"] == "spur":
                if event["steady"] is None:
                    miss(figure, f"{label}: lock never held for the spur window")
                    continue
                start_time = event["steady"] + HOLD_AFTER_LOCK * TREF
                stop_time = start_time + SPUR_PERIODS * TREF
                margin = spur_margin_db(wave["time"], wave["nring#phase"], start_time, stop_time)
                spur.append((f"{label}: over {SPUR_PERIODS} periods of lock from "
                             f"{1e6 * start_time:.3f} us", margin))
                continue
            if event["kind"] == "droop":
                continue
            locks.append(int(event["held"]))
            errors.append((f"{label}: mean of {LOCK_SPAN} periods after lock", abs(event["error"])))
            # A lock that drops again is no relock, so it gives no relock time.
            if event["kind"] in ("relock", "wake"):
                if not event["held"]:
                    miss(figure, f"{label}: lock not held")
                    continue
                (relock_times if event["kind"] == "relock" else wake_times).append(
                    (f"{label}: lock after the {'write' if event['sampled'] else 'wake'}",
                     1e6 * delay))

        if name.startswith("droop"):
            n = program.events[-1]["n"]
            droop_step = steps[program.events[-1]["step"] - 1]
            step_time = first_fall(wave["time"], wave["vdd"], vdd - DROOP_V / 2, droop_step)
            if step_time is None:
                raise BenchError(f"{name}: no supply step")
            if step_time + LOCK_SPAN * TREF > wave["time"][-1]:
                raise BenchError(f"{name}: the supply step lies outside the run")
            try:
                value = 1e6 * recovery_time(wave["time"], wave["nring#phase"], step_time,
                                            n * FREF, LOCK_SPAN * TREF)
                recovery.append((f"{name} N={n}: mean frequency within 0.5 % after the "
                                 f"{DROOP_V * 1e3:.0f} mV step", value))
            except MeasureError as error:
                miss("recovery_us", f"{name} N={n}: {error}")

    print(f"ring runs {ring_seconds:.0f} s, loop runs {loop_seconds:.0f} s of ngspice, "
          f"bench {monotonic() - begin:.0f} s")
    print(f"fit_residual_pct = {params['residual_pct']:.4f}")
    print(f"lock_ok = {int(bool(locks) and all(locks))}")
    print(f"calibration_ok = {calibration_ok}")
    events = [event["kind"] for program in programs.values() for event in program.events]
    expected = {"recovery_us": len(DROOP_N), "spur_margin_db": events.count("spur"),
                "relock_n_us": events.count("relock"), "relock_wake_us": events.count("wake")}
    for figure, cases in (("lock_error_pct", errors), ("recovery_us", recovery),
                          ("relock_n_us", relock_times), ("relock_wake_us", wake_times),
                          ("spur_margin_db", spur)):
        if figure not in unmet and len(cases) < expected.get(figure, 1):
            raise BenchError(f"{figure}: {len(cases)} cases measured")
        print_cases(figure, cases, unmet)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
