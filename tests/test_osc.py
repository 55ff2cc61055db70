# ----------------------------------------------------------------------
# test_osc.py  known answers for the ring tuning measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import osc
from jiastride.measure import MeasureError

VDD = 1.2


def points_from(model, bands):
    return {(band, fine): model(band, fine) for band in bands for fine in (0, osc.FINE_FULL)}


def ring_model(band, fine):
    """1/f linear in load: band 0 at 1000 MHz, a band step of 2 %, a fine range of 5 %."""
    return 1000.0 / (1 + 0.02 * band) / (1 + 0.05 * fine / osc.FINE_FULL)


def ring_wave(steps, frequencies, resolution=2e-12):
    """Seven ramped stage nodes whose frequency follows the steps."""
    time = np.arange(0, steps[-1].stop + resolution, resolution)
    rate = np.full(time.size, frequencies[0])
    for step, frequency in zip(steps, frequencies):
        rate[time >= step.start] = frequency
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    wave = {"time": time}
    for index, node in enumerate(osc.NODES):
        fraction = np.mod(phase + index / 7, 1.0)
        wave[f'"{node}"'] = VDD * np.clip(20 * np.minimum(fraction, 1 - fraction) - 4.5, 0, 1)
    return wave


# ----------------------------------------------------------------------
# Step frequency
# ----------------------------------------------------------------------

def test_measure_steps_follows_the_schedule():
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    truth = [1100e6, 1050e6]
    frequencies, _ = osc.measure_steps(ring_wave(steps, truth), steps, VDD)
    assert frequencies[(0, 0)] == pytest.approx(1100, rel=1e-5)
    assert frequencies[(0, osc.FINE_FULL)] == pytest.approx(1050, rel=1e-5)


def test_measure_steps_with_an_estimate_a_third_high():
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    truth = [osc.estimate_mhz(0, fine) * 1e6 / 1.35 for fine in (0, osc.FINE_FULL)]
    frequencies, _ = osc.measure_steps(ring_wave(steps, truth), steps, VDD)
    assert [frequencies[(0, 0)], frequencies[(0, osc.FINE_FULL)]] == pytest.approx(
        [value / 1e6 for value in truth], rel=1e-5)
    with pytest.raises(MeasureError):
        osc.measure_steps(ring_wave(steps, [value / 1.3 for value in truth]), steps, VDD)


def test_measure_steps_drops_the_settling_cycles():
    # a ring 2 % fast for the first cycle of each hold reads at its settled rate
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    fast = [osc.Step(0, 0, steps[0].start, steps[0].start + 0.8e-9),
            osc.Step(0, 0, steps[0].start + 0.8e-9, steps[1].start),
            osc.Step(0, 0, steps[1].start, steps[1].start + 0.8e-9),
            osc.Step(0, 0, steps[1].start + 0.8e-9, steps[1].stop)]
    wave = ring_wave(fast, [1122e6, 1100e6, 1071e6, 1050e6])
    frequencies, _ = osc.measure_steps(wave, steps, VDD)
    assert frequencies[(0, 0)] == pytest.approx(1100, rel=1e-5)
    assert frequencies[(0, osc.FINE_FULL)] == pytest.approx(1050, rel=1e-5)


def test_off_band_node_is_read_only_while_its_bit_is_off():
    steps = osc.schedule([(0, 0), (1, 0)], "tt", VDD)
    wave = ring_wave(steps, [1100e6, 1080e6])
    wave["offbit0"] = np.where(wave["time"] < steps[1].start, -0.5, -0.9)
    _, lows = osc.measure_steps(wave, steps, VDD)
    assert lows[0] == pytest.approx(-0.5)


