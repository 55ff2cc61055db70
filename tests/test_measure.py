# ----------------------------------------------------------------------
# test_measure.py  known answers for the waveform measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import lock_post
from jiastride.measure import (MeasureError, code_changes, crossings, cycles_between, lock_report,
                               peak_to_peak, periods, read_wrdata)

VDD = 1.2


def square(time, frequency, duty=0.5, delay=0.0):
    phase = np.mod((time - delay) * frequency, 1.0)
    return np.where(phase < duty, VDD, 0.0)


def ramped(time, frequency, duty=0.5, delay=0.0, edge=20e-12):
    """Square wave with linear edges, so crossings have exact answers."""
    period = 1 / frequency
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (rise - fall)


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ----------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    time = np.arange(0, 20e-9, 1e-12)
    edges = crossings(time, ramped(time, 500e6, delay=0.3e-9), VDD / 2, "rise")
    assert edges[0] == pytest.approx(0.3e-9 + 10e-12, abs=0.5e-12)
    assert periods(edges) == pytest.approx(np.full(edges.size - 1, 2e-9), abs=0.5e-12)


def test_falling_edges_are_not_rising_edges():
    time = np.arange(0, 20e-9, 1e-12)
    wave = ramped(time, 500e6, duty=0.3)
    rises = crossings(time, wave, VDD / 2, "rise")
    falls = crossings(time, wave, VDD / 2, "fall")
    assert rises[0] == pytest.approx(10e-12, abs=0.5e-12)
    assert falls[0] == pytest.approx(0.6e-9 + 10e-12, abs=0.5e-12)


def test_unknown_edge_and_short_input_fail():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(MeasureError):
        crossings([0], [0], 0.5)
    with pytest.raises(MeasureError):
        periods([1e-9])


def test_peak_to_peak_in_both_orders():
    assert peak_to_peak([2.0, 5.0, 3.0]) == 3.0
    assert peak_to_peak([5.0, 2.0, 3.0]) == 3.0
    with pytest.raises(MeasureError):
        peak_to_peak([])


def test_cycles_between_counts_fractions():
    edges = np.arange(0, 100) * 2e-9
    assert cycles_between(edges, 1e-9, 21e-9) == pytest.approx(10.0)
    assert cycles_between(edges, 0.5e-9, 20e-9) == pytest.approx(9.75)
    with pytest.raises(MeasureError):
        cycles_between(edges, 0, 300e-9)


# ----------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------

def lock_wave(ring_frequency, lock_edges, stop=400e-9, step=5e-12):
    time = np.arange(0, stop, step)
    lock = np.zeros_like(time)
    for start, end in lock_edges:
        lock[(time >= start) & (time < end)] = VDD
    return {"time": time, "lock": lock, "ref_clk": ramped(time, 50e6),
            "ck_loop": ramped(time, ring_frequency, delay=0.13e-9)}


def test_lock_held_with_a_known_error():
    report = lock_report(lock_wave(500.5e6, [(100e-9, 1)]), 10, VDD)
    assert report["lock_ok"] == 1
    assert report["lock_time_us"] == pytest.approx(0.1, abs=1e-4)
    assert report["held_periods"] == 14
    assert report["mean_error_pct"] == pytest.approx(0.1, abs=0.01)


def test_slow_ring_gives_a_negative_error():
    report = lock_report(lock_wave(499e6, [(100e-9, 1)]), 10, VDD)
    assert report["mean_error_pct"] == pytest.approx(-0.2, abs=0.01)


def test_wrong_ratio_is_a_large_error():
    report = lock_report(lock_wave(500e6, [(100e-9, 1)]), 20, VDD)
    assert report["mean_error_pct"] == pytest.approx(-50, abs=0.1)


def test_lock_that_drops_is_not_held():
    report = lock_report(lock_wave(500e6, [(100e-9, 300e-9)]), 10, VDD)
    assert report["lock_ok"] == 0


def test_lock_time_is_the_last_rise():
    report = lock_report(lock_wave(500e6, [(50e-9, 90e-9), (200e-9, 1)]), 10, VDD)
    assert report["lock_time_us"] == pytest.approx(0.2, abs=1e-4)
    assert report["lock_ok"] == 1


def test_lock_too_late_to_hold():
    report = lock_report(lock_wave(500e6, [(330e-9, 1)]), 10, VDD)
    assert report["lock_ok"] == 0


def test_missing_column_fails():
    wave = lock_wave(500e6, [(100e-9, 1)])
    del wave["ck_loop"]
    with pytest.raises(MeasureError):
        lock_report(wave, 10, VDD)


# ----------------------------------------------------------------------
# Code changes
# ----------------------------------------------------------------------

def code_wave(changes, stop=100e-9, step=5e-12, edge=50e-12):
    """Two code lines and a reference; changes are (time, line) toggles."""
    time = np.arange(0, stop, step)
    wave = {"time": time, "ref_clk": ramped(time, 50e6)}
    for name in ("c0", "c1"):
        level, sign = np.zeros_like(time), 1
        for instant, line in sorted(changes):
            if line == name:
                level += sign * np.clip((time - instant) / edge, 0, 1) * VDD
                sign = -sign
        wave[name] = level
    return wave


