# ----------------------------------------------------------------------
# test_band_window.py  known answers for the window timing measurement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import band_window
from jiastride.measure import MeasureError, read_wrdata
from waves import clock

VDD = 1.2
D = 100e-12
PERIOD = 14 * D
CYCLES = 12
EDGE = 20e-12
TIME = np.arange(0, (CYCLES + 1) * PERIOD, 2e-12)


def low_phases(first_fall):
    """Falls and rises of a node that falls at first_fall and is low for 7 d."""
    falls = first_fall + PERIOD * np.arange(CYCLES)
    return falls, falls + 7 * D


def node(first_fall):
    falls, rises = low_phases(first_fall)
    return VDD - clock(TIME, falls, rises, EDGE, VDD)


def ring():
    """Stage m falls at (8 m mod 14) d, so node 0 falls at 0, node 2 at 2 d."""
    return {f"stage{m}": node(PERIOD + (8 * m % 14) * D) for m in range(7)}


def wave(opens_at, closes_at, gate_at=None):
    """Window 0 open from opens_at to closes_at after each fall of node 0.

    The gate line of window 0 flips gate_at after every second fall of
    node 0, or never.
    """
    falls, _ = low_phases(PERIOD)
    win = clock(TIME, falls + opens_at, falls + closes_at, EDGE, VDD)
    data = {"time": TIME, "win0": win, "winn0": VDD - win}
    if gate_at is None:
        data["gate0"] = np.zeros_like(TIME)
    else:
        flips = falls[::2] + gate_at
        data["gate0"] = clock(TIME, flips[::2], flips[1::2], EDGE, VDD)
    data.update(ring())
    return data


WINDOW = {0: (0, 5)}


def test_window_inside_both_low_phases():
    result = band_window.measure(wave(1 * D, 4.5 * D, gate_at=2 * D), VDD, WINDOW)
    figures = result["windows"][0]
    assert result["stage"] == pytest.approx(D, rel=1e-3)
    assert figures["close"][0] / D == pytest.approx(2.5, abs=0.01)
    assert figures["close"][5] / D == pytest.approx(0.5, abs=0.01)
    assert figures["open"][0] / D == pytest.approx(1.0, abs=0.01)
    assert figures["open"][5] / D == pytest.approx(3.0, abs=0.01)
    assert figures["width"] / D == pytest.approx(3.5, abs=0.01)
    assert figures["swing"] == pytest.approx(1.0, abs=1e-3)
    assert figures["moves"] > 2 and figures["moves_high"] == 0
    assert band_window.failures(result) == []


def test_close_after_the_rise_fails():
    result = band_window.measure(wave(1 * D, 5.6 * D, gate_at=2 * D), VDD, WINDOW)
    assert result["windows"][0]["close"][5] / D == pytest.approx(-0.6, abs=0.01)
    problems = band_window.failures(result)
    assert len(problems) == 1 and "node 5" in problems[0]


def test_close_inside_the_margin_fails():
    result = band_window.measure(wave(1 * D, 4.8 * D, gate_at=2 * D), VDD, WINDOW)
    assert result["windows"][0]["close"][5] / D == pytest.approx(0.2, abs=0.01)
    assert len(band_window.failures(result)) == 1


def test_gate_move_over_a_high_node_is_counted():
    result = band_window.measure(wave(1 * D, 4.5 * D, gate_at=8 * D), VDD, WINDOW)
    assert result["windows"][0]["moves_high"] == result["windows"][0]["moves"] > 0


def test_gate_line_that_never_moves_fails():
    result = band_window.measure(wave(1 * D, 4.5 * D), VDD, WINDOW)
    assert result["windows"][0]["moves"] == 0
    assert any("never moved" in problem for problem in band_window.failures(result))


def test_swapped_window_gates_open_early():
    data = wave(1 * D, 4.5 * D, gate_at=2 * D)
    data["win0"], data["winn0"] = data["winn0"], data["win0"]
    problems = band_window.failures(band_window.measure(data, VDD, WINDOW))
    assert any("opens" in problem for problem in problems)


def test_runt_window_fails():
    data = wave(1 * D, 4.5 * D, gate_at=2 * D)
    data["win0"] = 0.7 * data["win0"]
    data["winn0"] = VDD - data["win0"]
    problems = band_window.failures(band_window.measure(data, VDD, WINDOW))
    assert any("swings" in problem for problem in problems)


def test_missing_net_raises():
    data = wave(1 * D, 4.5 * D)
    del data["winn0"]
    with pytest.raises(MeasureError, match="winn0"):
        band_window.measure(data, VDD, WINDOW)


def test_stopped_ring_raises():
    data = wave(1 * D, 4.5 * D)
    data.update({f"stage{m}": np.zeros_like(TIME) for m in range(7)})
    with pytest.raises(MeasureError):
        band_window.measure(data, VDD, WINDOW)


def test_garbled_wave_file_raises(tmp_path):
    path = tmp_path / "band_window_wave.txt"
    path.write_text("time v(stage0)\n0 0.1\n1e-12 nan\n2e-12 0.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
