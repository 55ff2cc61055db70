# ----------------------------------------------------------------------
# test_cycles.py  known answers for the cycles bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import cycles
from jiastride.measure import MeasureError
from waves import clock

VDD = 1.2
LEVEL = VDD / 2
STEP = 5e-12


def lines(time, names, values, changes):
    """Binary lines (most significant first) holding values[i] from changes[i]."""
    index = np.searchsorted(changes, time, side="right") - 1
    code = np.asarray(values)[np.clip(index, 0, None)]
    width = len(names)
    return {name: VDD * ((code >> (width - 1 - bit)) & 1).astype(float)
            for bit, name in enumerate(names)}


# ----------------------------------------------------------------------
# Whole-loop waveform of the bench's sequence
# ----------------------------------------------------------------------

REF_HIGH = 9.5e-9
RING_START = 100e-9


def loop_wave(ring_period=2.006e-9, steps=None, early=None, kick_periods=()):
    """Reference, ring, decisions and code lines as the cycles deck saves them.

    Rising reference edges fall at 10 + 20 k ns. From the falling edge after
    150 ns the integral code (quarters) moves by steps[k] on each falling
    edge, and early[k] is the decision that ctrl takes on it.
    """
    time = np.arange(0, cycles.STOP_TIME + 2e-9, STEP)
    ref_rises = 10e-9 + 20e-9 * np.arange(18)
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
    wave.update(lines(time, [f"fi{bit}" for bit in range(6, -1, -1)] + ["fr1", "fr0"],
                      codes, changes))
    wave.update(lines(time, [f"bi{bit}" for bit in range(6, -1, -1)], [0, 25],
                      [0.0, RING_START - 0.5e-9]))
    wave.update(lines(time, [f"pg{bit}" for bit in range(3, -1, -1)], [0, 12],
                      [0.0, 130e-9 + REF_HIGH + 0.1e-9]))
    wave["upd"] = np.zeros_like(time)

    # early is set by the sa_flop at each rising edge and held
    decided = np.zeros(ref_rises.size, dtype=bool)
    for index, value in enumerate(early[:decisions.size]):
        decided[np.searchsorted(ref_rises, decisions[index]) - 1] = value
    wave["early"] = lines(time, ["early"], decided.astype(int), ref_rises + 0.2e-9)["early"]

    loaded = np.zeros_like(time, dtype=bool)
    for start in kick_periods:
        loaded |= (time > start + 1e-9) & (time < start + 19e-9)
    for bit in range(4):
        wave[f"xcore.pn{bit}"] = np.where(loaded, 0.0, VDD)
    return wave


def table(wave, sign=1):
    return cycles.period_table(wave, 10, LEVEL, cycles.ENTRY_EDGE - 1e-9, 10, sign)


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
    assert cycles.lock_ok(rows) == 1


def test_a_step_of_the_wrong_sign_fails():
    steps = [-2] * 11
    early = [False] * 11
    steps[4], early[4] = 2, True
    rows = table(loop_wave(steps=steps, early=early))
    assert rows[4]["change"] == 2 and rows[4]["early"]
    assert not rows[4]["ok"]
    assert cycles.lock_ok(rows) == 0
    # the same run with the error of the other sign passes that period
    assert table(loop_wave(steps=steps, early=early), sign=-1)[4]["ok"]


def test_a_step_against_its_decision_fails():
    early = [False] * 11
    early[2] = True
    rows = table(loop_wave(early=early))
    assert not rows[2]["ok"]
    assert cycles.lock_ok(rows) == 0


def test_a_kick_on_a_slow_ring_fails():
    rows = table(loop_wave(kick_periods=[cycles.ENTRY_EDGE + 3 * 20e-9]))
    assert rows[2]["kick"] == pytest.approx(0.9, abs=0.02)
    assert rows[1]["kick"] == 0 and rows[3]["kick"] == 0
    assert cycles.lock_ok(rows) == 0


