"""Tap strips"""

import sys

from comseg import draw, kit
from comseg.primitives import generator, guard_ring

# p+ strips tie the substrate, n+ strips sit in their own n-well
TYPES = {"p": ("psdm", "VSS"), "n": ("nsdm", "VDD")}
LENGTHS = {"s": 2.0, "m": 5.0, "l": 10.0}


class StripError(ValueError):
    pass


def least_length():
    """Least strip length that holds one mcon with its met1 and contact enclosures."""
    return draw.snap_up(kit.rule("ct.1_a") + 2 * (kit.rule("licon.7") + kit.rule("m1.5")))


def check(kind, length):
    if kind not in TYPES:
        raise StripError(f"unknown strip type {kind!r}; the types are {', '.join(TYPES)}")
    if not isinstance(length, (int, float)) or not length > 0:
        raise StripError(f"the strip length {length!r} um must be positive")
    if abs(draw.snap(length) - length) > 1e-9:
        raise StripError(f"the strip length {length} um is off the 5 nm grid")
    least = least_length()
    if length < least - 1e-9:
        raise StripError(f"the strip length {length:g} um is under the least of {least:g} um")


def draw_strip(cell, kind, length):
    """Draw a contacted horizontal strip from x = 0 to length, centred on y = 0."""
    implant_layer, _ = TYPES[kind]
    width = guard_ring.band_width()
    half = width / 2
    draw.rect(cell, "tap", 0, -half, length, half)

    # implant, and for n+ an n-well wide enough for nwell.1
    implant = kit.implant_enclosure()
    draw.rect(cell, implant_layer, -implant, -half - implant, length + implant, half + implant)
    if kind == "n":
        grow = guard_ring.well_enclosure()
        well_half = draw.snap_up(max(half + grow, kit.rule("nwell.1") / 2))
        draw.rect(cell, "nwell", -grow, -well_half, length + grow, well_half)

    # contacts, local interconnect, mcon and met1
    licon = kit.rule("licon.3")
    along = kit.rule("licon.7")
    side = kit.rule("licon.5c")
    mcon = kit.rule("ct.1_a")
    m1_over = kit.rule("m1.5")
    draw.rect(cell, "li", side, -licon / 2 - kit.rule("li.5"), length - side, licon / 2 + kit.rule("li.5"))
    draw.cuts(cell, "licon", 0, -half, length, half, licon, kit.rule("licon.2"), along, side)
    draw.cuts(cell, "mcon", 0, -half, length, half, mcon, kit.rule("ct.2"), along + m1_over, side)
    draw.rect(cell, "met1", along, -mcon / 2 - m1_over, length - along, mcon / 2 + m1_over)


def cells():
    """The six drawn strips: three lengths of each type."""
    return {f"tap_strip_{kind}_{size}": (kind, length)
            for kind in TYPES for size, length in LENGTHS.items()}


def build(name, kind, length, out_dir):
    """Draw one strip into out_dir/NAME.gds with an empty ring declaration. Nothing is written on bad input."""
    check(kind, length)
    layout = draw.new_layout()
    top = layout.create_cell(name)
    draw_strip(top, kind, length)
    draw.label(top, "met1_label", TYPES[kind][1], draw.snap(length / 2), 0)
    return generator.publish(layout, name, out_dir, [])


def main(argv=None):
    return generator.main("tap_strip", "Draw the tap strip cells", cells(),
                          lambda name, entry, out: build(name, *entry, out), (StripError, ValueError), argv)


if __name__ == "__main__":
    sys.exit(main())
