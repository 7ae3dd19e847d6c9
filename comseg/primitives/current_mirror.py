"""Ratioed current mirror"""

import math
import numbers
import sys
from dataclasses import dataclass

from comseg import draw
from comseg.primitives import generator, guard_ring
from comseg.sizing import PMOS_MIRROR_FINGER_W, PMOS_MIRROR_L, UNIT

DEVICE = "sky130_fd_pr__nfet_01v8"
PMOS_DEVICE = "sky130_fd_pr__pfet_01v8"
PORTS = ("IN", "OUT", "VSS")
DRAIN_NETS = {"A": "IN", "B": "OUT"}

# source rail net and guard ring type of each device
FORMS = {DEVICE: ("VSS", "substrate"), PMOS_DEVICE: ("VDD", "well")}


class MirrorError(ValueError):
    pass


@dataclass(frozen=True)
class MirrorSize:
    name: str
    finger_w: float
    length: float
    ratio: int
    reference_units: int
    device: str = DEVICE

    @property
    def output_units(self):
        return self.ratio * self.reference_units

    @property
    def rail(self):
        return FORMS[self.device][0]

    @property
    def ports(self):
        return ("IN", "OUT", self.rail)


def sizes():
    """The three NMOS ratios with the unit's mirror finger, and the bias cell's 1:8 PMOS mirror."""
    width, length = UNIT.mirror_finger_w, UNIT.mirror_l
    table = (
        MirrorSize("current_mirror_1", width, length, 1, 2),
        MirrorSize("current_mirror_4", width, length, 4, 1),
        MirrorSize("current_mirror_8", width, length, 8, 1),
        MirrorSize("current_mirror_p8", PMOS_MIRROR_FINGER_W, PMOS_MIRROR_L, 8, 1, PMOS_DEVICE),
    )
    return {size.name: size for size in table}


def input_ua(size):
    """Design input current: the unit's reference current for every reference unit."""
    return UNIT.iref_ua * size.reference_units


def _count(value, what):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value)
            or value != int(value) or value < 1):
        raise MirrorError(f"{what} must be a whole number of one or more, not {value!r}")
    return int(value)