def test_a_wrong_count_fails():
    rows = table(loop_wave(ring_period=1.8e-9))
    assert rows[0]["edges"] == 11
    assert cycles.lock_ok(rows) == 0


def test_missing_line_and_short_run_fail():
    wave = loop_wave()
    del wave["xcore.pn2"]
    with pytest.raises(MeasureError):
        table(wave)
    wave = loop_wave()
    short = wave["time"] < 300e-9
    with pytest.raises(MeasureError):
        table({name: values[short] for name, values in wave.items()})


# ----------------------------------------------------------------------
# Dither
# ----------------------------------------------------------------------

def edges_of(spans, start=100e-9):
    return start + np.concatenate([[0.0], np.cumsum(spans)])


def test_dither_removes_the_slope_and_keeps_the_alternation():
    index = np.arange(50)
    spans = 2e-9 - 0.07e-12 * index + np.where(index % 2, 1.5e-12, -1.5e-12)
    figure, spread = cycles.dither_pp(edges_of(spans), 0, 1)
    assert figure == pytest.approx(3e-12, rel=0.05)
    assert spread == pytest.approx(3e-12 + 0.07e-12 * 48, rel=0.05)


def test_dither_takes_both_signs_of_an_outlier_in_either_order():
    for first, second in ((3e-12, -1e-12), (-1e-12, 3e-12)):
        spans = np.full(40, 2e-9)
        spans[10] += first
        spans[30] += second
        figure, _ = cycles.dither_pp(edges_of(spans), 0, 1)
        assert figure == pytest.approx(4e-12, rel=0.05)


def test_dither_window_too_short_fails():
    with pytest.raises(MeasureError):
        cycles.dither_pp(edges_of(np.full(40, 2e-9)), 100e-9, 110e-9)


# ----------------------------------------------------------------------
# Lock code, preset and start phase
# ----------------------------------------------------------------------

def test_lock_fine_of_a_linear_law():
    params = {"t0": 1000e-12, "tb": 40e-12, "tb2": 0.0, "tf": 1e-12, "tfb": 0.0,
              "kv": 0.0, "kv2": 0.0, "vnom": 1.2}
    fine, step = cycles.lock_fine(params, 25, 1 / 2050e-12, 1.2)
    assert fine == pytest.approx(50.0, abs=1e-9)
    assert step == pytest.approx(1e-12)


def test_core_lock_in_either_order():
    answer = 62 - 6.75 / 1.3275
    for fines, periods in (((62, 58), (2006.75e-12, 2001.44e-12)),
                           ((58, 62), (2001.44e-12, 2006.75e-12))):
        fine, step = cycles.core_lock(fines, periods, 2e-9)
        assert fine == pytest.approx(answer, abs=1e-6)
        assert step == pytest.approx(1.3275e-12)
    with pytest.raises(MeasureError):
        cycles.core_lock((62, 58), (2001e-12, 2006e-12), 2e-9)


def test_preset_steps_back_when_the_phase_would_slip_too_far():
    preset, slip = cycles.choose_preset(56.9, 1.33e-12, 2e-9)
    assert preset == 62
    assert slip == pytest.approx((5.1 + 10 * 5.1 - 22.5) * 1.33e-12 * 10 / 2e-9)
    preset, slip = cycles.choose_preset(56.9, 3e-12, 2e-9)
    assert preset == 61
    assert slip == pytest.approx((4.1 + 10 * 4.1 - 22.5) * 3e-12 * 10 / 2e-9)
    with pytest.raises(MeasureError):
        cycles.choose_preset(56.9, 5e-12, 2e-9)


