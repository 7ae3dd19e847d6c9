"""Primitive-only hierarchy of a block"""

import argparse
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db

from comseg import kit

ROOT = Path(__file__).resolve().parents[2]
PRIMITIVES = ROOT / "signoff" / "primitives.toml"

# Every layer that the kit's KLayout LVS rules use to form or change a device, named as those
# rules name them. The conductors and cuts themselves (li, mcon, met1 to met5, via1 to via4,
# rdl, pad), their pins and labels and the boundary may be drawn at a block's level.
# pwell (64/44) is left out because the LVS rules never read it.
DEVICE_LAYERS = {name: kit.LAYERS[name]
                 for name in ("nwell", "diff", "tap", "poly", "licon", "nsdm", "psdm", "npc")}
DEVICE_LAYERS |= {
    # wells and substrate
    "dnwell": (64, 18), "pwell_res": (64, 13), "pwbm": (19, 44), "pwde": (124, 20),

    # diffusion and poly markers
    "diff_res": (65, 13), "diff_cut": (65, 14),
    "poly_res": (66, 13), "poly_cut": (66, 14), "poly_model": (66, 83),

    # threshold, oxide and resistor implants
    "lvtn": (125, 44), "hvtp": (78, 44), "hvtr": (18, 20), "ldntm": (11, 44), "tunm": (80, 20),
    "hvi": (75, 20), "uhvi": (74, 22), "ncm": (92, 44), "rpm": (86, 20), "urpm": (79, 20),

    # bipolar, diode and area markers
    "npnid": (82, 20), "pnpid": (82, 44), "diode": (81, 23), "areaid_ce": (81, 2),
    "areaid_ed": (81, 19), "areaid_en": (81, 57), "areaid_en20": (81, 58), "areaid_le": (81, 60),
    "areaid_po": (81, 81), "uhv_mos_1": (110, 14), "uhv_mos_2": (173, 0), "uhv_mos_3": (174, 0),

    # resistor, fuse and capacitor markers over the conductors
    "li_res": (67, 13), "li_cut": (67, 14), "met1_res": (68, 13), "met2_res": (69, 13),
    "met3_res": (70, 13), "met4_res": (71, 13), "met5_res": (72, 13),
    "met2_fuse": (69, 17), "met3_fuse": (70, 17), "met4_fuse": (71, 17),
    "capm": (89, 44), "capm2": (97, 44), "inductor": (82, 24), "vpp": (82, 64),
}
DEVICE_KEYS = set(DEVICE_LAYERS.values())
LAYER_NAMES = {key: name for name, key in (DEVICE_LAYERS | kit.LAYERS).items()}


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


def count_text(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def layer_name(key):
    number, datatype = key
    name = LAYER_NAMES.get(key)
    return f"{name} ({number}/{datatype})" if name else f"layer {number}/{datatype}"


def box_text(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}, {box.right:.3f}, {box.top:.3f}) um"


def read_layout(path, what):
    path = Path(path)
    if not path.is_file():
        raise HierarchyError(f"{what}: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HierarchyError(f"{what}: {path} cannot be read as GDS: {error}") from None
    return layout


def top_cell(layout, path, cell):
    """The layout's one top cell, which must carry the block's name."""
    tops = sorted(top.name for top in layout.top_cells())
    if not tops:
        raise HierarchyError(f"{path} holds no cell")
    if len(tops) > 1:
        raise HierarchyError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), expected {cell} alone")
    if tops[0] != cell:
        raise HierarchyError(f"{path} has the top cell {tops[0]}, expected {cell}")
    return layout.cell(cell)


def placed_cells(top, allowed):
    """Count of single instances and the placed cells by name; refuses anything else."""
    count = 0
    placed = {}
    strangers = Counter()
    for instance in top.each_inst():
        name = instance.cell.name
        count += instance.size()
        if name not in allowed:
            strangers[name] += instance.size()
            continue
        transformation = instance.cplx_trans
        if transformation.is_mag() or not transformation.is_ortho():
            raise HierarchyError(f"{top.name} places {name} with the transformation {transformation}, "
                                 "which changes its geometry")
        placed[name] = instance.cell
    if strangers:
        listed = ", ".join(f"{name} ({number})" for name, number in sorted(strangers.items()))
        raise HierarchyError(f"{top.name} places what is not a primitive: {listed}")
    if not count:
        raise HierarchyError(f"{top.name} holds no instance")
    return count, placed


