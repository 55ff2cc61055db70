# ----------------------------------------------------------------------
# test_model_bench.py  known answers for the ring fit and loop figures
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from jiastride.measure import MeasureError
from jiastride.model_bench import (DROOP_N, LOOP_STOP, N_ALL, N_RESET, PROGRAM_SIZE, RELOCK_STEPS,
                                   WAKE_RUNS, BenchError, Program, calibration_program,
                                   calibration_verdict, lock_events, print_cases, table_program,
                                   wake_program)
from jiastride.model_fit import (band_step, codes_for, fit_law, held_periods, law_period, load_weight,
                                 residual_pct)
from jiastride.model_loop import (cycles_gained, held_high, largest_error_pct, lock_error_pct,
                                  recovery_time, spur_margin_db, step_starts, worst)

VDD = 1.2
LAW = {"t0": 936e-12, "tb": 39.4e-12, "tb2": 0.0, "tf": 1.4e-12, "tfb": 0.0,
       "kv": 1.7, "kv2": 0.0, "vnom": VDD}


def clock(periods, switches, step=2e-12):
    """Sine clock whose period changes at the switch times."""
    time = np.arange(0.0, switches[-1], step)
    frequency = np.full_like(time, 1 / periods[0])
    for switch, period in zip(switches[1:-1], periods[1:]):
        frequency[time >= switch] = 1 / period
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * (phase + 0.1)))


def points(law, bands=(16, 28, 40, 52, 64), fines=(0, 64, 127), offsets=(0.0, -0.04, -0.02, 0.04)):
    grid = [(b, f, law_period(law, b, f, VDD)) for b in bands for f in fines]
    supply = [(b, 64, VDD + o, law_period(law, b, 64, VDD + o)) for b in (bands[0], bands[-1])
              for o in offsets]
    return grid, supply


# ----------------------------------------------------------------------
# Ring fit
# ----------------------------------------------------------------------

def test_held_periods_read_each_window():
    time, wave = clock([1.6e-9, 2.4e-9], [0.0, 20e-9, 44e-9])
    found = held_periods(time, wave, [(3e-9, 20e-9, VDD / 2), (25e-9, 43.9e-9, VDD / 2)])
    assert found == pytest.approx([1.6e-9, 2.4e-9], rel=2e-4)


def test_held_periods_fail_without_edges():
    time, wave = clock([1.6e-9], [0.0, 20e-9])
    with pytest.raises(MeasureError):
        held_periods(time, wave, [(3e-9, 5e-9, VDD / 2)])
    with pytest.raises(MeasureError):
        held_periods(time, wave, [(3e-9, 30e-9, VDD / 2)])


def test_linear_law_recovered():
    params, base, kept = fit_law(*points(LAW), VDD)
    assert kept == "linear"
    assert base < 1e-6
    for key in ("t0", "tb", "tf"):
        assert params[key] == pytest.approx(LAW[key], rel=1e-6)
    assert params["kv"] == pytest.approx(1.7, rel=1e-6)


def test_supply_slope_sign():
    # a period that shortens at low supply must give a negative slope
    law = dict(LAW, kv=-1.7)
    params, _, _ = fit_law(*points(law), VDD)
    assert params["kv"] == pytest.approx(-1.7, rel=1e-6)


def test_extended_law_kept_where_linear_misses():
    law = dict(LAW, tb2=-0.08e-12, tfb=0.004e-12, kv2=3.0)
    grid, supply = points(law)
    params, base, kept = fit_law(grid, supply, VDD)
    assert kept == "extended"
    assert base > 0.1
    assert params["residual_pct"] < 0.01
    assert params["tb2"] == pytest.approx(-0.08e-12, rel=1e-3)
    assert params["kv2"] == pytest.approx(3.0, rel=1e-2)


def test_residual_names_the_largest_point():
    grid, supply = points(LAW)
    grid[3] = (grid[3][0], grid[3][1], grid[3][2] * 1.004)
    assert residual_pct(LAW, grid, supply) == pytest.approx(100 * (1 - 1 / 1.004), rel=1e-6)


