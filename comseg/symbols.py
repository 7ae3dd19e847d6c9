"""xschem symbols of the primitives"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "xschem"
PITCH = 20
HALF_WIDTH = 80
PIN = re.compile(r"^C \{iopin\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=([A-Za-z0-9_]+)\}", re.MULTILINE)


class SymbolError(ValueError):
    pass


def ports(schematic):
    """Port names of a schematic, in the order of its iopins."""
    path = Path(schematic)
    if not path.is_file():
        raise SymbolError(f"{path}: no such schematic")
    names = PIN.findall(path.read_text())
    if not names:
        raise SymbolError(f"{path}: no iopin found")
    if len(set(names)) != len(names):
        raise SymbolError(f"{path}: a port appears twice in {names}")
    return names


def symbol(cell, names):
    """Text of a box symbol with every port on its left side, in netlist order."""
    height = PITCH * (len(names) + 1)
    top = -height // 2
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'generated="python3 -m comseg.symbols {cell}, from the iopins of {cell}.sch"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-HALF_WIDTH} {top} {HALF_WIDTH} {top} {{}}",
        f"L 4 {-HALF_WIDTH} {top + height} {HALF_WIDTH} {top + height} {{}}",
        f"L 4 {-HALF_WIDTH} {top} {-HALF_WIDTH} {top + height} {{}}",
        f"L 4 {HALF_WIDTH} {top} {HALF_WIDTH} {top + height} {{}}",
    ]
    for index, name in enumerate(names):
        y = top + PITCH * (index + 1)
        x = -HALF_WIDTH - PITCH
        lines.append(f"L 7 {x} {y} {-HALF_WIDTH} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        lines.append(f"T {{{name}}} {-HALF_WIDTH + 5} {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-HALF_WIDTH} {top - 30} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH} {top - 15} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(cell, folder=FOLDER):
    folder = Path(folder)
    path = folder / f"{cell}.sym"
    path.write_text(symbol(cell, ports(folder / f"{cell}.sch")))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.symbols",
                                     description="Write the xschem symbol of each cell from its schematic's iopins.")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            print(f"wrote {write(cell).relative_to(ROOT)}")
    except SymbolError as error:
        print(f"symbols: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
