"""Replica bias cell layout"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from comseg import declaration, draw, kit
from comseg.blocks.mixer_unit import Placement, Router, UnitError
from comseg.primitives import generator
from comseg.sizing import UNIT

NAME = "mixer_bias"
PORTS = ("VDD", "VSS", "IREF", "VCM")
MIRROR = "current_mirror_p8"
PAIR = "diff_pair_r"
SWITCH = "switch_column_n1"
PRIMITIVES = (MIRROR, PAIR, SWITCH)
METALS = ("met1", "met2", "met3")

# Two rows of switch cells beside the pair stay inside the mirror's height for 3 to 6 copies.
LEAST_COPIES = 3
MOST_COPIES = 6

# gaps (um): p+ tap to the mirror's n-well (diff/tap.11 with margin), and band to band between
# substrate rings, so that their p+ implants keep psdm.2 (0.38 um)
WELL_GAP = 0.3
RING_GAP = 0.63

# wire widths (um)
LINE = 0.3
TRACK = 0.4
TIE = 0.4

# cut size and spacing, then the enclosures by the lower and upper metal across and along an array
CUTS = {
    "via1": ("via.1a_a", "via.2", ("via.4a", "m2.4"), ("via.5a", "m2.5")),
    "via2": ("via2.1a_a", "via2.2", ("via2.4", "m3.4"), ("via2.5", "m3.4")),
}
UPPER = {"via1": "met2", "via2": "met3"}


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Primitive:
    """A loaded primitive's cell, its declared ring and the boxes of its labelled pins."""

    cell: object
    ring: declaration.Ring
    pins: dict

    def pin(self, net):
        if net not in self.pins:
            raise BiasError(f"{self.cell.name} has no pin {net} on its own metal")
        return self.pins[net]


def own_pins(cell):
    """Box (um, the cell's own frame) of the own metal under each of the cell's own labels."""
    layout = cell.layout()
    pins = {}
    for metal in METALS:
        shapes = cell.shapes(draw.layer(layout, metal))
        for text in cell.shapes(draw.layer(layout, f"{metal}_label")).each(db.Shapes.STexts):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [shape.dbbox() for shape in shapes.each() if shape.dbbox().contains(point)]
            if under:
                pins[text.dtext.string] = max(under, key=lambda box: box.area())
    return pins


def load_primitives(layout, folder):
    """Copy the mirror, the pair and the switch cell into layout, each with its ring and pins."""
    folder = Path(folder)
    loaded = {}
    for name in PRIMITIVES:
        path = folder / f"{name}.gds"
        target = draw.copy_cell(layout, path, name, BiasError)
        _, rings = declaration.read(path)
        if len(rings) != 1:
            raise BiasError(f"{path} declares {len(rings)} rings, expected one")
        loaded[name] = Primitive(target, rings[0], own_pins(target))
    return loaded


def check_copies(copies):
    if isinstance(copies, bool) or not isinstance(copies, numbers.Integral):
        raise BiasError(f"the replica switch count must be a whole number, not {copies!r}")
    if not LEAST_COPIES <= copies <= MOST_COPIES:
        raise BiasError(f"{copies} replica switch cells; the bias cell places {LEAST_COPIES} to {MOST_COPIES}")
    return int(copies)


def columns(copies):
    return math.ceil(copies / 2)