def test_one_change_a_period_with_skewed_bits():
    wave = code_wave([(10e-9, "c0"), (10.04e-9, "c1"), (30e-9, "c0"), (50e-9, "c1")])
    assert code_changes(wave, VDD / 2, ["c0", "c1"]) == 1


def test_two_changes_in_a_period_are_counted():
    wave = code_wave([(10e-9, "c0"), (13e-9, "c1")])
    assert code_changes(wave, VDD / 2, ["c0", "c1"]) == 2
    wave = code_wave([(13e-9, "c1"), (10e-9, "c0")])
    assert code_changes(wave, VDD / 2, ["c1", "c0"]) == 2


def test_a_line_that_steps_and_steps_back_counts_twice():
    wave = code_wave([(10e-9, "c0"), (10.2e-9, "c0")])
    assert code_changes(wave, VDD / 2, ["c0", "c1"]) == 2


def test_code_check_without_a_line_fails():
    wave = code_wave([(10e-9, "c0")])
    with pytest.raises(MeasureError):
        code_changes(wave, VDD / 2, ["c0", "c2"])


def test_post_fails_on_a_double_step(tmp_path):
    wave = lock_wave(500.5e6, [(100e-9, 1)])
    for name in lock_post.CODE_LINES:
        wave[name] = np.zeros_like(wave["time"])
    wave["fi0"] = code_wave([(110e-9, "c0"), (112e-9, "c0")], stop=400e-9)["c0"]
    write_wave(tmp_path / "lock_wave.txt", wave)
    (tmp_path / "run.log").write_text("divide_ratio = 10\nsupply_v = 1.2\n")
    with pytest.raises(MeasureError):
        lock_post.main(tmp_path)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path):
    wave = lock_wave(500e6, [(100e-9, 1)], stop=50e-9)
    write_wave(tmp_path / "w.txt", wave)
    read = read_wrdata(tmp_path / "w.txt")
    assert set(read) == set(wave)
    assert read["ck_loop"] == pytest.approx(wave["ck_loop"], abs=1e-6)


def test_probe_names_lose_their_brackets(tmp_path):
    (tmp_path / "w.txt").write_text("time v(lock) v(ck_loop)\n0 0 0\n1e-9 1 0\n2e-9 1 1\n")
    assert set(read_wrdata(tmp_path / "w.txt")) == {"time", "lock", "ck_loop"}


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("time lock\n0 0\n1e-9 zero\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time lock\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "short.txt")
    (tmp_path / "noname.txt").write_text("lock time\n0 0\n1e-9 0\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "noname.txt")


def test_post_prints_figures(tmp_path, capsys):
    wave = lock_wave(500.5e6, [(100e-9, 1)])
    for name in lock_post.CODE_LINES:
        wave[name] = np.zeros_like(wave["time"])
    write_wave(tmp_path / "lock_wave.txt", wave)
    (tmp_path / "run.log").write_text("divide_ratio = 10\nsupply_v = 1.2\n")
    lock_post.main(tmp_path)
    printed = capsys.readouterr().out
    assert "lock_ok = 1" in printed
    assert "mean_error_pct = 0.1" in printed


def test_post_without_ratio_fails(tmp_path):
    write_wave(tmp_path / "lock_wave.txt", lock_wave(500e6, [(100e-9, 1)]))
    (tmp_path / "run.log").write_text("supply_v = 1.2\n")
    with pytest.raises(MeasureError):
        lock_post.main(tmp_path)


# ----------------------------------------------------------------------
# Lock transient plot
# ----------------------------------------------------------------------

def test_error_per_reference_period():
    from jiastride.plot_lock import per_period_error
    middles, errors = per_period_error(lock_wave(499.5e6, [(100e-9, 1)]), 10, VDD / 2)
    assert middles.size >= 15
    assert errors == pytest.approx(np.full(errors.size, -0.1), abs=0.01)


def test_plot_is_written(tmp_path):
    from jiastride import plot_lock
    wave = lock_wave(500e6, [(100e-9, 1)])
    for bit in range(7):
        wave[f"fi{bit}"] = np.full_like(wave["time"], VDD if bit == 6 else 0.0)
    for bit in range(2):
        wave[f"fr{bit}"] = np.zeros_like(wave["time"])
    write_wave(tmp_path / "lock_wave.txt", wave)
    (tmp_path / "run.log").write_text("divide_ratio = 10\nsupply_v = 1.2\n")
    assert plot_lock.fine_code(read_wrdata(tmp_path / "lock_wave.txt"), VDD / 2)[0] == 64
    import sys
    sys.argv = ["plot_lock", str(tmp_path), str(tmp_path / "lock.png")]
    plot_lock.main()
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_post_without_a_folder_or_with_a_failed_figure_exits_1(monkeypatch, capsys):
    from jiastride.measure import run_post
    monkeypatch.setattr("sys.argv", ["post"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        run_post(lambda folder: None, "post")
    assert stop.value.code == 1

    def unmeasured(folder):
        raise MeasureError("no edges")
    monkeypatch.setattr("sys.argv", ["post", "/nowhere"])
    with pytest.raises(SystemExit) as stop:
        run_post(unmeasured, "post")
    assert stop.value.code == 1 and "post: no edges" in capsys.readouterr().err
