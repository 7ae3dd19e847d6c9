"""Shared generator steps"""

import argparse
import math
import numbers
import shutil
import sys
import tempfile
from pathlib import Path

from comseg import declaration, draw, kit, magic


def check_size(device, width, length, error, where=""):
    """Raise error unless the device is the kit's and width and length are numbers it can draw."""
    prefix = f"{where}: " if where else ""
    try:
        kit.check_device(device)
    except kit.KitError as fault:
        raise error(f"{prefix}{fault}") from None
    for what, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise error(f"{prefix}{what} {value!r} is not a number of um")
    width_min, length_min = kit.device_limits(device)
    if width < width_min - 1e-9:
        raise error(f"{prefix}width {width} um is under the kit's minimum of {width_min} um")
    if length < length_min - 1e-9:
        raise error(f"{prefix}length {length} um is under the kit's minimum of {length_min} um")
    if abs(draw.snap(width) - width) > 1e-9 or abs(draw.snap(length) - length) > 1e-9:
        raise error(f"{prefix}width and length must lie on the 5 nm grid")


def draw_fingers(name, device, width, length, fingers, device_name):
    """A new layout whose cell name holds one multi-finger device from Magic, in a child cell device_name."""
    with tempfile.TemporaryDirectory() as scratch:
        device_gds = magic.draw_device(name, device, width, length, fingers, Path(scratch) / "device.gds")
        layout = draw.new_layout()
        layout.read(str(device_gds))
    top = layout.cell(name)
    children = [layout.cell(index) for index in top.each_child_cell()]
    if len(children) != 1:
        raise magic.MagicError(f"magic drew {len(children)} device cells for {name}, expected one")
    children[0].name = device_name
    return layout, top


def finger_metal(top, finger_w):
    """Magic's diffusion, its met1 strips (left to right) and its met1 gate pads outside the diffusion."""
    diffusion = draw.boxes(top, "diff")
    if len(diffusion) != 1:
        raise magic.MagicError(f"magic drew {len(diffusion)} diffusion regions, expected one")
    diff = diffusion[0]
    metal = draw.boxes(top, "met1")
    strips = sorted((box for box in metal if box.height() > 0.8 * finger_w), key=lambda box: box.left)
    pads = sorted((box for box in metal if box.bottom > diff.top or box.top < diff.bottom),
                  key=lambda box: box.left)
    return diff, strips, pads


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
