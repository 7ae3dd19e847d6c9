"""Common-mode study command line"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from comseg import spectrum
from comseg.sizing import PAIR_OPERATING_POINT, UNIT
from comseg.studies.common_mode import CORNERS, StudyError, corner_setting, pdk_root, require_tool
from comseg.studies.common_mode.analysis import (
    NOR_DRIVERS_UA, STACK_IDD_MAX_MA, UNIT_IDD_MAX_MA, analyse, binding, check_budgets, check_operating_points, plan,
    write_csv)
from comseg.studies.common_mode.netlists import (
    EXTRACTED_CELLS, check_netlist, compose, ensure_netlist, extract, extract_unit, unit_instance, unit_netlist)
from comseg.studies.common_mode.runs import MAX_JOBS, RUNS, UNIT_DECK, simulate
from comseg.studies.common_mode.views import VIEWS, WIRINGS, contact_ohms, contact_view, resize_replica, rewire

# fields that a trial may set; the unit's device sizes are drawn in the primitives
TRIAL_FIELDS = ("vbb_fs", "iref_ua", "replica_copies", "replica_finger_w")


def override(unit, settings):
    """Copy of the sizing with NAME=VALUE settings applied."""
    types = {field.name: field.type for field in dataclasses.fields(unit) if field.name in TRIAL_FIELDS}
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
    parser.add_argument("--csv", help="where to write the sweep table; needed unless --no-sweep")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--runs", default=str(RUNS), help="run folder")
    parser.add_argument("--schematic", action="store_true",
                        help="use the primitives' schematics instead of their extracted netlists")
    parser.add_argument("--extract", nargs="+", default=list(EXTRACTED_CELLS), metavar="CELL",
                        help="primitives whose extracted netlists replace their schematics")
    parser.add_argument("--wiring", default="crossed", choices=sorted(WIRINGS),
                        help="gate A of the pair on x2 on BBN (crossed, as drawn) or on BBP (same)")
    parser.add_argument("--view", default="magic", choices=VIEWS,
                        help="LO switch terminals as Magic extracts them, or each set to its contacts in parallel")
    parser.add_argument("--unit-extracted", action="store_true",
                        help="run the extracted mixer_unit, NOR drivers included, in place of the stack, "
                             "at the design point alone")
    parser.add_argument("--no-sweep", action="store_true",
                        help="leave out the fixed common-mode sweep, for quick trials")
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help=f"try other values of {', '.join(TRIAL_FIELDS)}")
    arguments = parser.parse_args(argv)
    if arguments.unit_extracted and not arguments.no_sweep:
        parser.error("--unit-extracted runs the design point alone; give --no-sweep")
    if arguments.unit_extracted and arguments.wiring != "crossed":
        parser.error("--wiring changes the stack; the extracted unit is wired as drawn")
    if not arguments.no_sweep and not arguments.csv:
        parser.error("--csv is needed unless --no-sweep is given")
    try:

        # check the corners, tools and netlists
        for corner in arguments.corners:
            corner_setting(corner)
        unit = override(UNIT, arguments.set)
        pdk_root()
        require_tool("ngspice")
        texts = {str(path): path.read_text() for path in (ensure_netlist("mixer_stack"), ensure_netlist("mixer_bias"))}
        schematic = compose(texts)
        check_netlist(schematic, UNIT)
        recorded_vcm = PAIR_OPERATING_POINT.get("tt", {}).get("vcm_v")

        # write the design netlist with the extracted primitives, or the bias cell's beside the extracted
        # unit, and the sweep netlist without
        netlists = {}
        decks = {}
        logs = Path(arguments.runs) / "extract"
        cells = list(arguments.extract)
        if unit.replica_finger_w != UNIT.replica_finger_w and "diff_pair_r" in cells:
            cells.remove("diff_pair_r")
            print("the trial's replica pair is not drawn, so diff_pair_r runs as its schematic", flush=True)
        stages = {"design": None if arguments.schematic else extract(cells, out=logs), "sweep": None}
        ohms = contact_ohms() if arguments.view == "contacts" else None
        if arguments.unit_extracted:
            block = extract_unit(out=logs)
            stages.pop("sweep")
            decks["design"] = (UNIT_DECK.read_text(), {"unit_instance": unit_instance(block)})
        for stage, extracted in stages.items():
            if arguments.unit_extracted:
                text = unit_netlist(texts, extracted, block)
            else:
                text = rewire(compose(texts, extracted), arguments.wiring)
            if unit != UNIT:
                text = resize_replica(text, unit)
            if ohms is not None and extracted is not None:
                text, count = contact_view(text, unit, ohms)
                print(f"{stage}: {count} LO switch terminals set to the contact estimate, {ohms:.4g} ohm", flush=True)
            netlists[stage] = Path(arguments.runs) / f"{stage}.spice"
            netlists[stage].parent.mkdir(parents=True, exist_ok=True)
            netlists[stage].write_text(text)
        if unit != UNIT:
            recorded_vcm = None
        committed = (unit == UNIT and not arguments.schematic and arguments.wiring == "crossed"
                     and set(arguments.extract) == set(EXTRACTED_CELLS) and arguments.view == "magic"
                     and not arguments.unit_extracted)
        if arguments.unit_extracted:
            print(f"the extracted mixer_unit stands in for the stack; its idd includes the NOR drivers and "
                  f"the enable inverter, about {NOR_DRIVERS_UA} uA, which the stack's idd leaves out", flush=True)

        # run every corner
        runs = plan(unit, arguments.corners, recorded_vcm, sweep=not arguments.no_sweep,
                    comparisons=not arguments.unit_extracted)
        count = sum(len(points) for _, points, _ in runs.values())
        print(f"running {count} points in {len(runs)} ngspice runs, {min(arguments.jobs, MAX_JOBS)} at a time",
              flush=True)
        started = time.monotonic()
        results, cpu = simulate(runs, unit, netlists, runs=arguments.runs, jobs=arguments.jobs, decks=decks)
        elapsed = time.monotonic() - started

        # write the sweep and report the figures
        if arguments.csv:
            written = write_csv(arguments.csv, results)
            print(f"wrote {written} sweep rows to {arguments.csv}")
        figures = analyse(results, unit, UNIT_IDD_MAX_MA if arguments.unit_extracted else STACK_IDD_MAX_MA)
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
        current = "greatest stack current"
        if arguments.unit_extracted:
            current = "greatest unit current, NOR drivers included"
        for name, words in (("fundamental", "least fundamental"), ("idd", current)):
            corner, value = binding(figures, name)
            print(f"{words} at {corner}: {value:.4g} mA")
        if committed:
            check_operating_points(figures)
            if set(arguments.corners) == set(CORNERS):
                check_budgets(figures)
        drawn = unit == UNIT and not arguments.schematic and set(arguments.extract) == set(EXTRACTED_CELLS)
        if drawn and arguments.unit_extracted and set(arguments.corners) == set(CORNERS):
            check_budgets(figures, UNIT_IDD_MAX_MA, "unit current")
    except (StudyError, spectrum.SpectrumError) as error:
        print(f"common_mode: error: {error}", file=sys.stderr)
        return 1
    return 0
