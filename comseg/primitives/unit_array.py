"""Common-centroid unit array"""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

from comseg import declaration, draw, kit
from comseg.primitives import generator, guard_ring

DEVICE = "sky130_fd_pr__nfet_01v8"
PORTS = ("D", "G", "VSS")
BOUNDARY = kit.LAYERS["boundary"]


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """One unit of the array: its code (0 first) and its site, counted from the lower left."""

    code: int
    column: int
    row: int
    x: float
    y: float


@dataclass(frozen=True)
class ArraySize:
    name: str
    columns: int
    rows: int
    dummy_ring: bool
    finger_w: float = 1.0
    length: float = 0.5
    fingers: int = 2
    device: str = DEVICE


def sizes():
    """The three drawn sizes, each of the same small matched NMOS unit."""
    table = (
        ArraySize("unit_array_2x2", 2, 2, False),
        ArraySize("unit_array_4x4", 4, 4, False),
        ArraySize("unit_array_2x8", 8, 2, True),
    )
    return {size.name: size for size in table}


def _grid(columns, rows):
    for value, what in ((columns, "columns"), (rows, "rows")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ArrayError(f"the array needs a whole number of {what} of one or more, not {value!r}")


def centroid_order(columns, rows):
    """Sites (column, row) in an order whose every prefix keeps its centroid near the array centre.

    Sites are taken nearest the centre first, and each is followed by its mirror image through the
    centre, so every even prefix is centred exactly.
    """
    _grid(columns, rows)
    middle_x = (columns - 1) / 2
    middle_y = (rows - 1) / 2

    def offset(site):
        return site[0] - middle_x, site[1] - middle_y

    def rank(site):
        dx, dy = offset(site)
        # counter-clockwise from the lower left, so the first two pairs cross each other
        return (dx * dx + dy * dy, math.atan2(-dy, -dx) % (2 * math.pi))

    order = []
    taken = set()
    for site in sorted(((column, row) for row in range(rows) for column in range(columns)), key=rank):
        if site in taken:
            continue
        mirror = (columns - 1 - site[0], rows - 1 - site[1])
        order.append(site)
        taken.add(site)
        if mirror not in taken:
            order.append(mirror)
            taken.add(mirror)
    return order


def check_order(order, columns, rows):
    """Refuse an order that does not name every site of the grid exactly once."""
    _grid(columns, rows)
    sites = {(column, row) for row in range(rows) for column in range(columns)}
    try:
        named = [(int(column), int(row)) for column, row in order]
    except (TypeError, ValueError):
        raise ArrayError("an order must be a list of (column, row) sites") from None
    outside = [site for site in named if site not in sites]
    if outside:
        raise ArrayError(f"the order names sites outside the {columns} x {rows} grid: {outside[:4]}")
    repeated = sorted({site for site in named if named.count(site) > 1})
    if repeated:
        raise ArrayError(f"the order names sites more than once: {repeated[:4]}")
    missing = sorted(sites - set(named))
    if missing:
        raise ArrayError(f"the order does not cover every site; {len(missing)} missing, first {missing[:4]}")
    return named


def outline(cell):
    """The cell's placement outline: its own boundary box, or its bounding box when it has none."""
    layout = cell.layout()
    index = layout.find_layer(*BOUNDARY)
    boxes = db.Region()
    if index is not None:
        boxes.insert(cell.shapes(index))
    box = boxes.bbox() if not boxes.is_empty() else cell.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise ArrayError(f"the unit cell {cell.name} is empty and has no outline")
    return box


def tile(parent, unit, columns, rows, order=None, dummy=None, ring=False, rings=()):
    """Place unit on a columns x rows grid in parent, in code order, and return the placements.

    With ring set, a ring of dummy sites (dummy, or unit itself) surrounds the grid. rings are the
    unit's declared rings in its own coordinates; the moved copies of every placed ring come back
    as the second value.
    """
    _grid(columns, rows)
    sites = check_order(centroid_order(columns, rows) if order is None else order, columns, rows)
    box = outline(unit)
    if dummy is not None and not ring:
        raise ArrayError("a dummy cell was given without the dummy ring")
    dummy = dummy or unit
    if ring:
        dummy_box = outline(dummy)
        if (dummy_box.width(), dummy_box.height()) != (box.width(), box.height()):
            raise ArrayError(
                f"the dummy cell {dummy.name} is {dummy_box.width()} x {dummy_box.height()} dbu, "
                f"but the unit is {box.width()} x {box.height()}")
    layout = parent.layout()
    dbu = layout.dbu
    margin = 1 if ring else 0

    def place(cell, column, row):
        cell_box = outline(cell)
        x = (column + margin) * box.width() - cell_box.left
        y = (row + margin) * box.height() - cell_box.bottom
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return x * dbu, y * dbu

    placements = []
    placed_rings = []
    for code, (column, row) in enumerate(sites):
        x, y = place(unit, column, row)
        placements.append(Placement(code, column, row, round(x, 4), round(y, 4)))
        placed_rings.extend(declaration.moved(ring_, x, y) for ring_ in rings)
    if ring:
        for row in range(-1, rows + 1):
            for column in range(-1, columns + 1):
                if 0 <= row < rows and 0 <= column < columns:
                    continue
                x, y = place(dummy, column, row)
                placed_rings.extend(declaration.moved(ring_, x, y) for ring_ in rings)
    return placements, placed_rings


def validate(size):
    generator.check_size(size.device, size.finger_w, size.length, ArrayError)
    if size.fingers != 2:
        raise ArrayError("the unit is drawn with two fingers sharing one drain")
    _grid(size.columns, size.rows)


def _draw_unit(layout, device, finger_w, name, active):
    """One unit: the device wired to rails that run edge to edge, in its own substrate ring.

    An active unit joins its drain to the D rails and its gates to the G rails. A dummy unit ties its
    gates, drain and sources to the ring and only carries the rails through.
    """
    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    diff, strips, pads = generator.finger_metal(device, finger_w)
    pads = [box for box in pads if box.bottom > diff.top]
    if len(strips) != 3 or len(pads) != 2:
        raise ArrayError(f"the device generator drew {len(strips)} strips and {len(pads)} gate pads, "
                         "expected 3 and 2")
    source_left, drain, source_right = strips
    pad_half = draw.via_pad("via1")
    rail = 0.4

    # gate bar over both pads, raised clear of the drain strip for its via
    gate_bottom = min(box.bottom for box in pads)
    gate_top = draw.snap_up(max(box.top for box in pads) + 0.4)
    draw.rect(unit, "met1", pads[0].left, gate_bottom, pads[1].right, gate_top)
    gate_via = (draw.snap(drain.center().x), draw.snap(gate_top - pad_half))
    drain_via = (draw.snap(drain.center().x), draw.snap(drain.center().y))

    # substrate ring around the device and its local wiring
    clearance = 0.4
    bound = unit.dbbox()
    inner = (draw.snap_down(bound.left - clearance), draw.snap_down(bound.bottom - clearance),
             draw.snap_up(bound.right + clearance), draw.snap_up(gate_top + clearance))
    ring = guard_ring.make("substrate", *inner, net="VSS")
    guard_ring.place(unit, ring, f"{name}_ring")
    ring_half = ring.width / 2

    # outline on the centre line of the tap band, so that neighbours share one band exactly
    left, bottom, right, top = (inner[0] - ring_half, inner[1] - ring_half,
                                inner[2] + ring_half, inner[3] + ring_half)

    # sources down to the ring
    for strip in (source_left, source_right):
        draw.rect(unit, "met1", strip.left, inner[1] - ring_half, strip.right, strip.bottom + 0.1)

    # horizontal rails on met2, vertical rails on met3, edge to edge
    drain_rail = (draw.snap(drain_via[1] - rail / 2), draw.snap(drain_via[1] + rail / 2))
    gate_rail = (draw.snap(gate_via[1] - rail / 2), draw.snap(gate_via[1] + rail / 2))
    draw.rect(unit, "met2", left, drain_rail[0], right, drain_rail[1])
    draw.rect(unit, "met2", left, gate_rail[0], right, gate_rail[1])
    column_gate = draw.snap(left + (right - left) * 0.25)
    column_drain = draw.snap(left + (right - left) * 0.75)
    draw.rect(unit, "met3", column_gate - rail / 2, bottom, column_gate + rail / 2, top)
    draw.rect(unit, "met3", column_drain - rail / 2, bottom, column_drain + rail / 2, top)
    draw.via2(unit, column_gate, gate_via[1])
    draw.via2(unit, column_drain, drain_via[1])

    if active:
        draw.via1(unit, *gate_via)
        draw.via1(unit, *drain_via)
    else:
        draw.rect(unit, "met1", drain.left, inner[1] - ring_half, drain.right, drain.bottom + 0.1)
        middle = draw.snap((pads[0].left + pads[1].right) / 2)
        draw.rect(unit, "met1", middle - 0.15, gate_top - 0.1, middle + 0.15, inner[3] + ring_half)

    draw.rect(unit, "boundary", left, bottom, right, top)
    return unit, ring, {"gate": gate_rail, "drain": drain_rail, "columns": (column_gate, column_drain)}


def build(size, out_dir):
    """Draw one array into out_dir/NAME.gds and return its path and placements."""
    validate(size)
    layout, holder = generator.draw_fingers(f"{size.name}_nfet", size.device, size.finger_w, size.length,
                                            size.fingers, f"{size.name}_device")
    device = layout.cell(f"{size.name}_device")
    layout.delete_cell(holder.cell_index())

    unit, ring, rails = _draw_unit(layout, device, size.finger_w, f"{size.name}_unit", True)
    dummy = None
    if size.dummy_ring:
        dummy, _, _ = _draw_unit(layout, device, size.finger_w, f"{size.name}_dummy", False)
    top = layout.create_cell(size.name)
    placements, rings = tile(top, unit, size.columns, size.rows, dummy=dummy,
                             ring=size.dummy_ring, rings=[ring])

    # port labels on the first unit, over a patch of the top cell's own metal
    first = placements[0]
    gate_y = first.y + sum(rails["gate"]) / 2
    drain_y = first.y + sum(rails["drain"]) / 2
    x = first.x + rails["columns"][0]
    for layer_name, text, y in (("met2", "G", gate_y), ("met2", "D", drain_y)):
        draw.rect(top, layer_name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        draw.label(top, f"{layer_name}_label", text, x, y)
    ring_x, ring_y = guard_ring.label_point(ring)
    draw.rect(top, "met1", first.x + ring_x - 0.1, first.y + ring_y - 0.1,
              first.x + ring_x + 0.1, first.y + ring_y + 0.1)
    draw.label(top, "met1_label", "VSS", first.x + ring_x, first.y + ring_y)
    path = generator.publish(layout, size.name, out_dir, rings)
    return path, placements


def main(argv=None):
    def build_one(name, size, out):
        path, placements = build(size, out)
        print("unit_array: " + name + " code order " + " ".join(f"{p.column},{p.row}" for p in placements))
        return path

    return generator.main("unit_array", "Draw the unit array sizes", sizes(), build_one,
                          (ArrayError, guard_ring.RingError), argv)


if __name__ == "__main__":
    sys.exit(main())
