"""Datasheet table of a sign-off run"""

import argparse
import csv
import glob
import math
import os
import re
import shlex
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Description", "Limit", "Value", "Where", "Unit", "Status", "Netlist", "Run"]
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")
INLINE = re.compile(r"([\\*`|]|_(?=_*(?!\w)))")
LEADING = re.compile(r"^(?:(?![+-]?\d|\\)[^\w\s]|(?:\d+|[A-Za-z]|[IVXLCDMivxlcdm]+)[.)](?:\s|$))")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    about: str
    unit: str | None
    minimum: float | None
    maximum: float | None
    stretch: bool


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Entry:
    spec: Spec
    binding: Value
    status: str
    figure: str


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def expand(text, variables, source):
    """An include path with $NAME and ${NAME} taken from [vars], then from the environment."""
    def replace(match):
        name = match.group(1) or match.group(2)
        if name in variables:
            return str(variables[name])
        if name in os.environ:
            return os.environ[name]
        raise DatasheetError(f"{source}: include {text!r} names ${name}, which is neither in [vars] nor set")
    return VARIABLE.sub(replace, text)


def merge(into, extra, source):
    """Add one file's keys to the others', as signoff does: tables join, arrays add up, nothing overrides."""
    for key, value in extra.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, source)
        else:
            raise DatasheetError(f"{source}: {key} is set in more than one file")


def load(path, variables=None, chain=()):
    """The configuration with every included file added, paths taken from the project's root."""
    resolved = Path(path).resolve()
    if resolved in chain:
        raise DatasheetError(f"{path}: includes itself")
    data = read_toml(path)
    variables = dict(data.get("vars", {})) if variables is None else variables

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise DatasheetError(f"{path}: include must be a path or a list of paths")

    merged = {}
    for pattern in includes:
        expanded = expand(pattern, variables, path)
        # glob, so that a path with * follows signoff and one without still has to exist
        found = sorted(glob.glob(expanded)) if glob.has_magic(expanded) else [expanded]
        if not found:
            raise DatasheetError(f"{path}: include {pattern!r} matches no file")
        for included in found:
            if not Path(included).is_file():
                raise DatasheetError(f"{path}: included file {included} does not exist "
                                     "(paths are taken from the project's root, the current folder)")
            merge(merged, load(included, variables, chain + (resolved,)), included)
    merge(merged, data, path)
    return merged


def limit(row, key, name):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"row {name}: {key} must be a finite number, not {value!r}")
    return value


def text_key(row, key, name, default):
    value = row.get(key, default)
    if value is not None and not isinstance(value, str):
        raise DatasheetError(f"row {name}: {key} must be text, not {value!r}")
    return value


def specs(config, source):
    rows = config.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise DatasheetError(f"{source}: spec must be an array of tables ([[spec]])")
    if not rows:
        raise DatasheetError(f"{source}: the configuration has no [[spec]] row")

    found = {}
    for index, row in enumerate(rows, 1):
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{source}: [[spec]] number {index} has no name")
        if name in found:
            raise DatasheetError(f"{source}: row {name} appears twice")
        minimum = limit(row, "min", name)
        maximum = limit(row, "max", name)
        if minimum is not None and maximum is not None and minimum > maximum:
            raise DatasheetError(f"row {name}: min {minimum} is above max {maximum}")
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            raise DatasheetError(f"row {name}: stretch must be true or false, not {stretch!r}")
        found[name] = Spec(name, " ".join(text_key(row, "about", name, "").split()),
                           text_key(row, "unit", name, None), minimum, maximum, stretch)
    return found


# values

def values(path):
    """Every line of a values file, in its order, each checked for its columns and a finite value."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle, strict=True)
            numbered = []
            for record in reader:
                numbered.append((reader.line_num, record))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such values file") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the values file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path}: cannot decode the values file ({error.reason})") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}, line {reader.line_num}: not a readable CSV line ({error})") from None

    if not numbered or [field.strip() for field in numbered[0][1]] != HEADER:
        raise DatasheetError(f"{path}: the first line must be the header {','.join(HEADER)}")

    found = []
    seen = {}
    for line, record in numbered[1:]:
        if not record:
            continue
        if len(record) != len(HEADER):
            raise DatasheetError(f"{path}, line {line}: {len(record)} columns, expected {len(HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in record)
        if not row or not where or not netlist:
            raise DatasheetError(f"{path}, line {line}: the row, where and netlist columns must not be empty")
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise DatasheetError(f"{path}, line {line}: the value {text!r} is not a finite number")
        if (row, where) in seen:
            raise DatasheetError(f"{path}, line {line}: row {row} at {where} already has line {seen[row, where]}")
        seen[row, where] = line
        found.append(Value(row, where, float(text), unit, netlist, line))
    return found


# judging

def judge(spec, value):
    if spec.minimum is None and spec.maximum is None:
        return "measured"
    inside = (spec.minimum is None or value >= spec.minimum) and (spec.maximum is None or value <= spec.maximum)
    return "met" if inside else "missed"


def margin(spec, value):
    """Distance inside the nearer limit, over that limit's size; negative when past it."""
    # a zero limit has no size of its own, so it is measured against the window instead
    span = spec.maximum - spec.minimum or 1.0
    low = (value - spec.minimum) / (abs(spec.minimum) or span)
    high = (spec.maximum - value) / (abs(spec.maximum) or span)
    return min(low, high)