def floorplan(primitives, copies):
    """Placements of the mirror, the pair and the switch chain, in chain order."""
    copies = check_copies(copies)
    mirror, pair, switch = (primitives[name] for name in PRIMITIVES)
    mirror_box = mirror.cell.dbbox()
    pair_outer = pair.ring.outer
    switch_outer = switch.ring.outer

    # place the pair beside the well, drain B level with the mirror's output
    pair_x = draw.snap(mirror_box.right + WELL_GAP - pair_outer[0])
    pair_y = draw.snap(mirror.pin("OUT").center().y - pair.pin("DB").center().y)

    # Place the switch cells in two rows. The lower row, turned R180, runs away from the pair with
    # its gates at the bottom and XRS1's drain level with the pair's source rail. The upper row
    # runs back with its gates at the top, shifted so that its rings stand over the lower row's
    # and each upper drain strip lies over the source strip below.
    first_x = pair_x + pair_outer[2] + RING_GAP + switch_outer[2]
    pitch = switch_outer[2] - switch_outer[0] + RING_GAP
    shift = -(switch_outer[0] + switch_outer[2])
    lower_y = pair_y + pair.pin("S").bottom + switch.pin("D").top
    upper_y = lower_y - 2 * switch_outer[1] + RING_GAP
    count = columns(copies)

    placements = [Placement("XM", MIRROR, 0.0, 0.0), Placement("XRP", PAIR, pair_x, pair_y)]
    for index in range(copies):
        if index < count:
            x, y, orientation = first_x + index * pitch, lower_y, "R180"
        else:
            x, y, orientation = first_x + (2 * count - 1 - index) * pitch + shift, upper_y, "R0"
        placements.append(Placement(f"XRS{index + 1}", SWITCH, draw.snap(x), draw.snap(y), orientation))
    return placements


def placed(placement, box):
    return placement.box(box.left, box.bottom, box.right, box.top)


def placed_ring(ring, placement):
    x1, y1, x2, y2 = placement.box(*ring.box)
    return declaration.Ring(ring.kind, (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)),
                            ring.width, ring.net)


def centre(box):
    return draw.snap((box[0] + box[2]) / 2), draw.snap((box[1] + box[3]) / 2)


def via_array(cell, name, box):
    """Fill a box of the lower metal with as many cuts as fit and cover it on the upper metal."""
    size_rule, space_rule, across_rules, along_rules = CUTS[name]
    size, space = kit.rule(size_rule), kit.rule(space_rule)
    across = max(kit.rule(rule) for rule in across_rules)
    along = max(kit.rule(rule) for rule in along_rules)
    x1, y1, x2, y2 = box
    enclosure = (across, along) if y2 - y1 >= x2 - x1 else (along, across)
    if not draw.cut_row(x1, y1, x2, y2, size, space, *enclosure):
        raise BiasError(f"no {name} cut fits the box {box}")
    draw.cuts(cell, name, x1, y1, x2, y2, size, space, *enclosure)
    draw.rect(cell, UPPER[name], x1, y1, x2, y2)


def strap(cell, first, second):
    """Via arrays on two strips and a met2 strap between them, as wide as they face each other."""
    bottom, top = max(first[1], second[1]), min(first[3], second[3])
    left, right = max(first[0], second[0]), min(first[2], second[2])
    least = kit.rule("m2.1")
    if top - bottom >= least:
        span = (min(first[0], second[0]), bottom, max(first[2], second[2]), top)
    elif right - left >= least:
        span = (left, min(first[1], second[1]), right, max(first[3], second[3]))
    else:
        raise BiasError(f"the strips {first} and {second} do not face each other")
    for box in (first, second):
        via_array(cell, "via1", box)
    draw.rect(cell, "met2", *span)


def bridge(cell, first, second):
    """A met1 tie between the facing bands of two substrate rings."""
    a, b = first.outer, second.outer
    half = first.width / 2
    if a[2] <= b[0]:
        y = (max(first.box[1], second.box[1]) + min(first.box[3], second.box[3])) / 2
        draw.rect(cell, "met1", a[2] - half, draw.snap(y - TIE / 2), b[0] + half, draw.snap(y + TIE / 2))
    elif a[3] <= b[1]:
        x = (max(first.box[0], second.box[0]) + min(first.box[2], second.box[2])) / 2
        draw.rect(cell, "met1", draw.snap(x - TIE / 2), a[3] - half, draw.snap(x + TIE / 2), b[1] + half)
    else:
        raise BiasError(f"the rings {first.box} and {second.box} do not face each other")


