# ----------------------------------------------------------------------
# test_crossings.py  corner decks and log reading of the crossings run
# ----------------------------------------------------------------------
import pytest

from jiastride.crossings import (CROSSINGS, CrossingsError, corner_deck, ramped, read_droop,
                                 limit_rows, read_log, read_rows, ring_config, shunted, top_rate,
                                 verdict)

DECK = """* t
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.param vdd     = 1.20
.param vdd_ref = 1.20
Vdd vdd 0 {vdd}
"""

SA_FLOP = """edge 2  d_offset_ps -200  early 0.01 held 0.01  want 0  PASS
edge 3  d_offset_ps -200  early 1.13 held 1.13  want 1  PASS
edge 4  d_offset_ps 200  early 1.13 held 1.13  want 0  FAIL
clk_to_early_rise_ps 163.2  clk_to_early_fall_ps 205.1
sa_flop_tb failures 1
"""

RETIME = """fails = 0.000000e+00
edge_to_last_ps = 7.300000e+02
worst_delay_ps = 3.1e+02
fails = 2.000000e+00
edge_to_last_ps = 7.500000e+02
worst_delay_ps = 3.2e+02
fails = 1.000000e+00
edge_to_last_ps = 8.730000e+02
worst_delay_ps = 3.3e+02
"""

OUT_BUF = """duty_in_pct = {duty_in}
duty_out_pct = {duty_out}
duty_added_pct = -0.04
delay_rise_ps = 95.1
delay_fall_ps = 91.7
power_uw = 262
"""


def test_corner_deck_sets_every_line():
    text = corner_deck(DECK, CROSSINGS["fast_hot"])
    assert ".lib cornerMOSlv.lib mos_ff" in text
    assert ".lib cornerCAP.lib cap_bcs" in text
    assert ".lib cornerRES.lib res_bcs" in text
    assert ".temp 125" in text
    assert ".param vdd     = 1.14" in text
    assert ".param vdd_ref = 1.26" in text
    assert "mos_tt" not in text and "cap_typ" not in text


def test_corner_deck_puts_vdd_ref_opposite():
    text = corner_deck(DECK, CROSSINGS["fast_wcs"])
    assert ".param vdd     = 1.26" in text and ".param vdd_ref = 1.14" in text
    assert ".temp -40" in text and "cap_wcs" in text


def test_typical_corner_keeps_vdd_ref():
    text = corner_deck(DECK, CROSSINGS["typ"])
    assert ".param vdd     = 1.20" in text and ".param vdd_ref = 1.20" in text


def test_corner_deck_without_a_corner_line_fails():
    with pytest.raises(CrossingsError):
        corner_deck(DECK.replace(".temp 25\n", ""), CROSSINGS["slow_cold"])


def test_shunt_goes_before_control():
    text = shunted(DECK + ".control\ntran 1p 1n\n.endc\n")
    assert ".options rshunt=1e12\n.control\n" in text
    with pytest.raises(CrossingsError):
        shunted(DECK)


def test_sa_flop_log():
    result = read_log("sa_flop", SA_FLOP)
    assert result["failures"] == 1 and result["checks"] == 6
    assert result["figures"]["clk_to_early_rise_ps"] == [163.2]
    assert result["figures"]["clk_to_early_fall_ps"] == [205.1]
    assert verdict(result) == "fail"


def test_failures_add_over_runs():
    result = read_log("retime", RETIME)
    assert result["failures"] == 3
    assert result["figures"]["edge_to_last_ps"] == [730.0, 750.0, 873.0]


def test_failed_measure_counted_by_the_deck():
    text = (RETIME.replace("fails = 1.000000e+00", "fails = 2.000000e+00")
            + "Error: measure  tx  when(WHEN) : out of interval\n"
            + " meas tran tx when v(fn0)=0.57 cross=1 from=5e-08 to=6.95e-08 failed!\n")
    result = read_log("retime", text)
    assert result["failures"] == 4 and result["measures_failed"] == 1
    assert verdict(result) == "fail"


def test_missing_run_fails():
    with pytest.raises(CrossingsError):
        read_log("retime", RETIME.split("fails = 1")[0])


