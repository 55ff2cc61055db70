"""Space beside wide metal lines, inside one shape as well as between two.

Rules M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules set a larger
least space beside a wide line over a long parallel run: on Metal1, 0.22 um
beside a line wider than 0.3 um over more than 1.0 um. The kit's KLayout
deck checks them as a separation between the metal and its wide part. It
reports a 0.18 um gap on Metal1 between a wide line and a separate finger,
but not the same gap as a notch of one merged shape, such as a gap between
a wide strap and a finger of the same rail. Here the wide part's own edges
are held against every edge of the metal, in the same shape or not.

The rule values come from the kit's DRC rule table at run time. The wide
part is the deck's: the metal shrunk by half the width and grown back.

    $PYTHON_EXE layout/wide_space.py LAYOUT.gds [--cell NAME] [--rules TABLE]

prints each space under its rule with its place in the cell's own um and
exits 1 if any is found; a file, cell or rule table that can't be read
exits 2.
"""

import argparse
import json
import os
import sys

import klayout.db as db

# GDS layer and the rule table's prefix of each metal checked
METALS = (
    ("Metal1", 8, "M1"),
    ("Metal2", 10, "Mn"),
    ("Metal3", 30, "Mn"),
    ("Metal4", 50, "Mn"),
    ("Metal5", 67, "Mn"),
)
RULES = ("e", "f")

RULE_TABLE = os.path.join(
    "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
    "sg13g2_tech_default.json")


class CheckError(Exception):
    """An input that can't be read: the check has not run."""


def rule_values(path=None):
    """The kit's DRC rule values, by name, from its rule table."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set, so the kit's rule table can't be found")
        path = os.path.join(root, RULE_TABLE)
    try:
        with open(path) as f:
            values = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CheckError(f"rule table {path}: {e}")
    for _, _, prefix in METALS:
        for rule in RULES:
            for suffix in ("", "_w", "_cr"):
                key = f"{prefix}_{rule}{suffix}"
                if not isinstance(values.get(key), (int, float)):
                    raise CheckError(f"rule table {path}: no value for {key}")
    return values


def read_cell(path, name=None):
    """Layout and cell from a GDS file; the only top cell unless named."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CheckError(f"{path}: {e}")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, name one with --cell")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    return layout, cell


def spaces(layout, cell, values):
    """Each space under a wide-line rule: (rule, space, run, x, y) in um."""
    dbu = layout.dbu
    found = []
    for metal_name, layer, prefix in METALS:
        index = layout.find_layer(layer, 0)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        if metal.is_empty():
            continue
        for rule in RULES:
            least = values[f"{prefix}_{rule}"]
            width = values[f"{prefix}_{rule}_w"]
            run = values[f"{prefix}_{rule}_cr"]
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            # The wide part's edges that are the metal's own edges
            wide_edges = wide.edges() & metal.edges()
            pairs = wide_edges.separation_check(
                metal.edges(), round(least / dbu), False, db.Edges.Euclidian,
                None, round(run / dbu) + 1, None)
            name = f"M{metal_name[len('Metal'):]}.{rule}"
            for pair in pairs.each():
                a, b = pair.first, pair.second
                box = pair.bbox()
                found.append((name, pair.distance() * dbu,
                              projection(a, b) * dbu,
                              box.center().x * dbu, box.center().y * dbu))
    return sorted(found)


def projection(a, b):
    """Length of edge a's projection onto edge b, in database units."""
    d = b.d()
    length = d.abs()
    if length == 0:
        return 0
    ux, uy = d.x / length, d.y / length
    s0 = (a.p1.x - b.p1.x) * ux + (a.p1.y - b.p1.y) * uy
    s1 = (a.p2.x - b.p1.x) * ux + (a.p2.y - b.p1.y) * uy
    lo, hi = max(min(s0, s1), 0), min(max(s0, s1), length)
    return max(hi - lo, 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--rules", help="the kit's rule table (default: from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        values = rule_values(args.rules)
        layout, cell = read_cell(args.gds, args.cell)
        found = spaces(layout, cell, values)
    except CheckError as e:
        print(f"wide_space: error: {e}", file=sys.stderr)
        return 2
    for name, space, run, x, y in found:
        print(f"{cell.name}: {name}: space {space:.3f} um beside a wide line "
              f"over {run:.3f} um at ({x:.3f}, {y:.3f})")
    checked = ", ".join(f"{p}.{r}" for p in ("M1", "Mn") for r in RULES)
    if found:
        print(f"{cell.name}: {len(found)} spaces under {checked}")
        return 1
    print(f"{cell.name}: no space under {checked} on Metal1 to Metal5, notches included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
