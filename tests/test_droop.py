# ----------------------------------------------------------------------
# test_droop.py  known answers for the droop bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride.droop import (band_for, band_lines, fit_period, least, ring_frequency, step_start,
                             stretch)
from jiastride import droop
from jiastride.measure import MeasureError, read_wrdata

VDD = 1.2
EDGE = 20e-12
STEP = 30e-9


def clock(time, periods, highs=None, start=1e-9):
    """Clock with the given periods and high times and linear 20 ps edges."""
    highs = highs if highs is not None else [period / 2 for period in periods]
    points, levels = [0.0], [0.0]
    edge = start
    for period, high in zip(periods, highs):
        points += [edge, edge + EDGE, edge + high, edge + high + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
        edge += period
    return np.interp(time, points, levels)


def supply(time, droop=0.06, start=STEP, edge=1e-9, offset=0.0):
    return np.interp(time, [0, start, start + edge], [VDD, VDD, VDD - droop]) - offset


def droop_wave(after, highs=None, before=2e-9, count_before=15, droop=0.06):
    """15 cycles of 2 ns, then the given periods, the step at 30 ns."""
    time = np.arange(0, 1e-9 + 2e-9 * count_before + sum(after) + 1e-9, 1e-12)
    periods = [before] * count_before + list(after)
    return {
        "time": time,
        "ck_loop": clock(time, periods, highs),
        "vdd_src": supply(time, droop),
        "vdd": supply(time, droop, offset=1.5e-3),
    }


STRETCHED = [2.1e-9, 2.2e-9, 2.16e-9] + [2.15e-9] * 10


# ----------------------------------------------------------------------
# Stretch
# ----------------------------------------------------------------------

def test_stretch_of_a_known_clock():
    figures = stretch(droop_wave(STRETCHED), VDD / 2)
    assert figures["f_mhz"] == pytest.approx(500, abs=0.01)
    assert figures["stretch_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["settled_pct"] == pytest.approx(7.5, abs=0.01)
    assert figures["droop_mv"] == pytest.approx(60, abs=0.01)


def test_stretch_reads_rising_edges_only():
    # A short high phase in the second stretched cycle moves the falling
    # edges by 0.7 ns but none of the rising ones.
    periods = [2e-9] * 15 + STRETCHED
    highs = [period / 2 for period in periods]
    highs[16] = 0.2 * periods[16]
    wave = droop_wave(STRETCHED, highs)
    assert stretch(wave, VDD / 2)["stretch_pct"] == pytest.approx(10.0, abs=0.01)


def test_faster_ring_gives_a_negative_stretch():
    figures = stretch(droop_wave([1.9e-9] * 13), VDD / 2)
    assert figures["stretch_pct"] == pytest.approx(-5.0, abs=0.01)


def test_step_up_is_no_droop():
    with pytest.raises(MeasureError):
        stretch(droop_wave(STRETCHED, droop=-0.06), VDD / 2)


def test_step_start_is_the_first_millivolt():
    time = np.arange(0, 40e-9, 1e-12)
    assert step_start(time, supply(time)) == pytest.approx(STEP + 1e-9 / 60, abs=1e-12)


def test_too_few_cycles_after_the_step_fail():
    with pytest.raises(MeasureError):
        stretch(droop_wave(STRETCHED[:6]), VDD / 2)


def test_missing_column_fails():
    wave = droop_wave(STRETCHED)
    del wave["vdd_src"]
    with pytest.raises(MeasureError):
        stretch(wave, VDD / 2)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "droop_wave.txt"
    path.write_text("time v(ck_loop) v(vdd) v(vdd_src)\n"
                    "0 0 1.2 1.2\n1e-12 0.1 1.2\n2e-12 x 1.2 1.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


# ----------------------------------------------------------------------
# Frequency, least and band fit
# ----------------------------------------------------------------------

def test_ring_frequency_of_a_known_clock():
    time = np.arange(0, 40e-9, 1e-12)
    wave = clock(time, [2.5e-9] * 15, [0.3e-9] * 15)
    assert ring_frequency(time, wave, VDD / 2) == pytest.approx(400e6, rel=1e-4)
    with pytest.raises(MeasureError):
        ring_frequency(time[:8000], wave[:8000], VDD / 2)


def test_least_in_both_orders():
    assert least({300.0: 11.0, 600.0: 9.0}) == (600.0, 9.0)
    assert least({300.0: 9.0, 600.0: 11.0}) == (300.0, 9.0)
    with pytest.raises(MeasureError):
        least({})


def test_band_fit_of_a_known_ring():
    def frequency(band):
        return 1 / (1e-9 + 0.04e-9 * band)

    for probes in ({18: frequency(18), 62: frequency(62)}, {62: frequency(62), 18: frequency(18)}):
        offset, slope = fit_period(probes)
        assert offset == pytest.approx(1e-9)
        assert slope == pytest.approx(0.04e-9)
        assert band_for(600e6, offset, slope) == 17
        assert band_for(300e6, offset, slope) == 58


def test_band_fit_rejects_a_ring_that_speeds_up():
    with pytest.raises(MeasureError):
        fit_period({18: 300e6, 62: 600e6})
    with pytest.raises(MeasureError):
        band_for(1.5e9, 1e-9, 0.04e-9)


def port_levels(band):
    """Driver input of every ring control port in the filled deck, and the
    lines on each driver."""
    text = droop.TEMPLATE.read_text().replace("@BANDS@", band_lines(band))
    inputs = {words[1]: words[2] for words in (line.split() for line in text.splitlines())
              if words and words[0].startswith("xd_")}
    ring = text[text.index("xring"):text.index(" ring_wire\n") + 10]
    words = ring.replace("+", " ").split()
    assert words[:4] == ["xring", "vdd", "0", "en"] and words[-3:] == ["ck_loop", "ck_out", "ring_wire"]
    assert len(words) == 4 + 7 + 127 + 5 + 3
    nets = words[4:-3]
    names = [f"band[{bit}]" for bit in range(6, -1, -1)] + [f"fine_n[{line}]" for line in range(126, -1, -1)]
    names += [f"prop_n[{bit}]" for bit in range(3, -1, -1)] + ["dith_n"]
    return {name: inputs[net] for name, net in zip(names, nets)}, [nets.count(net) for net in inputs]


def test_control_levels():
    levels, loads = port_levels(5)
    assert [levels[f"band[{bit}]"] for bit in range(7)] == ["0", "vdd", "0", "vdd", "vdd", "vdd", "vdd"]
    fine = [levels[f"fine_n[{line}]"] for line in range(127)]
    assert fine == ["vdd"] * droop.FINE + ["0"] * (127 - droop.FINE)
    assert all(levels[f"prop_n[{bit}]"] == "0" for bit in range(4)) and levels["dith_n"] == "0"
    assert max(loads) == 16 and min(loads) >= 1


def test_band_bits_follow_the_code():
    for band in (0, 127, 64):
        levels, _ = port_levels(band)
        assert [levels[f"band[{bit}]"] == "0" for bit in range(7)] == [bool(band >> bit & 1) for bit in range(7)]
