# ----------------------------------------------------------------------
# test_fine.py  known answers for the fine-step measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride.fine import (MeasureError, band_estimate, fine_steps, hold_frequencies, hold_frequency,
                            largest_step, serving_band)
from jiastride.measure import read_wrdata

VDD = 1.2
NODES = [f"n{index}" for index in range(7)]


def ring_wave(switches, frequencies, step=5e-12):
    """Seven ring nodes whose frequency changes at the switch times."""
    time = np.arange(0.0, switches[-1] + 2 * step, step)
    frequency = np.full_like(time, frequencies[0])
    for switch, value in zip(switches[1:-1], frequencies[1:]):
        frequency[time >= switch] = value
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    wave = {"time": time}
    for index, node in enumerate(NODES):
        wave[node] = VDD / 2 * (1 + np.sin(2 * np.pi * (phase + 0.3 + index / 7)))
    return wave


def steps_of(frequencies):
    switches = 2e-9 + 8e-9 * np.arange(len(frequencies) + 1)
    switches[0] = 0.0
    wave = ring_wave(switches, frequencies)
    return fine_steps(hold_frequencies(wave, NODES, VDD / 2, switches, 1.5e-9))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_hold_frequencies_read_each_hold():
    frequencies = [600e6, 599.4e6, 598.92e6, 598.02e6]
    switches = np.array([0.0, 10.3e-9, 17.1e-9, 25.6e-9, 33.0e-9])
    measured = hold_frequencies(ring_wave(switches, frequencies), NODES, VDD / 2, switches, 1.7e-9)
    assert measured == pytest.approx(frequencies, rel=2e-6)


def test_short_window_uses_the_series_that_span_a_period():
    switches = np.array([0.0, 10e-9, 20e-9])
    wave = ring_wave(switches, [600e6, 599.4e6])
    window = 1.5 / 599.4e6
    with pytest.raises(MeasureError):
        hold_frequency(wave, NODES, VDD / 2, 12e-9, 12e-9 + window)
    measured = hold_frequency(wave, NODES, VDD / 2, 12e-9, 12e-9 + window, least=4)
    assert measured == pytest.approx(599.4e6, rel=2e-6)
    with pytest.raises(MeasureError):
        hold_frequency(wave, NODES, VDD / 2, 12e-9, 12e-9 + window, least=14)


def test_steps_known_answer():
    # 0.1 %, 0.08 % and 0.15 % steps; a factor 2 or a sign error is far outside
    steps = steps_of([600e6, 599.4e6, 598.9205e6, 598.0221e6])
    assert steps == pytest.approx([0.1, 0.08, 0.15], abs=2e-4)


def test_step_sign_follows_frequency():
    assert fine_steps([100.0, 99.9]) == pytest.approx([0.1])
    assert fine_steps([100.0, 100.1]) == pytest.approx([-0.1])


# ----------------------------------------------------------------------
# Worst of unequal steps
# ----------------------------------------------------------------------

def test_largest_step_either_order():
    assert largest_step([0.05, 0.12, 0.07]) == (pytest.approx(0.12), 1)
    assert largest_step([0.07, 0.12, 0.05][::-1]) == (pytest.approx(0.12), 1)
    assert largest_step([0.12, 0.05]) == (pytest.approx(0.12), 0)
    assert largest_step([0.05, 0.12]) == (pytest.approx(0.12), 1)


def test_largest_step_counts_a_negative_step():
    assert largest_step([0.05, -0.2, 0.1]) == (pytest.approx(0.2), 1)


def test_largest_step_from_waveform_either_order():
    small, large = 0.05, 0.13
    rising = steps_of([600e6, 600e6 * (1 - small / 100), 600e6 * (1 - small / 100) * (1 - large / 100)])
    falling = steps_of([600e6, 600e6 * (1 - large / 100), 600e6 * (1 - large / 100) * (1 - small / 100)])
    assert largest_step(rising) == (pytest.approx(large, abs=2e-4), 1)
    assert largest_step(falling) == (pytest.approx(large, abs=2e-4), 0)


# ----------------------------------------------------------------------
# Band pick
# ----------------------------------------------------------------------

def test_serving_band_is_slowest_band_at_or_above_target():
    measured = {18: 587e6, 16: 610e6, 17: 598e6}
    assert serving_band(measured, 600e6) == 16
    assert serving_band(measured, 598e6) == 17
    assert serving_band({127: 290e6, 126: 295e6}, 280e6) == 127


