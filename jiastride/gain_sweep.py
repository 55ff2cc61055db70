# ----------------------------------------------------------------------
# gain_sweep.py  slow-gear gains over the fractional lock code
# ----------------------------------------------------------------------
"""Make target `model-sweep`: the ring is fitted at one corner (SWEEP_CORNER,
typ by default) under signoff sim, then every entry of the gain table runs on the behavioural
loop with the lock code at each quarter of a fine unit.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from jiastride.kit import fill_template, kit_spiceinit
from jiastride.measure import MeasureError, read_wrdata
from jiastride.model_bench import (LOOP_LAG, MODEL, RTL, BenchError, Program, fit_ring,
                                   measure_ring, run_pair)
from jiastride.model_fit import codes_for, law_period
from jiastride.model_loop import first_rise, held_high, lock_error_pct, spur_margin_db, step_starts

ROOT = Path(__file__).resolve().parent.parent
CORNER = os.environ.get("SWEEP_CORNER", "typ")
CORNER_NAMES = {"typ": "typical", "slow": "slow", "fast": "fast"}
WORK = ROOT / "build" / "gain_sweep" / CORNER
TABLE = ROOT / "doc" / ("gain_sweep.md" if CORNER == "typ" else f"gain_sweep_{CORNER}.md")

FREF = 50e6
N_ALL = range(6, 13)
FRACTIONS = (0.0, 0.25, 0.5, 0.75)
SLOW_GEAR = 3

# Loop runs
LOOP_GRID = 50e-12          # cycle periods are read from phase crossings
SETTLE_AFTER_LOCK = 4       # periods between lock and the measure window
MEASURE_PERIODS = 64        # spur and dither window, as the model bench's spur
LOCK_TIMEOUT = 150          # periods from the wake
ENABLE_DELAY = 1.05e-9      # falling reference edge to ring_en, measured in the loop deck

# Bars of the rows and the margin that calls for a variant
SPUR_MIN_DB = 30
DITHER_MAX_PS = 8
SPUR_NEAR_DB = 2
DITHER_NEAR_PS = 1

GAIN_FIELDS = ("kick0", "kick1", "kick2", "step0", "step1", "step2", "step3", "prop", "cycle")
CELLS = ["ring", "ref_rx", "divider", "sa_flop", "retime", "clock_gate", "out_buf"]


# ----------------------------------------------------------------------
# Ring fit (run by signoff sim for the kit's header)
# ----------------------------------------------------------------------

def write_config(path):
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    text = [
        "# configuration of the ring fit of make model-sweep, written by jiastride.gain_sweep",
        'include = "signoff/jiastride.limits.toml"',
        "",
        "[library]",
        f"cells     = [{cells}]",
        'schematic = "build/xschem/{cell}.spice"',
        "",
        "[[bench]]",
        'name    = "ring_fit"',
        'command = "python3 -m jiastride.gain_sweep fit"',
        'cell    = ["ring"]',
        "minutes = 20",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def fit(work=WORK):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    work.mkdir(parents=True, exist_ok=True)
    for old in ("fit.json", "ring_params.inc"):
        (work / old).unlink(missing_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_spiceinit(work)

    # One ngspice process at a time unless asked for more
    os.environ.setdefault("MODEL_BENCH_JOBS", "1")
    bands, grid, supply, loads, seconds = measure_ring(work, vdd)
    params = fit_ring(work, vdd, grid, supply, loads)
    record = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "bands": bands,
              "ring_seconds": seconds,
              "params": {key: float(value) for key, value in params.items()}}
    (work / "fit.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"ring fit at {record['corner']}: {seconds:.0f} s of ngspice")
    print(f"fit_residual_pct = {params['residual_pct']:.4f}")


def read_fit(work=WORK):
    try:
        record = json.loads((work / "fit.json").read_text())
        params = record["params"]
        for key in ("t0", "tb", "tb2", "tf", "tfb", "kv", "kv2", "vnom", "wp", "wd"):
            if not np.isfinite(params[key]):
                raise BenchError(f"fit parameter {key} is not a number")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no usable ring fit in {work} ({error}); run the ring_fit step first")
    if record.get("corner") != CORNER:
        raise BenchError(f"the ring fit in {work} is of corner {record.get('corner')}, not {CORNER}")
    if not (work / "ring_params.inc").is_file():
        raise BenchError(f"{work} holds no ring_params.inc")
    return record


# ----------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------

def read_gains(path=RTL / "gains.svh"):
    """Entries of the gain table by N; the default entry serves N = 10."""
    text = Path(path).read_text()
    table = {}
    for label, values in re.findall(r"(4'd\d+|default):\s*return\s*\{([^}]*)\}", text):
        numbers = [int(value) for value in re.findall(r"\d+'d(\d+)", values)]
        if len(numbers) != len(GAIN_FIELDS):
            raise BenchError(f"gain entry {label} has {len(numbers)} fields")
        n = 10 if label == "default" else int(label[3:])
        if n in table:
            raise BenchError(f"gain table has two entries for N = {n}")
        table[n] = dict(zip(GAIN_FIELDS, numbers))
    missing = [n for n in N_ALL if n not in table]
    if missing:
        raise BenchError(f"gain table has no entry for N = {missing}")
    return table


def variant_gains(path, n, changes, target):
    """Copy of the gain table with some fields of one N's entry changed."""
    text = Path(path).read_text()
    label = "default" if n == 10 else f"4'd{n}"
    pattern = re.compile(rf"({re.escape(label)}:\s*return\s*\{{)([^}}]*)(\}})")
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"gain table entry of N = {n} not found once")
    values = dict(zip(GAIN_FIELDS, (int(value) for value in re.findall(r"\d+'d(\d+)", found[0][1]))))
    values.update(changes)
    widths = {field: 4 if field == "prop" else 6 for field in GAIN_FIELDS}
    fields = ",  ".join(f"{widths[field]}'d{values[field]}" for field in GAIN_FIELDS)
    Path(target).write_text(pattern.sub(lambda match: match.group(1) + fields + match.group(3), text))


