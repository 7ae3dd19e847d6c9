"""Primitive-only hierarchy of a block netlist"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PRIMITIVES = ROOT / "signoff" / "primitives.toml"


class HierarchyError(ValueError):
    pass


def primitive_cells(config=PRIMITIVES):
    """Cell names that the primitives sign-off lists."""
    path = Path(config)
    if not path.is_file():
        raise HierarchyError(f"{path}: no such configuration")
    cells = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not cells:
        raise HierarchyError(f"{path}: no [library] cells")
    return set(cells)


def instances(text, cell):
    """(instance, subcircuit) of every line of one .subckt in a SPICE netlist."""
    if "IS MISSING" in text:
        raise HierarchyError("the netlist names a symbol that xschem could not find")

    # join continuation lines, then find the cell
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if body is not None:
                raise HierarchyError(f".subckt {cell} appears twice")
            body = []
        elif keyword == ".ends" and body is not None and not isinstance(body, tuple):
            body = tuple(body)
        elif isinstance(body, list):
            body.append(fields)
    if body is None:
        raise HierarchyError(f"the netlist has no .subckt {cell}")
    if isinstance(body, list):
        raise HierarchyError(f".subckt {cell} has no .ends")

    # every line must be a subcircuit call
    found = []
    for fields in body:
        name = fields[0]
        if name.startswith("."):
            raise HierarchyError(f"{cell} holds the control line {' '.join(fields)!r}")
        if not name.upper().startswith("X"):
            raise HierarchyError(f"{cell} holds the element {name}, which is no subcircuit call")
        calls = [field for field in fields[1:] if "=" not in field]
        if not calls:
            raise HierarchyError(f"cannot read the subcircuit of {name}")
        found.append((name, calls[-1]))
    if not found:
        raise HierarchyError(f"{cell} holds no instance")
    return found


def check(text, cell, allowed):
    """Fail unless every instance at the cell's own level is one of the allowed cells."""
    found = instances(text, cell)
    strangers = [f"{name} ({subcircuit})" for name, subcircuit in found if subcircuit not in allowed]
    if strangers:
        raise HierarchyError(f"{cell} holds what is not a primitive: {', '.join(strangers)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.checks.hierarchy",
                                     description="Check that a block's netlist instantiates only primitive cells.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise HierarchyError(f"{path}: no such netlist")
        found = check(path.read_text(), arguments.cell, primitive_cells())
    except HierarchyError as error:
        print(f"hierarchy: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell}: {len(found)} instances, all of primitive cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
