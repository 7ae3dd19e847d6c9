"""Baseband common-mode study"""

import argparse
import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from comseg import spectrum
from comseg.studies import write_rows
from comseg.blocks.sizing import PAIR_OPERATING_POINT, UNIT

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "common_mode.sp"
SCHEMATIC = ROOT / "xschem" / "mixer_stack.sch"
NETLIST = ROOT / "build" / "netlist" / "mixer_stack.spice"
RUNS = ROOT / "build" / "studies" / "common_mode_runs"
KIT_LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
XSCHEMRC = Path("sky130A", "libs.tech", "xschem", "xschemrc")

LO_HZ = 915e6
SETTLE_PERIODS = 4
WINDOW_PERIODS = 2
MAX_JOBS = 4
SAFETY_LIMIT_S = 900

CORNERS = {
    "tt": ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}
SWEEP_CORNERS = ("tt", "ss_hot", "ff_cold")
VCM_GRID = tuple(round(0.60 + 0.05 * step, 2) for step in range(15))
VBB_GRID = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)

# fixed common mode of design review R10, the replica value at tt in the probe
R10_VCM = 0.956

# unit budgets, leaving about 0.1 mA of the 0.56 mA at ff_cold for the NOR drivers
FUNDAMENTAL_MIN_MA = 0.39
STACK_IDD_MAX_MA = 0.46

CSV_COLUMNS = ("corner", "vcm", "vbb", "vx", "idd", "fundamental", "gain")
REPORTED = ("vcm", "vbb", "idd", "vx", "vap", "tail")
DEVICES = ("XMS1", "XMS2", "XMP1", "XMP2", "XMP3", "XMP4", "XMC1", "XMC2")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    zero: float
    full: float
    fixed: float
    vbb: float
    label: str = "sweep"


@dataclass
class Result:
    corner: str
    label: str
    vcm: float
    vbb: float
    vx: float
    vap: float
    idd_ma: float
    tail_ma: float
    phasor_ma: complex

    @property
    def fundamental_ma(self):
        return abs(self.phasor_ma)

    @property
    def gain(self):
        if self.vbb <= 0:
            return math.nan
        return self.fundamental_ma / self.vbb


def corner_setting(name):
    if name not in CORNERS:
        raise StudyError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if not (Path(root) / KIT_LIBRARY).is_file():
        raise StudyError(f"PDK_ROOT has no {KIT_LIBRARY}")
    return Path(root)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise StudyError(f"{name} is not on PATH")
    return path


def ensure_netlist(netlist=NETLIST):
    """Netlist the stack schematic with xschem unless the netlist already exists."""
    netlist = Path(netlist)
    if netlist.is_file():
        return netlist
    xschem = require_tool("xschem")
    rcfile = pdk_root() / XSCHEMRC
    netlist.parent.mkdir(parents=True, exist_ok=True)
    print(f"netlisting {SCHEMATIC.relative_to(ROOT)}", flush=True)
    command = [
        xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", "set lvs_netlist 1; set top_subckt 1",
        "-o", str(netlist.parent), "-N", netlist.name, str(SCHEMATIC),
    ]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0 or not netlist.is_file():
        raise StudyError(f"xschem did not write {netlist}:\n{completed.stdout}{completed.stderr}")
    return netlist


