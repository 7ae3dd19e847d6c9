"""Series switch column"""

import re
import sys
from dataclasses import dataclass

from comseg import draw, kit
from comseg.primitives import generator, guard_ring
from comseg.sizing import UNIT

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RING_KINDS = {NFET: "substrate", PFET: "well"}
MOST_DEVICES = 3

# NOR pull-up and stacked pull-down, each device W / L in um
PULL_UP = (2.5, 0.15)
PULL_DOWN = (1.0, 0.15)

# NOR and enable inverter pull-downs, and the enable inverter pull-up
NOR_PULL_DOWN = (0.6, 0.15)
ENABLE_PULL_UP = (0.42, 0.15)


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    source: str
    gate: str
    drain: str
    width: float
    length: float
    model: str = NFET


@dataclass(frozen=True)
class Column:
    """Series devices listed from the source end: each device's drain is the next one's source."""

    name: str
    devices: tuple
    body: str
    brought_out: tuple = ()

    @property
    def chain(self):
        """Net of every diffusion strip, from the first source to the last drain."""
        return [self.devices[0].source] + [device.drain for device in self.devices]

    @property
    def ports(self):
        gates = [device.gate for device in self.devices]
        return (self.devices[-1].drain, *gates, self.devices[0].source, *self.brought_out, self.body)


def lo_switch_width():
    """Least LO switch width whose fifth the kit can still draw, for the narrow-switch fault."""
    return draw.snap_up(5 * kit.device_limits(NFET)[0])


def sizes():
    """The drawn sizes: the unit's LO switch, NOR, cascode and enable devices and a stacked pull-down."""
    switch = Column("switch_column_n1", (Device("S", "G", "D", UNIT.switch_w, UNIT.switch_l, NFET),), "VSS")
    pull_up = Column("switch_column_p2", (
        Device("S", "G1", "N1", *PULL_UP, PFET),
        Device("N1", "G2", "D", *PULL_UP, PFET)), "VDD")
    pull_down = Column("switch_column_n2", (
        Device("S", "G1", "N1", *PULL_DOWN, NFET),
        Device("N1", "G2", "D", *PULL_DOWN, NFET)), "VSS", ("N1",))
    cascode = Column("switch_column_nc", (Device("S", "G", "D", UNIT.cascode_w, UNIT.cascode_l, NFET),), "VSS")
    nor_pull_down = Column("switch_column_nd", (Device("S", "G", "D", *NOR_PULL_DOWN, NFET),), "VSS")
    enable_pull_up = Column("switch_column_pi", (Device("S", "G", "D", *ENABLE_PULL_UP, PFET),), "VDD")
    columns = (switch, pull_up, pull_down, cascode, nor_pull_down, enable_pull_up)
    return {column.name: column for column in columns}


def _check_net(name, role):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ColumnError(f"{role} net {name!r} is not a usable label; use letters, digits and underscores")


def _on_grid(value):
    return abs(draw.snap(value) - value) <= 1e-9


def validate(column):
    """Refuse a column that cannot be drawn as one diffusion without joining nets apart."""
    devices = tuple(column.devices) if isinstance(column.devices, (list, tuple)) else None
    if devices is None or not all(isinstance(device, Device) for device in devices):
        raise ColumnError(f"{column.name}: the devices must be a list of Device entries")
    if not devices:
        raise ColumnError(f"{column.name}: a column needs at least one device")
    if len(devices) > MOST_DEVICES:
        raise ColumnError(f"{column.name}: {len(devices)} devices in series; a column holds at most {MOST_DEVICES}")

    # device type and size
    for index, device in enumerate(devices, 1):
        generator.check_size(device.model, device.width, device.length, ColumnError,
                             f"{column.name}: device {index}")
    models = sorted({device.model for device in devices})
    if len(models) > 1:
        raise ColumnError(f"{column.name}: mixed device types {', '.join(models)}; "
                          "one diffusion holds devices of one type")

    # nets along the diffusion
    for index, device in enumerate(devices, 1):
        for role in ("source", "gate", "drain"):
            _check_net(getattr(device, role), f"device {index} {role}")
        if device.source == device.drain:
            raise ColumnError(f"{column.name}: device {index} has source and drain on one net, "
                              f"{device.source}")
    for index, (lower, upper) in enumerate(zip(devices, devices[1:]), 1):
        if lower.drain != upper.source:
            raise ColumnError(
                f"{column.name}: device {index} drain {lower.drain} and device {index + 1} source "
                f"{upper.source} would share one diffusion strip and be joined; draw them as "
                "separate columns")
    _check_net(column.body, "body")
    chain = column.chain
    gates = [device.gate for device in devices]
    every = chain + gates + [column.body]
    repeated = sorted({net for net in every if every.count(net) > 1})
    if repeated:
        raise ColumnError(f"{column.name}: net {', '.join(repeated)} appears on more than one strip, gate or "
                          "the body; each is drawn apart, so join them in the cell above")

    # intermediate nodes to bring out
    inner = chain[1:-1]
    for net in column.brought_out:
        if net not in inner:
            raise ColumnError(f"{column.name}: {net!r} is not an intermediate node of the column; "
                              f"the intermediate nodes are {', '.join(inner) or 'none'}")
    if len(set(column.brought_out)) != len(column.brought_out):
        raise ColumnError(f"{column.name}: a node is brought out twice")

    # one multi-finger device draws the column
    if len({(device.width, device.length) for device in devices}) > 1:
        raise ColumnError(f"{column.name}: the devices differ in width or length; "
                          "the column is drawn as one multi-finger device, so every device has one size")
    return chain, gates