def _same(first, second, what):
    if abs(first - second) > 1e-6:
        raise BiasError(f"{what}: {first} against {second}")


def route(router, primitives, places, copies):
    """Draw every net of the bias cell at its own level and return where each port is labelled."""
    cell = router.cell
    mirror, pair, switch = (primitives[name] for name in PRIMITIVES)
    count = columns(copies)
    switches = [places[f"XRS{index}"] for index in range(1, copies + 1)]
    rings = {name: placed_ring(primitives[place.cell].ring, place) for name, place in places.items()}

    # join the mirror's output to drain B
    output = placed(places["XM"], mirror.pin("OUT"))
    drain_b = placed(places["XRP"], pair.pin("DB"))
    _same(centre(output)[1], centre(drain_b)[1], "mirror output and pair drain B rails")
    vcm_line = (output[2] - 0.5, max(output[1], drain_b[1]), drain_b[0] + 0.5, min(output[3], drain_b[3]))
    draw.rect(cell, "met3", *vcm_line)

    # tie the pair's drains and gates to VCM
    drain_a = placed(places["XRP"], pair.pin("DA"))
    gate_a = placed(places["XRP"], pair.pin("GA"))
    gate_b = placed(places["XRP"], pair.pin("GB"))
    draw.rect(cell, "met3", drain_a[0], drain_b[1], drain_a[2], drain_a[3])
    via_array(cell, "via2", drain_a)
    draw.rect(cell, "met2", gate_a[0], gate_a[1], gate_a[2], gate_b[3])
    via_array(cell, "via1", gate_a)
    middle = centre(drain_b)[0]
    draw.rect(cell, "met3", middle - TRACK / 2, drain_b[1], middle + TRACK / 2, gate_b[3])
    via_array(cell, "via2", (middle - TRACK / 2, gate_a[1], middle + TRACK / 2, gate_b[3]))

    # widen the pair's last source strip
    rail = pair.pin("S")
    strips = [box for box in draw.boxes(pair.cell, "met1")
              if abs(box.right - rail.right) < 1e-6 and box.width() < rail.width() / 2]
    strip = max(strips, key=lambda box: box.top)
    source = placed(places["XRP"], db.DBox(strip.left, rail.bottom,
                                           pair.ring.box[2] - kit.rule("m1.2"), strip.top))
    draw.rect(cell, "met1", *source)

    # chain the switch cells from RX
    drains = [placed(place, switch.pin("D")) for place in switches]
    sources = [placed(place, switch.pin("S")) for place in switches]
    strap(cell, source, drains[0])
    for index in range(copies - 1):
        strap(cell, sources[index], drains[index + 1])

    # tie the last source to its ring
    last = switches[-1]
    end = switch.pin("S")
    ring = switch.ring
    tie = last.box(ring.box[0] - ring.width, end.bottom, end.right, end.top)
    draw.rect(cell, "met1", *tie)

    # Join every substrate ring to its neighbours on met1. A source fed only through the
    # substrate counts as open in LVS.
    lower = [f"XRS{index}" for index in range(1, count + 1)]
    upper = [f"XRS{index}" for index in range(count + 1, copies + 1)]
    bridge(cell, rings["XRP"], rings[lower[0]])
    for row in (lower, upper):
        ordered = sorted(row, key=lambda name: rings[name].box[0])
        for first, second in zip(ordered, ordered[1:]):
            bridge(cell, rings[first], rings[second])
    for name in upper:
        below = next(other for other in lower if abs(rings[other].box[0] - rings[name].box[0]) < 1e-6)
        bridge(cell, rings[below], rings[name])

    # Tie the gates to VDD. Each row has a gate line, a met3 riser between the pair and the
    # switches joins the two, and the upper line runs on to the mirror's well ring.
    gate = switch.pin("G")
    gates = [place.at(*centre((gate.left, gate.bottom, gate.right, gate.top))) for place in switches]
    lower_gates, upper_gates = gates[:count], gates[count:]
    lower_y, upper_y = lower_gates[0][1], upper_gates[0][1]
    for row, y in ((lower_gates, lower_y), (upper_gates, upper_y)):
        for x, gate_y in row:
            _same(gate_y, y, f"gate at x = {x}")
            router.via("via1", x, y, lower=False)
    riser_x = draw.snap(rings["XRP"].outer[2] + RING_GAP / 2)
    band_x = draw.snap(rings["XM"].box[2] + rings["XM"].width / 2)
    if not rings["XM"].box[1] < upper_y < rings["XM"].box[3]:
        raise BiasError(f"the upper gate line at y = {upper_y} misses the mirror's ring")
    if upper_y - LINE / 2 - kit.rule("m2.2") < pair.cell.dbbox().top + places["XRP"].y:
        raise BiasError(f"the upper gate line at y = {upper_y} runs over the pair")
    router.wire("met2", riser_x, lower_y, max(x for x, _ in lower_gates), lower_y, LINE)
    router.wire("met2", band_x, upper_y, max(x for x, _ in upper_gates), upper_y, LINE)
    for y in (lower_y, upper_y):
        router.via("via2", riser_x, y)
    router.wire("met3", riser_x, lower_y, riser_x, upper_y, TRACK)
    router.via("via1", band_x, upper_y, lower=False)

    # label IREF on the input rail
    reference = placed(places["XM"], mirror.pin("IN"))
    iref_x = draw.snap(reference[0] + 0.5)
    draw.rect(cell, "met2", iref_x - 0.2, reference[1], iref_x + 0.2, reference[3])

    return {
        "VDD": ("met2", band_x, upper_y),
        "VSS": ("met1", *centre(tie)),
        "IREF": ("met2", iref_x, centre(reference)[1]),
        "VCM": ("met3", *centre(vcm_line)),
    }


