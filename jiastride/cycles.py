# ----------------------------------------------------------------------
# cycles.py  ten reference periods on transistors from a slow preset
# ----------------------------------------------------------------------
"""Command bench `cycles`.

The whole loop on transistors starts in the slow gear from a fine preset a
few units slow of the core's own lock code, with the ring's phase placed
just late of the detector's threshold, so that every decision of the ten
periods must be late and every integral step must speed the ring up. A
second run beside it starts at the lock code and phase, and its limit
cycle, with the proportional kick, gives the dither.
"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from jiastride.kit import fill_template, kit_spiceinit, ngspice_command
from jiastride.measure import (MeasureError, code_changes, crossings, cycles_between,
                               read_wrdata)
from jiastride.model_bench import fit_ring, measure_ring
from jiastride.model_fit import codes_for, law_period

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "cycles.sp"
CORE = ROOT / "spice" / "jiastride_analog.spice"
CONTROLLER = ROOT / "build" / "rtl" / "jiastride_ctrl"

RATIO = 10
FREF = 50e6
TREF = 1 / FREF

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
# The preset lies five to six fine units slow of the lock code, so that ten
# integral steps of half a unit bring it to lock without passing it. The
# phase then slips about 0.3 cycle over the table. Where the slip would
# pass PHASE_SLIP_MAX, a preset one unit nearer is taken, so that every
# rising ring edge stays clear of the reference edge.
PRESET_UNITS = 5
PHASE_SLIP_MAX = 0.4

# Reference edges (source times) of the register sequence: reset is taken
# on the edges at 10 and 30 ns, band, fine and control are written on 50,
# 70 and 90 ns, and the ring starts on the falling edge after 90 ns.
WAKE_EDGE = 90e-9
ENTRY_EDGE = 130e-9         # decision of the slow gear's entry edge, not integrated
TABLE_PERIODS = 10
DITHER_PERIODS = 5
STOP_TIME = ENTRY_EDGE + (TABLE_PERIODS + 1) * TREF + 1e-9

# Limit-cycle run: the preset is the whole code nearest the core's lock
# code, and the entry decision sits at the typical detector threshold, so
# the decisions alternate within a few periods and the window of the last
# DITHER_PERIODS holds the proportional kick.
LOCK_LEAD = 0.077
LOCK_PERIODS = 9
LOCK_STOP = ENTRY_EDGE + (LOCK_PERIODS + 1) * TREF + 1e-9

# The detector calls early when the ring's falling edge leads the reference
# edge by more than about 0.077 cycle at typ (design note on the slow-gear
# start), more at slow. The entry decision is placed 0.04 cycle ahead, late
# of the threshold at every corner, and the slow preset drives it later.
START_LEAD = 0.04
NOMINAL_HIGH = 9.55e-9
DRIVE_DELAY = 11e-12        # bridge and co-simulation delay ahead of the 50 ps ramp

# Probe run: the core with static codes from kit inverters, at two fine
# codes in turn, to measure the ring's period and local fine step with its
# real loads, its start delay and the receiver's edge asymmetry.
PROBE_START = 12e-9
PROBE_SWITCH = 38e-9
PROBE_STOP = 64e-9
PROBE_HIGH = 10e-9
PROBE_SKIP = 3              # falling edges before the first codes are loaded
PROBE_SETTLE = 4e-9         # after the switch, until the second codes are loaded
PROBE_PULSE = 30e-9         # reference pulse measured for the asymmetry
PROBE_UNITS = 4             # second code, fine units faster than the first

CODE_LINES = ([f"bi{bit}" for bit in range(7)] + [f"fi{bit}" for bit in range(7)]
              + ["fr1", "fr0"] + [f"pg{bit}" for bit in range(4)] + ["upd"])
KICK_LINES = [f"xcore.pn{bit}" for bit in range(4)]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Lock code and start phase
# ----------------------------------------------------------------------

def lock_fine(params, band, frequency, vdd):
    """Fine load, with its fraction, that gives the frequency on band."""
    at_zero = law_period(params, band, 0, vdd)
    step = law_period(params, band, 1, vdd) - at_zero
    if not step > 0:
        raise MeasureError(f"the fine step of band {band} is not positive")
    return float((1 / frequency - at_zero) / step), float(step)


def edge_line(edges, skip, least=6):
    """Intercept and period of edges[skip:] fitted as a + m*T, m counted from edges[0]."""
    edges = np.asarray(edges, dtype=float)
    if edges.size - skip < least:
        raise MeasureError(f"{edges.size} edges, {skip + least} needed for the line")
    index = np.arange(skip, edges.size, dtype=float)
    period, intercept = np.polyfit(index, edges[skip:], 1)
    if not period > 0:
        raise MeasureError("edges do not advance")
    return float(intercept), float(period)


def ref_high_time(lead, period, offset, asymmetry, span, nominal=NOMINAL_HIGH):
    """Reference high time that puts a falling ring edge lead*period ahead of the entry edge.

    The drive ramp starts DRIVE_DELAY after the falling ref_clk edge, which
    lies high + asymmetry after the wake edge. Falling ring edges follow at
    offset + m*period from the ramp's start, and span is the time from the
    wake edge to the entry edge. Of the solutions one period apart, the one
    nearest nominal is taken.
    """
    if not (period > 0 and span > 0):
        raise MeasureError("period and span must be positive")
    base = span - asymmetry - DRIVE_DELAY - offset - lead * period
    cycles = np.round((base - nominal) / period)
    return float(base - cycles * period)


def entry_lead(high, period, offset, asymmetry, span):
    """Lead of the last falling ring edge before the entry edge, in cycles."""
    start = high + asymmetry + DRIVE_DELAY + offset
    return float(np.mod(span - start, period) / period)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width - 1, -1, -1)]


def line_levels(band, fine, frac, pgain, upd, ring_en):
    """Core input lines of ctrl's outputs, as the names of the lock deck."""
    levels = dict(zip(["n3", "n2", "n1", "n0"], bits(RATIO, 4)))
    levels.update(zip([f"bi{bit}" for bit in range(6, -1, -1)], bits(band, 7)))
    levels.update(zip([f"fi{bit}" for bit in range(6, -1, -1)], bits(fine, 7)))
    levels.update(zip(["fr1", "fr0"], bits(frac, 2)))
    levels.update(zip([f"pg{bit}" for bit in range(3, -1, -1)], bits(pgain, 4)))
    levels.update({"upd": upd, "ring_en": ring_en, "gate_en": 0})
    return levels