def test_reference_high_time_places_the_entry_edge():
    high = cycles.ref_high_time(0.04, 2e-9, 0.4e-9, 0.0, 40e-9)
    assert high == pytest.approx(40e-9 - cycles.DRIVE_DELAY - 0.4e-9 - 0.08e-9 - 30e-9)
    assert cycles.entry_lead(high, 2e-9, 0.4e-9, 0.0, 40e-9) == pytest.approx(0.04)
    # a later falling ref_clk edge needs a shorter high time
    later = cycles.ref_high_time(0.04, 2e-9, 0.4e-9, 50e-12, 40e-9)
    assert later == pytest.approx(high - 50e-12)


def test_edge_line_of_known_edges():
    edges = 12.3e-9 + 2.004e-9 * np.arange(12)
    edges[:2] -= 0.5e-9
    intercept, period = cycles.edge_line(edges, 3)
    assert intercept == pytest.approx(12.3e-9, abs=1e-15)
    assert period == pytest.approx(2.004e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        cycles.edge_line(edges[:5], 3)


def test_probe_report_of_a_known_ring():
    time = np.arange(0, cycles.PROBE_STOP, 2e-12)
    first = 12e-9 + 0.43e-9 + 2.006e-9 * np.arange(13)
    second = first[-1] + 2.001e-9 * np.arange(1, 14)
    falls = np.concatenate([first, second])
    falls = falls[falls < time[-1] - 0.1e-9]
    rises = np.concatenate([[11e-9], falls[:-1] + 1e-9])
    ref_rises = 10.3e-9 + 20e-9 * np.arange(3)
    wave = {"time": time, "ck_loop": clock(time, rises, falls),
            "ref_clk": clock(time, ref_rises, ref_rises + 10e-9 - 9e-12)}
    report = cycles.probe_report(wave, LEVEL, cycles.PROBE_START, cycles.PROBE_SWITCH,
                                 10e-9, 30e-9)
    assert report["period"] == pytest.approx(2.006e-9, abs=0.05e-12)
    assert report["second_period"] == pytest.approx(2.001e-9, abs=0.05e-12)
    assert report["offset"] == pytest.approx(0.43e-9, abs=0.1e-12)
    assert report["asymmetry"] == pytest.approx(-9e-12, abs=0.1e-12)
    del wave["ref_clk"]
    with pytest.raises(MeasureError):
        cycles.probe_report(wave, LEVEL, cycles.PROBE_START, cycles.PROBE_SWITCH, 10e-9, 30e-9)


def test_register_file_writes_band_fine_and_control(tmp_path):
    cycles.register_file(tmp_path / "regs.txt", 25, 62)
    rows = [line.split() for line in (tmp_path / "regs.txt").read_text().splitlines()
            if not line.startswith("*")]
    fields = {row[0]: "".join(word[0] for word in row[1:]) for row in rows}
    assert fields["45n"] == "111" + "010" + "00011001"
    assert fields["65n"] == "111" + "011" + "00111110"
    assert fields["85n"] == "101" + "001" + "00001111"
    assert fields["105n"][:3] == "100"


def test_kick_share_of_a_known_window():
    time = np.arange(0, 40e-9, STEP)
    loaded = np.where((time >= 10e-9) & (time < 20e-9), 0.0, VDD)
    wave = {"time": time}
    for index, name in enumerate(cycles.KICK_LINES):
        wave[name] = loaded if index == 2 else np.full_like(time, VDD)
    assert cycles.kick_share(wave, LEVEL, 0, 40e-9) == pytest.approx(0.25, abs=0.01)
    assert cycles.kick_share(wave, LEVEL, 10e-9, 30e-9) == pytest.approx(0.5, abs=0.01)
    assert cycles.kick_share(wave, LEVEL, 20e-9, 40e-9) == pytest.approx(0.0, abs=0.01)


def test_kick_share_without_a_line_fails():
    time = np.arange(0, 40e-9, STEP)
    wave = {"time": time, cycles.KICK_LINES[0]: np.full_like(time, VDD)}
    with pytest.raises(MeasureError):
        cycles.kick_share(wave, LEVEL, 0, 40e-9)
