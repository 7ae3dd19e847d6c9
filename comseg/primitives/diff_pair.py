"""Interdigitated differential pair"""

import sys
from dataclasses import dataclass

from comseg import draw
from comseg.primitives import generator, guard_ring
from comseg.sizing import UNIT

DEVICE = "sky130_fd_pr__nfet_01v8"
PORTS = ("DA", "DB", "GA", "GB", "S", "VSS")


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class PairSize:
    name: str
    finger_w: float
    length: float
    fingers_per_side: int
    device: str = DEVICE


def sizes():
    """The drawn sizes: the unit's pair, one smaller, one larger, and the bias cell's replica pair."""
    unit = PairSize("diff_pair_u", UNIT.pair_finger_w, UNIT.pair_l, UNIT.pair_fingers_per_side)
    small = PairSize("diff_pair_s", draw.snap(unit.finger_w / 2), unit.length, 2)
    large = PairSize("diff_pair_l", unit.finger_w, unit.length, 2 * unit.fingers_per_side)
    replica = PairSize("diff_pair_r", UNIT.replica_finger_w, unit.length, unit.fingers_per_side)
    return {size.name: size for size in (small, unit, large, replica)}


def slot_order(fingers_per_side):
    """Device of every finger slot from left to right: dummy, ABBA repeated, dummy."""
    if int(fingers_per_side) != fingers_per_side or fingers_per_side < 2 or fingers_per_side % 2:
        raise PairError(
            f"{fingers_per_side} fingers per side cannot be placed in ABBA order; "
            "use an even count of two or more")
    return ["D"] + list("ABBA" * (int(fingers_per_side) // 2)) + ["D"]


def strip_nets(slots):
    """Net of every diffusion strip; strip i lies left of slot i."""
    nets = []
    for index in range(len(slots) + 1):
        if index % 2 == 0:
            nets.append("S")
            continue
        sides = {slots[index - 1], slots[index]} - {"D"}
        if len(sides) != 1:
            raise PairError(f"drain strip {index} would join devices {sorted(sides)}")
        nets.append("D" + sides.pop())
    return nets


def validate(size):
    generator.check_size(size.device, size.finger_w, size.length, PairError)
    return slot_order(size.fingers_per_side)


def build(size, out_dir):
    """Draw one pair into out_dir/NAME.gds and return its path. Nothing is written on bad input."""
    slots = validate(size)
    nets = strip_nets(slots)
    layout, top = generator.draw_fingers(size.name, size.device, size.finger_w, size.length,
                                         len(slots), f"{size.name}_nfet")
    ring = _wire(layout, top, slots, nets, size)
    return generator.publish(layout, size.name, out_dir, [ring])


def _wire(layout, top, slots, nets, size):
    diff, strips, pads = generator.finger_metal(top, size.finger_w)
    pads = [box for box in pads if box.bottom > diff.top]
    if len(strips) != len(nets) or len(pads) != len(slots):
        raise PairError(
            f"the generator drew {len(strips)} strips and {len(pads)} gate pads, "
            f"expected {len(nets)} and {len(slots)}")

    space = 0.2
    pad_half = draw.via_pad("via1")
    via2_half = draw.via_pad("via2")
    strip_bottom = min(box.bottom for box in strips)
    rail = 0.4

    # source rail on met1 below the strips
    source_top = strip_bottom - space
    source_bottom = source_top - rail
    # drain A rail on met2, drain B rail on met3
    drain_a_top = source_bottom - space
    drain_a_bottom = drain_a_top - rail
    drain_b_top = drain_a_bottom - space
    drain_b_bottom = drain_b_top - rail

    left = min(box.left for box in strips)
    right = max(box.right for box in strips)
    draw.rect(top, "met1", left, source_bottom, right, source_top)
    draw.rect(top, "met2", left, drain_a_bottom, right, drain_a_top)
    draw.rect(top, "met3", left, drain_b_bottom, right, drain_b_top)

    for box, net in zip(strips, nets):
        centre = draw.snap(box.center().x)
        if net == "S":
            draw.rect(top, "met1", box.left, source_bottom, box.right, box.bottom + 0.1)
            continue
        via_y = draw.snap(strip_bottom + pad_half)
        draw.via1(top, centre, via_y)
        if net == "DA":
            draw.rect(top, "met2", centre - pad_half, drain_a_bottom, centre + pad_half, via_y)
        else:
            via2_y = draw.snap((source_bottom + source_top) / 2)
            draw.rect(top, "met2", centre - pad_half, via2_y - via2_half, centre + pad_half, via_y)
            draw.via2(top, centre, via2_y)
            draw.rect(top, "met3", centre - via2_half, drain_b_bottom, centre + via2_half, via2_y)

    # gate rails: A on met1, B on met2 above it
    pad_bottom = min(box.bottom for box in pads)
    pad_top = max(box.top for box in pads)
    gate_via_y = draw.snap(pad_bottom + pad_half)
    gate_a_bottom = draw.snap_up(max(pad_top, gate_via_y + pad_half) + space)
    gate_a_top = gate_a_bottom + rail
    gate_b_bottom = gate_a_top + space
    gate_b_top = gate_b_bottom + rail
    a_pads = [box for box, slot in zip(pads, slots) if slot == "A"]
    b_pads = [box for box, slot in zip(pads, slots) if slot == "B"]
    draw.rect(top, "met1", min(box.left for box in a_pads), gate_a_bottom,
              max(box.right for box in a_pads), gate_a_top)
    draw.rect(top, "met2", min(box.left for box in b_pads) - pad_half, gate_b_bottom,
              max(box.right for box in b_pads) + pad_half, gate_b_top)
    for box in a_pads:
        draw.rect(top, "met1", box.left, box.bottom, box.right, gate_a_bottom + 0.1)
    for box in b_pads:
        centre = draw.snap(box.center().x)
        draw.via1(top, centre, gate_via_y)
        draw.rect(top, "met2", centre - pad_half, gate_via_y, centre + pad_half, gate_b_top)

    # substrate ring around everything, dummy gates tied to it
    bound = top.dbbox()
    clearance = 0.4
    inner = (draw.snap_down(bound.left - clearance), draw.snap_down(bound.bottom - clearance),
             draw.snap_up(bound.right + clearance), draw.snap_up(bound.top + clearance))
    ring = guard_ring.make("substrate", *inner, net="VSS")
    guard_ring.place(top, ring, f"{size.name}_ring")
    ring_half = ring.width / 2
    for box, slot in zip(pads, slots):
        if slot != "D":
            continue
        if box.center().x < diff.center().x:
            draw.rect(top, "met1", inner[0] - ring_half, box.bottom, box.right, box.top)
        else:
            draw.rect(top, "met1", box.left, box.bottom, inner[2] + ring_half, box.top)

    # port labels
    middle = draw.snap((left + right) / 2)
    draw.label(top, "met1_label", "S", middle, (source_bottom + source_top) / 2)
    draw.label(top, "met2_label", "DA", middle, (drain_a_bottom + drain_a_top) / 2)
    draw.label(top, "met3_label", "DB", middle, (drain_b_bottom + drain_b_top) / 2)
    a_middle = draw.snap((a_pads[0].left + a_pads[-1].right) / 2)
    draw.label(top, "met1_label", "GA", a_middle, (gate_a_bottom + gate_a_top) / 2)
    draw.label(top, "met2_label", "GB", a_middle, (gate_b_bottom + gate_b_top) / 2)
    draw.label(top, "met1_label", "VSS", *guard_ring.label_point(ring))
    return ring


def main(argv=None):
    return generator.main("diff_pair", "Draw the differential pair sizes", sizes(),
                          lambda name, size, out: build(size, out), (PairError, guard_ring.RingError), argv)


if __name__ == "__main__":
    sys.exit(main())
