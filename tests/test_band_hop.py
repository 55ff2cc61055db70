# ----------------------------------------------------------------------
# test_band_hop.py  known answers for the band hop measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiastride import band_hop
from jiastride.measure import MeasureError, read_wrdata
from waves import clock

VDD = 1.2
STEP = 5e-12
EDGE = 40e-12


def square(time, rises, falls):
    return clock(time, rises, falls, EDGE, VDD)


def edges_of(periods, start):
    """Rising edges of a clock whose period follows (until, period) pairs."""
    rises, time = [], start
    for until, period in periods:
        while time < until:
            rises.append(time)
            time += period
    return np.array(rises)


def hop_wave(periods=(3.500e-9, 3.510e-9, 3.500e-9, 3.496e-9), runt=None, dip=None):
    """Every column that measure() reads, for the bench's four updates.

    Segment k of clk_tile has periods[k] and 50 % duty. The load strobe
    rises 3 ns after each update, band line 6 moves with the hops and
    lines 0 to 5 against it. runt plants a 0.3 ns high pulse at that time
    in a low phase, dip a return to 0.7 V in a high phase.
    """
    updates = [20e-9, 100e-9, 160e-9, 220e-9]
    loads = [update + 3e-9 for update in updates]
    stop = 280e-9
    time = np.arange(0, stop + STEP, STEP)
    plan = [(loads[1], periods[0]), (loads[2], periods[1]), (loads[3], periods[2]),
            (stop - 1e-9, periods[3])]
    rises = edges_of(plan, 13e-9)
    spans = np.diff(rises)
    falls = rises + np.append(spans, spans[-1]) / 2
    wave = {"time": time, "clk_tile": square(time, rises, falls)}
    if runt is not None:
        wave["clk_tile"] += square(time, [runt], [runt + 0.3e-9])
    if dip is not None:
        wave["clk_tile"] -= 0.5 * np.exp(-((time - dip) / 60e-12) ** 2)

    wave["xcore.xretime.load"] = square(time, loads, [load + 1.5e-9 for load in loads])
    moves = [loads[1] + 0.3e-9, loads[2] + 0.3e-9]
    wave["xcore.b6"] = square(time, [moves[0]], [moves[1]])
    for bit in range(6):
        wave[f"xcore.b{bit}"] = VDD - square(time, [moves[0]], [moves[1]])
    # stage 2 stands high across both band moves, the others low
    for node in range(band_hop.STAGES):
        wave[f"stage{node}"] = np.full(time.size, VDD if node == 2 else 0.0)
    for name in band_hop.probe_names():
        wave.setdefault(name, np.zeros(time.size))
    return wave, updates


# ----------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------

def test_pulses_of_a_clean_clock():
    time = np.arange(0, 20e-9, STEP)
    rises = np.arange(1e-9, 19e-9, 2e-9)
    result = band_hop.pulses(time, square(time, rises, rises + 1.2e-9), VDD)
    highs = [p[1] - p[0] for p in result if p[2] == 1]
    lows = [p[1] - p[0] for p in result if p[2] == 0]
    assert highs == pytest.approx([1.2e-9] * len(highs), abs=1e-12)
    assert lows == pytest.approx([0.8e-9] * len(lows), abs=1e-12)
    assert not any(band_hop.is_runt(p, 0.8e-9, VDD) for p in result)


def test_short_and_partial_pulses_are_runts():
    short = (0.0, 0.3e-9, 1, VDD, 0.0)
    assert band_hop.is_runt(short, 1.0e-9, VDD)
    assert not band_hop.is_runt((0.0, 0.5e-9, 1, VDD, 0.0), 1.0e-9, VDD)
    assert band_hop.is_runt((0.0, 1.0e-9, 1, 0.9, 0.0), 1.0e-9, VDD)
    assert band_hop.is_runt((0.0, 1.0e-9, 0, 0.3, 0.0), 1.0e-9, VDD)
    assert band_hop.is_runt((0.0, 1.0e-9, 1, VDD, 0.4), 1.0e-9, VDD)


# ----------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------

