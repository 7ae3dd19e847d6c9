"""Every figure of two sign-off runs side by side, each held to the tolerance of a change that must keep it

A change that only alters how the figures are simulated (a time step, a solver option, a shorter
deck) must leave every figure where it was. This reads the spec/values.csv of a run before the
change and one after it, pairs every row at every corner and sample, and writes a
reStructuredText table with the move of each against its tolerance. A row or a corner that only
one run has is refused, and so is a figure that moved further than its tolerance: the table is
still written, and the command exits 1. The tolerances are those of the unit's sign-off time
repair (Verification run time, Unit sign-off time).
"""

import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from comseg import datasheet

# how far a figure may move: a current that a row judges by 0.5 %, the start-up time by 0.05 ns,
# IMD3 by 0.5 dB, a leakage level by 1 dB, or 3 dB where both runs are more than 20 dB inside its
# bar, and any other figure by 1 dB, as a difference where it is in dB and as a ratio otherwise
FAR_INSIDE_DB = 20


class ComparisonError(ValueError):
    pass


@dataclass(frozen=True)
class Tolerance:
    kind: str       # "percent", "difference", "level" or "ratio"
    amount: float
    far: float = 0  # a level's tolerance where both runs are more than FAR_INSIDE_DB inside the bar

    def moved(self, before, after):
        """The move from before to after in this tolerance's unit, always positive."""
        if self.kind == "percent":
            if before == 0:
                raise ComparisonError(f"a move in percent needs a figure other than zero before, not {before}")
            return abs(after / before - 1) * 100
        if self.kind in ("difference", "level"):
            return abs(after - before)
        if self.kind == "ratio":
            if not (before > 0 and after > 0):
                raise ComparisonError(f"{before} and {after} have no ratio in dB")
            return abs(20 * math.log10(after / before))
        raise ComparisonError(f"unknown tolerance kind {self.kind!r}")

    def allowed(self, before, after, bar=None):
        """The move allowed between these two values; bar is the row's max, for a level."""
        if self.kind == "level" and bar is not None and min(bar - before, bar - after) > FAR_INSIDE_DB:
            return self.far
        return self.amount

    def unit(self, figure_unit):
        return {"percent": "%", "level": "dB", "ratio": "dB"}.get(self.kind, figure_unit or "")


LEVEL = Tolerance("level", 1.0, far=3.0)
ROW_TOLERANCES = {
    "fund_fs": Tolerance("percent", 0.5),
    "idd_fs": Tolerance("percent", 0.5),
    "startup": Tolerance("difference", 0.05),
    "imd3": Tolerance("difference", 0.5),
    "feedthrough": LEVEL,
    "leak_zero": LEVEL,
    "leak_zero_mc": LEVEL,
}


def tolerance(row, unit):
    """The tolerance of a row: its own, or 1 dB for any other figure."""
    if row in ROW_TOLERANCES:
        return ROW_TOLERANCES[row]
    if unit and unit.lower().startswith("db"):
        return Tolerance("difference", 1.0)
    return Tolerance("ratio", 1.0)


@dataclass(frozen=True)
class Pair:
    row: str
    where: str
    unit: str
    before: float
    after: float
    moved: float
    allowed: float
    moved_unit: str

    @property
    def holds(self):
        return self.moved <= self.allowed


