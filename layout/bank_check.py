# ----------------------------------------------------------------------
# bank_check.py  band bank plates, vias and extracted sizes
# ----------------------------------------------------------------------
"""Run with the Python that has the klayout module:
bank_check.py LAYOUT.gds SCHEMATIC.spice EXTRACTED.spice"""

import sys

import klayout.db as db

MIM, VMIM, TOPVIA1 = (36, 0), (129, 0), (125, 0)
LEAST_ENCLOSURE = 0.36
TOLERANCE = 0.01
SLACK = 1e-9  # so that a value exactly on a bound passes
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Unreadable(ValueError):
    pass


def micrometres(text):
    scale = SCALE.get(text[-1:], 1)
    value = float(text[:-1] if scale != 1 else text) * scale * 1e6
    if not 0 < value < 1e6:
        raise ValueError(text)
    return value


def caps(path):
    """{bank net: (w, l)} in um of every cap_cmim in a SPICE file."""
    text = open(path).read().lower().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or "cap_cmim" not in line:
            continue

        # Instance, two nets, model, w, l and an optional m=1
        try:
            size = dict(word.split("=", 1) for word in words[4:])
            if words[3] != "cap_cmim" or set(size) - {"w", "l", "m"} or size.get("m", "1") != "1":
                raise ValueError
            net, w, l = words[2], micrometres(size["w"]), micrometres(size["l"])
        except (ValueError, KeyError, IndexError):
            raise Unreadable(f"{path}: cannot parse '{line.strip()}'") from None
        if net in found:
            raise Unreadable(f"{path}: two cap_cmim on {net}")
        found[net] = (w, l)

    if not found:
        raise Unreadable(f"{path}: no cap_cmim")
    return found


def plates(path):
    """[(side x, side y, rectangle, Vmim cuts, TopVia1 cuts, least enclosure)] in um."""
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise Unreadable(f"{path}: {len(layout.top_cells())} top cells, one expected")
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    mim, vmim, topvia1 = region(MIM).merged(), region(VMIM), region(TOPVIA1)
    if mim.is_empty():
        raise Unreadable(f"{path}: no MIM shape on {MIM[0]}/{MIM[1]}")

    rows = []
    for plate in mim.each():
        box, own = plate.bbox(), db.Region(plate)
        cuts = vmim.interacting(own)
        margins = [min(cut.bbox().left - box.left, box.right - cut.bbox().right,
                       cut.bbox().bottom - box.bottom, box.top - cut.bbox().top) for cut in cuts.each()]
        rows.append((box.width() * layout.dbu, box.height() * layout.dbu, plate.is_box(), cuts.count(),
                     topvia1.interacting(own).count(), min(margins) * layout.dbu if margins else None))
    return rows


def area(size):
    return size[0] * size[1]


def fits(size, want):
    """Same area and the same sides, either way round, within the tolerance."""
    ratios = [area(size) / area(want)] + [a / b for a, b in zip(sorted(size[:2]), sorted(want))]
    return all(abs(ratio - 1) <= TOLERANCE + SLACK for ratio in ratios)


def main(gds, schematic, extracted):
    try:
        wanted, drawn, found = caps(schematic), caps(extracted), plates(gds)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    failures = []

    # Extracted sizes
    if len(drawn) != len(wanted):
        failures.append(f"{len(drawn)} cap_cmim extracted, {len(wanted)} in the schematic")
    print(f"{'bank':10} {'schematic um':>14} {'extracted um':>14} {'area error':>11}")
    for net in sorted(wanted):
        want, got = wanted[net], drawn.get(net)
        if got is None:
            failures.append(f"{net}: not extracted")
        elif not fits(got, want):
            failures.append(f"{net}: extracted {got[0]:.3f} x {got[1]:.3f} um, schematic {want[0]:.3f} x {want[1]:.3f} um")
        shown = f"{got[0]:.3f} x {got[1]:.3f}" if got else "missing"
        error = f"{area(got) / area(want) - 1:+.2%}" if got else ""
        print(f"{net:10} {want[0]:6.3f} x {want[1]:6.3f}  {shown:>14} {error:>11}")

    # Plates matched to the schematic by size, smallest first
    if len(found) != len(wanted):
        failures.append(f"{len(found)} MIM plates in the GDS, {len(wanted)} in the schematic")
    order = lambda size: (area(size), sorted(size[:2]))
    unused = sorted(wanted.items(), key=lambda item: order(item[1]))
    print(f"\n{'plate um':>16} {'bank':>10} {'Vmim':>5} {'TopVia1':>8} {'enclosure um':>13}")
    for side_x, side_y, rectangle, cuts, others, margin in sorted(found, key=order):
        name = f"{side_x:.3f} x {side_y:.3f} um plate"
        net = next((net for net, want in unused if fits((side_x, side_y), want)), None)
        if net is None:
            failures.append(f"{name}: no such size in the schematic")
        unused = [item for item in unused if item[0] != net]
        if not rectangle:
            failures.append(f"{name}: not a rectangle")
        if cuts == 0:
            failures.append(f"{name}: no Vmim cut")
        elif margin < LEAST_ENCLOSURE - SLACK:
            failures.append(f"{name}: Vmim cut {margin:.3f} um inside the MIM, least {LEAST_ENCLOSURE} um")
        shown = "" if margin is None else f"{margin:.3f}"
        print(f"{side_x:7.3f} x {side_y:6.3f} {net or 'none':>10} {cuts:5d} {others:8d} {shown:>13}")

    print()
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