def test_load_weight_in_fine_units():
    unloaded = law_period(LAW, 40, 64, VDD)
    assert load_weight(LAW, 40, unloaded, unloaded + 2 * LAW["tf"], 1) == pytest.approx(2.0)
    assert load_weight(LAW, 40, unloaded, unloaded + 3.75 * LAW["tf"], 15) == pytest.approx(0.25)


def test_codes_reach_the_target():
    for frequency in (300e6, 450e6, 600e6):
        band, fine = codes_for(LAW, frequency, VDD)
        assert 0 <= fine <= 127
        assert law_period(LAW, band, fine, VDD) * frequency == pytest.approx(1, abs=0.6 * 1.4e-12 * frequency)


def test_band_step_in_fine_units():
    assert band_step(LAW, 40, 64, VDD) == pytest.approx(39.4 / 1.4)
    curved = dict(LAW, tb2=0.05e-12, tfb=0.01e-12)
    slope = 39.4e-12 + 2 * 40 * 0.05e-12 + 0.01e-12 * 64
    assert band_step(curved, 40, 64, VDD) == pytest.approx(slope / (1.4e-12 + 0.4e-12))
    with pytest.raises(MeasureError):
        band_step(dict(LAW, tb=-39.4e-12), 40, 64, VDD)


def test_codes_of_a_local_law_stay_in_its_bands():
    # A local law with a strong curvature that bends back beyond its bands
    local = dict(LAW, t0=1147.364e-12, tb=103.9788e-12, tb2=-2538.9951e-15, tf=1.7083e-12,
                 tfb=9.3043e-15, kv=0.0)
    band, _ = codes_for(local, 500e6, VDD, bands=range(8, 11))
    assert band == 9
    with pytest.raises(MeasureError):
        codes_for(local, 300e6, VDD, bands=range(8, 11))


def test_garbled_fit_input_fails():
    grid, supply = points(LAW)
    with pytest.raises(MeasureError):
        fit_law([(16, 0, float("nan"))] + grid[1:], supply, VDD)
    with pytest.raises(MeasureError):
        fit_law([row[:2] for row in grid], supply, VDD)
    with pytest.raises(MeasureError):
        fit_law(grid, [row for row in supply if row[2] == VDD], VDD)
    with pytest.raises(MeasureError):
        codes_for(LAW, 5e9, VDD)


# ----------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------

def phase_of(frequency, step=0.5e-9):
    time = np.arange(0.0, frequency.size * step, step)[:frequency.size]
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    return time, phase


def test_step_starts_decode_index():
    time = np.arange(6) * 1e-9
    high, low = VDD, 0.0
    bit1 = np.array([low, low, low, high, high, high])
    bit0 = np.array([low, high, high, low, low, high])
    starts = step_starts(time, [bit1, bit0], VDD / 2)
    assert sorted(starts) == [0, 1, 2, 3]
    assert [starts[index] for index in range(4)] == pytest.approx([0.0, 1e-9, 3e-9, 5e-9])


def test_lock_error_sign_and_size():
    target = 500e6
    time, phase = phase_of(np.full(4000, target * 1.002))
    assert lock_error_pct(time, phase, 100e-9, target, 320e-9) == pytest.approx(0.2, rel=1e-6)
    time, phase = phase_of(np.full(4000, target * 0.996))
    assert lock_error_pct(time, phase, 100e-9, target, 320e-9) == pytest.approx(-0.4, rel=1e-6)


def test_recovery_time_known_answer():
    target = 500e6
    step = 0.5e-9
    time = np.arange(0.0, 12e-6, step)
    frequency = np.full(time.size, target)
    frequency[(time >= 1e-6) & (time < 4e-6)] = target * 0.97
    time, phase = phase_of(frequency)
    found = recovery_time(time, phase, 1e-6, target, 320e-9)
    # the first window that is good holds a sixth of its span of slow cycles
    assert found == pytest.approx(3e-6 - 320e-9 * 0.005 / 0.03, abs=2e-9)


def test_recovery_fails_when_not_settled():
    target = 500e6
    time = np.arange(0.0, 6e-6, 0.5e-9)
    frequency = np.full(time.size, target)
    frequency[time >= 1e-6] = target * 0.97
    time, phase = phase_of(frequency)
    with pytest.raises(MeasureError):
        recovery_time(time, phase, 1e-6, target, 320e-9)


