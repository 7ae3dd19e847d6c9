"""klayout.db drawing helpers"""

import math

import klayout.db as db

from comseg import kit

GRID = 0.005
DBU = 0.001


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-9) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 4)


def to_dbu(value):
    return int(round(snap(value) / DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} box ({x1}, {y1}, {x2}, {y2})")
    box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def boxes(cell, name):
    """Boxes (um) of every shape on a layer of cell and its children, labels left out."""
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.append(shape.bbox().transformed(iterator.trans()).to_dtype(layout.dbu))
        iterator.next()
    return found


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))


def cut_row(x1, y1, x2, y2, size, space, enclosure_x, enclosure_y):
    """Centres of the cuts of a size and spacing that fit a box with the given enclosures."""
    nm = [int(round(value * 1000)) for value in (x1, y1, x2, y2, size, space, enclosure_x, enclosure_y)]
    x1, y1, x2, y2, size, space, enclosure_x, enclosure_y = nm
    width = x2 - x1 - 2 * enclosure_x
    height = y2 - y1 - 2 * enclosure_y
    if width < size or height < size:
        return []
    count_x = (width - size) // (size + space) + 1
    count_y = (height - size) // (size + space) + 1
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = (x1 + (x2 - x1 - span_x) // 2) // 5 * 5
    start_y = (y1 + (y2 - y1 - span_y) // 2) // 5 * 5
    centres = []
    for i in range(count_x):
        for j in range(count_y):
            centres.append(((start_x + i * (size + space)) / 1000 + size / 2000,
                            (start_y + j * (size + space)) / 1000 + size / 2000))
    return centres


def cuts(cell, name, x1, y1, x2, y2, size, space, enclosure_x, enclosure_y):
    centres = cut_row(x1, y1, x2, y2, size, space, enclosure_x, enclosure_y)
    if not centres:
        raise ValueError(f"no {name} cut fits the box ({x1}, {y1}, {x2}, {y2})")
    for x, y in centres:
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return centres


def via1(cell, x, y):
    """A via1 at (x, y) with met1 and met2 pads that meet the adjacent-edge enclosures."""
    size = kit.rule("via.1a_a")
    _via(cell, "via1", x, y, size, (
        ("met1", max(kit.rule("via.4a"), kit.rule("via.5a"))),
        ("met2", max(kit.rule("m2.4"), kit.rule("m2.5")))))


def via2(cell, x, y):
    """A via2 at (x, y) with met2 and met3 pads."""
    size = kit.rule("via2.1a_a")
    _via(cell, "via2", x, y, size, (
        ("met2", max(kit.rule("via2.4"), kit.rule("via2.5"))),
        ("met3", max(kit.rule("m3.4"), kit.rule("via2.5"), (kit.rule("m3.1") - size) / 2))))


def via_pad(name):
    """Half width of the largest landing pad that via1 or via2 draws on a metal."""
    if name == "via1":
        return kit.rule("via.1a_a") / 2 + max(kit.rule("via.5a"), kit.rule("m2.5"))
    return kit.rule("via2.1a_a") / 2 + max(kit.rule("via2.5"), kit.rule("m3.4"),
                                           (kit.rule("m3.1") - kit.rule("via2.1a_a")) / 2)


def _via(cell, cut, x, y, size, metals):
    half = size / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    for metal, enclosure in metals:
        rect(cell, metal, x - half - enclosure, y - half - enclosure,
             x + half + enclosure, y + half + enclosure)


def copy_cell(layout, path, name, error=ValueError):
    """Copy the cell name of the GDS at path, with its hierarchy, into layout and return the copy."""
    if not path.is_file():
        raise error(f"the primitive layout {path} is missing; build the primitives first")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise error(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
