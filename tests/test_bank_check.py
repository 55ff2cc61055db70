# ----------------------------------------------------------------------
# test_bank_check.py  band bank check on small decks and plates
# ----------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest
from conftest import layout_script

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "bank_check.py"
SIZES = {"b0": (2.0, 2.0), "b1": (3.0, 4.0)}
CUT = 0.42


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def bank():
    """The check as a module, with the Python that runs it."""
    return layout_script("bank_check")


def deck(path, sizes, unit="u"):
    lines = [f"X{index} node {net} cap_cmim w={w:g}{unit} l={l:g}{unit}"
             for index, (net, (w, l)) in enumerate(sizes.items())]
    path.write_text("* bank\n.subckt bank node " + " ".join(sizes) + "\n" + "\n".join(lines) + "\n.ends bank\n")
    return path


def gds(bank, path, plates, layer=(36, 0)):
    """Plates as (side x, side y, cut inset or None) in um, placed in a row."""
    db = bank.db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")
    mim, vmim = layout.layer(*layer), layout.layer(129, 0)
    x = 0.0
    for side_x, side_y, inset in plates:
        top.shapes(mim).insert(db.DBox(x, 0, x + side_x, side_y))
        if inset is not None:
            top.shapes(vmim).insert(db.DBox(x + inset, inset, x + inset + CUT, inset + CUT))
        x += side_x + 2
    layout.write(str(path))
    return path


def check(bank, capsys, layout, schematic, extracted):
    result = bank.main(str(layout), str(schematic), str(extracted))
    return result, capsys.readouterr().out


@pytest.fixture
def files(tmp_path, bank):
    return (gds(bank, tmp_path / "bank.gds", [(2, 2, 0.4), (3, 4, 0.4)]),
            deck(tmp_path / "schematic.spice", SIZES, unit="e-6"),
            deck(tmp_path / "extracted.spice", SIZES))


# ----------------------------------------------------------------------
# Extracted sizes
# ----------------------------------------------------------------------
def test_equal_sizes_pass(bank, capsys, files):
    result, out = check(bank, capsys, *files)
    assert result == 0, out
    assert "failures = 0" in out


@pytest.mark.parametrize("side, passes", [(3.06, False), (3.03, True), (3.0303, False), (2.97, True)])
def test_area_bound(bank, capsys, files, side, passes):
    layout, schematic, extracted = files
    deck(extracted, {"b0": (2, 2), "b1": (side, 4)})
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert (result == 0) == passes, out
    assert passes or "FAIL b1: extracted" in out


def test_swapped_sides_pass(bank, capsys, files):
    layout, schematic, extracted = files
    deck(extracted, {"b0": (2, 2), "b1": (4, 3)})
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 0, out


@pytest.mark.parametrize("sizes", [{"b0": (2, 2)},
                                   {"b0": (2, 2), "b1": (3, 4), "b2": (5, 5)},
                                   {"b0": (2, 2), "b9": (3, 4)}])
def test_extracted_count_or_net_fails(bank, capsys, files, sizes):
    layout, schematic, extracted = files
    deck(extracted, sizes)
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 1, out


# ----------------------------------------------------------------------
# Plates and cuts
# ----------------------------------------------------------------------
@pytest.mark.parametrize("insets, message", [((0.4, 0.4), None),
                                             ((0.4, None), "no Vmim cut"),
                                             ((0.4, 0.3), "Vmim cut 0.300 um inside")])
@pytest.mark.parametrize("reverse", [False, True])
def test_cuts(bank, capsys, tmp_path, files, insets, message, reverse):
    _, schematic, extracted = files
    plates = [(2, 2, insets[0]), (3, 4, insets[1])]
    if reverse:
        plates.reverse()
        deck(schematic, dict(reversed(SIZES.items())), unit="e-6")
    result, out = check(bank, capsys, gds(bank, tmp_path / "cuts.gds", plates), schematic, extracted)
    if message is None:
        assert result == 0, out
    else:
        assert result == 1 and f"3.000 x 4.000 um plate: {message}" in out, out


@pytest.mark.parametrize("plates, passes", [([(2, 2, 0.4), (4, 3, 0.4)], True),
                                            ([(2, 2, 0.4), (3.03, 4, 0.4)], True),
                                            ([(2, 2, 0.4), (3.06, 4, 0.4)], False),
                                            ([(2, 2, 0.4), (2, 6, 0.4)], False),
                                            ([(2, 2, 0.4), (2, 2, 0.4)], False),
                                            ([(2, 2, 0.4)], False),
                                            ([(2, 2, 0.4), (3, 4, 0.4), (3, 4, 0.4)], False)])
def test_plate_sizes(bank, capsys, tmp_path, files, plates, passes):
    _, schematic, extracted = files
    result, out = check(bank, capsys, gds(bank, tmp_path / "plates.gds", plates), schematic, extracted)
    assert (result == 0) == passes, out


# ----------------------------------------------------------------------
# Unreadable inputs
# ----------------------------------------------------------------------
@pytest.mark.parametrize("line", ["X0 node b0 cap_cmim w=2u l=",
                                  "X0 node b0 cap_cmim w=two l=2u",
                                  "X0 node b0 cap_cmim w=2u",
                                  "X0 node cap_cmim w=2u l=2u",
                                  "X0 node b0 cap_cmim w=2u l=2u m=2",
                                  "X0 node b0 cap_cmim 2u 2u"])
@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_garbled_line_fails(bank, capsys, files, line, side):
    layout, schematic, extracted = files
    target = schematic if side == "schematic" else extracted
    target.write_text(target.read_text().replace(".ends", line + "\n.ends"))
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 1 and "cannot parse" in out, out


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_no_cap_fails(bank, capsys, files, side):
    layout, schematic, extracted = files
    target = schematic if side == "schematic" else extracted
    target.write_text("* bank\n.subckt bank node\nR0 node 0 1k\n.ends bank\n")
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 1 and "no cap_cmim" in out, out


def test_no_mim_fails(bank, capsys, tmp_path, files):
    _, schematic, extracted = files
    layout = gds(bank, tmp_path / "metal5.gds", [(2, 2, 0.4), (3, 4, 0.4)], layer=(67, 0))
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 1 and "no MIM shape" in out, out


@pytest.mark.parametrize("which", [0, 1, 2])
def test_missing_file_fails(bank, capsys, files, which):
    paths = list(files)
    paths[which] = paths[which].with_name("absent")
    result, out = check(bank, capsys, *paths)
    assert result == 1 and out.startswith("FAIL"), out


def test_garbled_gds_fails(bank, capsys, files):
    layout, schematic, extracted = files
    layout.write_bytes(b"\x00\x06\x00\x02garbled")
    result, out = check(bank, capsys, layout, schematic, extracted)
    assert result == 1 and out.startswith("FAIL"), out


def test_command_line(bank, files):
    run = lambda *paths: subprocess.run([bank.python, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    assert run(*files).returncode == 0
    missing = run(files[0], files[1], files[1].with_name("absent"))
    assert missing.returncode == 1 and "FAIL" in missing.stdout
    assert run(files[0]).returncode != 0
