# ----------------------------------------------------------------------
# test_loop_bench.py  known answers for the loop bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import loop_bench
from jiastride.loop_bench import (CONTROL, KICK_LINES, LIMIT_CONTROL, agreement_pct,
                                  band_estimate, core_lock, dither_pp, edge_moves, first_decision,
                                  first_edge, kick_share, law_frequency, limit_cycle, lock_ok,
                                  matched_high, period_table, phase_from_edges, read_code,
                                  register_writes, return_time, ring_cycles, start_high,
                                  start_rows, window_means)
from jiastride.measure import MeasureError
from jiastride.model_fit import law_period
from waves import clock

VDD = 1.2
LAW = {"t0": 936e-12, "tb": 39.4e-12, "tb2": 0.0, "tf": 1.4e-12, "tfb": 0.0,
       "kv": 1.7, "kv2": 0.0, "vnom": VDD, "wd": 0.9}


# ----------------------------------------------------------------------
# Codes and decisions
# ----------------------------------------------------------------------

def test_read_code_msb_first():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, VDD), np.zeros(3)
    assert read_code(time, [high, low, low, high], [0.5, 1.5], VDD / 2).tolist() == [9, 9]
    assert read_code(time, [low, high], 1.0, VDD / 2).tolist() == [1]


def test_read_code_between_levels_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        read_code(time, [np.array([0.0, VDD])], 0.5, VDD / 2)
    with pytest.raises(MeasureError):
        read_code(time, [np.zeros(2)], 2.0, VDD / 2)


def test_first_decision_after_settle():
    edges = np.arange(10) * 20e-9
    assert first_decision(edges, 31e-9) == 4
    assert first_decision(edges, 31e-9, settle=0) == 2
    with pytest.raises(MeasureError):
        first_decision(edges, 150e-9)


def test_phase_from_edges():
    edges = np.array([0.0, 2e-9, 4e-9, 6e-9])
    assert phase_from_edges(edges, 2.5e-9) == pytest.approx(0.25)
    assert phase_from_edges(edges, 5.5e-9) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        phase_from_edges(edges, 7e-9)
    with pytest.raises(MeasureError):
        phase_from_edges(edges[::-1], 2.5e-9)


def test_matched_high_moves_the_start_by_the_phase():
    model = {"phase": 0.30, "frequency": 500e6}
    assert matched_high(model, {"phase": 0.10}, 10e-9) == pytest.approx(10.4e-9)
    assert matched_high(model, {"phase": 0.50}, 10e-9) == pytest.approx(9.6e-9)
    assert matched_high(model, {"phase": 0.95}, 10e-9) == pytest.approx(10.7e-9)
    with pytest.raises(MeasureError):
        matched_high(dict(model, frequency=0.0), {"phase": 0.1}, 10e-9)


# ----------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------

def test_law_frequency_counts_the_dither_load():
    whole = law_frequency(LAW, 25, 4 * 57, VDD)
    assert whole == pytest.approx(1 / law_period(LAW, 25, 57, VDD))
    half = law_frequency(LAW, 25, 4 * 57 + 2, VDD)
    assert half == pytest.approx(1 / law_period(LAW, 25, 57 + 0.45, VDD))
    assert law_frequency(LAW, 25, 4 * 67, VDD) < whole


# ----------------------------------------------------------------------
# Ring mean and return time
# ----------------------------------------------------------------------

def test_ring_cycles_from_edges_and_phase():
    edges = np.arange(6) * 2e-9
    assert ring_cycles(edges, np.arange(6.0), [3e-9, 9.5e-9]) == pytest.approx([1.5, 4.75])
    with pytest.raises(MeasureError):
        ring_cycles(edges, np.arange(6.0), 11e-9)
    with pytest.raises(MeasureError):
        ring_cycles(edges[::-1], np.arange(6.0), 3e-9)
    with pytest.raises(MeasureError):
        ring_cycles(edges, np.arange(6.0)[::-1], 3e-9)
    with pytest.raises(MeasureError):
        ring_cycles(edges, [0, 1, np.nan, 3, 4, 5], 3e-9)


def test_window_means_known_answer():
    # 500 MHz for 40 ns, then 505 MHz
    time = np.linspace(0, 200e-9, 2001)
    cycles = np.where(time < 40e-9, 500e6 * time, 20 + 505e6 * (time - 40e-9))
    middles, frequencies = window_means(time, cycles, 0.0, 200e-9, 40e-9, 20e-9)
    assert middles == pytest.approx(20e-9 + 20e-9 * np.arange(9))
    assert frequencies[0] == pytest.approx(500e6)
    assert frequencies[1] == pytest.approx(502.5e6)
    assert frequencies[2:] == pytest.approx(np.full(7, 505e6))
    with pytest.raises(MeasureError):
        window_means(time, cycles, 0.0, 50e-9, 40e-9, 20e-9)