def test_spur_margin_known_and_doubled():
    time = np.arange(0.0, 1.28e-6, 0.5e-9)
    for beta, expected in ((0.01, 46.02), (0.02, 40.0)):
        phase = 500e6 * time + beta / (2 * np.pi) * np.sin(2 * np.pi * 31.3e6 * time)
        assert spur_margin_db(time, phase, 0.0, time[-1]) == pytest.approx(expected, abs=0.15)


def test_spur_needs_a_window():
    time = np.arange(0.0, 1e-6, 0.5e-9)
    with pytest.raises(MeasureError):
        spur_margin_db(time, 500e6 * time, 0.5e-6, 0.51e-6)


def test_worst_in_both_orders():
    assert worst({"a": 1.2, "b": 0.4}) == ("a", 1.2)
    assert worst({"b": 0.4, "a": 1.2}) == ("a", 1.2)
    assert worst({"a": 40.0, "b": 33.0}, largest=False) == ("b", 33.0)
    assert worst({"b": 33.0, "a": 40.0}, largest=False) == ("b", 33.0)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": float("nan")})


def test_held_high_past_the_run_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        held_high(time, np.full(time.size, VDD), VDD / 2, 0.5e-6, 2e-6)


def test_cycles_gained_sign_and_size():
    target = 500e6
    frequency = np.full(6000, target)
    frequency[1000:3000] = target * 0.97
    time, phase = phase_of(frequency)
    # 1 us at 3 % slow loses 15 cycles, and a window after it loses none
    assert cycles_gained(time, phase, 0.4e-6, 1.6e-6, target) == pytest.approx(-15.0, abs=1e-6)
    assert cycles_gained(time, phase, 1.6e-6, 2.8e-6, target) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        cycles_gained(time, phase, 1e-6, 1e-6, target)
    with pytest.raises(MeasureError):
        cycles_gained(time, phase, 1e-6, 9e-6, target)


def test_largest_error_takes_the_fast_side():
    target = 500e6
    span = 320e-9
    for bump, expected in ((1.02, 2.0), (0.98, 0.0)):
        frequency = np.full(8000, target)
        frequency[2000:4000] = target * bump
        time, phase = phase_of(frequency)
        assert largest_error_pct(time, phase, 0.5e-6, 3.5e-6, target, span) == \
            pytest.approx(expected, abs=1e-6)
    # a window in which the run is at target reads zero, not the bump outside it
    assert largest_error_pct(time, phase, 2.1e-6, 3.9e-6, target, span) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        largest_error_pct(time, phase, 0.5e-6, 0.6e-6, target, span)
    with pytest.raises(MeasureError):
        largest_error_pct(time, phase, 0.5e-6, 9e-6, target, span)


def test_every_case_printed_under_its_figure(capsys):
    print_cases("recovery_us", [("droop6", 4.12), ("droop7", 1.5)], {})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["  droop6", "recovery_us = 4.1200", "  droop7", "recovery_us = 1.5000"]


def test_unmeasured_case_withholds_its_figure(capsys):
    print_cases("recovery_us", [("droop6", 4.12)], {"recovery_us": ["droop7: still off target"]})
    out = capsys.readouterr().out
    assert "recovery_us =" not in out
    assert "droop7: still off target" in out
    with pytest.raises(BenchError):
        print_cases("relock_n_us", [], {})


def test_programs_cover_every_n():
    codes = {n: (30, 60, 28) for n in N_ALL}
    programs = [table_program(codes)] + [wake_program(codes, targets) for targets in WAKE_RUNS]
    relocks, wakes = set(), []
    for program in programs:
        assert len(program.words) < PROGRAM_SIZE
        relocks |= {(event["source"], event["n"]) for event in program.events
                    if event["kind"] == "relock"}
        wakes += [(event["n"], event["drift"]) for event in program.events if event["kind"] == "wake"]
    assert {(6, 12), (12, 6), (8, 12)} <= relocks
    assert {after for _, after in relocks} == set(range(6, 13))
    drifted = [(n, drift) for n, drift in wakes if drift in ("+2 %", "-2 %")]
    assert sorted(drifted) == sorted((n, drift) for n in range(6, 13) for drift in ("+2 %", "-2 %"))
    assert [wake for wake in wakes if wake not in drifted] == [(12, "none, after a droop")]
    assert sorted(DROOP_N) == list(range(6, 13))
    assert RELOCK_STEPS[0][0] == N_ALL[-1]