def test_clean_hops_pass_with_known_frequencies():
    wave, updates = hop_wave()
    result = band_hop.measure(wave, updates, VDD)
    assert result["segment_mhz"] == pytest.approx([1e3 / 3.5, 1e3 / 3.51, 1e3 / 3.5, 1e3 / 3.496],
                                                  rel=1e-4)
    for hop in ("up", "down"):
        assert result["hops"][hop]["runts"] == 0
        assert result["hops"][hop]["shortest_ratio"] > 0.99
    unit = (3.5 / 3.496 - 1) / 4
    assert result["fine_step_pct"] == pytest.approx(unit * 100, rel=1e-2)
    # the hop up slows the ring by 0.29 % and the hop back speeds it up
    assert result["hop_up_units"] == pytest.approx((3.5 / 3.51 - 1) / unit, rel=1e-2)
    assert result["hop_down_units"] == pytest.approx((3.51 / 3.5 - 1) / unit, rel=1e-2)
    assert result["hop_up_units"] < -9 and result["hop_down_units"] > 9


def test_unequal_hops_in_both_orders():
    slow_up, _ = hop_wave(periods=(3.5e-9, 3.52e-9, 3.5e-9, 3.496e-9))
    fast_up, updates = hop_wave(periods=(3.5e-9, 3.49e-9, 3.5e-9, 3.496e-9))
    first = band_hop.measure(slow_up, updates, VDD)
    second = band_hop.measure(fast_up, updates, VDD)
    assert first["hop_up_units"] < 0 < second["hop_up_units"]
    assert first["hop_down_units"] > 0 > second["hop_down_units"]
    assert abs(first["hop_up_units"]) == pytest.approx(2 * abs(second["hop_up_units"]), rel=2e-2)


@pytest.mark.parametrize("hop, at", [("up", 104.2e-9), ("down", 164.2e-9)])
def test_planted_runt_is_found_at_either_hop(hop, at):
    wave, updates = hop_wave()
    low_phase = band_hop.crossings(wave["time"], wave["clk_tile"], VDD / 2, "fall")
    start = low_phase[low_phase > at][0] + 0.5e-9
    wave, updates = hop_wave(runt=start)
    result = band_hop.measure(wave, updates, VDD)
    other = "down" if hop == "up" else "up"
    assert result["hops"][hop]["runts"] >= 1
    assert result["hops"][hop]["shortest_ratio"] < 0.4
    assert result["hops"][other]["runts"] == 0


def test_dip_inside_a_high_pulse_is_found():
    wave, updates = hop_wave()
    rises = band_hop.crossings(wave["time"], wave["clk_tile"], VDD / 2, "rise")
    wave, updates = hop_wave(dip=rises[rises > 104e-9][0] + 0.8e-9)
    result = band_hop.measure(wave, updates, VDD)
    assert result["hops"]["up"]["runts"] == 1
    assert result["hops"]["up"]["largest_dip_v"] == pytest.approx(0.5, abs=0.05)


def test_switch_turning_on_a_high_node_is_reported():
    wave, updates = hop_wave()
    result = band_hop.measure(wave, updates, VDD)
    for hop in ("up", "down"):
        for bit in range(band_hop.BITS):
            assert result["switches"][hop][bit]["nodes_high"] == [2]


def test_node_gate_lines_judged_against_their_own_node():
    wave, updates = hop_wave()
    time = wave["time"]
    # node 2 falls 1 ns after each band move and its own gate lines follow it
    wave["stage2"] = np.where((time > 104.3e-9) & (time < 163e-9) | (time > 164.3e-9), 0.0, VDD)
    for bit in range(band_hop.BITS):
        for node in range(band_hop.STAGES):
            line = wave["xcore.b6"] if bit == 6 else wave[f"xcore.b{bit}"]
            shift = int(round(1.2e-9 / STEP)) if node == 2 else 0
            wave[f"gate{bit}_{node}"] = np.concatenate([np.full(shift, line[0]), line[:line.size - shift]])
    result = band_hop.measure(wave, updates, VDD)
    for hop in ("up", "down"):
        for bit in range(band_hop.BITS):
            assert result["switches"][hop][bit]["nodes_high"] == []
    del wave["gate3_4"]
    with pytest.raises(MeasureError):
        band_hop.measure(wave, updates, VDD)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_column_fails():
    wave, updates = hop_wave()
    del wave["xcore.b3"]
    with pytest.raises(MeasureError):
        band_hop.measure(wave, updates, VDD)