def variant_for(gains):
    """One slow-gear change that lowers the limit cycle of an entry.

    The proportional gain drops by two quarter units while it stays at
    least five times the integral step (the damping that the slow gear
    needs from a few codes off lock). Otherwise the integral step drops.
    """
    if gains["prop"] - 2 >= 5 * gains["step3"]:
        return {"prop": gains["prop"] - 2}
    if gains["step3"] > 1:
        return {"step3": gains["step3"] - 1}
    return None


# ----------------------------------------------------------------------
# Dither measure
# ----------------------------------------------------------------------

def period_deviation_pp(time, phase, start, stop, least_cycles=8):
    """Peak-to-peak of the ring's cycle periods from start to stop.

    A cycle runs between instants at which the phase (in cycles) passes
    an integer, interpolated linearly on the output grid.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2:
        raise MeasureError("time and phase must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise MeasureError("time or phase holds a value that is not finite")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("the window is empty or lies outside the run")
    inside = (time >= start) & (time <= stop)
    t, cycles = time[inside], phase[inside]
    if t.size < 2 or np.any(np.diff(cycles) <= 0):
        raise MeasureError("the phase does not rise through the window")
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    if whole.size < least_cycles + 1:
        raise MeasureError(f"{max(whole.size - 1, 0)} whole cycles in the window, "
                           f"{least_cycles} needed")
    return float(np.ptp(np.diff(np.interp(whole, cycles, t))))


# ----------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------

def build_logic(folder, rtl):
    """Compiled loop logic of the controller sources in rtl."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [MODEL / "sequencer.v", MODEL / "blocks.v", rtl / "jiastride_ctrl.sv",
               rtl / "jiastride_ctrl_cosim.sv"]
    command = ["iverilog", "-g2012", "-I", str(rtl), "-s", "jiastride_loop_bench",
               "-o", str(folder / "loop_bench.vvp")] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return folder / "loop_bench.vvp"


def build_ring(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", "-o", str(folder / "ring.osdi"), str(MODEL / "ring.va")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return folder / "ring.osdi"


def set_param(text, name, value):
    pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"loop_bench.sp does not set {name} exactly once")
    return pattern.sub(lambda match: match.group(1) + value, text)


def loop_deck(case, logic, osdi, params, vdd, tref, park, periods, grid=LOOP_GRID):
    """Loop deck of one case with its own reference period and ring park phase."""
    case.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic, case / "loop_bench.vvp")
    shutil.copyfile(osdi, case / "ring.osdi")
    fields = {"vdd": f"{vdd:.4f}", "params": str(params), "tstep": f"{grid:.3e}",
              "tstop": f"{periods * tref:.6e}", "lag": f"{LOOP_LAG:.3e}", "wave": "wave.txt"}
    text = fill_template(MODEL / "loop_bench.sp", fields, BenchError)
    text = set_param(text, "tref", f"{tref:.8e}")
    text = set_param(text, "phase_pre", f"{park:.4f}")
    deck = case / "loop.sp"
    deck.write_text(text)
    return deck


