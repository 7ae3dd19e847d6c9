"""Design point and budgets of the common-mode study"""

import math

import numpy as np

from comseg import spectrum
from comseg.sizing import PAIR_OPERATING_POINT
from comseg.studies import write_rows
from comseg.studies.common_mode import CORNERS, StudyError, corner_setting
from comseg.studies.common_mode.runs import Point

SWEEP_CORNERS = ("tt", "ss_hot", "ff_cold")
VCM_GRID = tuple(round(0.60 + 0.05 * step, 2) for step in range(15))
VBB_GRID = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)

# fixed common mode of design review R10, the replica value at tt in the probe
R10_VCM = 0.956

# Unit budgets. The stack's share of the unit's 0.56 mA leaves 40 uA for the NOR drivers
# and the enable inverter, which drew about 16 uA in the conversion-gain bench.
FUNDAMENTAL_MIN_MA = 0.39
STACK_IDD_MAX_MA = 0.52
UNIT_IDD_MAX_MA = 0.56
NOR_DRIVERS_UA = 16

CSV_COLUMNS = ("corner", "vcm", "vbb", "vx", "idd", "fundamental", "gain")


def flattest(amplitudes, gains):
    """Amplitude at which the gain changes least with amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if amplitudes.shape != gains.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise StudyError("the flattest point needs at least three amplitudes, each with one gain")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise StudyError("the flattest point needs finite amplitudes and gains")
    order = np.argsort(amplitudes)
    amplitudes = amplitudes[order]
    gains = gains[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise StudyError("an amplitude appears twice")
    slopes = np.gradient(gains, amplitudes)
    steepness = np.abs(slopes)
    least = int(np.argmin(steepness))

    # interpolate stationary points, else take the sample of least slope
    crossings = []
    for index in range(len(amplitudes) - 1):
        low, high = slopes[index], slopes[index + 1]
        if low * high < 0:
            fraction = low / (low - high)
            crossings.append(amplitudes[index] + fraction * (amplitudes[index + 1] - amplitudes[index]))
    if not crossings:
        return float(amplitudes[least])
    return float(min(crossings, key=lambda value: abs(value - amplitudes[least])))


def gain_spread(gains):
    """Spread of a set of gains as a fraction of their mean."""
    gains = np.asarray(gains, dtype=float)
    return float((gains.max() - gains.min()) / gains.mean())


def flattest_common_mode(results):
    """Common mode of a fixed-common-mode sweep whose gain spreads least over amplitude."""
    curves = {}
    for result in results:
        if result.vbb > 0:
            curves.setdefault(round(result.vcm, 4), []).append((result.vbb, result.gain))
    if len(curves) < 3:
        raise StudyError("the flattest common mode needs at least three common modes")
    levels = sorted(curves)
    spreads = [gain_spread([gain for _, gain in sorted(curves[level])]) for level in levels]
    best = int(np.argmin(spreads))

    # refine with a parabola through the best level and its neighbours
    if 0 < best < len(levels) - 1:
        x = np.array(levels[best - 1:best + 2])
        y = np.array(spreads[best - 1:best + 2])
        coefficients = np.polyfit(x, y, 2)
        if coefficients[0] > 0:
            vertex = -coefficients[1] / (2 * coefficients[0])
            return float(vertex), float(np.polyval(coefficients, vertex))
    return float(levels[best]), float(spreads[best])


def replica_point(unit, form, vbb, label):
    if form == "zero":
        return Point(zero=1, full=0, fixed=0.0, vbb=vbb, label=label)
    if form == "full_scale":
        return Point(zero=0, full=1, fixed=0.0, vbb=vbb, label=label)
    raise StudyError(f"unknown replica state {form!r}")


def plan(unit, corners, recorded_vcm=None, sweep=True, comparisons=True):
    """Points of every run: one design run for each corner, and a sweep run at each sweep corner.

    The design runs use the netlist with the extracted primitives. The fixed common-mode sweep only
    maps the gain and runs on the schematics, which is several times faster. Without comparisons a
    design run holds the bias cell's points alone, with no fixed common mode and no other replica form.
    """
    other = "full_scale" if unit.replica_state == "zero" else "zero"
    runs = {}
    for corner in corners:
        corner_setting(corner)
        points = []
        amplitudes = {0.0, unit.vbb_fs}
        if sweep and corner in SWEEP_CORNERS:
            grid = [Point(0, 0, vcm, vbb) for vcm in VCM_GRID for vbb in VBB_GRID]
            runs[f"{corner}_sweep"] = (corner, grid, "sweep")
            amplitudes |= {vbb for vbb in VBB_GRID if vbb < unit.vbb_fs}
        points += [replica_point(unit, unit.replica_state, vbb, "replica") for vbb in sorted(amplitudes)]
        if comparisons:
            points += [Point(0, 0, R10_VCM, vbb, "fixed") for vbb in (0.0, unit.vbb_fs)]
            if recorded_vcm is not None:
                points += [Point(0, 0, recorded_vcm, vbb, "fixed_tt") for vbb in (0.0, unit.vbb_fs)]
            points += [replica_point(unit, other, vbb, "other_form") for vbb in (0.0, unit.vbb_fs)]
        runs[corner] = (corner, points, "design")
    return runs


def pick(results, label, vbb):
    matches = [result for result in results if result.label == label and abs(result.vbb - vbb) < 1e-9]
    if len(matches) != 1:
        raise StudyError(f"expected one {label} point at vbb = {vbb}, found {len(matches)}")
    return matches[0]


def analyse(results, unit, idd_max_ma=STACK_IDD_MAX_MA):
    """Figures of the study, in print order, with the current margin taken against idd_max_ma."""
    figures = {}
    fs = unit.vbb_fs
    if "tt" in results:
        figures["vcm"] = pick(results["tt"], "replica", 0.0).vcm
    figures["vbb_fs"] = fs
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"ratio_zero_fs_{corner}"] = zero.idd_ma / full.idd_ma
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"vcm_{corner}"] = zero.vcm
        figures[f"vx_{corner}"] = full.vx
        figures[f"idd_zero_ma_{corner}"] = zero.idd_ma
        figures[f"idd_fs_ma_{corner}"] = full.idd_ma
        figures[f"fundamental_fs_ma_{corner}"] = full.fundamental_ma
        figures[f"tail_ma_{corner}"] = zero.tail_ma
        figures[f"drain_v_{corner}"] = zero.vap
    for corner, rows in results.items():
        sweep = [row for row in rows if row.label == "sweep"]
        if not sweep:
            continue
        level, spread = flattest_common_mode(sweep)
        nearest = min({row.vcm for row in sweep}, key=lambda value: abs(value - level))
        curve = sorted((row.vbb, row.gain) for row in sweep if row.vcm == nearest and row.vbb > 0)
        figures[f"vcm_flattest_{corner}"] = level
        figures[f"gain_spread_flattest_pct_{corner}"] = 100 * spread
        figures[f"vbb_flattest_{corner}"] = flattest(*zip(*curve))
        design = sorted((row for row in rows if row.label == "replica" and row.vbb > 0), key=lambda row: row.vbb)
        figures[f"gain_spread_pct_{corner}"] = 100 * gain_spread([row.gain for row in design])
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"leak_zero_dbc_{corner}"] = spectrum.dbc(zero.fundamental_ma, full.fundamental_ma)
    for label in ("replica", "fixed", "fixed_tt", "other_form"):
        if not all(any(row.label == label for row in rows) for rows in results.values()):
            continue
        fundamental = min(pick(rows, label, fs).fundamental_ma for rows in results.values())
        current = max(pick(rows, label, fs).idd_ma for rows in results.values())
        figures[f"{label}_fundamental_min_ma"] = fundamental
        figures[f"{label}_idd_max_ma"] = current
        figures[f"{label}_merit"] = fundamental / current
    if "replica_fundamental_min_ma" in figures:
        figures["margin_fundamental_pct"] = 100 * (figures["replica_fundamental_min_ma"] / FUNDAMENTAL_MIN_MA - 1)
        figures["margin_idd_pct"] = 100 * (1 - figures["replica_idd_max_ma"] / idd_max_ma)
    return figures


def write_csv(path, results):
    rows = [row for corner in results for row in results[corner] if row.label == "sweep"]
    rows.sort(key=lambda row: (list(CORNERS).index(row.corner), row.vcm, row.vbb))
    return write_rows(path, CSV_COLUMNS, (
        [row.corner, f"{row.vcm:.4f}", f"{row.vbb:.4f}", f"{row.vx:.5f}", f"{row.idd_ma:.5f}",
         f"{row.fundamental_ma:.5f}", "nan" if math.isnan(row.gain) else f"{row.gain:.5f}"]
        for row in rows))


def check_operating_points(figures, recorded=None):
    """Fail when the pair operating points recorded in the sizing module are stale."""
    recorded = PAIR_OPERATING_POINT if recorded is None else recorded
    stale = []
    for corner, values in recorded.items():
        if f"tail_ma_{corner}" not in figures:
            continue
        fresh = {"tail_ma": figures[f"tail_ma_{corner}"], "drain_v": figures[f"drain_v_{corner}"],
                 "vcm_v": figures[f"vcm_{corner}"]}
        for name, value in fresh.items():
            if abs(values[name] - value) > 0.01 * abs(value) + 1e-3:
                stale.append(f"PAIR_OPERATING_POINT[{corner!r}][{name!r}] is {values[name]}, "
                             f"this run gives {value:.4g}")
    if stale:
        raise StudyError("the recorded pair operating points are stale: " + "; ".join(stale))


def binding(figures, name):
    """Corner and value of the least fundamental or the greatest current among per-corner figures."""
    prefix = {"fundamental": "fundamental_fs_ma_", "idd": "idd_fs_ma_"}[name]
    values = {key[len(prefix):]: value for key, value in figures.items() if key.startswith(prefix)}
    if not values:
        raise StudyError(f"the run gives no {prefix}* figures")
    pick_worst = min if name == "fundamental" else max
    corner = pick_worst(values, key=values.get)
    return corner, values[corner]


def check_budgets(figures, idd_max_ma=STACK_IDD_MAX_MA, what="stack current"):
    """Fail when the committed sizes miss either unit budget at any corner."""
    missed = []
    for corner in CORNERS:
        fundamental = figures.get(f"fundamental_fs_ma_{corner}")
        current = figures.get(f"idd_fs_ma_{corner}")
        if fundamental is None or current is None:
            raise StudyError(f"the run gives no replica-biased figures at {corner}")
        if not fundamental >= FUNDAMENTAL_MIN_MA:
            missed.append(f"fundamental at {corner} {fundamental:.4g} mA is under {FUNDAMENTAL_MIN_MA} mA")
        if not current <= idd_max_ma:
            missed.append(f"{what} at {corner} {current:.4g} mA is over {idd_max_ma} mA")
    if missed:
        raise StudyError("the unit sizes miss their budget: " + "; ".join(missed))