def test_serving_band_needs_the_slower_neighbour():
    with pytest.raises(MeasureError):
        serving_band({16: 610e6, 18: 587e6}, 600e6)
    with pytest.raises(MeasureError):
        serving_band({16: 580e6, 17: 570e6}, 600e6)


def test_band_estimate_interpolates_period():
    # period linear in the band code: 1 ns at band 0, 2 ns at band 100
    measured = {band: 1 / (1e-9 * (1 + band / 100)) for band in (0, 40, 100)}
    assert band_estimate(measured, 1 / 1.5e-9) == 50
    assert band_estimate(measured, 1 / 1.205e-9) == 20
    assert band_estimate(measured, 2e9) == 0
    assert band_estimate(measured, 1e6) == 127


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_node_fails():
    switches = [0.0, 10e-9, 20e-9]
    wave = ring_wave(np.array(switches), [600e6, 599e6])
    del wave["n3"]
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, switches, 1e-9)


def test_short_waveform_fails():
    wave = ring_wave(np.array([0.0, 10e-9, 20e-9]), [600e6, 599e6])
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, [0.0, 10e-9, 30e-9], 1e-9)


def test_hold_without_two_edges_fails():
    wave = ring_wave(np.array([0.0, 10e-9, 20e-9]), [600e6, 599e6])
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, [0.0, 10e-9, 11e-9], 0.5e-9)


def test_flat_node_fails():
    wave = ring_wave(np.array([0.0, 10e-9, 20e-9]), [600e6, 599e6])
    wave["n0"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, [0.0, 10e-9, 20e-9], 1e-9)


def test_bad_switch_times_fail():
    wave = ring_wave(np.array([0.0, 10e-9, 20e-9]), [600e6, 599e6])
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, [0.0, 20e-9, 10e-9], 1e-9)
    with pytest.raises(MeasureError):
        hold_frequencies(wave, NODES, VDD / 2, [0.0], 1e-9)


def test_garbled_steps_fail():
    with pytest.raises(MeasureError):
        fine_steps([600e6])
    with pytest.raises(MeasureError):
        fine_steps([600e6, np.nan])
    with pytest.raises(MeasureError):
        fine_steps([600e6, -1.0])
    with pytest.raises(MeasureError):
        largest_step([])


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(' time "xring.x0.stage[0]"\n 0 1.2\n 1e-12 garbled\n 2e-12 0.0\n')
    with pytest.raises(MeasureError):
        read_wrdata(path)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_deck_drives_each_line_through_a_kit_resistor(tmp_path, monkeypatch):
    from jiastride import fine_bench
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    path = tmp_path / "sweep.sp"
    fine_bench.write_deck(path, [(0.0, 16, 0), (2e-9, 16, 1), (4e-9, 16, 2)], 6e-9, 1e-11, "sweep.txt", VDD)
    text = path.read_text()
    sources = {line.split()[0]: line.split("pwl(")[1].rstrip(")").split()
               for line in text.splitlines() if line.startswith(("vband", "vfine"))}
    assert len(sources) == 7 + 127
    assert sources["vfine0"] == ["0", "1.2", "2.000000e-09", "1.2", "2.050000e-09", "0"]
    assert sources["vfine1"] == ["0", "1.2", "4.000000e-09", "1.2", "4.050000e-09", "0"]
    assert sources["vfine2"] == ["0", "1.2"]
    assert sources["vband4"] == ["0", "1.2"] and sources["vband3"] == ["0", "0"]
    resistors = [line.split() for line in text.splitlines() if " rppd " in line]
    assert len(resistors) == 7 + 127 + 5
    assert "xrfine126 fine126_src fine_n[126] 0 rppd" in text
    assert text.count("sg13g2_inv_1") == 1 + 6 + 3


def test_deck_template_field_left_fails(tmp_path, monkeypatch):
    from jiastride import fine_bench
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    template = tmp_path / "fine.sp"
    template.write_text(fine_bench.TEMPLATE.read_text() + "* @unknown@\n")
    monkeypatch.setattr(fine_bench, "TEMPLATE", template)
    with pytest.raises(fine_bench.BenchError):
        fine_bench.write_deck(tmp_path / "sweep.sp", [(0.0, 0, 0), (1e-9, 0, 1)], 2e-9, 1e-11, "w.txt", VDD)