def start_phase(n, ring_period):
    """Park phase that puts the first decision at the lock phase.

    The ring starts on a falling reference edge, and the lock phase puts
    a falling ring edge (phase one half) on the next rising one. Every
    output of the co-simulated logic reaches the deck ENABLE_DELAY after
    the edge that sets it, so ring_en does too.
    """
    return float((0.5 - n / 2 + ENABLE_DELAY / ring_period) % 1.0)


def case_program(n, band, fine, gear=SLOW_GEAR, hold=SETTLE_AFTER_LOCK + MEASURE_PERIODS + 2):
    """Presets with the ring running, standby, and a wake in the given gear.

    The ring runs through the preset codes before standby, so that
    retime holds them when the ring starts again from its park phase.
    """
    program = Program()
    program.reset()
    program.write(2, band)
    program.write(3, fine)
    program.write(0, n)
    program.write(1, 1 | 2 | (gear << 2))
    program.wait(3)
    program.levels(standby=1)
    program.wait(3)
    program.levels()
    program.wait_lock(hold, LOCK_TIMEOUT, kind="wake", n=n)
    program.add(0, 0)
    return program


def case_target(params, n, fraction, prop, vdd):
    """Band, fine preset and reference period that put the lock code at fine + fraction.

    In lock the proportional load is on for half the decisions and the
    dither load for the fraction of the ring cycles that the code's
    fractional part sets.
    """
    band, fine = codes_for(params, n * FREF, vdd)
    load = fine + params["wd"] * fraction + params["wp"] * prop / 2
    ring_period = float(law_period(params, band, load, vdd))
    return band, fine, n * ring_period, ring_period


def measure_case(case, n, tref, vdd, wake_step):
    wave = read_wrdata(case / "wave.txt")
    time, lock, phase = wave["time"], wave["lock"], wave["nring#phase"]
    level = vdd / 2
    if np.any(wave["range_err"] > level):
        raise BenchError(f"{case.name}: the controller flagged a range error")
    steps = step_starts(time, [wave[f"step{bit}"] for bit in range(5, -1, -1)], level)
    if wake_step not in steps:
        raise BenchError(f"{case.name}: the wake never came")
    wake = steps[wake_step]
    result = {"lock_ok": 0, "lock_us": None, "error_pct": None, "spur_db": None, "dither_ps": None}
    rise = first_rise(time, lock, level, wake)
    if rise is None:
        return result
    result["lock_us"] = 1e6 * (rise - wake)
    window = (SETTLE_AFTER_LOCK + MEASURE_PERIODS) * tref
    if rise + 16 * tref <= time[-1]:
        result["error_pct"] = lock_error_pct(time, phase, rise, n / tref, 16 * tref)

    # first lock that holds through the measure window
    candidate, first = rise, True
    while candidate is not None and candidate + window <= time[-1]:
        if held_high(time, lock, level, candidate, candidate + window):
            result["lock_ok"] = int(first)
            start = candidate + SETTLE_AFTER_LOCK * tref
            result["spur_db"] = spur_margin_db(time, phase, start, candidate + window)
            result["dither_ps"] = 1e12 * period_deviation_pp(time, phase, start, candidate + window)
            result["measured_from_us"] = 1e6 * (start - wake)
            break
        candidate, first = first_rise(time, lock, level, candidate), False
    return result


def run_case(name, n, fraction, gains, logic, osdi, record):
    params, vdd = record["params"], record["vdd"]
    band, fine, tref, ring_period = case_target(params, n, fraction, gains["prop"], vdd)
    program = case_program(n, band, fine)
    wake_step = program.events[-1]["step"]
    periods = 20 + LOCK_TIMEOUT + SETTLE_AFTER_LOCK + MEASURE_PERIODS + 4
    case = WORK / name
    deck = loop_deck(case, logic, osdi, WORK / "ring_params.inc", vdd, tref,
                     start_phase(n, ring_period), periods)
    program.save(case / "program.hex")
    row = {"name": name, "n": n, "fraction": fraction, "band": band, "fine": fine,
           "tref_ns": 1e9 * tref, "prop": gains["prop"], "step3": gains["step3"]}
    try:
        row["seconds"] = run_pair([(deck, case)])
        row.update(measure_case(case, n, tref, vdd, wake_step))
    except (BenchError, MeasureError) as error:
        row["failure"] = str(error)
    text = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                     for key, value in row.items() if key != "name")
    print(f"{name}: {text}", flush=True)
    return row