def test_calibration_program_drifts_then_writes_every_n():
    program = calibration_program()
    assert len(program.words) < PROGRAM_SIZE
    assert program.stop > LOOP_STOP
    drift_steps = [index for index, word in enumerate(program.words)
                   if word >> 28 == 4 and word & 1]
    table = [event for event in program.events if event["kind"] == "table"]
    assert len(drift_steps) == 1 and len(table) == 1 and drift_steps[0] < table[0]["step"]
    writes = [(event["source"], event["n"]) for event in program.events if event["kind"] == "relock"]
    assert writes[0][0] == N_RESET
    assert {after for _, after in writes} == set(range(6, 13))
    assert all(before != after for before, after in writes)


def test_calibration_verdict_needs_every_lock_and_no_range_error():
    time = np.linspace(0.0, 10e-6, 1001)
    clear = np.zeros_like(time)
    held = [{"kind": "table", "n": 12, "rise": 4e-6, "held": True},
            {"kind": "relock", "n": 6, "rise": 6e-6, "held": True}]
    assert calibration_verdict(time, clear, VDD / 2, held) == (1, [])

    flagged = np.where(time >= 5e-6, VDD, 0.0)
    ok, reasons = calibration_verdict(time, flagged, VDD / 2, held)
    assert ok == 0 and reasons[0] == "range error flagged at 4.995 us"
    ok, reasons = calibration_verdict(time, np.full_like(time, VDD), VDD / 2, held)
    assert ok == 0 and "at 0.000 us" in reasons[0]

    unlocked = [dict(held[0]), {"kind": "relock", "n": 6, "rise": None}]
    assert calibration_verdict(time, clear, VDD / 2, unlocked) == (0, ["relock N=6: no lock"])
    dropped = [dict(held[0], held=False), held[1]]
    assert calibration_verdict(time, clear, VDD / 2, dropped) == (0, ["table N=12: lock not held"])
    assert calibration_verdict(time, clear, VDD / 2, held, finished=False) == \
        (0, ["the program stopped before its last step"])


def test_short_run_gives_no_lock_for_steps_never_begun(tmp_path):
    program = Program()
    program.reset()
    first = program.wait_lock(16, 100, kind="table", n=10, sampled=False)
    later = program.wait_lock(16, 100, kind="relock", n=6, sampled=True)
    time = np.linspace(0.0, 10e-6, 10001)
    wave = {"time": time, "lock": np.where(time >= 3e-6, VDD, 0.0),
            "nring#phase": 500e6 * time}
    steps = {first: 1e-6}
    with pytest.raises(BenchError):
        lock_events(tmp_path, wave, steps, program, VDD)
    found = lock_events(tmp_path, wave, steps, program, VDD, short=True)
    assert found[0]["rise"] == pytest.approx(3e-6, abs=2e-9) and found[0]["held"]
    assert found[1]["step"] == later and found[1]["rise"] is None


def test_calibration_verdict_without_samples_fails():
    with pytest.raises(MeasureError):
        calibration_verdict([], [], VDD / 2, [])
    with pytest.raises(MeasureError):
        calibration_verdict([0.0, 1e-9], [0.0], VDD / 2, [])


def test_program_encoding():
    program = Program()
    program.write(0, 12)
    program.wait_lock(20, 250, kind="relock", n=12, sampled=True)
    program.levels(standby=1, drift=1)
    program.levels(deep=1)
    assert program.words == [0x1000000C, 0x30FA8014, 0x40000000 | 0b01101, 0x40000000 | 0b11000]