def pairs(table, before, after, before_path, after_path):
    """Every row at every corner and sample of both runs, in the order of the run before."""
    keyed = []
    for lines, path in ((before, before_path), (after, after_path)):
        found = {(line.row, line.where): line for line in lines}
        unknown = sorted({line.row for line in lines} - set(table))
        if unknown:
            raise ComparisonError(f"{path}: rows that the configuration does not have: {', '.join(unknown)}")
        keyed.append(found)
    only_before = [key for key in keyed[0] if key not in keyed[1]]
    only_after = [key for key in keyed[1] if key not in keyed[0]]
    for only, path in ((only_before, after_path), (only_after, before_path)):
        if only:
            listed = ", ".join(f"{row} at {where}" for row, where in only[:5])
            raise ComparisonError(f"{path} lacks {len(only)} value{'s' * (len(only) > 1)} that the other run has: {listed}")
    if not keyed[0]:
        raise ComparisonError(f"{before_path} holds no value")

    result = []
    for key, first in keyed[0].items():
        second = keyed[1][key]
        if first.unit != second.unit:
            raise ComparisonError(f"row {first.row} at {first.where} is in {first.unit} before and {second.unit} after")
        spec = table[first.row]
        rule = tolerance(first.row, first.unit)
        moved = rule.moved(first.value, second.value)
        result.append(Pair(first.row, first.where, first.unit, first.value, second.value, moved,
                           rule.allowed(first.value, second.value, spec.maximum), rule.unit(first.unit)))
    return result


def page_text(title, found, before_run, after_run, command):
    """A reStructuredText fragment, to be included in a page: the command, a count and the table."""
    lines = [".. Generated by comseg.run_comparison from two sign-off runs. To change it, run this command again:",
             f"   {command}", "",
             datasheet.cell(f"{sum(pair.holds for pair in found)} of {len(found)} figures held between the run before, "
                            f"{before_run}, and the run after, {after_run}."), "",
             f".. list-table:: {datasheet.cell(title)}", "   :header-rows: 1", ""]
    header = ["Row", "Where", "Unit", "Before", "After", "Moved", "Allowed", "Held"]
    for pair in [None, *found]:
        cells = header if pair is None else [
            pair.row, pair.where, pair.unit, f"{pair.before:.6g}", f"{pair.after:.6g}",
            f"{pair.moved:.3g} {pair.moved_unit}".strip(), f"{pair.allowed:g} {pair.moved_unit}".strip(),
            "yes" if pair.holds else "no"]
        for column, text in enumerate(cells):
            escaped = datasheet.cell(text)
            marker = "   * -" if column == 0 else "     -"
            lines.append(f"{marker} {escaped}" if escaped else marker)
    return "\n".join(lines) + "\n"


def main(argv=None):
    # the datasheet's parser, which reports bad arguments through the error line below
    parser = datasheet.Arguments(prog="python3 -m comseg.run_comparison",
                       description="Compare every figure of two sign-off runs of one configuration.")
    parser.add_argument("config", help="sign-off configuration, for example signoff/mixer_unit.toml")
    parser.add_argument("before", help="spec/values.csv of the run before the change")
    parser.add_argument("after", help="spec/values.csv of the run after it")
    parser.add_argument("--before-run", required=True, help='the run before, for example "signoff run at ab70c96"')
    parser.add_argument("--after-run", required=True, help="the run after")
    parser.add_argument("--title", required=True, help="the table's title")
    parser.add_argument("--out", required=True, help="the table to write, a fragment for an include directive")
    try:
        arguments = parser.parse_args(argv)
        runs = [" ".join(text.split()) for text in (arguments.before_run, arguments.after_run, arguments.title)]
        if not all(runs):
            raise ComparisonError("--before-run, --after-run and --title must not be empty")
        config = datasheet.load(arguments.config)
        table = datasheet.specs(config, arguments.config)
        found = pairs(table, datasheet.values(arguments.before), datasheet.values(arguments.after),
                      arguments.before, arguments.after)
        command = shlex.join(["python3", "-m", "comseg.run_comparison", arguments.config, arguments.before,
                              arguments.after, "--before-run", runs[0], "--after-run", runs[1], "--title", runs[2],
                              "--out", arguments.out])
        datasheet.write(Path(arguments.out), page_text(runs[2], found, runs[0], runs[1], command))
    except (ComparisonError, datasheet.DatasheetError) as error:
        print(f"run_comparison: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    moved = [pair for pair in found if not pair.holds]
    for pair in moved:
        print(f"{pair.row} at {pair.where} moved {pair.moved:.3g} {pair.moved_unit}, more than {pair.allowed:g}",
              file=sys.stderr)
    print(f"wrote {len(found)} figures to {arguments.out}; {len(moved)} moved more than allowed")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