def test_stopped_clock_fails():
    wave, updates = hop_wave()
    wave["clk_tile"][wave["time"] > 200e-9] = 0.0
    with pytest.raises(MeasureError):
        band_hop.measure(wave, updates, VDD)


def test_update_that_never_loads_fails():
    wave, updates = hop_wave()
    strobe = wave["xcore.xretime.load"]
    strobe[(wave["time"] > 150e-9) & (wave["time"] < 170e-9)] = 0.0
    with pytest.raises(MeasureError):
        band_hop.measure(wave, updates, VDD)


def test_fine_step_of_wrong_sign_fails():
    wave, updates = hop_wave(periods=(3.5e-9, 3.51e-9, 3.5e-9, 3.504e-9))
    with pytest.raises(MeasureError):
        band_hop.measure(wave, updates, VDD)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "band_hop_wave.txt"
    path.write_text("time v(clk_tile)\n0 0\n1e-12 garbled\n2e-12 1.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt")


# ----------------------------------------------------------------------
# Gate lines of the ring netlist
# ----------------------------------------------------------------------

def switch_netlist(tmp_path, gate_of):
    lines = [f"XMB{bit}[{node}] bank{bit}[{node}] {gate_of(bit, node)} vss vss sg13_lv_nmos w=0.15u"
             for bit in range(band_hop.BITS) for node in range(band_hop.STAGES)]
    path = tmp_path / "ring.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shared_gate_lines_map_to_every_node(tmp_path):
    lead = {0: 2, 1: 3, 2: 2, 3: 3, 4: 6, 5: 5, 6: 6}
    path = switch_netlist(tmp_path, lambda bit, node: f"bgate{bit}[{lead[node]}]")
    gates = band_hop.switch_gates(path)
    assert gates[(6, 4)] == "bgate6[6]"
    assert gates[(0, 1)] == "bgate0[3]"
    assert gates[(3, 0)] == "bgate3[2]"
    assert "xcore.xring.x0.bgate5[2] " in band_hop.probe_lines(gates).split("e_gate5_0 ")[1]


def test_direct_band_lines_give_no_gate_lines(tmp_path):
    path = switch_netlist(tmp_path, lambda bit, node: f"band[{bit}]")
    assert band_hop.switch_gates(path) is None


def test_missing_or_mixed_switch_gates_fail(tmp_path):
    path = switch_netlist(tmp_path, lambda bit, node: f"bgate{bit}[{node}]")
    path.write_text(path.read_text().replace("XMB3[4]", "XMX3[4]"))
    with pytest.raises(band_hop.BandHopError):
        band_hop.switch_gates(path)
    path = switch_netlist(tmp_path, lambda bit, node: f"band[{bit}]" if node == 0 else f"bgate{bit}[{node}]")
    with pytest.raises(band_hop.BandHopError):
        band_hop.switch_gates(path)


def test_hop_63_drives_the_carry():
    inputs = band_hop.band_inputs(band_hop.hop_codes(63))
    assert inputs["in_b6"] == "l_up"
    assert all(inputs[f"in_b{bit}"] == "l_dn" for bit in range(6))


def test_hop_0_moves_bit_0_alone():
    inputs = band_hop.band_inputs(band_hop.hop_codes(0))
    assert inputs["in_b0"] == "l_up"
    assert all(inputs[f"in_b{bit}"] == "vdd" for bit in range(1, 7))


def test_hop_from_band_127_is_refused():
    with pytest.raises(ValueError):
        band_hop.hop_codes(127)


def test_only_the_hop_bits_are_judged():
    assert band_hop.moving_bits(band_hop.hop_codes(63)) == list(range(7))
    assert band_hop.moving_bits(band_hop.hop_codes(0)) == [0]
    assert band_hop.moving_bits(band_hop.hop_codes(1)) == [0, 1]
