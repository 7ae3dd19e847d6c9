"""Test layouts for the project's own checks"""

from collections import Counter

import klayout.db as db

from comseg import declaration, draw, kit
from comseg.primitives import guard_ring


def new_cell(name):
    layout = draw.new_layout()
    return layout, layout.create_cell(name)


def gate(cell, x, y, well=False):
    """A 1 um x 0.5 um gate (poly over diffusion) with its lower left corner at (x, y)."""
    draw.rect(cell, "diff", x - 0.3, y, x + 1.3, y + 0.5)
    draw.rect(cell, "poly", x, y - 0.15, x + 1.0, y + 0.65)
    if well:
        draw.rect(cell, "nwell", x - 0.5, y - 0.5, x + 1.5, y + 1.0)


def cut(cell, name, x1, y1, x2, y2):
    """Remove a box from one layer of a flat cell."""
    layout = cell.layout()
    index = draw.layer(layout, name)
    box = db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)
    kept = list((db.Region(cell.begin_shapes_rec(index)) - db.Region(box)).each())
    cell.clear(index)
    for polygon in kept:
        cell.shapes(index).insert(polygon)


def save(layout, folder, rings):
    """Write the layout's one top cell and declare rings for it."""
    top = layout.top_cells()[0]
    path = folder / f"{top.name}.gds"
    draw.write(layout, path)
    declaration.write(path, top.name, rings)
    return path


def ring_layout(folder, kind="substrate", name="ring_test", box=(0.0, 0.0, 4.0, 4.0)):
    """A flat cell holding one drawn ring; returns the layout, its cell and the ring."""
    layout, top = new_cell(name)
    ring = guard_ring.make(kind, *box)
    guard_ring.draw_ring(top, ring)
    return layout, top, ring


def layers_present(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = {}
    for name, (number, datatype) in kit.LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
            if not region.is_empty():
                found[name] = region.merged()
    return layout, top, found


def own_texts(cell):
    """(layer, string, point) of every text among the cell's own shapes."""
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append(((info.layer, info.datatype), text.string, db.Point(text.x, text.y)))
    return found


def check_port_labels(layout, top, ports, metals):
    """Fail unless every port is labelled once, on a metal label layer, over that metal."""
    names = {key: name for name, key in kit.LAYERS.items()}
    labels = own_texts(top)
    for key, string, point in labels:
        print(f"{string} on {names.get(key, key)} at {point.to_dtype(layout.dbu)}")
    assert Counter(string for _, string, _ in labels) == Counter(ports)

    # check each label against the merged metal of the whole cell
    for key, string, point in labels:
        name = names.get(key, "")
        metal = name.removesuffix("_label")
        assert name.endswith("_label") and metal in metals, f"{string} is on {key}, no metal label layer"
        region = db.Region(top.begin_shapes_rec(draw.layer(layout, metal))).merged()
        assert any(polygon.inside(point) for polygon in region.each()), \
            f"{string} at {point.to_dtype(layout.dbu)} sits on no {metal}"