def test_garbled_monitors_fail():
    time = np.arange(4) * 1e-9
    with pytest.raises(MeasureError):
        step_starts(time, [np.zeros(3)], VDD / 2)
    program = Program()
    for _ in range(PROGRAM_SIZE):
        program.wait(1)
    with pytest.raises(BenchError):
        program.save("unused.hex")


def test_run_pair_reads_its_slots(tmp_path, monkeypatch):
    from jiastride import kit
    from jiastride.model_bench import run_pair
    monkeypatch.setattr(kit, "ngspice_command", lambda deck, background=False: ["sh", deck])
    deck = tmp_path / "quick.sp"
    deck.write_text("echo done\n")
    monkeypatch.setenv("MODEL_BENCH_JOBS", "1")
    assert run_pair([(deck, tmp_path), (deck, tmp_path)]) >= 0
    monkeypatch.setenv("MODEL_BENCH_JOBS", "0")
    with pytest.raises(BenchError):
        run_pair([(deck, tmp_path)])


# ----------------------------------------------------------------------
# Block delays
# ----------------------------------------------------------------------

DELAY_LOG = """Circuit: * jiastride divider and sa_flop delays for the loop model
delay tc_rise_ps 167.07
delay tc_fall_ps 228.36
delay early_rise_ps 166.79
delay early_fall_ps 208.01
ngspice-45 done
"""


def test_delays_read_by_name(tmp_path):
    from jiastride.model_bench import read_delays
    log = tmp_path / "block_delays.log"
    log.write_text(DELAY_LOG)
    assert read_delays(log) == {"tc_rise": 167.07, "tc_fall": 228.36, "early_rise": 166.79,
                                "early_fall": 208.01}


def test_delays_missing_or_garbled_fail(tmp_path):
    from jiastride.model_bench import read_delays
    log = tmp_path / "block_delays.log"
    for text in (DELAY_LOG.replace("delay early_fall_ps 208.01\n", "block delays not measured\n"),
                 DELAY_LOG.replace("208.01", "2O8.01"),
                 DELAY_LOG.replace("208.01", "-1e12"), ""):
        log.write_text(text)
        with pytest.raises(BenchError):
            read_delays(log)
    with pytest.raises(OSError):
        read_delays(tmp_path / "none.log")


# ----------------------------------------------------------------------
# Ring deck drivers
# ----------------------------------------------------------------------

def deck_lines(tmp_path, monkeypatch, holds, resistors=True):
    from jiastride.model_bench import ring_deck
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    path = tmp_path / "deck.sp"
    switches = [1e-9 * index for index in range(len(holds))]
    ring_deck(path, holds, switches, 1e-9 * len(holds), 1e-11, max(h["vdd"] for h in holds), resistors)
    return path.read_text().splitlines()


def test_steady_lines_hang_from_their_rails(tmp_path, monkeypatch):
    from jiastride.model_bench import hold
    holds = [hold(5, 64, VDD + offset, 1e9, (6, 1.5)) for offset in (0.0, -0.04)]
    lines = deck_lines(tmp_path, monkeypatch, holds)
    # band 5 = bits 0 and 2 on; fine 64 loads lines 0 to 63 (low)
    assert "xrband0 vdd band[0] 0 rppd w=1u l=4u" in lines
    assert "xrband1 0 band[1] 0 rppd w=1u l=4u" in lines
    assert "xrband2 vdd band[2] 0 rppd w=1u l=4u" in lines
    assert "xrfine63 0 fine_n[63] 0 rppd w=1u l=4u" in lines
    assert "xrfine64 vdd fine_n[64] 0 rppd w=1u l=4u" in lines
    assert "xrprop0 vdd prop_n[0] 0 rppd w=1u l=4u" in lines
    assert not any("sg13g2_inv_1" in line and "fine" in line for line in lines)


def test_stepped_line_gets_a_source(tmp_path, monkeypatch):
    from jiastride.model_bench import hold
    holds = [hold(5, 0, VDD, 1e9, (6, 1.5)), hold(5, 127, VDD, 1e9, (6, 1.5))]
    lines = deck_lines(tmp_path, monkeypatch, holds)
    assert "xrfine10 fine10_src fine_n[10] 0 rppd w=1u l=4u" in lines
    source = next(line for line in lines if line.startswith("vfine10 "))
    # unloaded (high) at fine 0, loaded (low) from the second hold on
    assert source.startswith(f"vfine10 fine10_src 0 pwl(0 {VDD:g} ")
    assert source.endswith(" 0)")


