"""ngspice runs of the common-mode study"""

import math
import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from comseg import spectrum
from comseg.studies.common_mode import ROOT, StudyError, corner_setting, pdk_root, require_tool

DECK = ROOT / "benches" / "common_mode.sp"
UNIT_DECK = ROOT / "benches" / "common_mode_unit.sp"
RUNS = ROOT / "build" / "studies" / "common_mode_runs"

# the kit's least nfet_01v8 width, under which ngspice finds no model bin
NFET_LEAST_W = 0.42

LO_HZ = 915e6
SETTLE_PERIODS = 4
WINDOW_PERIODS = 2
MAX_JOBS = 4
SAFETY_LIMIT_S = 900

REPORTED = ("vcm", "vbb", "idd", "vx", "vap", "tail")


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


def replica_widths(unit):
    """Switch width and length and pair width of the ideal full-scale copy that the bias cell's form is compared with.

    A switch narrower than the kit's least width keeps its W/L at that width and a longer gate.
    """
    if unit.replica_state != "zero":
        raise StudyError(f"the bias cell copies the zero-baseband state, not {unit.replica_state!r}")
    width, length = unit.switch_w / unit.switch_ratio, unit.switch_l
    if width < NFET_LEAST_W:
        width, length = NFET_LEAST_W, unit.switch_l * NFET_LEAST_W / width
    return {"full": (width, length, unit.pair_side_w / unit.pair_ratio)}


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


def write_run(folder, corner, points, unit, netlist, template=None, extra_fields=None):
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
        "iref_ua": f"{unit.iref_ua:g}",
        "full_switch_w": f"{widths['full'][0]:.4g}",
        "full_switch_l": f"{widths['full'][1]:.4g}",
        "full_pair_w": f"{widths['full'][2]:.4g}",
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
        **(extra_fields or {}),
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


def simulate(jobs_by_name, unit, netlists, runs=RUNS, jobs=MAX_JOBS, decks=None):
    """Write, run and read a set of decks and gather the results of each corner.

    jobs_by_name maps a run name to (corner, points, stage), and netlists maps each stage to its netlist.
    decks maps a stage that does not use the stack's deck to its template and the fields that only it has.
    """
    decks = decks or {}
    folders = {}
    for name, (corner, points, stage) in jobs_by_name.items():
        if stage not in netlists:
            raise StudyError(f"run {name} asks for the {stage} netlist, which the study has not written")
        template, fields = decks.get(stage, (None, None))
        folders[name] = write_run(Path(runs) / name, corner, points, unit, netlists[stage], template, fields)
    cpu = run_all(list(folders.values()), jobs)
    results = {}
    for name, (corner, points, _) in jobs_by_name.items():
        results.setdefault(corner, []).extend(collect(folders[name], corner, points))
    return results, cpu