def device_shapes(top):
    """Device layers drawn in the cell's own shapes."""
    layout = top.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        shapes = top.shapes(index)
        if key not in DEVICE_KEYS or shapes.is_empty():
            continue
        first = min((shape.bbox() for shape in shapes.each()), key=lambda box: (box.left, box.bottom))
        found.append(f"{top.name} draws {layer_name(key)} at its own level "
                     f"({count_text(shapes.size(), 'shape')}, first at {box_text(layout, first)})")
    return sorted(found)


def flat_geometry(cell, scale=1.0):
    """Polygons and labels of the cell and its subcells by layer, magnified by scale."""
    layout = cell.layout()
    magnification = db.ICplxTrans(scale)
    geometry = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).transformed(magnification)
        texts = db.Texts(cell.begin_shapes_rec(index)).transformed(magnification)
        labels = Counter((text.string, text.x, text.y) for text in texts.each())
        if not region.is_empty() or labels:
            geometry[(info.layer, info.datatype)] = (region, labels)
    return geometry


def differences(placed, own):
    """Layers on which the placed cell and the primitive's own cell differ, with where."""
    scale = own.layout().dbu / placed.layout().dbu
    mine = flat_geometry(placed)
    theirs = flat_geometry(own, scale)
    empty = (db.Region(), Counter())
    found = []
    for key in sorted(set(mine) | set(theirs)):
        region, labels = mine.get(key, empty)
        own_region, own_labels = theirs.get(key, empty)
        xor = region ^ own_region
        if not xor.is_empty():
            first = min((polygon.bbox() for polygon in xor.each()), key=lambda box: (box.left, box.bottom))
            found.append(f"{layer_name(key)}, first at {box_text(placed.layout(), first)}")
        elif labels != own_labels:
            string, x, y = next(iter((labels - own_labels) + (own_labels - labels)))
            found.append(f"{layer_name(key)}, label {string!r} at "
                         f"({x * placed.layout().dbu:.3f}, {y * placed.layout().dbu:.3f}) um")
    return found


def check_layout(gds_path, cell, allowed, primitive_dir=None):
    """Fail unless the block's cell places only unchanged primitives and draws no device layer.

    Returns the line that the command prints.
    """
    gds_path = Path(gds_path)
    primitive_dir = Path(primitive_dir) if primitive_dir is not None else gds_path.parent
    layout = read_layout(gds_path, f"the layout of {cell}")
    top = top_cell(layout, gds_path, cell)

    # only primitive cells, each placed at its own scale
    count, placed = placed_cells(top, allowed)

    # no device layer in the block's own shapes
    drawn = device_shapes(top)
    if drawn:
        raise HierarchyError("; ".join(drawn))

    # each placed cell flattens to its primitive's own layout
    changed = []
    for name in sorted(placed):
        own_layout = read_layout(primitive_dir / f"{name}.gds", f"the layout of primitive {name}")
        own = own_layout.cell(name)
        if own is None:
            raise HierarchyError(f"{primitive_dir / f'{name}.gds'} holds no cell {name}")
        found = differences(placed[name], own)
        if found:
            more = f" (and {count_text(len(found) - 1, 'other layer')})" if len(found) > 1 else ""
            changed.append(f"{name} differs from its own layout on {found[0]}{more}")
    if changed:
        raise HierarchyError("; ".join(changed))

    return (f"{cell}: {count_text(count, 'instance')} in the layout, "
            "all primitive cells equal to their own layouts, no device layer at its own level")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.checks.hierarchy",
                                     description="Check that a block instantiates only primitive cells.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--layout", metavar="GDS", help="also check the block's layout")
    parser.add_argument("--primitives", metavar="DIR",
                        help="folder of the primitives' own layouts (default: the folder of GDS)")
    arguments = parser.parse_args(argv)
    if arguments.primitives and not arguments.layout:
        parser.error("--primitives needs --layout")
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise HierarchyError(f"{path}: no such netlist")
        allowed = primitive_cells()
        found = check(path.read_text(), arguments.cell, allowed)
        netlist_count = count_text(len(found), "instance")
        print(f"{arguments.cell}: {netlist_count} in the netlist, all of primitive cells")
        if arguments.layout:
            print(check_layout(arguments.layout, arguments.cell, allowed, arguments.primitives))
    except HierarchyError as error:
        print(f"hierarchy: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
