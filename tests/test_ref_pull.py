# ----------------------------------------------------------------------
# test_ref_pull.py  known answers for the reference-pull measurement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import ref_pull
from jiastride.measure import MeasureError
from waves import clock

VDD = 1.2
PS = 1e-12
TREF = 20e-9


def ring_edges(periods=6, rise_shift=-1.0, fall_shift=-3.0, after_shift=2.0):
    """Rising ring edges of a 2 ns ring with ten cycles a reference period.

    The reference rises at 10 ns + k 20 ns and falls 10 ns later. The cycle
    that holds a rising edge (position 0) and the one that holds a falling
    edge (position 5) are shifted by the given picoseconds, and the cycle
    after the falling edge by after_shift.
    """
    shifts = {0: rise_shift, 5: fall_shift, 6: after_shift}
    edges, time = [], 9.3e-9 - 2e-9
    for _ in range(periods * 10 + 2):
        edges.append(time)
        position = (len(edges) - 2) % 10
        time += 2e-9 + shifts.get(position, 0.0) * PS
    return np.array(edges)


def reference(periods=6):
    rises = 10e-9 + TREF * np.arange(periods)
    return rises, rises + 10e-9


def test_known_offsets():
    rises, falls = reference()
    result = ref_pull.by_position(ring_edges(), rises, falls)
    base = (7 * 2000.0 + 2002.0) / 8
    assert result["neither"] / PS == pytest.approx(base, abs=1e-3)
    assert (result["rise"] - result["neither"]) / PS == pytest.approx(1999.0 - base, abs=1e-3)
    assert (result["fall"] - result["neither"]) / PS == pytest.approx(1997.0 - base, abs=1e-3)
    assert result["worst"] / PS == pytest.approx(base - 1997.0, abs=1e-3)
    table = result["positions"]
    assert sorted(table) == list(range(10))
    assert table[5]["falls"] == table[5]["count"] > 0
    assert table[6]["mean"] / PS == pytest.approx(2002.0, abs=1e-3)


def test_twice_the_pull_reads_twice():
    rises, falls = reference()
    one = ref_pull.by_position(ring_edges(), rises, falls)
    two = ref_pull.by_position(ring_edges(rise_shift=-2.0, fall_shift=-6.0, after_shift=4.0), rises, falls)
    assert two["fall"] - two["neither"] == pytest.approx(2 * (one["fall"] - one["neither"]), rel=1e-6)


def test_swapped_reference_edges_swap_the_figures():
    rises, falls = reference()
    edges = ring_edges()
    right = ref_pull.by_position(edges, rises, falls)
    swapped = ref_pull.by_position(edges, falls, rises)
    assert swapped["rise"] == pytest.approx(right["fall"], abs=1e-15)
    assert swapped["fall"] == pytest.approx(right["rise"], abs=1e-15)
    assert swapped["positions"][0]["mean"] == pytest.approx(right["positions"][5]["mean"], abs=1e-15)


def test_no_pull_reads_zero():
    rises, falls = reference()
    result = ref_pull.by_position(ring_edges(rise_shift=0.0, fall_shift=0.0, after_shift=0.0), rises, falls)
    assert result["worst"] == pytest.approx(0.0, abs=1e-15)


def test_measure_from_waves():
    time = np.arange(0, 130e-9, 5e-12)
    ring = ring_edges()
    ring_wave = clock(time, ring, ring + 1e-9, 40e-12, VDD)
    rises, falls = reference()
    wave = {"time": time, "stage0": ring_wave, "ck_loop": ring_wave,
            "ref_clk": clock(time, rises, falls, 100e-12, VDD)}
    result = ref_pull.measure(wave, VDD, False, 130e-9)["stage0"]
    assert (result["fall"] - result["neither"]) / PS == pytest.approx(1997.0 - 2000.25, abs=0.02)


def test_garbled_inputs_raise():
    rises, falls = reference()
    edges = ring_edges()
    with pytest.raises(MeasureError):
        ref_pull.by_position(edges[::-1], rises, falls)
    with pytest.raises(MeasureError):
        ref_pull.by_position(edges[:5], rises, falls)
    with pytest.raises(MeasureError):
        ref_pull.by_position(edges, rises[:1], falls)
    with pytest.raises(MeasureError):
        ref_pull.measure({"time": np.arange(10.0), "stage0": np.zeros(10)}, VDD, False, 1.0)


def test_code_bits_are_complements():
    fields = ref_pull.bit_fields(25, 59)
    assert [fields[f"b{bit}"] for bit in range(7)] == ["0", "vdd", "vdd", "0", "0", "vdd", "vdd"]
    assert [fields[f"f{bit}"] for bit in range(7)] == ["0", "0", "vdd", "0", "0", "0", "vdd"]
    with pytest.raises(ref_pull.RefPullError):
        ref_pull.bit_fields(128, 0)