def test_more_failures_than_checks_fails():
    with pytest.raises(CrossingsError):
        read_log("sa_flop", SA_FLOP.replace("failures 1", "failures 7"))


def test_garbled_count_fails():
    with pytest.raises(CrossingsError):
        read_log("sa_flop", SA_FLOP.replace("failures 1", "failures 1.5"))
    with pytest.raises(CrossingsError):
        read_log("sa_flop", SA_FLOP.replace("failures 1", "failures x"))


def test_missing_figure_fails():
    with pytest.raises(CrossingsError):
        read_log("sa_flop", SA_FLOP.replace("clk_to_early_fall_ps 205.1", ""))


def test_ngspice_error_fails():
    with pytest.raises(CrossingsError):
        read_log("sa_flop", "Error: no such vector tk\n" + SA_FLOP)


def test_missing_operating_point_fails():
    with pytest.raises(CrossingsError, match="operating point"):
        read_log("sa_flop", "Error: The operating point could not be simulated successfully.\n"
                 + SA_FLOP)


def test_failed_measure_is_not_a_pass():
    result = read_log("sa_flop", SA_FLOP.replace("failures 1", "failures 0").replace("FAIL", "PASS")
                      + " meas tran tk when v(clk)=0.6 rise=6 failed!\n")
    assert result["failures"] == 0 and result["measures_failed"] == 1
    assert verdict(result) == "fail"


def test_out_buf_duty_window():
    passing = read_log("out_buf", OUT_BUF.format(duty_in=50.0, duty_out=49.96))
    assert passing["failures"] == 0 and verdict(passing) == "pass"
    for duty in (44.0, 56.0):
        result = read_log("out_buf", OUT_BUF.format(duty_in=50.0, duty_out=duty))
        assert result["failures"] == 1


def test_droop_verdict():
    text = ("droop slow_cold: f_mhz_300=298.48, stretch_pct_300=11.824, settled_pct_300=11.8, "
            "droop_mv_300=59.8, f_mhz_600=588.52, stretch_pct_600=11.528, settled_pct_600=11.5, "
            "droop_mv_600=59.8, stretch_pct=11.528\n"
            "row droop_stretch, met on the schematic: 11.5281 % (at least 3) at slow_cold\n")
    result = read_droop(text)
    assert verdict(result) == "pass"
    assert result["figures"]["stretch_pct"] == [11.5281]
    assert result["figures"]["f_mhz_600"] == [588.52]
    missed = read_droop(text.replace("met on the schematic: 11.5281", "missed: 2.5"))
    assert verdict(missed) == "fail" and missed["figures"]["stretch_pct"] == [2.5]


def test_droop_without_verdict_fails():
    with pytest.raises(CrossingsError):
        read_droop("droop slow_cold: f_mhz_300=298.48\n")


OSC = """osc slow_bcs vdd=1.14: f_low_mhz=124.82, f_high_mhz=738.8, overlap_min_pct=0.84, fine_range_min_pct=6.43
row coverage_low, met on the schematic: 105.7 MHz (at most 300) at slow_bcs vdd=1.14
row coverage_high, met on the schematic: 738.2 MHz (at least 600) at slow_bcs vdd=1.14
row reach_low_fast_supply, met on the schematic: 127.6 MHz (at most 300) at slow_bcs vdd=1.26
row reach_high_droop, met on the schematic: 712.3 MHz (at least 600) at slow_bcs vdd=1.12
row band_overlap, missed: 0.84 % (at least 1) at slow_bcs vdd=1.14
row fine_range, met on the schematic: 6.47 % (at least 4) at slow_bcs vdd=1.14
"""


def test_osc_rows():
    result = read_rows(OSC, RING_NAMES)
    assert result["figures"]["coverage_high"] == [738.2]
    assert result["figures"]["coverage_low"] == [105.7]
    assert result["failures"] == 1 and result["checks"] == 6
    assert verdict(result) == "fail"
    met = read_rows(OSC.replace("missed: 0.84", "met on the schematic: 1.84"), RING_NAMES)
    assert met["failures"] == 0 and met["figures"]["band_overlap"] == [1.84]
    assert verdict(met) == "pass"


