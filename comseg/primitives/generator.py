"""Shared generator steps"""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from comseg import declaration, draw, kit, magic


def publish(layout, name, out_dir, rings):
    """Write out_dir/NAME.gds and its ring declaration once the whole cell is drawn."""
    out_dir = Path(out_dir)
    with tempfile.TemporaryDirectory() as scratch:
        partial = Path(scratch) / f"{name}.gds"
        draw.write(layout, partial)
        out_dir.mkdir(parents=True, exist_ok=True)
        target = out_dir / f"{name}.gds"
        shutil.move(str(partial), target)
    declaration.write(target, name, rings)
    return target


def main(program, description, table, build, errors, argv=None):
    """Draw the named cells of table, or all of them; build(name, entry, out_dir) draws one."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="cell names; every cell when none is given")
    args = parser.parse_args(argv)
    names = args.cells or list(table)
    for name in names:
        if name not in table:
            print(f"{program}: unknown cell {name}; cells are {', '.join(table)}", file=sys.stderr)
            return 2
    for name in names:
        try:
            path = build(name, table[name], args.out)
        except (*errors, kit.KitError, magic.MagicError) as error:
            print(f"{program}: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{program}: wrote {path}")
    return 0
