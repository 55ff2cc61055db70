# ----------------------------------------------------------------------
# test_plot_layout.py  layout pictures from small GDS files
# ----------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "plot_layout.py"

# Metal1 rails and two instances of a stage with a Metal2 strap
BUILD = """
import sys
import klayout.db as db

path, shape = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
metal1, metal2 = layout.layer(8, 0), layout.layer(10, 0)
top = layout.create_cell("ring")
top.shapes(metal1).insert(db.DBox(0, 0, 10, 1))
top.shapes(metal1).insert(db.DBox(0, 4, 10, 5))
stage = layout.create_cell("stage")
stage.shapes(metal2).insert(db.DBox(0, 0, 1, 5))
stage.shapes(metal1).insert(db.DBox(0.2, 2, 0.8, 3))
for x in (2, 6):
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(x, 0))))
if shape == "flat":
    top.flatten(True)
if shape == "two":
    layout.create_cell("spare").shapes(metal2).insert(db.DBox(20, 0, 21, 1))
layout.write(path)
"""


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def python():
    """PYTHON_EXE, which must have the klayout module."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set", pytrace=False)
    try:
        found = subprocess.run([python, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    except OSError:
        pytest.fail(f"PYTHON_EXE {python} cannot be run", pytrace=False)
    if found.returncode:
        pytest.fail(f"no klayout module in {python}", pytrace=False)
    return python


def gds(python, folder, shape="hierarchy"):
    path = folder / f"{shape}.gds"
    subprocess.run([python, "-c", BUILD, str(path), shape], check=True)
    return path


def plot(python, *arguments):
    return subprocess.run([python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def blocks(image, side=10):
    """Mean colour of each side x side block."""
    rows, columns = image.shape[0] // side, image.shape[1] // side
    cropped = image[:rows * side, :columns * side, :3]
    return cropped.reshape(rows, side, columns, side, 3).mean(axis=(1, 3))


def fails(result):
    lines = result.stderr.strip().splitlines()
    return result.returncode == 1 and len(lines) == 1 and lines[0].startswith("FAIL ")


# ----------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------
def test_renders_at_the_width_asked(python, tmp_path):
    png = tmp_path / "ring.png"
    result = plot(python, gds(python, tmp_path), png, "--width", 400)
    assert result.returncode == 0, result.stderr
    image = imread(png)
    assert image.shape[1] == 400 and 150 <= image.shape[0] <= 250
    colours = np.unique(image[..., :3].reshape(-1, 3), axis=0)
    assert len(colours) > 2


def test_every_level_is_drawn(python, tmp_path):
    """The stage instances look as they do once flattened. Hatching is laid
    from each instance, so single pixels differ and 10 x 10 blocks are compared.
    Stages shown as frames differ by 0.3 in a block, the expanded ones by 0.01."""
    pictures = []
    for shape in ("hierarchy", "flat"):
        png = tmp_path / f"{shape}.png"
        assert plot(python, gds(python, tmp_path, shape), png).returncode == 0
        pictures.append(blocks(imread(png)))
    assert pictures[0].shape == pictures[1].shape
    assert np.abs(pictures[0] - pictures[1]).max() < 0.05


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------
def test_missing_file_fails(python, tmp_path):
    png = tmp_path / "missing.png"
    assert fails(plot(python, tmp_path / "missing.gds", png))
    assert not png.exists()


def test_garbled_file_fails(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    assert fails(plot(python, garbled, tmp_path / "garbled.png"))


def test_two_top_cells_fail(python, tmp_path):
    png = tmp_path / "two.png"
    assert fails(plot(python, gds(python, tmp_path, "two"), png))
    assert not png.exists()


def test_missing_kit_colours_fail(python, tmp_path):
    layout = gds(python, tmp_path)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([python, str(SCRIPT), str(layout), str(tmp_path / "nokit.png")],
                            capture_output=True, text=True, env=environment)
    assert fails(result) and "layer properties" in result.stderr