def unit_order(ratio, reference_units):
    """Device of every two-finger unit from left to right, a palindrome of A (reference) and B (output)."""
    ratio = _count(ratio, "the mirror ratio")
    reference = _count(reference_units, "the reference unit count")
    output = ratio * reference
    if reference % 2 and output % 2:
        raise MirrorError(
            f"1:{ratio} with {reference} reference unit(s) cannot be placed in common centroid: "
            f"{reference} and {output} units are both odd, so no palindromic order exists; "
            "use an even reference unit count")

    # place half of each device in the left half, then mirror it
    half = (reference + output) // 2
    left = ["B"] * half
    for index in range(reference // 2):
        left[index * half // (reference // 2)] = "A"
    middle = []
    if (reference + output) % 2:
        middle = ["A"] if reference % 2 else ["B"]
    return left + middle + left[::-1]


def slot_order(ratio, reference_units):
    """Device of every finger slot: an end dummy, two fingers for each unit, an end dummy."""
    units = unit_order(ratio, reference_units)
    return ["D"] + [device for device in units for _ in range(2)] + ["D"]


def strip_nets(slots, rail="VSS"):
    """Net of every diffusion strip; strip i lies left of slot i.

    The two strips of each end dummy are on the source rail, so no dummy junction hangs on IN or OUT.
    """
    nets = []
    last = len(slots)
    for index in range(last + 1):
        if index in (0, last) or index % 2:
            nets.append(rail)
            continue
        sides = {slots[index - 1], slots[index]}
        if len(sides) != 1 or "D" in sides:
            raise MirrorError(f"drain strip {index} would join {sorted(sides)}")
        nets.append(DRAIN_NETS[sides.pop()])
    return nets


def validate(size):
    generator.check_size(size.device, size.finger_w, size.length, MirrorError)
    return slot_order(size.ratio, size.reference_units)


def build(size, out_dir):
    """Draw one mirror into out_dir/NAME.gds and return its path. Nothing is written on bad input."""
    slots = validate(size)
    nets = strip_nets(slots, size.rail)
    kind = size.device.split("__")[1].split("_")[0]
    layout, top = generator.draw_fingers(size.name, size.device, size.finger_w, size.length,
                                         len(slots), f"{size.name}_{kind}")
    ring = _wire(layout, top, slots, nets, size)
    return generator.publish(layout, size.name, out_dir, [ring])


def _wire(layout, top, slots, nets, size):
    diff, strips, pads = generator.finger_metal(top, size.finger_w)
    pads = [box for box in pads if box.bottom > diff.top]
    if len(strips) != len(nets) or len(pads) != len(slots):
        raise MirrorError(
            f"the generator drew {len(strips)} strips and {len(pads)} gate pads, "
            f"expected {len(nets)} and {len(slots)}; at short lengths Magic joins the gates "
            "of neighbouring fingers, which would tie a dummy to the mirror's gate")

    space = 0.2
    rail = 0.4
    source_rail = 1.0
    pad_half = draw.via_pad("via1")
    strip_bottom = min(box.bottom for box in strips)
    left = min(box.left for box in strips)
    right = max(box.right for box in strips)

    # lay the source rail on met1 under the strips, IN on met2 and OUT on met3 below it
    source_top = strip_bottom - space
    source_bottom = source_top - source_rail
    in_top = source_bottom - space
    in_bottom = in_top - rail
    out_top = in_bottom - space
    out_bottom = out_top - rail
    draw.rect(top, "met1", left, source_bottom, right, source_top)
    draw.rect(top, "met2", left, in_bottom, right, in_top)
    draw.rect(top, "met3", left, out_bottom, right, out_top)

    # join the active gates on a met1 rail above the pads
    active = [box for box, slot in zip(pads, slots) if slot != "D"]
    pad_top = max(box.top for box in pads)
    gate_bottom = draw.snap_up(pad_top + space)
    gate_top = gate_bottom + rail
    gate_middle = draw.snap((gate_bottom + gate_top) / 2)
    draw.rect(top, "met1", min(box.left for box in active), gate_bottom,
              max(box.right for box in active), gate_top)
    for box in active:
        draw.rect(top, "met1", box.left, box.bottom, box.right, gate_bottom + 0.1)

    # take every drain down to its rail, and IN up to the gate rail as well
    via_y = draw.snap(strip_bottom + pad_half)
    via2_y = draw.snap((source_bottom + source_top) / 2)
    via2_half = draw.via_pad("via2")
    for box, net in zip(strips, nets):
        centre = draw.snap(box.center().x)
        if net == size.rail:
            draw.rect(top, "met1", box.left, source_bottom, box.right, box.bottom + 0.1)
            continue
        draw.via1(top, centre, via_y)
        if net == "IN":
            draw.rect(top, "met2", centre - pad_half, in_bottom, centre + pad_half, gate_middle)
            draw.via1(top, centre, gate_middle)
        else:
            draw.rect(top, "met2", centre - pad_half, via2_y - via2_half, centre + pad_half, via_y)
            draw.via2(top, centre, via2_y)
            draw.rect(top, "met3", centre - via2_half, out_bottom, centre + via2_half, via2_y)

    # enclose everything in the device's ring and tie the source rail and dummy gates to it
    bound = top.dbbox()
    clearance = 0.4
    inner = (draw.snap_down(bound.left - clearance), draw.snap_down(bound.bottom - clearance),
             draw.snap_up(bound.right + clearance), draw.snap_up(bound.top + clearance))
    ring = guard_ring.make(FORMS[size.device][1], *inner, net=size.rail)
    guard_ring.place(top, ring, f"{size.name}_ring")
    ring_left = inner[0] - ring.width / 2
    ring_right = inner[2] + ring.width / 2
    draw.rect(top, "met1", ring_left, source_bottom, left, source_top)
    draw.rect(top, "met1", right, source_bottom, ring_right, source_top)
    for box, slot in zip(pads, slots):
        if slot != "D":
            continue
        if box.center().x < diff.center().x:
            draw.rect(top, "met1", ring_left, box.bottom, box.right, box.top)
        else:
            draw.rect(top, "met1", box.left, box.bottom, ring_right, box.top)

    # label the ports in the middle of the rails, where the layout is symmetric
    middle = draw.snap((left + right) / 2)
    draw.label(top, "met1_label", size.rail, middle, (source_bottom + source_top) / 2)
    draw.label(top, "met2_label", "IN", middle, (in_bottom + in_top) / 2)
    draw.label(top, "met3_label", "OUT", middle, (out_bottom + out_top) / 2)
    return ring


def main(argv=None):
    return generator.main("current_mirror", "Draw the current mirror sizes", sizes(),
                          lambda name, size, out: build(size, out), (MirrorError, guard_ring.RingError), argv)


if __name__ == "__main__":
    sys.exit(main())