def probe_deck(path, band, fines, vdd):
    """The core with its codes from kit inverters: reset values, fines[0], then fines[1]."""
    steps = [(0.0, line_levels(0, 0, 0, 0, 0, 0)),
             (PROBE_START, line_levels(band, fines[0], 0, 0, 1, 1)),
             (PROBE_SWITCH, line_levels(band, fines[1], 0, 0, 0, 1))]
    order = ["n3", "n2", "n1", "n0"] + [f"bi{bit}" for bit in range(6, -1, -1)] \
        + [f"fi{bit}" for bit in range(6, -1, -1)] + ["fr1", "fr0"] \
        + [f"pg{bit}" for bit in range(3, -1, -1)] + ["upd", "ring_en", "gate_en"]
    lines = [
        "* cycles probe: core at static codes",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include sg13g2_stdcell.spice",
        f".include {CORE}",
        "",
        "vdd     vdd     0 pwl(0 0 10n {vdd})",
        "vdd_ref vdd_ref 0 pwl(0 0 10n {vdd_ref})",
        f"vref_src ref_src 0 pulse(0 {{vdd_ref}} 10n 100p 100p {PROBE_HIGH - 100e-12:.4e} 20n)",
        "rref_src ref_src ref_drv 200",
        "xref_buf ref ref_drv vdd_ref 0 sg13g2_buf_4",
        "cw_ref   ref 0 30f",
        "",
        "xcore vdd 0 ref n3 n2 n1 n0 bi6 bi5 bi4 bi3 bi2 bi1 bi0",
        "+ fi6 fi5 fi4 fi3 fi2 fi1 fi0 fr1 fr0 pg3 pg2 pg1 pg0",
        "+ upd ring_en gate_en ref_clk early ck_loop clk_tile ec3 ec2 ec1 ec0 jiastride_analog",
        "cload clk_tile 0 200f",
        "xpin_ref pin_ref_n ref_clk vdd 0 sg13g2_inv_1",
        "xpin_early pin_early_n early vdd 0 sg13g2_inv_1",
        *[f"xpin_ec{bit} pin_ec{bit}_n ec{bit} vdd 0 sg13g2_inv_1" for bit in range(3, -1, -1)],
        "",
    ]
    # The inverter inputs step as the bridges' outputs do, with a 50 ps ramp.
    for name in order:
        points = [f"0 {vdd * (1 - steps[0][1][name]):g}"]
        for (_, before), (time, after) in zip(steps, steps[1:]):
            if after[name] != before[name]:
                points.append(f"{time:.4e} {vdd * (1 - before[name]):g} "
                              f"{time + 50e-12:.4e} {vdd * (1 - after[name]):g}")
        lines.append(f"vl_{name} l_{name} 0 pwl({' '.join(points)})")
        lines.append(f"xb_{name} {name} l_{name} vdd 0 sg13g2_inv_1")
    # trtol = 1 as ngspice sets it in the whole-loop deck for its XSPICE
    # devices. The default reads the ring about 0.2 % slow at reltol 2e-3.
    lines += [
        "",
        ".options method=trap reltol=2e-3 trtol=1",
        f".tran 10p {PROBE_STOP:.4e} 0 40p uic",
        ".save v(ref_clk) v(ck_loop) v(ring_en)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "wrdata probe_wave.txt v(ref_clk) v(ck_loop) v(ring_en)",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def register_file(path, band, fine):
    """d_source writes: reset, band, fine, then run | preset | slow gear with the wake."""
    control = 1 | 2 | (3 << 2)

    def row(time, rst_n, standby, we, addr, data):
        fields = [rst_n, standby, we] + bits(addr, 3) + bits(data, 8)
        return f"{time}n " + " ".join(f"{value}s" for value in fields)

    # Writes change 5 ns ahead of a rising edge, after the falling edge for
    # any high time the bench chooses, so each is held across one edge.
    rows = [
        "* register writes of the cycles bench",
        row(0, 0, 1, 0, 0, 0),
        row(1, 1, 1, 0, 0, 0),
        row(45, 1, 1, 1, 2, band),
        row(65, 1, 1, 1, 3, fine),
        row(85, 1, 0, 1, 1, control),
        row(105, 1, 0, 0, 0, 0),
    ]
    path.write_text("\n".join(rows) + "\n")


def loop_deck(path, fields):
    path.write_text(fill_template(TEMPLATE, fields, BenchError))


def run_deck(deck, work, wave, stop, background=False):
    """Run one deck; fail unless ngspice ended cleanly and the wave reaches stop."""
    begin = monotonic()
    log_path = work / (deck.stem + ".log")
    with open(log_path, "w") as log:
        code = subprocess.run(ngspice_command(deck.name, background), cwd=work, stdout=log,
                              stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    seconds = monotonic() - begin
    print(f"{deck.name}: ngspice {seconds:.0f} s", flush=True)
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited {code} on {deck.name} (see {log_path.name})")
    for word in ("Timestep too small", "aborted", "simulation(s) aborted", "Error:"):
        if word in text:
            raise BenchError(f"ngspice reported '{word}' on {deck.name} (see {log_path.name})")
    data = read_wrdata(work / wave)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck.name} stopped at {data['time'][-1] * 1e9:.2f} ns, "
                         f"before {stop * 1e9:.2f} ns")
    return data, seconds


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def probe_report(wave, level, start, switch, high, pulse):
    """Ring periods at both probe codes, start offset of the falling edges and receiver asymmetry.

    The offset is that of the line through the first code's falling edges,
    counted from the first falling edge after start.
    """
    for name in ("time", "ck_loop", "ref_clk"):
        if name not in wave:
            raise MeasureError(f"the probe wave has no column {name}")
    time = wave["time"]
    falls = crossings(time, wave["ck_loop"], level, "fall")
    first = falls[(falls > start) & (falls < switch)]
    intercept, period = edge_line(first, PROBE_SKIP)
    second = falls[falls > switch + PROBE_SETTLE]
    _, second_period = edge_line(second, 0)

    rises = crossings(time, wave["ref_clk"], level, "rise")
    ref_falls = crossings(time, wave["ref_clk"], level, "fall")
    rise = rises[rises > pulse - 1e-9]
    if rise.size == 0:
        raise MeasureError("no ref_clk rising edge in the probe's measured pulse")
    fall = ref_falls[ref_falls > rise[0]]
    if fall.size == 0:
        raise MeasureError("no ref_clk falling edge after the probe's measured pulse")
    return {"period": period, "second_period": second_period, "offset": intercept - start,
            "asymmetry": float(fall[0] - rise[0] - high)}


