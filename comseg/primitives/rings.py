"""Substrate tap ring"""

from comseg import draw, kit


def ring_width():
    """Width of the tap band, a contact with its enclosure on both sides."""
    return draw.snap_up(kit.rule("licon.3") + 2 * _tap_side_enclosure())


def _tap_side_enclosure():
    # licon.7 asks for 0.12 um in one direction only, which the ring gives along
    # its length, so across the band the contact keeps the diffusion contact
    # enclosure licon.5c.
    return kit.rule("licon.5c")


def substrate_ring(cell, x1, y1, x2, y2, net="VSS"):
    """Draw a contacted p+ tap ring whose inner edge is the box (x1, y1, x2, y2).

    Returns the outer box of the ring, implant included.
    """
    width = ring_width()
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError("the ring needs an inner box of positive size")
    sides = (
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
    )

    # tap band and implant
    implant = kit.implant_enclosure()
    for bx1, by1, bx2, by2 in sides:
        draw.rect(cell, "tap", bx1, by1, bx2, by2)
    for bx1, by1, bx2, by2 in (
            (ox1 - implant, oy1 - implant, ox2 + implant, y1 + implant),
            (ox1 - implant, y2 - implant, ox2 + implant, oy2 + implant),
            (ox1 - implant, y1, x1 + implant, y2),
            (x2 - implant, y1, ox2 + implant, y2)):
        draw.rect(cell, "psdm", bx1, by1, bx2, by2)

    # contacts, local interconnect, mcon and met1
    licon = kit.rule("licon.3")
    licon_space = kit.rule("licon.2")
    along = kit.rule("licon.7")
    side = _tap_side_enclosure()
    li_over = kit.rule("li.5")
    mcon = kit.rule("ct.1_a")
    mcon_space = kit.rule("ct.2")
    m1_over = kit.rule("m1.5")
    half = width / 2
    for index, (bx1, by1, bx2, by2) in enumerate(sides):
        horizontal = index < 2
        if horizontal:
            centre = (by1 + by2) / 2
            draw.rect(cell, "li", bx1 + side, centre - licon / 2 - li_over,
                      bx2 - side, centre + licon / 2 + li_over)
            draw.cuts(cell, "licon", bx1, by1, bx2, by2, licon, licon_space, along, side)
            draw.cuts(cell, "mcon", bx1, by1, bx2, by2, mcon, mcon_space, along + m1_over, side)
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
    draw.label(cell, "met1_label", net, (ox1 + x1) / 2, (oy1 + y1 + y2 + oy2) / 4)
    return (ox1 - implant, oy1 - implant, ox2 + implant, oy2 + implant)
