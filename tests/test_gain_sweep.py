# ----------------------------------------------------------------------
# test_gain_sweep.py  dither measure and gain table edits of the sweep
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride.gain_sweep import (ENABLE_DELAY, case_target, period_deviation_pp, read_gains, start_phase,
                                  variant_for, variant_gains)
from jiastride.measure import MeasureError
from jiastride.model_bench import RTL, BenchError
from jiastride.model_fit import law_period
from jiastride.plot_model import error_per_period

GRID = 5e-12
LAW = {"t0": 945e-12, "tb": 38.8e-12, "tb2": 7.2e-15, "tf": 1.4e-12, "tfb": -0.16e-15,
       "kv": 1.63, "kv2": 2.7, "vnom": 1.2, "wp": 0.25, "wd": 0.9}


def phase_of(periods, repeat=40, step=GRID):
    """Phase in cycles on a uniform grid for cycles of the given periods in turn."""
    edges = np.concatenate([[0.0], np.cumsum(np.tile(periods, repeat))])
    time = np.arange(0.0, edges[-1], step)
    return time, np.interp(time, edges, np.arange(edges.size, dtype=float))


# ----------------------------------------------------------------------
# Dither measure
# ----------------------------------------------------------------------

def test_alternating_periods_give_their_difference():
    time, phase = phase_of([2.000e-9, 2.007e-9])
    found = period_deviation_pp(time, phase, 10e-9, time[-1])
    assert found == pytest.approx(7e-12, abs=0.05e-12)


def test_order_of_long_and_short_cycles_does_not_matter():
    long_first = phase_of([2.010e-9, 2.003e-9, 2.001e-9])
    short_first = phase_of([2.001e-9, 2.003e-9, 2.010e-9])
    first = period_deviation_pp(*long_first, 10e-9, 200e-9)
    second = period_deviation_pp(*short_first, 10e-9, 200e-9)
    assert first == pytest.approx(9e-12, abs=0.05e-12)
    assert second == pytest.approx(9e-12, abs=0.05e-12)


def test_steady_ring_has_no_deviation():
    time, phase = phase_of([1.667e-9])
    assert period_deviation_pp(time, phase, 5e-9, 60e-9) < 0.01e-12


def test_dither_measure_fails_on_bad_input():
    time, phase = phase_of([2e-9, 2.005e-9])
    with pytest.raises(MeasureError):
        period_deviation_pp(time, phase[:-1], 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        period_deviation_pp(time, phase, 50e-9, 10e-9)
    with pytest.raises(MeasureError):
        period_deviation_pp(time, phase, 10e-9, 12e-9)
    with pytest.raises(MeasureError):
        period_deviation_pp(time, -phase, 10e-9, 50e-9)
    garbled = phase.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        period_deviation_pp(time, garbled, 0.0, 50e-9)


# ----------------------------------------------------------------------
# Case set-up
# ----------------------------------------------------------------------

def test_target_puts_the_lock_load_at_the_fraction():
    band, fine, tref, period = case_target(LAW, 10, 0.5, 12, 1.2)
    load = fine + 0.9 * 0.5 + 0.25 * 12 / 2
    assert period == pytest.approx(float(law_period(LAW, band, load, 1.2)), rel=1e-12)
    assert tref == pytest.approx(10 * period, rel=1e-12)
    assert abs(tref - 20e-9) < 0.01 * 20e-9
    _, _, slower, _ = case_target(LAW, 10, 0.75, 12, 1.2)
    assert slower > tref


def test_start_phase_puts_a_falling_edge_on_the_reference_edge():
    period = 2e-9
    for n in (6, 7, 10, 11):
        park = start_phase(n, period)
        # ring starts ENABLE_DELAY after the falling reference edge
        at_rise = (park + (n * period / 2 - ENABLE_DELAY) / period) % 1.0
        assert at_rise == pytest.approx(0.5, abs=1e-9)
    assert start_phase(10, period) != pytest.approx(start_phase(11, period), abs=0.4)


# ----------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------

def test_gain_table_is_read_for_every_n():
    gains = read_gains()
    assert sorted(gains) == list(range(6, 13))
    assert all(1 <= entry["step3"] <= entry["prop"] for entry in gains.values())


def test_variant_changes_one_entry_only(tmp_path):
    target = tmp_path / "gains.svh"
    variant_gains(RTL / "gains.svh", 12, {"prop": 6}, target)
    before, after = read_gains(), read_gains(target)
    assert after[12]["prop"] == 6
    assert {n: entry for n, entry in after.items() if n != 12} == \
           {n: entry for n, entry in before.items() if n != 12}
    variant_gains(RTL / "gains.svh", 10, {"step3": 1}, target)
    assert read_gains(target)[10]["step3"] == 1


def test_variant_rule_keeps_the_damping():
    assert variant_for({"prop": 8, "step3": 1}) == {"prop": 6}
    assert variant_for({"prop": 12, "step3": 2}) == {"prop": 10}
    assert variant_for({"prop": 9, "step3": 2}) == {"step3": 1}
    assert variant_for({"prop": 4, "step3": 1}) is None


def test_garbled_gain_table_fails(tmp_path):
    text = (RTL / "gains.svh").read_text()
    broken = tmp_path / "gains.svh"
    broken.write_text(text.replace("4'd12: return {6'd20,", "4'd12: return {"))
    with pytest.raises(BenchError):
        read_gains(broken)
    broken.write_text(text.replace("4'd11:", "4'd12:"))
    with pytest.raises(BenchError):
        read_gains(broken)


# ----------------------------------------------------------------------
# Plot traces
# ----------------------------------------------------------------------

def test_error_per_period_follows_frequency_and_n():
    time = np.arange(0.0, 200e-9, 0.5e-9)
    frequency = np.where(time < 100e-9, 10 * 50e6 * 1.01, 12 * 50e6 * 0.98)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    n_value = np.where(time < 100e-9, 10.0, 12.0)
    middles, error = error_per_period(time, phase, np.ones_like(time), n_value, 0.5)
    assert error[middles < 100e-9] == pytest.approx(1.0, abs=1e-6)
    assert error[middles > 100e-9] == pytest.approx(-2.0, abs=1e-6)


def test_error_per_period_blanks_a_stopped_ring():
    time = np.arange(0.0, 100e-9, 0.5e-9)
    running = np.where((time > 45e-9) & (time < 55e-9), 0.0, 1.2)
    phase = np.cumsum(np.where(running > 0, 500e6 * 0.5e-9, 0.0))
    middles, error = error_per_period(time, phase, running, np.full_like(time, 10.0), 0.6)
    assert np.isnan(error[2])
    assert np.all(np.isfinite(error[[0, 1, 3]]))


def test_error_per_period_fails_on_bad_input():
    time = np.arange(0.0, 100e-9, 0.5e-9)
    phase = time * 500e6
    with pytest.raises(MeasureError):
        error_per_period(time, phase[:-1], np.ones_like(time), np.full_like(time, 10.0), 0.5)
    with pytest.raises(MeasureError):
        error_per_period(time[:20], phase[:20], np.ones(20), np.full(20, 10.0), 0.5)
    garbled = phase.copy()
    garbled[3] = np.inf
    with pytest.raises(MeasureError):
        error_per_period(time, garbled, np.ones_like(time), np.full_like(time, 10.0), 0.5)