def near_bar(rows):
    """True when any case of an entry misses or comes within the margin of a bar."""
    for row in rows:
        if row.get("failure") or not row["lock_ok"]:
            return True
        if row["spur_db"] < SPUR_MIN_DB + SPUR_NEAR_DB or row["dither_ps"] > DITHER_MAX_PS - DITHER_NEAR_PS:
            return True
    return False


def sweep():
    begin = monotonic()
    record = read_fit()
    os.environ.setdefault("MODEL_BENCH_JOBS", "1")
    kit_spiceinit(WORK)
    gains = read_gains()
    osdi = build_ring(WORK / "build")
    logic = build_logic(WORK / "build", RTL)

    rows = []
    for n in N_ALL:
        for fraction in FRACTIONS:
            rows.append(run_case(f"n{n}_f{int(100 * fraction):02d}", n, fraction, gains[n],
                                 logic, osdi, record))

    variants = []
    for n in N_ALL:
        if not near_bar([row for row in rows if row["n"] == n]):
            continue
        changes = variant_for(gains[n])
        if changes is None:
            continue
        label = "_".join(f"{key}{value}" for key, value in changes.items())
        rtl = WORK / f"rtl_n{n}_{label}"
        rtl.mkdir(parents=True, exist_ok=True)
        for source in ("jiastride_ctrl.sv", "jiastride_ctrl_cosim.sv"):
            shutil.copyfile(RTL / source, rtl / source)
        variant_gains(RTL / "gains.svh", n, changes, rtl / "gains.svh")
        variant_logic = build_logic(rtl, rtl)
        entry = dict(gains[n], **changes)
        for fraction in FRACTIONS:
            row = run_case(f"n{n}_{label}_f{int(100 * fraction):02d}", n, fraction, entry,
                           variant_logic, osdi, record)
            row["variant"] = label
            variants.append(row)

    seconds = sum(row.get("seconds", 0.0) for row in rows + variants)
    summary = {"fit": record, "gains": {str(n): gains[n] for n in N_ALL}, "rows": rows,
               "variants": variants, "loop_seconds": seconds, "wall_seconds": monotonic() - begin}
    (WORK / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    write_table(summary, TABLE)
    print(f"loop runs {seconds:.0f} s of ngspice; table in {TABLE.relative_to(ROOT)}")
    failed = [row["name"] for row in rows + variants if row.get("failure")]
    if failed:
        raise BenchError(f"runs failed: {', '.join(failed)}")


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def figure(value, digits):
    if value is None:
        return "not measured"
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def case_lines(rows):
    lines = ["| N | prop | step3 | band | fine | fraction | lock | lock after wake (us) | "
             "error (%) | spur margin (dB) | dither p-p (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = (f"| {row['n']} | {row['prop']} | {row['step3']} | {row['band']} | {row['fine']} | "
                f"{row['fraction']:.2f} | ")
        if row.get("failure"):
            lines.append(head + f"run failed: {row['failure']} | | | | |")
            continue
        lines.append(head + f"{row['lock_ok']} | {figure(row['lock_us'], 2)} | "
                     f"{figure(row['error_pct'], 4)} | {figure(row['spur_db'], 1)} | "
                     f"{figure(row['dither_ps'], 2)} |")
    return lines


def verdict(rows):
    if not rows:
        return "not run"
    if any(row.get("failure") for row in rows):
        return "a run failed"
    misses = []
    if not all(row["lock_ok"] for row in rows):
        misses.append("lock not held")
    spurs = [row["spur_db"] for row in rows if row["spur_db"] is not None]
    dithers = [row["dither_ps"] for row in rows if row["dither_ps"] is not None]
    if len(spurs) < len(rows):
        misses.append("spur and dither not measured in every case")
    if spurs and min(spurs) < SPUR_MIN_DB:
        misses.append("spur below the bar")
    if dithers and max(dithers) > DITHER_MAX_PS:
        misses.append("dither above the bar")
    if misses:
        return ", ".join(misses)
    if near_bar(rows):
        return "meets, within the margin"
    return "meets with margin"


def summary_line(label, rows):
    spurs = [row["spur_db"] for row in rows if row.get("spur_db") is not None]
    dithers = [row["dither_ps"] for row in rows if row.get("dither_ps") is not None]
    held = sum(row.get("lock_ok", 0) for row in rows)
    return (f"| {label} | {held} of {len(rows)} | {figure(min(spurs) if spurs else None, 1)} | "
            f"{figure(max(dithers) if dithers else None, 2)} | {verdict(rows)} |")


def write_table(summary, path):
    fit_record, rows, variants = summary["fit"], summary["rows"], summary["variants"]
    params = fit_record["params"]
    count = len(rows) + len(variants)
    lines = [
        "# Gain table sweep over the lock code",
        "",
        "Generated by `make model-sweep` (`python3 -m jiastride.gain_sweep sweep` after the ring fit",
        f"`signoff sim build/gain_sweep/{fit_record['corner']}/sweep.toml ring_fit --corner "
        f"{fit_record['corner']}`), which rewrites this file.",
        f"Every figure is from the behavioural loop model at the "
        f"{CORNER_NAMES.get(fit_record['corner'], fit_record['corner'])} corner ({fit_record['vdd']:.2f} V),",
        "with the Verilog-A ring fitted to the ring leaf cell (schematic) by the ring fit above (Table 1)",
        f"and the controller of rtl/ in d_cosim. {count} loop runs took "
        f"{summary['loop_seconds']:.0f} s of ngspice.",
        "",
        "## 1 Cases",
        "",
        "Each case presets the band and fine code of the fitted law at N × 50 MHz, with the",
        "reference period moved so that the slow gear's lock code lies at the given fraction of a",
        "fine unit above the preset (half the decisions early, dither duty at the fraction). The ring",
        "runs through the presets, stops in standby and starts again at the lock phase in the slow",
        f"gear. Lock is 1 when lock is asserted within {LOCK_TIMEOUT} periods of the wake and held to",
        f"the end of the measure window, which spans {MEASURE_PERIODS} periods from {SETTLE_AFTER_LOCK}",
        "periods after lock. The error is that of the mean frequency over the 16 periods after lock.",
        "The spur margin is the carrier above the largest phase-modulation sideband in the window, as",
        "the model bench measures it, against the specification's 30 dB. The dither is the peak-to-peak",
        "deviation of the ring's cycle periods in the window, against the 8 ps of the transistor row",
        "dither_pp. An entry gets one variant of its slow gear only where a case misses or comes",
        f"within {SPUR_NEAR_DB} dB or {DITHER_NEAR_PS} ps of a bar.",
        "",
        "## 2 Fitted ring",
        "",
        "The fit of this run is given in Table 1.",
        "",
        "| t0 (ps) | tb (ps) | tb2 (fs) | tf (ps) | tfb (fs) | kv (1/V) | kv2 (1/V²) | wp | wd | residual (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        f"| {params['t0'] * 1e12:.3f} | {params['tb'] * 1e12:.4f} | {params['tb2'] * 1e15:.4f} | "
        f"{params['tf'] * 1e12:.4f} | {params['tfb'] * 1e15:.4f} | {params['kv']:.4f} | "
        f"{params['kv2']:.3f} | {params['wp']:.4f} | {params['wd']:.4f} | "
        f"{params['residual_pct']:.3f} |",
        "",
        "## 3 Current gain table",
        "",
        "The cases of the gain table in rtl/gains.svh are given in Table 2 (prop and step3 in quarter",
        "units).",
        "",
    ]
    lines += case_lines(rows)
    lines += ["", "## 4 Variants", ""]
    if variants:
        lines += ["The variants of the entries near a bar are given in Table 3.", ""]
        lines += case_lines(variants)
    else:
        lines.append("No entry came within the margin of a bar, so no variant was run.")
    lines += ["", "## 5 Summary", "",
              "The worst case of each entry is given in Table 4.", "",
              "| Entry | Lock held | Least spur margin (dB) | Largest dither (ps) | Result |",
              "|---|---|---|---|---|"]
    for n in N_ALL:
        lines.append(summary_line(f"N = {n}", [row for row in rows if row["n"] == n]))
        for label in sorted({row["variant"] for row in variants if row["n"] == n}):
            lines.append(summary_line(f"N = {n}, {label}",
                                      [row for row in variants if row["n"] == n
                                       and row["variant"] == label]))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["config"] and len(arguments) == 2:
        write_config(arguments[1])
    elif arguments == ["fit"]:
        fit()
    elif arguments == ["sweep"]:
        sweep()
    elif arguments == ["table"]:
        write_table(json.loads((WORK / "results.json").read_text()), TABLE)
    else:
        raise BenchError("usage: gain_sweep config PATH | fit | sweep | table")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, BenchError, OSError) as error:
        print(f"gain sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