def test_measure_steps_rejects_a_short_or_garbled_run():
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    wave = ring_wave(steps, [1100e6, 1050e6])
    short = {name: column[: column.size // 2] for name, column in wave.items()}
    with pytest.raises(MeasureError):
        osc.measure_steps(short, steps, VDD)
    with pytest.raises(MeasureError):
        osc.measure_steps({"time": wave["time"]}, steps, VDD)
    wave.pop('"xring.x0.stage[3]"')
    with pytest.raises(MeasureError):
        osc.measure_steps(wave, steps, VDD)


# ----------------------------------------------------------------------
# Overlap, fine range and serving bands
# ----------------------------------------------------------------------

def test_overlap_sign_and_reference():
    assert osc.overlap_pct(590.0, 600.0) == pytest.approx(10 / 600 * 100)
    assert osc.overlap_pct(605.0, 600.0) == pytest.approx(-5 / 600 * 100)


def test_fine_range_is_referred_to_the_fast_end():
    assert osc.fine_range_pct((500.0, 475.0)) == pytest.approx(5.0)


def test_figures_take_the_least_in_either_order():
    points = points_from(ring_model, range(10, 30))
    points[(15, osc.FINE_FULL)] *= 1.001
    points[(16, 0)] *= 0.985
    pairs, ranges = osc.figures(points, 10, 29)
    assert min(pairs, key=pairs.get) == 15
    reordered = dict(sorted(points.items(), reverse=True))
    pairs_again, _ = osc.figures(reordered, 10, 29)
    assert min(pairs_again, key=pairs_again.get) == 15
    assert min(ranges, key=ranges.get) == 16
    points[(25, osc.FINE_FULL)] = points[(25, 0)] * 0.97
    _, ranges = osc.figures(points, 10, 29)
    assert min(ranges, key=ranges.get) == 25 and ranges[25] == pytest.approx(3.0)
    pairs, _ = osc.figures(points, 17, 29)
    assert 15 not in pairs and 16 not in pairs


def test_figures_need_the_slowest_serving_band():
    points = points_from(ring_model, range(10, 30))
    del points[(29, osc.FINE_FULL)]
    with pytest.raises(MeasureError):
        osc.figures(points, 10, 29)


def test_serving_edges_from_the_model():
    points = points_from(ring_model, range(osc.BANDS))
    first, last, settled = osc.serving_edges(points)
    assert settled
    assert points[(first, osc.FINE_FULL)] <= 600 < points[(first - 1, osc.FINE_FULL)]
    assert points[(last, 0)] >= 300 > points[(last + 1, 0)]
    assert first < last


def test_serving_edges_unsettled_without_a_neighbour():
    points = points_from(ring_model, range(osc.BANDS))
    first, last, _ = osc.serving_edges(points)
    del points[(last + 1, 0)]
    assert osc.serving_edges(points)[2] is False
    assert (last + 1, 0) in osc.edge_settings(points, first, last)


def test_serving_edges_fail_outside_the_range():
    slow = {(band, fine): 200.0 - band - fine / 100 for band in range(4) for fine in (0, 127)}
    with pytest.raises(MeasureError):
        osc.serving_edges(slow)


def test_monotonic_check_catches_a_swapped_load():
    points = points_from(ring_model, range(4))
    osc.check_monotonic(points)
    points[(2, 0)], points[(2, osc.FINE_FULL)] = points[(2, osc.FINE_FULL)], points[(2, 0)]
    with pytest.raises(MeasureError):
        osc.check_monotonic(points)


def test_edge_estimate_and_detail_settings():
    survey = points_from(ring_model, osc.SURVEY_BANDS)
    full = points_from(ring_model, range(osc.BANDS))
    first, last, _ = osc.serving_edges(full)
    assert abs(osc.estimate_edge(osc.column(survey, osc.FINE_FULL), 600) - first) < 1.5
    assert abs(osc.estimate_edge(osc.column(survey, 0), 300) - last) < 1.5
    wanted = osc.detail_settings(survey)
    assert {(first, osc.FINE_FULL), (last, 0), (last + 1, 0)} <= set(wanted)
    assert (47, osc.FINE_FULL) in wanted and (48, 0) in wanted
    assert all(setting not in survey for setting in wanted)


def test_carry_step_against_the_local_mean():
    points = points_from(lambda band, fine: 1e3 / (1 + 0.02 * band), [0, 15, 16, 32])
    assert osc.carry_steps(points, 0, 40)[16] == pytest.approx(1.0)
    points[(16, 0)] = 1e3 / (1 + 0.02 * 17)
    assert osc.carry_steps(points, 0, 40)[16] == pytest.approx(2.0, rel=0.1)


# ----------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------

def test_schedule_holds_scale_with_the_period():
    steps = osc.schedule([(0, 0), (64, 0)], "tt", VDD)
    first, second = (step.stop - step.start for step in steps)
    assert second / first == pytest.approx(1 + osc.BAND_SLOPE * 64)
    with pytest.raises(osc.OscError):
        osc.schedule([(128, 0)], "tt", VDD)


def test_decks_stay_within_their_span():
    decks = osc.split_settings(osc.sweep_settings(osc.SURVEY_BANDS), "tt", VDD)
    assert sum(len(settings) for settings in decks) == 2 * len(osc.SURVEY_BANDS)
    for settings in decks:
        rates = [osc.estimate_mhz(*setting, "tt", VDD) for setting in settings]
        assert max(rates) <= osc.DECK_SPAN * min(rates)


def test_line_levels_and_edges_placed():
    steps = osc.schedule([(0, 0), (1, 0), (0, 0)], "tt", VDD)
    points = [float(word) for word in osc.pwl([0, 1, 0], steps, VDD).split()]
    times, values = points[0::2], points[1::2]
    assert values[:3] == pytest.approx([0.0, 0.0, VDD])
    assert times[1] == pytest.approx(steps[1].start)
    assert times[2] == pytest.approx(steps[1].start + osc.EDGE_S)
    assert times[3] == pytest.approx(steps[2].start) and values[4] == pytest.approx(0.0)


def test_deck_drives_through_kit_resistors():
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    text = osc.deck(steps, VDD, "header.spice", "cells.spice", "wave.txt")
    resistors = [line.split() for line in text.splitlines() if " rppd " in line]
    assert len(resistors) == 7 + 8 + 5 and all(words[0].startswith("xr") for words in resistors)
    assert not any(line.startswith(("xband", "xfine", "xprop")) for line in text.splitlines())
    fine0 = next(line for line in text.splitlines() if line.startswith("vfine0"))
    assert fine0.split("pwl(")[1].split()[1] == f"{VDD:.4f}"


def test_deck_rejects_a_partial_fine_code():
    steps = osc.schedule([(0, 0), (0, 64)], "tt", VDD)
    with pytest.raises(osc.OscError):
        osc.deck(steps, VDD, "header.spice", "cells.spice", "wave.txt")


def test_deck_loads_every_fine_line():
    steps = osc.schedule([(0, 0), (0, osc.FINE_FULL)], "tt", VDD)
    text = osc.deck(steps, VDD, "header.spice", "cells.spice", "wave.txt")
    ring = text[text.index("xring"):text.index("+ ring")]
    assert sum(word.startswith("fg") for word in ring.split()) == osc.FINE_FULL
    assert "reltol=1e-4" in text and "method=trap" in text


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(osc.OscError):
        osc.write_deck("* empty\n.end\n", tmp_path, "empty")


def test_serving_supply_option():
    assert osc.serving_supply([]) is None
    assert osc.serving_supply(["--serving-at", "1.14"]) == pytest.approx(1.14)
    for argv in (["--serving-at"], ["--serving-at", "x"], ["--serving-at", "114"],
                 ["--serving", "1.14"], ["--serving-at", "1.14", "1.12"]):
        with pytest.raises(osc.OscError):
            osc.serving_supply(argv)


def test_garbled_option_stops_the_bench(capsys):
    assert osc.main(["--serving-at", "volts"]) == 2
    assert "--serving-at" in capsys.readouterr().err