def build(column, out_dir):
    """Draw one column into out_dir/NAME.gds and return its path. Nothing is written on bad input."""
    chain, gates = validate(column)
    device = column.devices[0]
    layout, top = generator.draw_fingers(column.name, device.model, device.width, device.length,
                                         len(column.devices),
                                         f"{column.name}_{device.model.split('__')[1].split('_')[0]}")
    ring = _wire(layout, top, column, chain, gates)
    return generator.publish(layout, column.name, out_dir, [ring])


def _wire(layout, top, column, chain, gates):
    width = column.devices[0].width
    diff, strips, pads = generator.finger_metal(top, width)
    if len(strips) != len(chain) or len(pads) != len(gates):
        raise ColumnError(f"the generator drew {len(strips)} strips and {len(pads)} gate pads, "
                          f"expected {len(chain)} and {len(gates)}")
    for index, pad in enumerate(pads):
        if not strips[index].center().x < pad.center().x < strips[index + 1].center().x:
            raise ColumnError(f"gate pad {index + 1} does not lie between its source and drain strips")

    stub = 0.4
    pad_half = draw.via_pad("via1")
    above = max(box.top for box in pads + strips) + stub
    below = min(box.bottom for box in pads + strips) - stub

    # end strips out sideways on met1
    first, last = strips[0], strips[-1]
    draw.rect(top, "met1", first.left - stub, first.bottom, first.right, first.top)
    draw.rect(top, "met1", last.left, last.bottom, last.right + stub, last.top)
    middle_y = draw.snap(diff.center().y)
    draw.label(top, "met1_label", chain[0], draw.snap(first.left - stub / 2), middle_y)
    draw.label(top, "met1_label", chain[-1], draw.snap(last.right + stub / 2), middle_y)

    # gates straight out past the diffusion on met1
    for pad, net in zip(pads, gates):
        centre = draw.snap(pad.center().x)
        if pad.bottom > diff.top:
            draw.rect(top, "met1", pad.left, pad.bottom, pad.right, above)
            draw.label(top, "met1_label", net, centre, draw.snap(above - stub / 2))
        else:
            draw.rect(top, "met1", pad.left, below, pad.right, pad.top)
            draw.label(top, "met1_label", net, centre, draw.snap(below + stub / 2))

    # requested inner nodes up on met2; the rest stay unlabelled
    for strip, net in zip(strips[1:-1], chain[1:-1]):
        if net not in column.brought_out:
            continue
        centre = draw.snap(strip.center().x)
        draw.via1(top, centre, middle_y)
        draw.rect(top, "met2", centre - pad_half, middle_y - pad_half, centre + pad_half, above)
        draw.label(top, "met2_label", net, centre, draw.snap(above - stub / 2))

    # guard ring of the device's type around everything
    bound = top.dbbox()
    clearance = 0.4
    inner = (draw.snap_down(bound.left - clearance), draw.snap_down(bound.bottom - clearance),
             draw.snap_up(bound.right + clearance), draw.snap_up(bound.top + clearance))
    ring = guard_ring.make(RING_KINDS[column.devices[0].model], *inner, net=column.body)
    guard_ring.place(top, ring, f"{column.name}_ring")
    draw.label(top, "met1_label", column.body, *guard_ring.label_point(ring))
    return ring


def main(argv=None):
    return generator.main("switch_column", "Draw the switch column sizes", sizes(),
                          lambda name, column, out: build(column, out), (ColumnError, guard_ring.RingError), argv)


if __name__ == "__main__":
    sys.exit(main())
