# ----------------------------------------------------------------------
# test_start_post.py  ring frequency after starts that move the band
# ----------------------------------------------------------------------
import numpy as np
import pytest

from jiastride import start_post
from jiastride.measure import MeasureError
from tests.waves import clock

VDD = 1.14
STEP = 10e-12
STOP = 500e-9
# Starts of the bench, and the band and fine code that each one presents
STARTS = (140e-9, 220e-9, 300e-9, 380e-9, 460e-9)
CODES = ((0, 80), (127, 64), (0, 80), (64, 64), (0, 80))
RUN = 38.5e-9


def level(time, bits_by_time, bit):
    """A logic line that holds each code's bit from the time it is given."""
    value = np.zeros_like(time)
    for at, code in bits_by_time:
        value = np.where(time >= at, VDD * ((code >> bit) & 1), value)
    return value


def wave_of(frequencies, starts=STARTS, codes=CODES, lead=20e-9):
    """Ring running at one frequency after each start, codes given lead before it."""
    time = np.arange(0.0, STOP, STEP)
    rises, falls, en_rises, en_falls = [], [], [], []
    for start, frequency in zip(starts, frequencies):
        period = 1.0 / frequency
        edges = start + 0.4e-9 + period * np.arange(int(RUN / period))
        rises += list(edges)
        falls += list(edges + period / 2)
        en_rises.append(start)
        en_falls.append(start + 40e-9)
    wave = {"time": time, "ck_loop": clock(time, rises, falls, vdd=VDD),
            "ring_en": clock(time, en_rises, en_falls, edge=50e-12, vdd=VDD)}
    bands = [(start - lead, band) for start, (band, _) in zip(starts, codes)]
    fines = [(start - lead, fine) for start, (_, fine) in zip(starts, codes)]
    for bit in range(7):
        wave[f"bi{bit}"] = level(time, bands, bit)
        wave[f"fi{bit}"] = level(time, fines, bit)
    return wave


def test_known_frequencies_and_errors():
    report = start_post.start_report(wave_of([600e6, 400e6, 602.4e6, 500e6, 588e6]), VDD)
    assert report["f_fresh_mhz"] == pytest.approx(600.0, rel=2e-3)
    assert report["f_from_b127_mhz"] == pytest.approx(602.4, rel=2e-3)
    assert report["f_from_b64_mhz"] == pytest.approx(588.0, rel=2e-3)
    assert report["error_from_b127_pct"] == pytest.approx(0.4, abs=0.05)
    assert report["error_from_b64_pct"] == pytest.approx(-2.0, abs=0.05)
    assert report["start_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert (report["start_band"], report["start_fine"]) == (0, 80)


@pytest.mark.parametrize("from_b127, from_b64, worst", [(378e6, 600e6, 37.0), (600e6, 378e6, 37.0),
                                                        (597e6, 606e6, 1.0), (606e6, 597e6, 1.0)])
def test_worst_start_in_both_orders(from_b127, from_b64, worst):
    report = start_post.start_report(wave_of([600e6, 100e6, from_b127, 300e6, from_b64]), VDD)
    assert report["start_error_pct"] == pytest.approx(worst, abs=0.05)


def test_codes_given_with_ring_en_read_the_same():
    report = start_post.start_report(wave_of([600e6, 100e6, 300e6, 300e6, 600e6], lead=0.0), VDD)
    assert report["error_from_b127_pct"] == pytest.approx(-50.0, abs=0.05)
    assert report["start_error_pct"] == pytest.approx(50.0, abs=0.05)


def test_a_missing_start_fails():
    with pytest.raises(MeasureError, match="rose 4 times"):
        start_post.start_report(wave_of([600e6] * 4, starts=STARTS[:4], codes=CODES[:4]), VDD)


def test_a_start_from_another_band_fails():
    codes = ((0, 80), (126, 64), (0, 80), (64, 64), (0, 80))
    with pytest.raises(MeasureError, match="follows band 126"):
        start_post.start_report(wave_of([600e6] * 5, codes=codes), VDD)


def test_measured_starts_on_different_codes_fail():
    codes = ((0, 80), (127, 64), (0, 81), (64, 64), (0, 80))
    with pytest.raises(MeasureError, match="different codes"):
        start_post.start_report(wave_of([600e6] * 5, codes=codes), VDD)


def test_a_stopped_ring_fails():
    wave = wave_of([600e6] * 5)
    wave["ck_loop"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="0 ring edges"):
        start_post.start_report(wave, VDD)


def test_a_missing_column_fails():
    wave = wave_of([600e6] * 5)
    del wave["fi3"]
    with pytest.raises(MeasureError, match="fi3"):
        start_post.start_report(wave, VDD)


def test_garbled_or_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        start_post.main(tmp_path)
    (tmp_path / "run.log").write_text("supply_v = 1.14\n")
    (tmp_path / "start_wave.txt").write_text("time v(ck_loop)\n0 0\n1e-9 oops\n2e-9 0\n")
    with pytest.raises(MeasureError):
        start_post.main(tmp_path)