def core_lock(fines, periods, target):
    """Fine load of the core that gives the target period, and the local step per unit."""
    step = (periods[0] - periods[1]) / (fines[0] - fines[1])
    if not step > 0:
        raise MeasureError(f"the ring's period does not grow with the fine code "
                           f"({periods[0] * 1e12:.2f} ps at {fines[0]}, "
                           f"{periods[1] * 1e12:.2f} ps at {fines[1]})")
    return float(fines[0] - (periods[0] - target) / step), float(step)


def choose_preset(lock_code, step, period, units=PRESET_UNITS, periods=TABLE_PERIODS,
                  slip_max=PHASE_SLIP_MAX):
    """Whole fine preset slow of lock_code, and the phase slip it predicts in cycles.

    The slip sums the frequency error over the entry period and the ten
    integral steps of half a unit, with step the period change a unit and
    period the ring period at lock.
    """
    for preset in (int(np.ceil(lock_code + units)), int(np.ceil(lock_code + units)) - 1):
        offset = preset - lock_code
        error_units = offset + sum(offset - 0.5 * k for k in range(periods))
        slip = error_units * step * RATIO / period
        if slip <= slip_max:
            break
    else:
        raise MeasureError(f"the phase would slip {slip:.3f} cycle even from fine {preset}")
    if not 0 <= preset <= 127:
        raise MeasureError(f"preset fine {preset} lies outside the fine range")
    return preset, float(slip)


