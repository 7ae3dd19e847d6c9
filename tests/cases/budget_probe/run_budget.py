#!/usr/bin/env python3
"""Array budget probe runner"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from comseg.spectrum import phasors, read_wrdata  # noqa: E402

WORK = ROOT / "build" / "work" / "budget"
LO = 915e6
PERIOD = 1.0 / LO
FULL_SCALE = 0.6
EDGE = 20e-12


@dataclass
class Segment:
    code: int
    vbb: float
    settle: int
    measure: int


@dataclass
class Run:
    name: str
    segments: list
    corner: str = "tt"
    temp: float = 27
    step: str = "2p"
    options: str = ""
    cnode: str = "0"
    seed: int = 1
    results: dict = field(default_factory=dict)

    @property
    def periods(self):
        return sum(segment.settle + segment.measure for segment in self.segments)

    @property
    def stop(self):
        return self.periods * PERIOD

    @property
    def end(self):
        # run past the last LO edge to avoid a breakpoint at the stop time
        return self.stop + 10e-12


def staircase(levels, starts):
    """PWL points that hold each level and ramp at each segment start."""
    points = [(0.0, levels[0])]

    # start each change 1 ps after the LO edge, because breakpoints that nearly
    # coincide are written by wrdata as two samples with one time stamp
    for level, start in zip(levels[1:], starts[1:]):
        points.append((start + 1e-12, points[-1][1]))
        points.append((start + 1e-12 + EDGE, level))
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def segment_starts(run):
    starts, time = [], 0.0
    for segment in run.segments:
        starts.append(time)
        time += (segment.settle + segment.measure) * PERIOD
    return starts


def write_deck(run, folder):
    starts = segment_starts(run)

    # seed through .options, because rndseed in .spiceinit does not reach agauss
    lines = [
        f"* comseg array budget probe {run.name}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {run.corner}",
        f".temp {run.temp}",
        f".param cnode={run.cnode}",
        f".options seed={run.seed}",
        f".include {HERE / 'array_budget.sp'}",
    ]
    if run.options:
        lines.append(f".options {run.options}")

    # drive the thermometer code, unit k on below the code
    for unit in range(16):
        levels = [1.8 if unit < segment.code else 0.0 for segment in run.segments]
        lines.append(f"VT{unit} t{unit} 0 pwl({staircase(levels, starts)})")

    # set the baseband around the replica common mode
    halves = [segment.vbb / 2 for segment in run.segments]
    lines.append(f"VBP bbp bbcm pwl({staircase(halves, starts)})")
    lines.append(f"VBN bbcm bbn pwl({staircase(halves, starts)})")

    # print times in full, because wrdata rounds close timepoints to one stamp
    lines += [
        ".control",
        "set numdgt=15",
        f"tran {run.step} {run.end:.9e}",
        "let vd = v(outp) - v(outn)",
        "let idd = -i(vdd)",
        "wrdata wave.txt vd idd",
        "rusage time totiter accept trantime",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def write_init(run, folder):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "spinit"
    text = kit.read_text()
    text += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def simulate(run):
    folder = WORK / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_init(run, folder)
    write_deck(run, folder)

    # take CPU time from this child alone so parallel runs do not mix
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0 or not (folder / "wave.txt").is_file():
        raise RuntimeError(f"{run.name}: ngspice failed, see {folder / 'run.log'}")

    run.results["cpu"] = usage.ru_utime + usage.ru_stime
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    run.results["analysis"] = float(match.group(1)) if match else math.nan
    match = re.search(r"Accepted timepoints = (\d+)", log_text)
    run.results["points"] = int(match.group(1)) if match else 0
    run.results["windows"] = measure(run, folder / "wave.txt")
    return run


def measure(run, wave):
    time, (differential, current) = read_wrdata(wave, columns=2)
    windows = []
    for segment, start in zip(run.segments, segment_starts(run)):
        begin = start + segment.settle * PERIOD
        fundamental = phasors(time, differential, LO, begin, segment.measure)[1]
        average = phasors(time, current, LO, begin, segment.measure, harmonics=(0,))[0].real
        windows.append({"amplitude": abs(fundamental), "idd_ma": average * 1e3})
    return windows


def pout_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 100) / 1e-3)


def dbc(amplitude, reference):
    return 20 * math.log10(amplitude / reference)


def report(run):
    result = run.results
    stop_ns = run.stop * 1e9
    print(f"{run.name}: {stop_ns:.2f} ns, cpu {result['cpu']:.1f} s, analysis {result['analysis']:.1f} s, "
          f"{result['points']} points, {result['analysis'] / stop_ns:.2f} s/ns", flush=True)
    for segment, window in zip(run.segments, result["windows"]):
        print(f"    code {segment.code:2d} vbb {segment.vbb:.2f} window {segment.settle}+{segment.measure}: "
              f"|vd1| {window['amplitude'] * 1e3:.4f} mV ({pout_dbm(window['amplitude']):.3f} dBm), "
              f"idd {window['idd_ma']:.4f} mA", flush=True)


def run_all(runs, jobs):
    print(f"running {len(runs)} simulations, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run in pool.map(simulate, runs):
            report(run)
    return {run.name: run for run in runs}


def full_scale(settle, measure):
    return [Segment(16, FULL_SCALE, settle, measure)]


def timing(arguments):
    variants = [
        ("t_2p_len2", full_scale(1, 1), dict(step="2p")),
        ("t_2p_len8", full_scale(2, 6), dict(step="2p")),
        ("t_5p_len8", full_scale(2, 6), dict(step="5p")),
        ("t_10p_len8", full_scale(2, 6), dict(step="10p")),
        ("t_20p_len8", full_scale(2, 6), dict(step="20p")),
        ("t_gear5p_len8", full_scale(2, 6), dict(step="5p", options="method=gear")),
        ("t_5p_cnode_len8", full_scale(2, 6), dict(step="5p", cnode="1f")),
        ("t_2p_cnode_len8", full_scale(2, 6), dict(step="2p", cnode="1f")),
    ]
    runs = [Run(name, segments, **settings) for name, segments, settings in variants]

    # time one run at a time so that no other job shares the core
    runs = run_all(runs, 1)
    short, long = runs["t_2p_len2"], runs["t_2p_len8"]
    rate = (long.results["cpu"] - short.results["cpu"]) / ((long.stop - short.stop) * 1e9)
    fixed = short.results["cpu"] - rate * short.stop * 1e9
    print(f"tran 2p: {rate:.2f} cpu-s/ns, fixed {fixed:.1f} cpu-s per run")
    reference = pout_dbm(long.results["windows"][0]["amplitude"])
    for name, run in runs.items():
        if name.endswith("len8"):
            window = run.results["windows"][0]
            print(f"{name}: {run.results['analysis'] / (run.stop * 1e9):.2f} analysis-s/ns, "
                  f"pout {pout_dbm(window['amplitude']) - reference:+.4f} dB from tran 2p")


def parse_form(text):
    settle, measure = text.split("p")
    return int(settle), int(measure)


def windows(arguments):
    forms = [parse_form(text) for text in arguments.forms]
    states = [state for state in [("fs", 16, FULL_SCALE), ("zero", 16, 0.0), ("off", 0, FULL_SCALE)]
              if state[0] in arguments.states]
    prefix = "w_" if arguments.corner == "tt" else f"w_{arguments.corner}_seed{arguments.seed}_"
    settings = dict(corner=arguments.corner, seed=arguments.seed, step=arguments.step)
    runs = [Run(f"{prefix}{state}_{settle}p{measure}", [Segment(code, vbb, settle, measure)], **settings)
            for state, code, vbb in states for settle, measure in forms]

    # the leakage bench shares one transient between its three windows
    for text in arguments.shared:
        form, _, step = text.partition(":")
        settle, measure = parse_form(form)
        step = step or arguments.step
        segments = [Segment(16, FULL_SCALE, settle, measure), Segment(0, FULL_SCALE, settle, measure),
                    Segment(16, 0.0, settle, measure)]
        runs.append(Run(f"{prefix}shared_{settle}p{measure}_tran{step}", segments, **dict(settings, step=step)))
    runs = run_all(runs, arguments.jobs)

    def window(name, index=0):
        return runs[name].results["windows"][index]

    table = {}
    for settle, measure in forms:
        tag = f"{settle}p{measure}"
        found = {state: window(f"{prefix}{state}_{tag}") for state, _, _ in states}
        row = table.setdefault(tag, {})
        if "fs" in found:
            row["pout_dbm"] = pout_dbm(found["fs"]["amplitude"])
            row["idd_ma"] = found["fs"]["idd_ma"]
            for state in ("zero", "off"):
                if state in found:
                    row[f"leak_{state}_dbc"] = dbc(found[state]["amplitude"], found["fs"]["amplitude"])

    # compare each form with the longest one
    longest = f"{forms[-1][0]}p{forms[-1][1]}"
    print("figure            window  value      long       error    margin   error/margin")
    for label, limit, sign in [("pout_dbm", -4, 1), ("idd_ma", 12, -1), ("leak_zero_dbc", -40, -1),
                               ("leak_off_dbc", -40, -1)]:
        if label not in table[longest]:
            continue
        long = table[longest][label]
        margin = sign * (long - limit)
        for tag in table:
            value = table[tag][label]
            error = value - long
            print(f"{label:16s}  {tag:6s}  {value:9.4f}  {long:9.4f}  {error:+8.4f}  {margin:7.3f}  "
                  f"{abs(error) / margin:.4f}")

    for name in runs:
        if "shared" not in name:
            continue
        fs, off, zero = runs[name].results["windows"]
        print(f"{name}: pout {pout_dbm(fs['amplitude']):.4f} dBm, idd {fs['idd_ma']:.4f} mA, "
              f"leak_off {dbc(off['amplitude'], fs['amplitude']):.3f} dBc, "
              f"leak_zero {dbc(zero['amplitude'], fs['amplitude']):.3f} dBc")


def steps(arguments):
    runs = [
        Run("s_8to9_1p1", [Segment(8, FULL_SCALE, 1, 1), Segment(9, FULL_SCALE, 1, 1)], step=arguments.step),
    ]
    settle, measure = parse_form(arguments.reference)
    for code in (8, 9):
        runs.append(Run(f"s_code{code}_{arguments.reference}", [Segment(code, FULL_SCALE, settle, measure)],
                        step=arguments.step))
    if arguments.sweep:
        runs.append(Run("s_sweep_1p1", [Segment(code, FULL_SCALE, 1, 1) for code in range(17)],
                        step=arguments.step))
    runs = run_all(runs, arguments.jobs)

    # take the unit from the long full-scale and all-off windows
    full = long_amplitude("w_fs_10p20")
    off = long_amplitude("w_off_10p20")
    unit = (full - off) / 16
    print(f"unit {unit * 1e3:.4f} mV from the long windows")
    stepped = runs["s_8to9_1p1"].results["windows"]
    for index, code in enumerate((8, 9)):
        long = runs[f"s_code{code}_{arguments.reference}"].results["windows"][0]["amplitude"]
        error = (stepped[index]["amplitude"] - long) / unit
        print(f"code {code}: stepped 1+1 {stepped[index]['amplitude'] * 1e3:.6f} mV, "
              f"steady {long * 1e3:.6f} mV, error {error:+.2e} unit")

    for name in ("s_sweep_1p1",):
        if name in runs:
            amplitudes = [window["amplitude"] for window in runs[name].results["windows"]]
            lsb = (amplitudes[16] - amplitudes[0]) / 16
            inl = [(amplitudes[code] - amplitudes[0]) / lsb - code for code in range(17)]
            dnl = [(amplitudes[code] - amplitudes[code - 1]) / lsb - 1 for code in range(1, 17)]
            print(f"{name}: inl {max(map(abs, inl)):.4f} unit, dnl {max(map(abs, dnl)):.4f} unit")
            print("    inl " + " ".join(f"{value:+.4f}" for value in inl))
            steady = {8: runs[f"s_code8_{arguments.reference}"].results["windows"][0]["amplitude"],
                      9: runs[f"s_code9_{arguments.reference}"].results["windows"][0]["amplitude"],
                      16: full, 0: off}
            for code, value in steady.items():
                print(f"    code {code:2d}: swept minus steady {(amplitudes[code] - value) / unit:+.2e} unit")


def long_amplitude(name):
    wave = WORK / name / "wave.txt"
    if not wave.is_file():
        raise RuntimeError(f"{name}: run the windows group first")
    return measure(Run(name, [Segment(0, 0.0, 10, 20)]), wave)[0]["amplitude"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("group", choices=["timing", "windows", "steps"])
    parser.add_argument("--step", default="2p", help="transient step, also the largest step")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--sweep", action="store_true", help="add the 0 to 16 code sweep")
    parser.add_argument("--reference", default="10p20", help="steady window for codes 8 and 9")
    parser.add_argument("--corner", default="tt", help="library section, tt_mm turns on mismatch")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed, passed as .options seed")
    parser.add_argument("--states", nargs="*", default=["fs", "zero", "off"])
    parser.add_argument("--forms", nargs="+", default=["1p1", "3p3", "10p20"],
                        help="settle and measured periods, longest last")
    parser.add_argument("--shared", nargs="*", default=["1p1", "1p1:2p", "3p3"],
                        help="shared leakage transients, with an optional step after a colon")
    arguments = parser.parse_args()
    {"timing": timing, "windows": windows, "steps": steps}[arguments.group](arguments)


if __name__ == "__main__":
    main()