def test_stepped_line_with_stepped_supply_fails(tmp_path, monkeypatch):
    from jiastride.model_bench import hold
    holds = [hold(5, 0, VDD, 1e9, (6, 1.5)), hold(5, 127, VDD - 0.04, 1e9, (6, 1.5))]
    with pytest.raises(BenchError):
        deck_lines(tmp_path, monkeypatch, holds)


def test_inverter_drivers_invert_the_level(tmp_path, monkeypatch):
    from jiastride.model_bench import hold
    holds = [hold(5, 64, VDD, 1e9, (6, 1.5))]
    lines = deck_lines(tmp_path, monkeypatch, holds, resistors=False)
    assert "xband0 band[0] band0_in vdd 0 sg13g2_inv_1" in lines
    assert next(line for line in lines if line.startswith("vband0 ")) == "vband0 band0_in 0 pwl(0 0)"
    assert next(line for line in lines if line.startswith("vband1 ")) == f"vband1 band1_in 0 pwl(0 {VDD:g})"


# ----------------------------------------------------------------------
# Ring periods kept within a build
# ----------------------------------------------------------------------

NETLIST = """* cells
.subckt ring vdd vss en out
xs vdd vss en out stage
XM1 out en vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt stage vdd vss a y
XM2 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt divider vdd vss ck tc
XM3 tc ck vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
"""


def test_netlist_part_keeps_what_the_ring_reaches():
    from jiastride.model_bench import netlist_part
    part = netlist_part(NETLIST, ["ring"])
    assert ".subckt ring vdd vss en out" in part
    assert ".subckt stage vdd vss a y" in part          # reached through ring
    assert "divider" not in part
    assert part.startswith("* cells")


def test_netlist_part_follows_continued_x_lines():
    from jiastride.model_bench import netlist_part
    text = NETLIST.replace("xs vdd vss en out stage", "xs vdd vss\n+ en out stage")
    assert ".subckt stage" in netlist_part(text, ["ring"])
    assert netlist_part(text, ["divider"]).count(".subckt") == 1


def test_netlist_part_fails_on_an_open_subcircuit():
    from jiastride.model_bench import netlist_part
    with pytest.raises(BenchError):
        netlist_part(NETLIST.rsplit(".ends", 1)[0], ["ring"])
    with pytest.raises(BenchError):
        netlist_part(".subckt a x\n.subckt b y\n.ends\n.ends\n", ["a"])


def key_setup(tmp_path, monkeypatch, netlist=NETLIST, header="* typ\n.temp 27\n"):
    from jiastride.kit import RING_WIRE
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "ring_band0.sp"
    deck.write_text(f"* ring run\n.include {tmp_path / 'header.spice'}\n"
                    f".include {tmp_path / 'cells.spice'}\n.include {RING_WIRE}\n"
                    "xring vdd 0 en out ring_wire\n.tran 1p 1n\n.end\n")
    return deck


def test_ring_key_ignores_other_cells_and_paths(tmp_path, monkeypatch):
    from jiastride import model_bench
    monkeypatch.setattr(model_bench, "ngspice_version", lambda: "ngspice-45")
    windows = [(1e-9, 2e-9, 0.6)]
    clean, other = tmp_path / "clean", tmp_path / "fault"
    clean.mkdir()
    other.mkdir()
    first = model_bench.ring_key(key_setup(clean, monkeypatch), windows, clean)
    patched = NETLIST.replace("w=0.5u", "w=0.15u")          # a divider slip
    second = model_bench.ring_key(key_setup(other, monkeypatch, patched), windows, other)
    assert first == second
    assert len(first) == 64