def decode(wave, names, instant, level):
    """Binary value of lines (most significant first) at an instant."""
    index = int(np.searchsorted(wave["time"], instant))
    if index >= wave["time"].size:
        raise MeasureError(f"no sample at {instant:.4g} s")
    value = 0
    for name in names:
        value = 2 * value + int(wave[name][index] > level)
    return value


def period_table(wave, ratio, level, first, periods, preset_sign):
    """One row a reference period from the first rising ref_clk edge at or after first.

    Period k runs between rising ref_clk edges k and k+1. Its decision is
    early as ctrl takes it on the next falling ref_clk edge, and its change
    is the integral code on the lines at edge k+2 less that at edge k+1.
    The kick is the share of period k+1 in which a proportional line at the
    ring is loaded. preset_sign is +1 for a preset slow of lock (a code too
    high), which only late decisions, falling codes and no kick reduce.
    """
    names = ("time", "ref_clk", "ck_loop", "early", *CODE_LINES, *KICK_LINES)
    for name in names:
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    if preset_sign not in (1, -1):
        raise MeasureError("preset_sign must be +1 or -1")
    time = wave["time"]
    refs = crossings(time, wave["ref_clk"], level, "rise")
    refs = refs[refs >= first]
    ref_falls = crossings(time, wave["ref_clk"], level, "fall")
    ring = crossings(time, wave["ck_loop"], level, "rise")
    if refs.size < periods + 2:
        raise MeasureError(f"{refs.size} reference edges after {first:.4g} s, "
                           f"{periods + 2} needed")

    band_lines = [f"bi{bit}" for bit in range(6, -1, -1)]
    code_lines = [f"fi{bit}" for bit in range(6, -1, -1)] + ["fr1", "fr0"]
    gain_lines = [f"pg{bit}" for bit in range(3, -1, -1)]
    loaded = np.any([wave[name] < level for name in KICK_LINES], axis=0)
    rows = []
    for k in range(periods):
        start, stop, after = refs[k], refs[k + 1], refs[k + 2]
        falls = ref_falls[ref_falls > stop]
        if falls.size == 0 or falls[0] > after:
            raise MeasureError(f"no falling ref_clk edge after the edge at {stop:.4g} s")
        inside = (time > stop) & (time <= after)
        span = np.diff(time[inside])
        kick = float(np.sum(span * loaded[inside][1:]) / np.sum(span)) if span.size else 0.0
        code = decode(wave, code_lines, stop, level)
        rows.append({
            "start": float(start),
            "edges": int(np.count_nonzero((ring > start) & (ring <= stop))),
            "error_pct": 100 * (cycles_between(ring, start, stop) / ratio - 1),
            "early": bool(wave["early"][np.searchsorted(time, falls[0])] > level),
            "band": decode(wave, band_lines, stop, level),
            "code": code,
            "change": decode(wave, code_lines, after, level) - code,
            "pgain": decode(wave, gain_lines, stop, level),
            "kick": kick,
        })

    # Every correction must reduce the preset error: the integral moves
    # against its sign, and the kick, which adds load, only for a fast one.
    for row in rows:
        follows = row["change"] == 0 or (row["change"] > 0) == row["early"]
        reduces = row["change"] == 0 or np.sign(row["change"]) == -preset_sign
        kick_ok = row["kick"] < 0.5 or preset_sign < 0
        row["ok"] = row["edges"] == ratio and follows and reduces and kick_ok
    return rows