def binding(spec, lines):
    """The line that decides the row: on ties, the first in the file."""
    if spec.minimum is not None and spec.maximum is not None:
        return min(lines, key=lambda line: margin(spec, line.value))
    if spec.minimum is not None:
        return min(lines, key=lambda line: line.value)
    return max(lines, key=lambda line: line.value)


def figure(spec, value):
    """The value to six significant digits, or more where six would round it across a limit."""
    for digits in range(6, 18):
        text = f"{value:.{digits}g}"
        if judge(spec, float(text)) == judge(spec, value):
            return text
    return repr(value)


def entries(table, lines, config_path, values_path):
    grouped = {name: [] for name in table}
    for line in lines:
        spec = table.get(line.row)
        if spec is None:
            raise DatasheetError(f"{values_path}, line {line.line}: row {line.row} is not in {config_path}")
        if spec.unit is not None and line.unit != spec.unit:
            raise DatasheetError(f"{values_path}, line {line.line}: row {line.row} is in {line.unit!r}, "
                                 f"but {config_path} gives {spec.unit!r}")
        grouped[line.row].append(line)

    found = []
    for name, spec in table.items():
        group = grouped[name]
        if not group:
            raise DatasheetError(f"row {name} has no line in {values_path}")
        # a row without a unit of its own takes the file's, which must then be one for every line
        units = sorted({line.unit for line in group})
        if len(units) > 1:
            raise DatasheetError(f"{values_path}: row {name} has lines in {' and '.join(map(repr, units))}")
        worst = binding(spec, group)
        status = judge(spec, worst.value)
        if spec.stretch:
            status += " (stretch)"
        found.append(Entry(spec, worst, status, figure(spec, worst.value)))
    return found


# table

def number(value):
    text = repr(value) if isinstance(value, float) else str(value)
    return text[:-2] if text.endswith(".0") else text


def limit_text(spec):
    parts = []
    if spec.minimum is not None:
        parts.append(f"at least {number(spec.minimum)}")
    if spec.maximum is not None:
        parts.append(f"at most {number(spec.maximum)}")
    return ", ".join(parts) or "none"


def cell(text):
    """Text that reStructuredText shows as written, with no inline markup or list marker."""
    text = INLINE.sub(r"\\\1", " ".join(text.split()))

    # escape a trailing "::", which would start a literal block
    if text.endswith("::"):
        text = text[:-1] + "\\:"

    # escape a first character that could open a list, field, comment, transition or doctest
    return "\\" + text if LEADING.match(text) else text


def table_text(title, entries_found, run, command):
    lines = [
        ".. Generated by comseg.datasheet from a sign-off run. To change it, run this command again:",
        f"   {command}",
        "",
        f".. list-table:: {cell(title)}",
        "   :header-rows: 1",
        "",
    ]
    rows = [COLUMNS]
    for entry in entries_found:
        rows.append([entry.spec.name, entry.spec.about, limit_text(entry.spec), entry.figure, entry.binding.where,
                     entry.binding.unit, entry.status, entry.binding.netlist, run])
    for row in rows:
        for index, text in enumerate(row):
            marker = "   * -" if index == 0 else "     -"
            escaped = cell(text)
            lines.append(f"{marker} {escaped}" if escaped else marker)
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write through a temporary file in the same folder, so that a failed write leaves no table."""
    folder = path.parent
    if not folder.is_dir():
        raise DatasheetError(f"{path}: no such folder {folder}")
    try:
        handle = tempfile.NamedTemporaryFile("w", dir=folder, prefix=f".{path.name}.", delete=False, encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot write the table ({error.strerror})") from None
    try:
        with handle:
            handle.write(text)
        os.replace(handle.name, path)
    except OSError as error:
        Path(handle.name).unlink(missing_ok=True)
        raise DatasheetError(f"{path}: cannot write the table ({error.strerror})") from None


# command line

class Arguments(argparse.ArgumentParser):
    # report bad arguments through the tool's own error line
    def error(self, message):
        raise DatasheetError(message)


def main(argv=None):
    parser = Arguments(prog="python3 -m comseg.datasheet",
                       description="Write the datasheet table of a sign-off run as a reStructuredText list-table.")
    parser.add_argument("config", help="sign-off configuration, for example signoff/mixer_unit.toml")
    parser.add_argument("values", help="the run's spec/values.csv")
    parser.add_argument("--run", required=True, help='the run that made the values, for example "signoff run at 1c7f2f3"')
    parser.add_argument("--out", required=True, help="the table to write")
    try:
        arguments = parser.parse_args(argv)
        run = " ".join(arguments.run.split())
        if not run:
            raise DatasheetError("--run is empty")

        # read the configuration
        print(f"reading {arguments.config}")
        config = load(arguments.config)
        table = specs(config, arguments.config)
        title = str(config.get("name") or Path(arguments.config).stem)

        # read and judge the values
        print(f"reading {arguments.values}")
        lines = values(arguments.values)
        found = entries(table, lines, arguments.config, arguments.values)
        for entry in found:
            print(f"{entry.spec.name}: {entry.status}, {entry.figure} {entry.binding.unit} at {entry.binding.where}")

        # write the table
        command = shlex.join(["python3", "-m", "comseg.datasheet", arguments.config, arguments.values,
                              "--run", run, "--out", arguments.out])
        out = Path(arguments.out)
        write(out, table_text(title, found, run, command))
    except DatasheetError as error:
        print(f"datasheet: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"wrote {len(found)} rows from {len(lines)} values to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