def device_sizes(text):
    """Return {instance: (W, L, m)} for the stack devices of a netlist."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].upper() not in DEVICES:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            sizes[fields[0].upper()] = (float(values["W"]), float(values["L"]), int(values.get("m", 1)))
        except (KeyError, ValueError):
            raise StudyError(f"cannot read the size of {fields[0]} from {line!r}") from None
    missing = [name for name in DEVICES if name not in sizes]
    if missing:
        raise StudyError(f"the netlist lacks {', '.join(missing)}")
    return sizes


def expected_sizes(unit):
    switch = (unit.switch_w, unit.switch_l, 1)
    pair = (unit.pair_finger_w, unit.pair_l, unit.pair_fingers_per_side)
    cascode = (unit.cascode_w, unit.cascode_l, 1)
    return {
        "XMS1": switch, "XMS2": switch,
        "XMP1": pair, "XMP2": pair, "XMP3": pair, "XMP4": pair,
        "XMC1": cascode, "XMC2": cascode,
    }


def check_netlist(text, unit):
    found = device_sizes(text)
    for name, size in expected_sizes(unit).items():
        if any(abs(a - b) > 1e-9 for a, b in zip(found[name], size)):
            raise StudyError(
                f"{name} is W={found[name][0]} L={found[name][1]} m={found[name][2]} in the netlist "
                f"but W={size[0]} L={size[1]} m={size[2]} in the unit sizing; "
                "netlist the schematic again or correct comseg/blocks/sizing.py")


def resize_netlist(text, unit):
    """Rewrite the stack device sizes, for trying sizes other than the committed ones."""
    sizes = expected_sizes(unit)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in sizes:
            width, length, count = sizes[fields[0].upper()]
            line = re.sub(r"\bW=\S+", f"W={width:g}", line)
            line = re.sub(r"\bL=\S+", f"L={length:g}", line)
            line = re.sub(r"\bm=\S+", f"m={count}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def replica_widths(unit):
    """Switch and pair widths of both replica forms; the chosen form keeps its drawn widths."""
    if unit.replica_state not in ("zero", "full_scale"):
        raise StudyError(f"unknown replica state {unit.replica_state!r}")
    ratio = unit.replica_ratio
    widths = {
        "zero": (unit.switch_w / ratio, 2 * unit.pair_side_w / ratio),
        "full": (unit.switch_w / ratio, unit.pair_side_w / ratio),
    }
    chosen = "zero" if unit.replica_state == "zero" else "full"
    widths[chosen] = (unit.replica_switch_w, unit.replica_pair_w)
    return widths


def fill(template, fields):
    """Replace every @name@ field of the deck; an unknown or unused field is an error."""
    used = set()

    def replace(match):
        name = match.group(1)
        if name not in fields:
            raise StudyError(f"the deck asks for @{name}@, which the study does not set")
        used.add(name)
        return str(fields[name])

    text = re.sub(r"@([a-z_]+)@", replace, template)
    unused = set(fields) - used
    if unused:
        raise StudyError(f"the deck has no field for {', '.join(sorted(unused))}")
    return text


def write_run(folder, corner, points, unit, netlist, template=None):
    process, temperature = corner_setting(corner)
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist}: no such netlist")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Refuse negative values, because ngspice reads "1 -2" in a value list as 1-2.
    for point in points:
        if min(point.zero, point.full, point.fixed, point.vbb) < 0:
            raise StudyError(f"negative value in {point}")
    template = DECK.read_text() if template is None else template
    widths = replica_widths(unit)
    fields = {
        "pdk_root": pdk_root(),
        "process": process,
        "temp": temperature,
        "netlist": Path(netlist).resolve(),
        "replica_ua": f"{unit.replica_ua:g}",
        "full_shift": f"{unit.vbb_fs / 2:g}",
        "zero_switch_w": f"{widths['zero'][0]:.4g}",
        "zero_pair_w": f"{widths['zero'][1]:.4g}",
        "full_switch_w": f"{widths['full'][0]:.4g}",
        "full_pair_w": f"{widths['full'][1]:.4g}",
        "switch_l": f"{unit.switch_l:g}",
        "pair_l": f"{unit.pair_l:g}",
        "save_from": f"{(SETTLE_PERIODS - 0.25) / LO_HZ:.12e}",
        "settle": f"{SETTLE_PERIODS / LO_HZ:.12e}",
        "stop": f"{(SETTLE_PERIODS + WINDOW_PERIODS) / LO_HZ:.12e}",
        "tran_stop": f"{(SETTLE_PERIODS + WINDOW_PERIODS + 0.1) / LO_HZ:.12e}",
        "on_from": f"{(SETTLE_PERIODS + WINDOW_PERIODS - 0.85) / LO_HZ:.12e}",
        "on_to": f"{(SETTLE_PERIODS + WINDOW_PERIODS - 0.55) / LO_HZ:.12e}",
        "zero_list": " ".join(f"{point.zero:g}" for point in points),
        "full_list": " ".join(f"{point.full:g}" for point in points),
        "fixed_list": " ".join(f"{point.fixed:.6g}" for point in points),
        "vbb_list": " ".join(f"{point.vbb:.6g}" for point in points),
    }
    (folder / "deck.sp").write_text(fill(template, fields))
    return folder


def run_ngspice(folder, limit=SAFETY_LIMIT_S):
    ngspice = require_tool("ngspice")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            completed = subprocess.run(
                [ngspice, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                env=environment, timeout=limit)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{folder}: ngspice ran past the {limit} s safety limit") from None
    if completed.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {completed.returncode}; see ngspice.log")
    return time.monotonic() - started


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_all(folders, jobs=MAX_JOBS):
    """Run every deck, at most MAX_JOBS ngspice processes at a time, and return their CPU-seconds."""
    jobs = max(1, min(jobs, MAX_JOBS))

    def one(folder):
        seconds = run_ngspice(folder)
        print(f"  {folder.name} done in {seconds:.1f} s", flush=True)

    before = child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, folders))
    return child_cpu_seconds() - before


def parse_log(text, count, source="ngspice.log"):
    """Return one dict of reported figures for each point of a run."""
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise StudyError(f"{source}: ngspice reported {line.strip()!r}")
    blocks = []
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "point":
            current = {"point": value}
            continue
        if current is None or name not in REPORTED + ("end",):
            continue
        if name == "end":
            if value != current["point"]:
                raise StudyError(f"{source}: point {current['point']} ends as point {value}")
            blocks.append(current)
            current = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{source}: point {current['point']} has {name} = {value!r}") from None
        if not math.isfinite(number):
            raise StudyError(f"{source}: point {current['point']} has {name} = {value}")
        current[name] = number
    if len(blocks) != count:
        raise StudyError(f"{source}: {len(blocks)} complete points, expected {count}")
    for index, block in enumerate(blocks):
        if block["point"] != str(index):
            raise StudyError(f"{source}: point {block['point']} found where point {index} belongs")
        missing = [name for name in REPORTED if name not in block]
        if missing:
            raise StudyError(f"{source}: point {index} lacks {', '.join(missing)}")
    return blocks


def fundamental(path):
    """Peak 915 MHz phasor of the differential output current in the window, in mA."""
    # Use tone rather than phasors, whose phase is wrong when the window does not start on a
    # whole LO period.
    times, (current,) = spectrum.read_wrdata(path, 1)
    start = SETTLE_PERIODS / LO_HZ
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / LO_HZ
    return 1e3 * spectrum.tone(times, current, LO_HZ, start, stop)


def collect(folder, corner, points):
    folder = Path(folder)
    log = folder / "ngspice.log"
    if not log.is_file():
        raise StudyError(f"{log}: no such log")
    blocks = parse_log(log.read_text(errors="replace"), len(points), str(log))
    results = []
    for index, (point, block) in enumerate(zip(points, blocks)):
        results.append(Result(
            corner=corner, label=point.label, vcm=block["vcm"], vbb=block["vbb"],
            vx=block["vx"], vap=block["vap"], idd_ma=1e3 * block["idd"],
            tail_ma=1e3 * block["tail"], phasor_ma=fundamental(folder / f"wave_{index}.txt")))
    return results


def simulate(jobs_by_name, unit, netlist, runs=RUNS, jobs=MAX_JOBS):
    """Write, run and read a set of decks; jobs_by_name maps a run name to (corner, points)."""
    folders = {}
    for name, (corner, points) in jobs_by_name.items():
        folders[name] = write_run(Path(runs) / name, corner, points, unit, netlist)
    cpu = run_all(list(folders.values()), jobs)
    results = {name: collect(folders[name], corner, points)
               for name, (corner, points) in jobs_by_name.items()}
    return results, cpu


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


def plan(unit, corners, recorded_vcm=None):
    """Points of every run; the run count is one for each corner."""
    other = "full_scale" if unit.replica_state == "zero" else "zero"
    runs = {}
    for corner in corners:
        corner_setting(corner)
        points = []
        amplitudes = {0.0, unit.vbb_fs}
        if corner in SWEEP_CORNERS:
            points += [Point(0, 0, vcm, vbb) for vcm in VCM_GRID for vbb in VBB_GRID]
            amplitudes |= {vbb for vbb in VBB_GRID if vbb < unit.vbb_fs}
        points += [replica_point(unit, unit.replica_state, vbb, "replica") for vbb in sorted(amplitudes)]
        points += [Point(0, 0, R10_VCM, vbb, "fixed") for vbb in (0.0, unit.vbb_fs)]
        if recorded_vcm is not None:
            points += [Point(0, 0, recorded_vcm, vbb, "fixed_tt") for vbb in (0.0, unit.vbb_fs)]
        points += [replica_point(unit, other, vbb, "other_form") for vbb in (0.0, unit.vbb_fs)]
        runs[corner] = (corner, points)
    return runs


def pick(results, label, vbb):
    matches = [result for result in results if result.label == label and abs(result.vbb - vbb) < 1e-9]
    if len(matches) != 1:
        raise StudyError(f"expected one {label} point at vbb = {vbb}, found {len(matches)}")
    return matches[0]


def analyse(results, unit):
    """Figures of the study, in print order."""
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
        if corner not in SWEEP_CORNERS:
            continue
        sweep = [row for row in rows if row.label == "sweep"]
        level, spread = flattest_common_mode(sweep)
        nearest = min({row.vcm for row in sweep}, key=lambda value: abs(value - level))
        curve = sorted((row.vbb, row.gain) for row in sweep if row.vcm == nearest and row.vbb > 0)
        figures[f"vcm_flattest_{corner}"] = level
        figures[f"gain_spread_flattest_pct_{corner}"] = 100 * spread
        figures[f"vbb_flattest_{corner}"] = flattest(*zip(*curve))
        design = sorted((row for row in rows if row.label == "replica" and row.vbb > 0), key=lambda row: row.vbb)
        figures[f"gain_spread_pct_{corner}"] = 100 * gain_spread([row.gain for row in design])
    if "ss_hot" in results and "ff_cold" in results:
        hot, cold = results["ss_hot"], results["ff_cold"]
        for label in ("replica", "fixed", "fixed_tt", "other_form"):
            if not any(row.label == label for row in hot):
                continue
            fundamental = pick(hot, label, fs).fundamental_ma
            current = pick(cold, label, fs).idd_ma
            figures[f"{label}_fundamental_ss_hot_ma"] = fundamental
            figures[f"{label}_idd_ff_cold_ma"] = current
            figures[f"{label}_merit"] = fundamental / current
        figures["margin_fundamental_pct"] = 100 * (figures["replica_fundamental_ss_hot_ma"] / FUNDAMENTAL_MIN_MA - 1)
        figures["margin_idd_pct"] = 100 * (1 - figures["replica_idd_ff_cold_ma"] / STACK_IDD_MAX_MA)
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


def check_budgets(figures):
    """Fail when the committed sizes miss either unit budget with the replica's common mode."""
    missed = []
    fundamental = figures.get("replica_fundamental_ss_hot_ma")
    current = figures.get("replica_idd_ff_cold_ma")
    if fundamental is None or current is None:
        raise StudyError("the run gives no replica-biased figures at ss_hot and ff_cold")
    if not fundamental >= FUNDAMENTAL_MIN_MA:
        missed.append(f"fundamental at ss_hot {fundamental:.4g} mA is under {FUNDAMENTAL_MIN_MA} mA")
    if not current <= STACK_IDD_MAX_MA:
        missed.append(f"stack current at ff_cold {current:.4g} mA is over {STACK_IDD_MAX_MA} mA")
    if missed:
        raise StudyError("the unit sizes miss their budget: " + "; ".join(missed))


