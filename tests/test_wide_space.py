# ----------------------------------------------------------------------
# test_wide_space.py  space beside wide metal lines on small GDS files
# ----------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import pytest
from conftest import layout_script

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "wide_space.py"
METAL1, METAL3 = (8, 0), (30, 0)


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def ws():
    """The check as a module, with the Python that runs it."""
    return layout_script("wide_space")


@pytest.fixture(scope="module")
def values(ws):
    return ws.rule_values()


def gds(ws, path, boxes, cell="t"):
    """Boxes as (layer, x0, y0, x1, y1) in um, in one cell."""
    db = ws.db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def pair(wide=0.46, narrow=0.26, gap=0.18, run=1.5, joined=False, flip=False, layer=METAL1):
    """A line of width wide beside a finger of width narrow, gap apart over
    run; joined adds a bar across their tops, so the gap is a notch of one
    shape; flip puts the wide line on the right."""
    if flip:
        boxes = [(layer, 0, -1.0, narrow, run), (layer, narrow + gap, 0, narrow + gap + wide, run)]
    else:
        boxes = [(layer, 0, 0, wide, run), (layer, wide + gap, -1.0, wide + gap + narrow, run)]
    if joined:
        boxes.append((layer, 0, run, wide + gap + narrow, run + 0.5))
    return boxes


def found(ws, values, path):
    layout, cell = ws.read_cell(str(path))
    return ws.spaces(layout, cell, values)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
@pytest.mark.parametrize("joined", [False, True])
@pytest.mark.parametrize("flip", [False, True])
def test_space_beside_wide_line(ws, values, tmp_path, joined, flip):
    result = found(ws, values, gds(ws, tmp_path / "a.gds", pair(joined=joined, flip=flip)))
    assert len(result) == 1, result
    name, space, run, x, y = result[0]
    assert name == "M1.e"
    assert space == pytest.approx(0.18, abs=1e-6)
    assert run == pytest.approx(1.5, abs=1e-6)
    # the place lies in the gap
    gap_x = 0.26 + 0.09 if flip else 0.46 + 0.09
    assert x == pytest.approx(gap_x, abs=1e-6) and 0 < y < 1.5


@pytest.mark.parametrize("gap, count", [(0.215, 1), (0.22, 0), (0.11, 1)])
def test_space_bound(ws, values, tmp_path, gap, count):
    result = found(ws, values, gds(ws, tmp_path / "a.gds", pair(gap=gap, joined=True)))
    assert len(result) == count, result
    if count:
        assert result[0][1] == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.1, 1), (0.5, 0)])
def test_run_bound(ws, values, tmp_path, run, count):
    """The narrow finger starts 1 um lower, so the shared run is the wide
    line's length; a run of 1.0 um is not more than 1.0 um."""
    boxes = [(METAL1, 0, 0, 0.46, run), (METAL1, 0.64, -1.0, 0.9, run)]
    assert len(found(ws, values, gds(ws, tmp_path / "a.gds", boxes))) == count


@pytest.mark.parametrize("wide, count", [(0.26, 0), (0.30, 0), (0.31, 1), (0.60, 1)])
def test_width_bound(ws, values, tmp_path, wide, count):
    result = found(ws, values, gds(ws, tmp_path / "a.gds", pair(wide=wide, joined=True)))
    assert len(result) == count, result


@pytest.mark.parametrize("wide, count", [(0.38, 0), (0.40, 1)])
def test_upper_metal(ws, values, tmp_path, wide, count):
    """Metal3 under Mn.e: 0.24 um beside a line wider than 0.39 um; a gap of
    0.22 um keeps Mn.b's 0.21 um."""
    boxes = pair(wide=wide, narrow=0.3, gap=0.22, joined=True, layer=METAL3)
    result = found(ws, values, gds(ws, tmp_path / "a.gds", boxes))
    assert [r[0] for r in result] == ["M3.e"] * count


def test_wide_plate_rule_f(ws, values, tmp_path):
    """A plate 10.5 um wide beside a line 0.5 um away over 11 um: M1.f
    (0.6 um) and not M1.e (0.22 um)."""
    boxes = [(METAL1, 0, 0, 10.5, 11), (METAL1, 11.0, -1.0, 11.26, 11)]
    result = found(ws, values, gds(ws, tmp_path / "a.gds", boxes))
    assert [(r[0], round(r[1], 3)) for r in result] == [("M1.f", 0.5)]


def test_other_layer_ignored(ws, values, tmp_path):
    boxes = [((8, 2), *b[1:]) for b in pair(joined=True)]
    assert found(ws, values, gds(ws, tmp_path / "a.gds", boxes)) == []


# ----------------------------------------------------------------------
# Inputs that can't be read
# ----------------------------------------------------------------------
def test_missing_file_fails(ws, tmp_path):
    with pytest.raises(ws.CheckError, match="no such file"):
        ws.read_cell(str(tmp_path / "absent.gds"))


def test_garbled_gds_fails(ws, tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(ws.CheckError):
        ws.read_cell(str(path))


def test_missing_cell_fails(ws, tmp_path):
    path = gds(ws, tmp_path / "a.gds", pair())
    with pytest.raises(ws.CheckError, match="no cell ring"):
        ws.read_cell(str(path), "ring")


@pytest.mark.parametrize("table", ['{"drc_rules": {"M1_e": 0.22}}', "garbled", '{"rules": {}}'])
def test_rule_table_fails(ws, tmp_path, table):
    path = tmp_path / "rules.json"
    path.write_text(table)
    with pytest.raises(ws.CheckError, match="rule table"):
        ws.rule_values(str(path))


def test_no_kit_fails(ws, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ws.CheckError, match="PDK_ROOT"):
        ws.rule_values()


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_command_line(ws, values, tmp_path):
    run = lambda *args: subprocess.run([ws.python, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    bad = gds(ws, tmp_path / "bad.gds", pair(joined=True), cell="ring")
    good = gds(ws, tmp_path / "good.gds", pair(gap=0.22, joined=True), cell="ring")
    result = run(bad, "--cell", "ring")
    assert result.returncode == 1 and "ring: M1.e: space 0.180 um" in result.stdout, result.stdout
    result = run(good)
    assert result.returncode == 0 and "no space under" in result.stdout, result.stdout
    assert run(tmp_path / "absent.gds").returncode == 2
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"drc_rules": {k: v for k, v in values.items() if k != "Mn_f_cr"}}))
    result = run(good, "--rules", rules)
    assert result.returncode == 2 and "Mn_f_cr" in result.stderr
