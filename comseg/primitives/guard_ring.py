"""Substrate and well guard rings"""

import sys

import klayout.db as db

from comseg import draw, kit
from comseg.declaration import KINDS, Ring
from comseg.primitives import generator

NETS = {"substrate": "VSS", "well": "VDD"}

# enclosed boxes (width, height in um); the large one puts the tap's outer edge at 18 um x 32 um
SIZES = {
    "s": (2.0, 2.0),
    "m": (6.0, 10.0),
    "l": (17.42, 31.42),
}


class RingError(ValueError):
    pass


def band_width():
    """Width of the tap band, a contact with its enclosure on both sides."""
    return draw.snap_up(kit.rule("licon.3") + 2 * _side_enclosure())


def _side_enclosure():
    # licon.7 asks for 0.12 um in one direction only, which the band gives along its
    # length, so across the band the contact keeps the diffusion contact enclosure licon.5c.
    return kit.rule("licon.5c")


def _along_metal():
    return kit.rule("licon.7") + kit.rule("m1.5")


def least_side():
    """Least side of the enclosed box: one mcon on each side, and an implant hole the kit allows."""
    cut_fit = kit.rule("ct.1_a") + 2 * kit.rule("ct.2") + 2 * _along_metal()
    implant_hole = 2 * kit.implant_enclosure() + max(kit.rule("psdm.2"), kit.rule("nsdm.2"))
    return draw.snap_up(max(cut_fit, implant_hole))


def well_enclosure():
    """N-well enclosure of the n+ tap band."""
    return kit.rule("diff/tap.10")


def make(kind, x1, y1, x2, y2, net=None):
    """A checked Ring of the given kind whose band's inner edge is the box."""
    if kind not in KINDS:
        raise RingError(f"unknown ring type {kind!r}; the types are {', '.join(KINDS)}")
    values = [draw.snap(value) for value in (x1, y1, x2, y2)]
    if any(abs(snapped - value) > 1e-9 for snapped, value in zip(values, (x1, y1, x2, y2))):
        raise RingError(f"the box ({x1}, {y1}, {x2}, {y2}) is off the 5 nm grid")
    least = least_side()
    if x2 - x1 < least - 1e-9 or y2 - y1 < least - 1e-9:
        raise RingError(
            f"the box {x2 - x1:g} um x {y2 - y1:g} um is smaller than the least box a ring can enclose, "
            f"{least:g} um on each side")
    return Ring(kind, tuple(values), band_width(), net or NETS[kind])


def extent(ring):
    """Outer box of everything the ring draws: implant, and n-well for a well ring."""
    grow = kit.implant_enclosure()
    if ring.kind == "well":
        grow = max(grow, well_enclosure())
    x1, y1, x2, y2 = ring.outer
    return (x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def draw_ring(cell, ring):
    """Draw a contacted tap ring into cell: p+ for a substrate ring, n+ in n-well for a well ring."""
    x1, y1, x2, y2 = ring.box
    ox1, oy1, ox2, oy2 = ring.outer
    sides = (
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
    )

    # tap band and implant
    for box in sides:
        draw.rect(cell, "tap", *box)
    implant = kit.implant_enclosure()
    implant_layer = "psdm" if ring.kind == "substrate" else "nsdm"
    for bx1, by1, bx2, by2 in (
            (ox1 - implant, oy1 - implant, ox2 + implant, y1 + implant),
            (ox1 - implant, y2 - implant, ox2 + implant, oy2 + implant),
            (ox1 - implant, y1, x1 + implant, y2),
            (x2 - implant, y1, ox2 + implant, y2)):
        draw.rect(cell, implant_layer, bx1, by1, bx2, by2)

    # n-well under the band and everything it encloses
    if ring.kind == "well":
        grow = well_enclosure()
        draw.rect(cell, "nwell", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)

    # contacts, local interconnect, mcon and met1
    licon = kit.rule("licon.3")
    licon_space = kit.rule("licon.2")
    along = kit.rule("licon.7")
    side = _side_enclosure()
    li_over = kit.rule("li.5")
    mcon = kit.rule("ct.1_a")
    mcon_space = kit.rule("ct.2")
    m1_over = kit.rule("m1.5")
    half = ring.width / 2
    for index, (bx1, by1, bx2, by2) in enumerate(sides):
        if index < 2:
            # Keep the corner squares free of cuts, so that a neighbouring ring can share this
            # band without its cuts landing beside these.
            centre = (by1 + by2) / 2
            draw.rect(cell, "li", bx1 + side, centre - licon / 2 - li_over,
                      bx2 - side, centre + licon / 2 + li_over)
            draw.cuts(cell, "licon", x1, by1, x2, by2, licon, licon_space, along, side)
            draw.cuts(cell, "mcon", x1, by1, x2, by2, mcon, mcon_space, along + m1_over, side)
            draw.rect(cell, "met1", bx1 + along, centre - mcon / 2 - m1_over,
                      bx2 - along, centre + mcon / 2 + m1_over)
        else:
            centre = (bx1 + bx2) / 2
            draw.rect(cell, "li", centre - licon / 2 - li_over, by1 - half,
                      centre + licon / 2 + li_over, by2 + half)
            draw.cuts(cell, "licon", bx1, by1 + licon_space, bx2, by2 - licon_space,
                      licon, licon_space, side, along)
            draw.cuts(cell, "mcon", bx1, by1 + mcon_space, bx2, by2 - mcon_space,
                      mcon, mcon_space, side, along + m1_over)
            draw.rect(cell, "met1", centre - mcon / 2 - m1_over, by1 - half,
                      centre + mcon / 2 + m1_over, by2 + half)


def label_point(ring):
    """A point on the ring's met1, in the middle of its left side."""
    x1, y1, x2, y2 = ring.box
    return draw.snap(x1 - ring.width / 2), draw.snap((y1 + y2) / 2)


def place(parent, ring, name):
    """Draw the ring in a child cell called name and place it in parent without a shift."""
    layout = parent.layout()
    child = layout.create_cell(name)
    draw_ring(child, ring)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    return child


def cells():
    """The six drawn rings: three enclosed sizes of each type, centred on the origin."""
    table = {}
    for kind, short in (("substrate", "sub"), ("well", "well")):
        for size, (width, height) in SIZES.items():
            table[f"guard_ring_{short}_{size}"] = (kind, width, height)
    return table


def build(name, kind, width, height, out_dir):
    """Draw one ring cell into out_dir/NAME.gds with its declaration. Nothing is written on bad input."""
    if not width > 0 or not height > 0:
        raise RingError(f"the enclosed box {width} um x {height} um must have a positive size")
    ring = make(kind, -draw.snap(width / 2), -draw.snap(height / 2),
                draw.snap(width - draw.snap(width / 2)), draw.snap(height - draw.snap(height / 2)))
    layout = draw.new_layout()
    top = layout.create_cell(name)
    place(top, ring, f"{name}_band")
    draw.label(top, "met1_label", ring.net, *label_point(ring))
    return generator.publish(layout, name, out_dir, [ring])


def main(argv=None):
    return generator.main("guard_ring", "Draw the guard ring cells", cells(),
                          lambda name, entry, out: build(name, *entry, out), (RingError, ValueError), argv)


if __name__ == "__main__":
    sys.exit(main())