def override(unit, settings):
    """Copy of the sizing with NAME=VALUE settings applied."""
    types = {field.name: field.type for field in dataclasses.fields(unit)}
    changes = {}
    for setting in settings:
        name, _, text = setting.partition("=")
        if name not in types or not text:
            raise StudyError(f"cannot apply {setting!r}; settable fields: {', '.join(types)}")
        try:
            changes[name] = (types[name] if types[name] in (int, str) else float)(text)
        except ValueError:
            raise StudyError(f"cannot apply {setting!r}") from None
    return dataclasses.replace(unit, **changes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.studies.common_mode",
                                     description="Sweep the baseband common mode of one power-mixer stack.")
    parser.add_argument("--csv", required=True, help="where to write the sweep table")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--runs", default=str(RUNS), help="run folder")
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help="try other sizes than the committed ones")
    arguments = parser.parse_args(argv)
    try:

        # check the corners, tools and netlist
        for corner in arguments.corners:
            corner_setting(corner)
        unit = override(UNIT, arguments.set)
        pdk_root()
        require_tool("ngspice")
        netlist = ensure_netlist()
        check_netlist(netlist.read_text(), UNIT)
        recorded_vcm = PAIR_OPERATING_POINT.get("tt", {}).get("vcm_v")

        # resize a copy of the netlist when trying other sizes
        if unit != UNIT:
            trial = Path(arguments.runs) / "mixer_stack.spice"
            trial.parent.mkdir(parents=True, exist_ok=True)
            trial.write_text(resize_netlist(netlist.read_text(), unit))
            netlist, recorded_vcm = trial, None


        # run every corner
        runs = plan(unit, arguments.corners, recorded_vcm)
        count = sum(len(points) for _, points in runs.values())
        print(f"running {count} points in {len(runs)} ngspice runs, {min(arguments.jobs, MAX_JOBS)} at a time",
              flush=True)
        started = time.monotonic()
        results, cpu = simulate(runs, unit, netlist, runs=arguments.runs, jobs=arguments.jobs)
        elapsed = time.monotonic() - started

        # write the sweep and report the figures
        written = write_csv(arguments.csv, results)
        print(f"wrote {written} sweep rows to {arguments.csv}")
        figures = analyse(results, unit)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")

        # list the replica-biased curves behind the figures
        for corner, rows in results.items():
            for row in sorted((row for row in rows if row.label == "replica"), key=lambda row: row.vbb):
                print(f"replica {corner} vcm {row.vcm:.4f} vbb {row.vbb:.3f} vx {row.vx:.4f} "
                      f"idd {row.idd_ma:.4f} fundamental {row.fundamental_ma:.4f} gain {row.gain:.4f}")
        print(f"points = {count}")
        print(f"ngspice_cpu_s = {cpu:.1f}")
        print(f"elapsed_s = {elapsed:.1f}")
        if unit == UNIT:
            check_operating_points(figures)
            if set(arguments.corners) >= {"ss_hot", "ff_cold"}:
                check_budgets(figures)
    except (StudyError, spectrum.SpectrumError) as error:
        print(f"common_mode: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
