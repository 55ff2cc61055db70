# ----------------------------------------------------------------------
# test_loop_bench.py  known answers for the loop bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride.loop_bench import (CONTROL, agreement_pct, first_decision, integral_codes,
                                  law_frequency, matched_high, phase_from_edges, read_code,
                                  register_writes, return_time, window_mean)
from jiastride.measure import MeasureError
from jiastride.model_fit import law_period

VDD = 1.2
LAW = {"t0": 936e-12, "tb": 39.4e-12, "tb2": 0.0, "tf": 1.4e-12, "tfb": 0.0,
       "kv": 1.7, "kv2": 0.0, "vnom": VDD, "wd": 0.9}


def held_gear(start, decisions, step=9, kick=116):
    """Codes sent by a held acquisition gear, and its integral codes."""
    codes, integral = [start], []
    value = start
    for early in decisions:
        sign = 1 if early else -1
        value += sign * step
        integral.append(value)
        codes.append(value + sign * kick)
    return np.array(codes), np.array(integral)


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
        matched_high(dict(model, frequency=0.0), {"phase": 0.1})


# ----------------------------------------------------------------------
# Integral code
# ----------------------------------------------------------------------

def test_integral_codes_known_answer():
    decisions = [False, False, False, True, True, False, False, True, True, False]
    codes, expected = held_gear(268, decisions)
    integral, step, kick = integral_codes(codes, decisions)
    assert (step, kick) == (9, 116)
    assert integral.tolist() == expected.tolist()


def test_integral_codes_swapped_sign_fails():
    decisions = [False, False, True, True, False, True]
    codes, _ = held_gear(268, decisions)
    with pytest.raises(MeasureError):
        integral_codes(codes, [not item for item in decisions])


def test_integral_codes_shifted_decisions_fail():
    decisions = [False, False, False, True, True, False, False, True]
    codes, _ = held_gear(268, decisions)
    with pytest.raises(MeasureError):
        integral_codes(codes, decisions[1:] + [True])


def test_integral_codes_garbled_input_fails():
    decisions = [False, True, True, False]
    codes, _ = held_gear(268, decisions)
    codes[3] += 1
    with pytest.raises(MeasureError):
        integral_codes(codes, decisions)
    with pytest.raises(MeasureError):
        integral_codes(codes[:-1], decisions)
    with pytest.raises(MeasureError):
        integral_codes([268, 140], [False])
    with pytest.raises(MeasureError):
        integral_codes([268, np.nan, 150], [False, True])


def test_law_frequency_counts_the_dither_load():
    whole = law_frequency(LAW, 25, 4 * 57, VDD)
    assert whole == pytest.approx(1 / law_period(LAW, 25, 57, VDD))
    half = law_frequency(LAW, 25, 4 * 57 + 2, VDD)
    assert half == pytest.approx(1 / law_period(LAW, 25, 57 + 0.45, VDD))
    assert law_frequency(LAW, 25, 4 * 67, VDD) < whole


# ----------------------------------------------------------------------
# Return time and agreement
# ----------------------------------------------------------------------

def test_return_time_known_answer():
    times = np.arange(10) * 20e-9
    errors = np.array([-0.66, -0.5, -0.35, -0.19, -0.35, -0.29, -0.1, 0.1, -0.1, 0.1])
    frequencies = 500e6 * (1 + errors / 100)
    assert return_time(times, frequencies, 500e6, 0.003, hold=4) == pytest.approx(100e-9)
    assert return_time(times, frequencies, 500e6, 0.006, hold=4) == pytest.approx(20e-9)
    assert return_time(times, np.full(10, 500e6), 500e6, 0.003, hold=4) == 0.0


def test_return_time_sign_of_the_error_does_not_matter():
    times = np.arange(8) * 20e-9
    errors = np.array([0.7, 0.5, 0.35, 0.1, -0.1, 0.1, -0.1, 0.1])
    rising = return_time(times, 500e6 * (1 + errors / 100), 500e6, 0.003, hold=4)
    falling = return_time(times, 500e6 * (1 - errors / 100), 500e6, 0.003, hold=4)
    assert rising == falling == pytest.approx(60e-9)


def test_return_time_needs_a_held_return():
    times = np.arange(6) * 20e-9
    errors = np.array([-0.66, -0.5, -0.35, -0.35, -0.2, -0.1])
    with pytest.raises(MeasureError):
        return_time(times, 500e6 * (1 + errors / 100), 500e6, 0.003, hold=4)
    with pytest.raises(MeasureError):
        return_time(times, np.full(6, 490e6), 500e6, 0.003, hold=1)


def test_return_time_garbled_input_fails():
    times = np.arange(4) * 20e-9
    with pytest.raises(MeasureError):
        return_time(times, [500e6, np.nan, 500e6, 500e6], 500e6)
    with pytest.raises(MeasureError):
        return_time(times[::-1], np.full(4, 500e6), 500e6, hold=1)
    with pytest.raises(MeasureError):
        return_time(times, np.full(3, 500e6), 500e6, hold=1)
    with pytest.raises(MeasureError):
        return_time([], [], 500e6)


def test_window_mean_cancels_a_limit_cycle():
    cycle = np.tile([-0.44, -0.24, -0.05, 0.16, -0.05, -0.24], 3)
    assert window_mean(cycle, 6) == pytest.approx(np.full(13, -0.86 / 6))
    assert window_mean([1.0, 2.0, 3.0, 5.0], 2).tolist() == [1.5, 2.5, 4.0]
    with pytest.raises(MeasureError):
        window_mean([1.0, 2.0], 3)


def test_agreement_in_both_orders():
    assert agreement_pct(0.10, 0.08) == pytest.approx(20.0)
    assert agreement_pct(0.08, 0.10) == pytest.approx(25.0)
    assert agreement_pct(0.12, 0.12) == 0.0
    with pytest.raises(MeasureError):
        agreement_pct(0.0, 0.1)
    with pytest.raises(MeasureError):
        agreement_pct(0.1, np.nan)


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
    assert control_row[1] == 0
    assert f"{wake * 1e9:g}n" in bits