def lock_ok(rows):
    if not rows:
        raise MeasureError("no periods")
    if len({row["band"] for row in rows}) != 1:
        return 0
    if len({row["pgain"] for row in rows}) != 1:
        return 0
    return int(all(row["ok"] for row in rows))


def kick_share(wave, level, start, stop):
    """Share of start to stop in which a proportional line at the ring is loaded."""
    for name in ("time", *KICK_LINES):
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the kick window")
    loaded = np.any([wave[name][inside] < level for name in KICK_LINES], axis=0)
    span = np.diff(time[inside])
    return float(np.sum(span * loaded[1:]) / np.sum(span))


def dither_pp(edges, start, stop, least=10):
    """Peak-to-peak period deviation of the ring cycles inside start to stop.

    The straight line through the periods against time is removed first,
    and the spread about it is the figure. The line takes out the steady
    slope of an integral that keeps stepping one way, as only a preset
    error makes it, and leaves one step of it in the spread, as much as the
    alternating integral of the lock limit cycle shows. Returns the figure
    and the spread before the line is removed, both in seconds.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} ring cycles in the window, {least} needed")
    spans = np.diff(edges)
    middles = (edges[1:] + edges[:-1]) / 2
    slope, intercept = np.polyfit(middles - middles[0], spans, 1)
    residual = spans - (intercept + slope * (middles - middles[0]))
    return float(np.ptp(residual)), float(np.ptp(spans))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    if not CONTROLLER.is_file():
        raise BenchError("build/rtl/jiastride_ctrl is not built (make rtl)")
    begin = monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    kit_spiceinit(work)

    # lock code from the model bench's ring runs and fit
    bands, grid, supply, loads, ring_seconds = measure_ring(work, vdd)
    params = fit_ring(work, vdd, grid, supply, loads)
    band, _ = codes_for(params, RATIO * FREF, vdd)
    law_fine, step = lock_fine(params, band, RATIO * FREF, vdd)
    print(f"lock code from the law: N = {RATIO} band {band} fine {law_fine:.2f} "
          f"(fine step {step * 1e12:.3f} ps, fit residual {params['residual_pct']:.3f} %)")

    # the ring's own period and step near the preset, with the core's loads
    target = 1 / (RATIO * FREF)
    first = int(np.clip(round(law_fine + PRESET_UNITS), PROBE_UNITS, 127))
    fines = (first, first - PROBE_UNITS)
    probe_deck(work / "cycles_probe.sp", band, fines, vdd)
    wave, probe_seconds = run_deck(work / "cycles_probe.sp", work, "probe_wave.txt", PROBE_STOP)
    probe = probe_report(wave, level, PROBE_START, PROBE_SWITCH, PROBE_HIGH, PROBE_PULSE)
    core_fine, core_step = core_lock(fines, (probe["period"], probe["second_period"]), target)
    print(f"probe at band {band}: fine {fines[0]} {probe['period'] * 1e12:.2f} ps, fine {fines[1]} "
          f"{probe['second_period'] * 1e12:.2f} ps, start offset {probe['offset'] * 1e12:.1f} ps, "
          f"ref_clk asymmetry {probe['asymmetry'] * 1e12:+.1f} ps")
    print(f"lock code of the core: band {band} fine {core_fine:.2f} "
          f"({core_fine - law_fine:+.2f} units from the law), local step "
          f"{core_step * 1e12:.3f} ps")

    preset, slip = choose_preset(core_fine, core_step, target)
    period = probe["period"] + (preset - fines[0]) * core_step
    span = ENTRY_EDGE - WAKE_EDGE
    high = ref_high_time(START_LEAD, period, probe["offset"], probe["asymmetry"], span)
    print(f"preset: band {band} fine {preset}, {preset - core_fine:+.2f} units "
          f"({100 * (target / period - 1):+.3f} %) from the core's lock code, "
          f"phase slip {slip:.3f} cycle over the table")
    print(f"reference high time {high * 1e9:.3f} ns for a falling edge "
          f"{START_LEAD:.3f} cycle ahead of the entry decision")

    lock_preset = int(np.clip(round(core_fine), 0, 127))
    lock_period = probe["period"] + (lock_preset - fines[0]) * core_step
    lock_high = ref_high_time(LOCK_LEAD, lock_period, probe["offset"], probe["asymmetry"], span)
    print(f"limit-cycle run: fine {lock_preset} ({lock_preset - core_fine:+.2f} units), "
          f"reference high time {lock_high * 1e9:.3f} ns")

    # whole loop, both runs side by side
    shutil.copyfile(CONTROLLER, work / "jiastride_ctrl")
    register_file(work / "cycles_regs.txt", band, preset)
    register_file(work / "cycles_lock_regs.txt", band, lock_preset)
    common = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "core": str(CORE), "ctrl": "./jiastride_ctrl"}
    loop_deck(work / "cycles_run.sp", dict(
        common, regs=str(work / "cycles_regs.txt"), ref_high=f"{high * 1e9:.4f}n",
        stop_time=f"{STOP_TIME * 1e9:.1f}n", wave="cycles_wave.txt"))
    loop_deck(work / "cycles_lock.sp", dict(
        common, regs=str(work / "cycles_lock_regs.txt"), ref_high=f"{lock_high * 1e9:.4f}n",
        stop_time=f"{LOCK_STOP * 1e9:.1f}n", wave="cycles_lock_wave.txt"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        table_job = pool.submit(run_deck, work / "cycles_run.sp", work, "cycles_wave.txt",
                                STOP_TIME)
        lock_job = pool.submit(run_deck, work / "cycles_lock.sp", work, "cycles_lock_wave.txt",
                               LOCK_STOP, background=True)
        wave, loop_seconds = table_job.result()
        lock_wave, lock_seconds = lock_job.result()

    # ctrl updates once a period; two changes in one mean it stepped twice
    changes = code_changes(wave, level, CODE_LINES)
    if changes > 1:
        raise BenchError(f"the code at the core changed {changes} times in one reference period")

    rows = period_table(wave, RATIO, level, ENTRY_EDGE - 1e-9, TABLE_PERIODS, 1)
    if rows[0]["error_pct"] >= 0:
        raise BenchError(f"the first period is {rows[0]['error_pct']:+.3f} % from target, "
                         "not slow as preset")
    print("period  start ns  edges  error %   decision  code   change  pgain  kick   ok")
    for index, row in enumerate(rows, 1):
        print(f"{index:6d}  {row['start'] * 1e9:8.2f}  {row['edges']:5d}  {row['error_pct']:+7.4f}  "
              f"{'early' if row['early'] else 'late':>8s}  {row['code'] / 4:6.2f}  "
              f"{row['change'] / 4:+6.2f}  {row['pgain']:5d}  {row['kick']:4.2f}  "
              f"{'yes' if row['ok'] else 'no'}")

    # The table run's window holds the ring cycles of its last five periods,
    # with the modulator's toggling unit, one integral step a period and
    # every load the divider, retime and flops put on the ring, but no
    # proportional kick, because its decisions are all late. The
    # limit-cycle run's window adds the kick, and its spread is taken as it
    # stands. The figure is the larger of the two.
    refs = crossings(wave["time"], wave["ref_clk"], level, "rise")
    refs = refs[refs >= ENTRY_EDGE - 1e-9]
    ring = crossings(wave["time"], wave["ck_loop"], level, "rise")
    window = (refs[-1 - DITHER_PERIODS], refs[-1])
    figure, spread = dither_pp(ring, *window)
    print(f"table run dither window {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns: "
          f"{figure * 1e12:.2f} ps, spread {spread * 1e12:.2f} ps before the integral's "
          "slope is removed")

    if code_changes(lock_wave, level, CODE_LINES) > 1:
        raise BenchError("the code at the core changed twice in one period of the limit-cycle run")
    lock_refs = crossings(lock_wave["time"], lock_wave["ref_clk"], level, "rise")
    lock_refs = lock_refs[lock_refs >= ENTRY_EDGE - 1e-9]
    lock_ring = crossings(lock_wave["time"], lock_wave["ck_loop"], level, "rise")
    lock_window = (lock_refs[-1 - DITHER_PERIODS], lock_refs[-1])
    kicked = kick_share(lock_wave, level, *lock_window)
    if kicked == 0:
        raise BenchError("the limit-cycle run's window holds no proportional kick")
    _, lock_spread = dither_pp(lock_ring, *lock_window)
    print(f"limit-cycle run dither window {lock_window[0] * 1e9:.2f} to "
          f"{lock_window[1] * 1e9:.2f} ns: {lock_spread * 1e12:.2f} ps, kick loaded "
          f"{100 * kicked:.0f} % of the window")

    print(f"probe run {probe_seconds:.0f} s, loop runs {loop_seconds:.0f} and {lock_seconds:.0f} s, "
          f"ring runs {ring_seconds:.0f} s of ngspice, bench {monotonic() - begin:.0f} s")
    print(f"lock_code_fine = {core_fine:.3f}")
    print(f"preset_fine = {preset}")
    print(f"lock_ok = {lock_ok(rows)}")
    print(f"dither_pp_ps = {max(figure, lock_spread) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError, KeyError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