def build_bias(primitive_dir, out_dir, copies=None):
    """Draw mixer_bias into out_dir/mixer_bias.gds with its ring declaration."""
    copies = check_copies(UNIT.replica_copies if copies is None else copies)
    layout = draw.new_layout()
    primitives = load_primitives(layout, primitive_dir)
    top = layout.create_cell(NAME)

    # place the primitives and declare their rings where they land
    placements = floorplan(primitives, copies)
    declared = []
    for placement in placements:
        top.insert(db.DCellInstArray(primitives[placement.cell].cell.cell_index(), placement.trans))
        declared.append(placed_ring(primitives[placement.cell].ring, placement))

    labels = route(Router(top), primitives, {placement.name: placement for placement in placements}, copies)
    if set(labels) != set(PORTS):
        raise BiasError(f"the bias cell labels {sorted(labels)}, not its ports {sorted(PORTS)}")
    for port in PORTS:
        layer, x, y = labels[port]
        draw.label(top, f"{layer}_label", port, x, y)
    return generator.publish(layout, NAME, out_dir, declared), placements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.blocks.mixer_bias",
                                     description="Draw the replica bias cell.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--primitives", default=None, help="folder of the primitives' GDS (default: --out)")
    parser.add_argument("--copies", type=int, default=None,
                        help="series switch cells (default: replica_copies of the unit sizing)")
    arguments = parser.parse_args(argv)
    try:
        gds, placements = build_bias(arguments.primitives or arguments.out, arguments.out, arguments.copies)
    except (BiasError, UnitError, declaration.DeclarationError, kit.KitError) as error:
        print(f"mixer_bias: error: {error}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(NAME).dbbox()
    switches = sum(placement.cell == SWITCH for placement in placements)
    print(f"mixer_bias: wrote {gds}, {switches} switch cells, {box.width():.3f} x {box.height():.3f} um, "
          f"{box.width() * box.height():.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
