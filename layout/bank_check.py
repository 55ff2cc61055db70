# ----------------------------------------------------------------------
# bank_check.py  band bank plates, vias and extracted sizes
# ----------------------------------------------------------------------
"""Run with the Python that has the klayout module:
bank_check.py LAYOUT.gds SCHEMATIC.spice EXTRACTED.spice"""

import re
import sys

import klayout.db as db

MIM, VMIM, TOPVIA1 = (36, 0), (129, 0), (125, 0)
LEAST_ENCLOSURE = 0.36
TOLERANCE = 0.01


def metres(text):
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def caps(path):
    """{bank net: (w, l)} in um of every cap_cmim in a SPICE file."""
    found = {}
    for line in open(path):
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        found[words[2]] = (metres(size["w"]) * 1e6, metres(size["l"]) * 1e6)
    return found


def plates(path):
    """[(side x, side y, vias on Vmim, vias on TopVia1, least enclosure)] from the GDS."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    mim, vmim, topvia1 = region(MIM).merged(), region(VMIM), region(TOPVIA1)
    rows = []
    for plate in mim.each():
        box, own = plate.bbox(), db.Region(plate)
        cuts = vmim.interacting(own)
        margins = [min(cut.bbox().left - box.left, box.right - cut.bbox().right,
                       cut.bbox().bottom - box.bottom, box.top - cut.bbox().top) for cut in cuts.each()]
        rows.append((box.width() * layout.dbu, box.height() * layout.dbu, cuts.count(),
                     topvia1.interacting(own).count(), min(margins) * layout.dbu if margins else None))
    return sorted(rows)


def main(gds, schematic, extracted):
    failures = 0

    # Extracted sizes
    wanted, drawn = caps(schematic), caps(extracted)
    print(f"{'bank':10} {'schematic um':>14} {'extracted um':>14} {'area error':>11}")
    for net in sorted(wanted):
        w, l = wanted[net]
        got = drawn.get(net)
        error = (got[0] * got[1] / (w * l) - 1) if got else None
        failures += error is None or abs(error) > TOLERANCE
        shown = f"{got[0]:.3f} x {got[1]:.3f}" if got else "missing"
        print(f"{net:10} {w:6.3f} x {l:6.3f}  {shown:>14} {'' if error is None else f'{error:+.2%}':>11}")

    # Vias over the plates
    print(f"\n{'plate um':>16} {'Vmim':>5} {'TopVia1':>8} {'enclosure um':>13}")
    for side_x, side_y, cuts, others, margin in plates(gds):
        failures += cuts < 1 or margin is None or margin < LEAST_ENCLOSURE - 1e-6
        print(f"{side_x:7.3f} x {side_y:6.3f} {cuts:5d} {others:8d} {'' if margin is None else f'{margin:.3f}':>13}")

    print(f"\nfailures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