def test_osc_missing_or_garbled_row_fails():
    with pytest.raises(CrossingsError):
        read_rows(OSC.replace("row fine_range", "fine_range"), RING_NAMES)
    with pytest.raises(CrossingsError):
        read_rows(OSC.replace("738.2 MHz", "x MHz"), RING_NAMES)
    with pytest.raises(CrossingsError):
        read_rows(OSC + OSC.splitlines()[2] + "\n", RING_NAMES)
    with pytest.raises(CrossingsError):
        read_rows(OSC.replace("missed: 0.84", "failed: 0.84"), RING_NAMES)


RING_NAMES = ("coverage_low", "coverage_high", "reach_low_fast_supply", "reach_high_droop",
              "band_overlap", "fine_range")


def test_ring_config_has_one_corner_and_the_rows():
    text = ring_config(CROSSINGS["slow_cold"], "osc")
    assert text.count("[[corner]]") == 1 and 'process = "ss"' in text
    assert 'command = "python3 -m jiastride.osc"' in text
    assert text.count("[[spec]]") == 6 and "at     = {vdd = 1.12}" in text
    fine = ring_config(CROSSINGS["fast_hot"], "fine")
    assert 'name    = "fine"' in fine and 'figure = "fine.step_max_pct"' in fine
    assert "samples" not in fine


def test_top_rate_from_osc_result(tmp_path):
    crossing = CROSSINGS["slow_bcs"]
    folder = tmp_path / "osc" / "slow_bcs"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text('{"figures": {"coverage_high": [738.2]}}')
    assert top_rate(crossing, tmp_path) == pytest.approx(738.2e6)
    (folder / "result.json").write_text('{"error": "signoff sim exit 1"}')
    with pytest.raises(CrossingsError):
        top_rate(crossing, tmp_path)
    with pytest.raises(CrossingsError):
        top_rate(CROSSINGS["slow_cold"], tmp_path)


def test_ramp_replaces_constant_supplies_and_starts_from_zero():
    deck = (DECK + "Vddref  vdd_ref 0  {vdd_ref}\n.control\n  tran 5p 8n\n"
            "  tran 5p 86n 0 10p\n  meas tran tx when v(a)=0.6 rise=1\n.endc\n")
    text = ramped(deck)
    assert "Vdd vdd 0 pwl(0 0 0.5n {vdd})" in text
    assert "Vddref  vdd_ref 0  pwl(0 0 0.5n {vdd_ref})" in text
    assert "  tran 5p 8n 0 5p uic" in text and "  tran 5p 86n 0 10p uic" in text
    assert "  meas tran tx when v(a)=0.6 rise=1" in text
    with pytest.raises(CrossingsError):
        ramped(deck.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 pwl(0 0 1n {vdd})")
               .replace("Vddref  vdd_ref 0  {vdd_ref}", ""))
    with pytest.raises(CrossingsError):
        ramped(DECK)


def test_retime_with_top_rate_expects_four_runs():
    text = RETIME + "fails = 0.000000e+00\nedge_to_last_ps = 9.9e+02\nworst_delay_ps = 3.4e+02\n"
    result = read_log("retime", text, 4)
    assert result["figures"]["edge_to_last_ps"][-1] == 990.0
    with pytest.raises(CrossingsError):
        read_log("retime", RETIME, 4)
    with pytest.raises(CrossingsError):
        read_log("retime", text)


def test_rows_come_from_the_limits_file(tmp_path):
    import tomllib
    text = limit_rows(("reach_high_droop", "fine_step"))
    rows = tomllib.loads(text)["spec"]
    assert [row["name"] for row in rows] == ["reach_high_droop", "fine_step"]
    assert rows[0]["min"] == 600 and rows[0]["at"] == {"vdd": 1.12}
    assert rows[1]["max"] == 0.15
    with pytest.raises(CrossingsError):
        limit_rows(("no_such_row",))
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(CrossingsError):
        limit_rows(("fine_step",), garbled)
    with pytest.raises(CrossingsError):
        limit_rows(("fine_step",), tmp_path / "missing.toml")