def test_ring_key_follows_ring_corner_and_windows(tmp_path, monkeypatch):
    from jiastride import model_bench
    monkeypatch.setattr(model_bench, "ngspice_version", lambda: "ngspice-45")
    windows = [(1e-9, 2e-9, 0.6)]
    base = model_bench.ring_key(key_setup(tmp_path, monkeypatch), windows, tmp_path)
    keys = []
    for netlist, header, window in (
            (NETLIST.replace("XM2 y a vss vss sg13_lv_nmos w=1u", "XM2 y a vss vss sg13_lv_nmos w=2u"),
             None, windows),                                   # a cell the ring reaches
            (NETLIST.replace("* cells", "* cells\n.param wire=2"), None, windows),   # a top line
            (NETLIST, "* slow\n.temp 125\n", windows),
            (NETLIST, None, [(1e-9, 2.5e-9, 0.6)])):
        deck = key_setup(tmp_path, monkeypatch, netlist, header or "* typ\n.temp 27\n")
        keys.append(model_bench.ring_key(deck, window, tmp_path))
    assert base not in keys
    assert len(set(keys)) == len(keys)


def test_ring_key_needs_its_includes(tmp_path, monkeypatch):
    from jiastride import model_bench
    monkeypatch.setattr(model_bench, "ngspice_version", lambda: "ngspice-45")
    deck = key_setup(tmp_path, monkeypatch)
    deck.write_text(deck.read_text().replace(".include " + str(tmp_path / "cells.spice") + "\n", ""))
    with pytest.raises(BenchError):
        model_bench.ring_key(deck, [(1e-9, 2e-9, 0.6)], tmp_path)


def test_cached_periods_round_trip(tmp_path):
    from jiastride.model_bench import cached_periods, store_periods
    values = [1.6666666666666667e-09, 3.3333333333333335e-09]
    assert cached_periods(tmp_path, "k1", 2) is None
    store_periods(tmp_path / "cache", "k1", "ring_band0.sp", np.array(values))
    assert cached_periods(tmp_path / "cache", "k1", 2) == values     # exact, not rounded
    assert not list((tmp_path / "cache").glob("*.part"))


def test_garbled_or_short_cache_entry_fails(tmp_path):
    from jiastride.model_bench import cached_periods
    (tmp_path / "k2.json").write_text('{"deck": "x", "periods": [1e-9')
    with pytest.raises(BenchError):
        cached_periods(tmp_path, "k2", 1)
    (tmp_path / "k3.json").write_text('{"deck": "x", "periods": [1e-9]}')
    with pytest.raises(BenchError):
        cached_periods(tmp_path, "k3", 2)
    (tmp_path / "k4.json").write_text('{"deck": "x", "periods": [-1e-9]}')
    with pytest.raises(BenchError):
        cached_periods(tmp_path, "k4", 1)


def test_run_bands_runs_only_what_the_cache_lacks(tmp_path, monkeypatch):
    from jiastride import model_bench
    from jiastride.model_bench import hold
    monkeypatch.setattr(model_bench, "ngspice_version", lambda: "ngspice-45")
    key_setup(tmp_path, monkeypatch)
    ran = []

    def fake_run(jobs):
        ran.extend(Path(deck).name for deck, _ in jobs)
        return 1.0

    def fake_read(deck, windows):
        return [float(len(deck.name)) * 1e-10 + index * 1e-12 for index in range(len(windows))]

    monkeypatch.setattr(model_bench, "run_pair", fake_run)
    monkeypatch.setattr(model_bench, "read_ring", fake_read)
    groups = [[hold(0, 64, VDD, 6e8, (6, 1.5))], [hold(9, 64, VDD, 5e8, (6, 1.5)),
                                                   hold(9, 0, VDD, 5.2e8, (6, 1.5))]]
    cache = tmp_path / "cache"
    first, _ = model_bench.run_bands("ring_band", groups, tmp_path, 1e-11, cache=cache)
    assert sorted(ran) == ["ring_band0.sp", "ring_band1.sp"]
    ran.clear()
    (cache / next(cache.glob("*.json")).name).unlink()       # one entry lost
    again, _ = model_bench.run_bands("ring_band", groups, tmp_path, 1e-11, cache=cache)
    assert len(ran) == 1
    assert [list(values) for values in again] == [list(values) for values in first]
    ran.clear()
    model_bench.run_bands("ring_band", groups, tmp_path, 1e-11, cache=cache)
    assert ran == []
