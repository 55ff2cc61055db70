# ----------------------------------------------------------------------
# model_fit.py  ring period law fitted to held transistor runs
# ----------------------------------------------------------------------
"""Period law of the Verilog-A ring, model/ring.va:

    T = (t0 + tb*b + tb2*b^2 + (tf + tfb*b)*load) * (1 + kv*d + kv2*d^2)

with b the band, load the fine count plus the proportional and dither
loads in fine units, and d = vnom - vdd.
"""

import numpy as np

from jiastride.measure import MeasureError, crossings

BASE_LIMIT_PCT = 0.1        # largest residual that the linear law may leave
PROP_QUARTERS = 15          # every proportional bit loaded, in quarter units


# ----------------------------------------------------------------------
# Held codes
# ----------------------------------------------------------------------

def held_periods(time, clock, windows, least_edges=3):
    """Mean period of clock in each (start, stop, level) window.

    Rising edges at the window's level are counted from start to stop.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.size < 2 or time.shape != clock.shape:
        raise MeasureError("time and clock must be equal arrays of two points or more")
    result = []
    for start, stop, level in windows:
        if not stop > start:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
        if stop > time[-1]:
            raise MeasureError(f"window ends at {stop:.4g} s, after the run ({time[-1]:.4g} s)")
        edges = crossings(time, clock, level, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < least_edges:
            raise MeasureError(f"{edges.size} rising edges from {start:.4g} to {stop:.4g} s, "
                               f"{least_edges} needed")
        result.append((edges[-1] - edges[0]) / (edges.size - 1))
    return np.array(result)


# ----------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------

def law_period(params, band, load, vdd):
    band = np.asarray(band, dtype=float)
    load = np.asarray(load, dtype=float)
    drop = params["vnom"] - np.asarray(vdd, dtype=float)
    core = (params["t0"] + params["tb"] * band + params["tb2"] * band ** 2
            + (params["tf"] + params["tfb"] * band) * load)
    return core * (1 + params["kv"] * drop + params["kv2"] * drop ** 2)


def _checked(points, columns, name):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != columns or points.shape[0] == 0:
        raise MeasureError(f"{name} must be rows of {columns} numbers")
    if not np.all(np.isfinite(points)) or np.any(points[:, -1] <= 0):
        raise MeasureError(f"{name} holds a period that is not a positive number")
    return points


def fit_codes(grid, extended):
    """t0, tb, tb2, tf, tfb from rows (band, fine, period) at vnom."""
    grid = _checked(grid, 3, "code grid")
    band, fine, period = grid.T
    columns = [np.ones_like(band), band, fine]
    if extended:
        columns = [np.ones_like(band), band, band ** 2, fine, band * fine]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the code grid does not fix every term of the law")
    solution = np.linalg.lstsq(matrix, period, rcond=None)[0]
    if extended:
        t0, tb, tb2, tf, tfb = solution
    else:
        t0, tb, tf = solution
        tb2 = tfb = 0.0
    return {"t0": t0, "tb": tb, "tb2": tb2, "tf": tf, "tfb": tfb}


def fit_supply(supply, vnom, extended):
    """kv, kv2 from rows (band, fine, vdd, period), each code also at vnom."""
    supply = _checked(supply, 4, "supply points")
    drops, ratios = [], []
    for band, fine, vdd, period in supply:
        if abs(vdd - vnom) < 1e-6:
            continue
        same = [row for row in supply
                if row[0] == band and row[1] == fine and abs(row[2] - vnom) < 1e-6]
        if not same:
            raise MeasureError(f"band {band:.0f} fine {fine:.0f} has no point at {vnom} V")
        drops.append(vnom - vdd)
        ratios.append(period / same[0][3] - 1)
    drops = np.array(drops)
    ratios = np.array(ratios)
    needed = 2 if extended else 1
    if np.unique(np.round(drops, 6)).size < needed:
        raise MeasureError(f"{needed} supplies away from {vnom} V are needed")
    if extended:
        kv, kv2 = np.linalg.lstsq(np.column_stack([drops, drops ** 2]), ratios, rcond=None)[0]
    else:
        kv = float(np.dot(drops, ratios) / np.dot(drops, drops))
        kv2 = 0.0
    return kv, kv2


def residual_pct(params, grid, supply):
    """Largest |law / measured - 1| over every point, in percent."""
    grid = _checked(grid, 3, "code grid")
    supply = _checked(supply, 4, "supply points")
    modelled = law_period(params, grid[:, 0], grid[:, 1], params["vnom"])
    worst = np.abs(modelled / grid[:, 2] - 1)
    modelled = law_period(params, supply[:, 0], supply[:, 1], supply[:, 2])
    worst = np.concatenate([worst, np.abs(modelled / supply[:, 3] - 1)])
    return 100 * float(worst.max())


def load_weight(params, band, unloaded, loaded, units):
    """Weight in fine units of one unit of a load from two held periods."""
    if not (unloaded > 0 and loaded > 0 and units > 0):
        raise MeasureError("load weight needs two positive periods and a positive unit count")
    step = params["tf"] + params["tfb"] * band
    if step <= 0:
        raise MeasureError("the fitted fine step is not positive")
    return (loaded - unloaded) / step / units


def fit_law(grid, supply, vnom):
    """Fitted parameters, the linear law's residual and the law kept.

    The linear law is kept where it leaves at most BASE_LIMIT_PCT, and
    otherwise the band curvature, band-dependent fine step and quadratic
    supply term are added.
    """
    result = {}
    for extended in (False, True):
        params = fit_codes(grid, extended)
        params["vnom"] = vnom
        params["kv"], params["kv2"] = fit_supply(supply, vnom, extended)
        params["residual_pct"] = residual_pct(params, grid, supply)
        result[extended] = params
    base = result[False]
    if base["residual_pct"] <= BASE_LIMIT_PCT:
        return base, base["residual_pct"], "linear"
    return result[True], base["residual_pct"], "extended"


# ----------------------------------------------------------------------
# Codes for a target
# ----------------------------------------------------------------------

def band_step(params, band, fine, vdd):
    """Band step of the law in fine units at a code, mean of both neighbours."""
    across = law_period(params, band + 1, fine, vdd) - law_period(params, band - 1, fine, vdd)
    per_code = law_period(params, band, fine + 1, vdd) - law_period(params, band, fine, vdd)
    if not per_code > 0 or not across > 0:
        raise MeasureError(f"the law gives no band step at band {band}, fine {fine}")
    return float(across / (2 * per_code))


def codes_for(params, frequency, vdd, fine_mid=64, bands=range(128)):
    """Band and fine code that the law gives for a frequency.

    The band is the one whose code lies nearest the middle of the fine
    range, as the controller's search leaves it. A law fitted over a few
    bands is searched over those bands only.
    """
    if not frequency > 0:
        raise MeasureError("target frequency must be positive")
    period = 1 / frequency
    best = None
    for band in bands:
        at_zero = law_period(params, band, 0, vdd)
        per_code = law_period(params, band, 1, vdd) - at_zero
        if per_code <= 0:
            continue
        fine = (period - at_zero) / per_code
        if 0 <= fine <= 127:
            distance = abs(fine - fine_mid)
            if best is None or distance < best[0]:
                best = (distance, band, int(round(fine)))
    if best is None:
        raise MeasureError(f"no band reaches {frequency / 1e6:.1f} MHz at {vdd} V")
    return best[1], best[2]