def test_window_means_of_a_limit_cycle_carry_no_dither():
    # the frequency alternates +2 % and -2 % every 20 ns
    time = np.arange(0, 241) * 1e-9
    frequency = 500e6 * (1 + 0.02 * np.where((time // 20e-9) % 2 == 0, 1, -1))
    cycles = np.concatenate([[0.0], np.cumsum(frequency[:-1] * 1e-9)])
    _, whole = window_means(time, cycles, 0.0, 240e-9, 40e-9, 1e-9)
    _, part = window_means(time, cycles, 0.0, 240e-9, 30e-9, 1e-9)
    assert whole == pytest.approx(np.full(whole.size, 500e6))
    assert np.ptp(part) > 0.01 * 500e6


def test_return_time_interpolates_the_crossing():
    middles = np.arange(10) * 10e-9
    errors = np.array([0.9, 0.7, 0.5, 0.4, 0.2, 0.1, 0.0, -0.1, 0.1, 0.0]) / 100
    time, floor = return_time(middles, 500e6 * (1 + errors), 500e6, 0.003, hold=20e-9)
    assert time == pytest.approx(35e-9)
    assert not floor
    time, _ = return_time(middles, 500e6 * (1 + errors), 500e6, 0.006, hold=20e-9)
    assert time == pytest.approx(15e-9)


def test_return_time_sign_of_the_error_does_not_matter():
    middles = np.arange(8) * 10e-9
    errors = np.array([0.7, 0.5, 0.35, 0.25, -0.1, 0.1, -0.1, 0.1]) / 100
    rising, _ = return_time(middles, 500e6 * (1 + errors), 500e6, 0.003, hold=20e-9)
    falling, _ = return_time(middles, 500e6 * (1 - errors), 500e6, 0.003, hold=20e-9)
    assert rising == pytest.approx(25e-9)
    assert falling == pytest.approx(25e-9)


def test_return_time_at_the_floor():
    middles = 60e-9 + np.arange(6) * 10e-9
    time, floor = return_time(middles, np.full(6, 500.5e6), 500e6, 0.003, hold=20e-9)
    assert time == pytest.approx(60e-9)
    assert floor


def test_return_time_needs_a_held_return():
    middles = np.arange(6) * 10e-9
    errors = np.array([0.66, 0.5, 0.35, 0.35, 0.31, 0.1]) / 100
    with pytest.raises(MeasureError):
        return_time(middles, 500e6 * (1 + errors), 500e6, 0.003, hold=20e-9)
    with pytest.raises(MeasureError):
        return_time(middles, np.full(6, 490e6), 500e6, 0.003, hold=0.0)


def test_return_time_garbled_input_fails():
    middles = np.arange(4) * 10e-9
    with pytest.raises(MeasureError):
        return_time(middles, [500e6, np.nan, 500e6, 500e6], 500e6)
    with pytest.raises(MeasureError):
        return_time(middles[::-1], np.full(4, 500e6), 500e6, hold=0.0)
    with pytest.raises(MeasureError):
        return_time(middles, np.full(3, 500e6), 500e6, hold=0.0)
    with pytest.raises(MeasureError):
        return_time([], [], 500e6)


def test_limit_cycle_of_the_decisions():
    assert limit_cycle([False, False, True] + [False, False, True, True] * 2) == 4
    assert limit_cycle([True] + [False, False, False, True, True, True] * 2) == 6
    assert limit_cycle([False, False, True, True, False, False, False, True]) == 0
    assert limit_cycle([False] * 12) == 0


def test_agreement_in_both_orders():
    assert agreement_pct(0.10, 0.08) == pytest.approx(20.0)
    assert agreement_pct(0.08, 0.10) == pytest.approx(25.0)
    assert agreement_pct(0.12, 0.12) == 0.0
    with pytest.raises(MeasureError):
        agreement_pct(0.0, 0.1)
    with pytest.raises(MeasureError):
        agreement_pct(0.1, np.nan)


# ----------------------------------------------------------------------
# Band of the target
# ----------------------------------------------------------------------

def test_band_estimate_on_a_parabola():
    bands = np.array([0, 32, 64])
    periods = 1.0e-9 + 30e-12 * bands + 0.1e-12 * bands ** 2
    target = 1.0e-9 + 30e-12 * 25 + 0.1e-12 * 25 ** 2
    assert band_estimate(bands, periods, target) == pytest.approx(25.0)
    assert band_estimate(bands, periods, periods[-1]) == pytest.approx(64.0)


def test_band_estimate_fails_outside_or_out_of_order():
    bands = np.array([0, 32, 64])
    periods = np.array([1.0e-9, 2.0e-9, 3.2e-9])
    with pytest.raises(MeasureError):
        band_estimate(bands, periods, 3.5e-9)
    with pytest.raises(MeasureError):
        band_estimate(bands, periods[::-1], 2.0e-9)
    with pytest.raises(MeasureError):
        band_estimate(bands[:2], periods[:2], 1.5e-9)
    with pytest.raises(MeasureError):
        band_estimate(bands, [1.0e-9, np.nan, 3.2e-9], 2.0e-9)


# ----------------------------------------------------------------------
# Register writes and start phase
# ----------------------------------------------------------------------

def word(values):
    return sum(bit << (len(values) - 1 - index) for index, bit in enumerate(values))


def test_register_writes(tmp_path):
    path = tmp_path / "regs.txt"
    rows = start_rows(25, 67, CONTROL) + [(311e-9, 1, 0, (3, 71)), (331e-9, 1, 0, (1, LIMIT_CONTROL)),
                                          (341e-9, 1, 0, None)]
    register_writes(path, rows)
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
    bits = {line[0]: [int(item[0]) for item in line[1:]] for line in lines}
    assert all(len(line) == 15 for line in lines)
    assert bits["0n"][:2] == [0, 1]
    writes = [(word(values[3:6]), word(values[6:])) for values in bits.values() if values[2]]
    assert writes == [(0, 10), (2, 25), (3, 67), (1, CONTROL), (3, 71), (1, LIMIT_CONTROL)]
    assert CONTROL == 0x2B and LIMIT_CONTROL == 0x2F
    control_row = bits["121n"]
    assert control_row[1] == 1
    assert bits["131n"][1:3] == [0, 0]
    assert bits["331n"][1] == 0
    assert bits["341n"][2] == 0


def test_first_edge_three_periods_after_the_edge_before_the_start():
    # codes on the falling edge at 139.5 ns (141.8 ns), ring_en a period later
    assert first_edge(9.5e-9) == pytest.approx(210e-9)
    assert first_edge(11.8e-9) == pytest.approx(210e-9)


def test_start_high_moves_the_phase_by_the_frequency():
    reference = (10e-9, 0.2)
    # the same frequency: a phase 0.1 cycle later needs a falling edge 0.2 ns earlier
    assert start_high(0.3, 500e6, reference, 500e6) == pytest.approx(9.8e-9)
    assert start_high(0.1, 500e6, reference, 500e6) == pytest.approx(10.2e-9)
    # 1 % faster from the loaded codes to the decision, the same phase
    faster = start_high(0.2, 505e6, reference, 500e6, span=60e-9, lag=3e-9)
    turns = 505e6 * (57e-9 - faster) - 500e6 * 47e-9
    assert turns == pytest.approx(round(turns), abs=1e-6)
    assert 9.2e-9 <= faster <= 11.8e-9
    with pytest.raises(MeasureError):
        start_high(0.3, 500e6, reference, 500e6, limits=(10.0e-9, 10.1e-9))
    with pytest.raises(MeasureError):
        start_high(0.3, 0.0, reference, 500e6)


# ----------------------------------------------------------------------
# Limit run: periods after a slow preset, kick and dither
# ----------------------------------------------------------------------

LEVEL = VDD / 2
STEP = 5e-12
REF_HIGH = 9.5e-9
RING_START = 100e-9
TABLE_FIRST = 130e-9
STOP = TABLE_FIRST + 11 * 20e-9 + 1e-9


def lines(time, names, values, changes):
    """Binary lines (most significant first) holding values[i] from changes[i]."""
    index = np.searchsorted(changes, time, side="right") - 1
    code = np.asarray(values)[np.clip(index, 0, None)]
    width = len(names)
    return {name: VDD * ((code >> (width - 1 - bit)) & 1).astype(float)
            for bit, name in enumerate(names)}


def loop_wave(ring_period=2.006e-9, steps=None, early=None, kick_periods=()):
    """Reference, ring, decisions and code lines as the limit deck saves them.

    Rising reference edges fall at 10 + 20 k ns. From the falling edge after
    150 ns the integral code (quarters) moves by steps[k] on each falling
    edge, and early[k] is the decision that ctrl takes on it.
    """
    time = np.arange(0, STOP + 2e-9, STEP)
    ref_rises = 10e-9 + 20e-9 * np.arange(20)
    ref_rises = ref_rises[ref_rises < time[-1]]
    ref_falls = ref_rises + REF_HIGH
    wave = {"time": time, "ref_clk": clock(time, ref_rises, ref_falls)}
    ring_rises = np.arange(RING_START, time[-1] - 1e-9, ring_period)
    wave["ck_loop"] = clock(time, ring_rises, ring_rises + ring_period / 2)

    decisions = ref_falls[ref_falls > 150e-9]
    steps = [-2] * decisions.size if steps is None else steps
    early = [False] * decisions.size if early is None else early
    codes = [0, 4 * 62]
    for change in steps:
        codes.append(codes[-1] + change)
    changes = np.concatenate([[0.0, RING_START - 0.5e-9], decisions[:len(steps)] + 0.1e-9])
    wave.update(lines(time, loop_bench.CODE_LINES, codes, changes))
    wave.update(lines(time, loop_bench.BAND_LINES, [0, 25], [0.0, RING_START - 0.5e-9]))
    wave.update(lines(time, loop_bench.GAIN_LINES, [0, 12], [0.0, 130e-9 + REF_HIGH + 0.1e-9]))

    # early is set by the sa_flop at each rising edge and held
    decided = np.zeros(ref_rises.size, dtype=bool)
    for index, value in enumerate(early[:decisions.size]):
        decided[np.searchsorted(ref_rises, decisions[index]) - 1] = value
    wave["early"] = lines(time, ["early"], decided.astype(int), ref_rises + 0.2e-9)["early"]

    loaded = np.zeros_like(time, dtype=bool)
    for start in kick_periods:
        loaded |= (time > start + 1e-9) & (time < start + 19e-9)
    for name in KICK_LINES:
        wave[name] = np.where(loaded, 0.0, VDD)
    return wave


def table(wave, sign=1):
    return period_table(wave, LEVEL, TABLE_FIRST - 1e-9, 10, sign)


def test_slow_preset_corrected_every_period():
    rows = table(loop_wave())
    assert len(rows) == 10
    assert [row["edges"] for row in rows] == [10] * 10
    assert [row["change"] for row in rows] == [-2] * 10
    assert rows[0]["code"] == 248
    assert not any(row["early"] for row in rows)
    assert rows[0]["start"] == pytest.approx(130e-9, abs=20e-12)
    assert rows[0]["error_pct"] == pytest.approx(100 * (2e-9 / 2.006e-9 - 1), abs=0.01)
    assert {row["band"] for row in rows} == {25}
    assert {row["pgain"] for row in rows} == {12}
    assert lock_ok(rows) == 1


def test_a_step_of_the_wrong_sign_fails():
    steps = [-2] * 11
    early = [False] * 11
    steps[4], early[4] = 2, True
    rows = table(loop_wave(steps=steps, early=early))
    assert rows[4]["change"] == 2 and rows[4]["early"]
    assert not rows[4]["ok"]
    assert lock_ok(rows) == 0
    # the same run with the error of the other sign passes that period
    assert table(loop_wave(steps=steps, early=early), sign=-1)[4]["ok"]


def test_a_step_against_its_decision_fails():
    early = [False] * 11
    early[2] = True
    rows = table(loop_wave(early=early))
    assert not rows[2]["ok"]
    assert lock_ok(rows) == 0


def test_a_kick_on_a_slow_ring_fails():
    rows = table(loop_wave(kick_periods=[TABLE_FIRST + 3 * 20e-9]))
    assert rows[2]["kick"] == pytest.approx(0.9, abs=0.02)
    assert rows[1]["kick"] == 0 and rows[3]["kick"] == 0
    assert lock_ok(rows) == 0


def test_a_wrong_count_fails():
    rows = table(loop_wave(ring_period=1.8e-9))
    assert rows[0]["edges"] == 11
    assert lock_ok(rows) == 0


def test_table_figures_from_the_wake_preset(monkeypatch):
    import sys
    from jiastride.model_bench import BenchError
    monkeypatch.setattr(sys.modules[__name__], "STOP", STOP + 20e-9)
    wave = loop_wave()
    wave["upd"] = np.zeros_like(wave["time"])
    lock_fine = 62 - loop_bench.TABLE_OFFSET
    assert loop_bench.table_figures(wave, VDD, TABLE_FIRST, lock_fine) == 1
    with pytest.raises(BenchError):
        loop_bench.table_figures(wave, VDD, TABLE_FIRST, lock_fine + 1)
    # one period late, the first row already holds the first step
    with pytest.raises(BenchError):
        loop_bench.table_figures(wave, VDD, TABLE_FIRST + 20e-9, lock_fine)


def test_missing_line_and_short_run_fail():
    wave = loop_wave()
    del wave["xcore.pn2"]
    with pytest.raises(MeasureError):
        table(wave)
    wave = loop_wave()
    short = wave["time"] < 300e-9
    with pytest.raises(MeasureError):
        table({name: values[short] for name, values in wave.items()})
    with pytest.raises(MeasureError):
        lock_ok([])


def test_kick_share_of_a_known_window():
    time = np.arange(0, 40e-9, STEP)
    loaded = np.where((time >= 10e-9) & (time < 20e-9), 0.0, VDD)
    wave = {"time": time}
    for index, name in enumerate(KICK_LINES):
        wave[name] = loaded if index == 2 else np.full_like(time, VDD)
    assert kick_share(wave, LEVEL, 0, 40e-9) == pytest.approx(0.25, abs=0.01)
    assert kick_share(wave, LEVEL, 10e-9, 30e-9) == pytest.approx(0.5, abs=0.01)
    assert kick_share(wave, LEVEL, 20e-9, 40e-9) == pytest.approx(0.0, abs=0.01)
    del wave[KICK_LINES[0]]
    with pytest.raises(MeasureError):
        kick_share(wave, LEVEL, 0, 40e-9)


def edges_of(spans, start=100e-9):
    return start + np.concatenate([[0.0], np.cumsum(spans)])


def test_dither_of_an_alternating_period():
    index = np.arange(50)
    spans = 2e-9 + np.where(index % 2, 1.5e-12, -1.5e-12)
    assert dither_pp(edges_of(spans), 0, 1) == pytest.approx(3e-12, rel=1e-3)
    # only the cycles inside the window count
    spans[45] += 10e-12
    assert dither_pp(edges_of(spans), 0, edges_of(spans)[45]) == pytest.approx(3e-12, rel=1e-3)


def test_dither_takes_both_signs_of_an_outlier_in_either_order():
    for first, second in ((3e-12, -1e-12), (-1e-12, 3e-12)):
        spans = np.full(40, 2e-9)
        spans[10] += first
        spans[30] += second
        assert dither_pp(edges_of(spans), 0, 1) == pytest.approx(4e-12, rel=1e-3)


def test_dither_window_too_short_fails():
    with pytest.raises(MeasureError):
        dither_pp(edges_of(np.full(40, 2e-9)), 100e-9, 110e-9)


# ----------------------------------------------------------------------
# Return run: edge-count moves
# ----------------------------------------------------------------------

def test_edge_moves_of_gear_two():
    preset = 4 * 72
    early = [True, True, False, False, False]
    codes = [preset, 289 + 28, 290 + 28, 289 - 28, 288 - 28, 287 - 28]
    assert edge_moves(codes, early, 1, 7, preset).tolist() == [0] * 5
    # a cycle seen lost at the third decision moves the integral by 8 quarter units
    moved = codes[:3] + [code - 8 for code in codes[3:]]
    assert edge_moves(moved, early, 1, 7, preset).tolist() == [0, 0, -8, 0, 0]
    gained = codes[:5] + [codes[5] + 8]
    assert edge_moves(gained, early, 1, 7, preset).tolist() == [0, 0, 0, 0, 8]


def test_edge_moves_needs_the_preset_and_one_code_more():
    preset = 4 * 72
    with pytest.raises(MeasureError):
        edge_moves([preset + 4, 317], [True], 1, 7, preset)
    with pytest.raises(MeasureError):
        edge_moves([preset, 317], [True, False], 1, 7, preset)


def test_core_lock_moves_the_tail_to_the_target():
    codes = np.array([288, 317, 318, 261, 260, 259, 258, 257, 256, 255])
    early = np.array([True, True] + [False] * 7)
    # the tail of the run holds the law's frequency of code 256, not that of 500 MHz
    frequency = law_frequency(LAW, 25, 256, VDD)
    time = np.linspace(0, 400e-9, 4001)
    run = {"early": early, "codes": codes, "edges": 190e-9 + 20e-9 * np.arange(9),
           "cycles": (time, frequency * time)}
    fine = core_lock(run, LAW, 25, VDD)
    assert law_frequency(LAW, 25, 4 * fine, VDD) == pytest.approx(500e6, rel=2e-4)
    # the core runs 1 % faster than the law at every code: its lock code is higher
    faster = core_lock(dict(run, cycles=(time, 1.01 * frequency * time)), LAW, 25, VDD)
    assert faster > fine + 4
    # a tail with an early decision has the kick reversed, which fails
    with pytest.raises(MeasureError):
        core_lock(dict(run, early=np.array([True] * 9)), LAW, 25, VDD)
