# ----------------------------------------------------------------------
# test_loop_bench.py  known answers for the loop bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride.loop_bench import (CONTROL, agreement_pct, band_estimate, first_decision,
                                  law_frequency, limit_cycle, matched_high,
                                  phase_from_edges, read_code, register_writes, return_time,
                                  ring_cycles, window_means)
from jiastride.measure import MeasureError
from jiastride.model_fit import law_period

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
# Register writes
# ----------------------------------------------------------------------

def test_register_writes(tmp_path):
    path = tmp_path / "regs.txt"
    wake = register_writes(path, 25, 67)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
    bits = {row[0]: [int(word[0]) for word in row[1:]] for row in rows}
    assert all(len(row) == 15 for row in rows)
    assert bits["0n"][:2] == [0, 1]

    def word(values):
        return sum(bit << (len(values) - 1 - index) for index, bit in enumerate(values))

    writes = {word(values[3:6]): word(values[6:]) for values in bits.values() if values[2]}
    assert writes == {0: 10, 2: 25, 3: 67, 1: CONTROL}
    assert CONTROL == 0x23
    control_row = [values for values in bits.values() if values[2] and word(values[3:6]) == 1][0]
    assert control_row[1] == 1
    assert bits[f"{wake * 1e9:g}n"][1:3] == [0, 0]
    assert 130e-9 < wake < 139e-9
