"""Power-mixer unit layout"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from comseg import declaration, draw, kit
from comseg.primitives import generator, guard_ring, unit_array

NAME = "mixer_unit"
TILE = "mixer_unit_2x2"
RING = "guard_ring_sub_l"
PORTS = ("VDD", "VSS", "LOP_B", "LON_B", "EN", "BBP", "BBN", "OUTP", "OUTN")

# orientation: klayout rotation in quarter turns and mirror at the x axis
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


class UnitError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    x: float
    y: float
    orientation: str = "R0"

    @property
    def trans(self):
        rotation, mirror = ORIENTATIONS[self.orientation]
        return db.DCplxTrans(1.0, rotation * 90.0, mirror, self.x, self.y)

    def at(self, x, y):
        """A point given in the primitive's own um, in the unit's um."""
        point = self.trans * db.DPoint(x, y)
        return draw.snap(point.x), draw.snap(point.y)

    def box(self, x1, y1, x2, y2):
        first, second = self.at(x1, y1), self.at(x2, y2)
        return (min(first[0], second[0]), min(first[1], second[1]),
                max(first[0], second[0]), max(first[1], second[1]))


# floorplan (architecture, Unit layout): the two pairs share one tap band at the top, with the
# enable inverter's pull-up beside them; the LO switches, the cascodes and the two NOR lanes sit
# below, mirrored about the pairs' shared band (x = 1.275). Separate substrate rings stand 0.63 um
# apart, band to band, so that their p+ implants keep psdm.1 (0.38 um).
MIRROR_X = 1.275
FLOORPLAN = (
    Placement("XP1", "diff_pair_u", -4.425, 4.58),
    Placement("XP2", "diff_pair_u", 1.945, 4.58),
    Placement("XS1", "switch_column_n1", -0.83, 0.90, "MX"),
    Placement("XS2", "switch_column_n1", 3.38, 0.90, "R180"),
    Placement("XC1", "switch_column_nc", -0.37, -5.47, "MX"),
    Placement("XC2", "switch_column_nc", 2.92, -5.47, "R180"),
    Placement("XEP", "switch_column_pi", -7.52, 0.50),
    Placement("XEN", "switch_column_nd", -3.74, -2.71, "MY"),
    Placement("XNPU", "switch_column_p2", -3.30, -8.235, "MY"),
    Placement("XNPE", "switch_column_nd", -3.74, -11.78, "MY"),
    Placement("XNPL", "switch_column_nd", -3.74, -14.39, "MY"),
    Placement("XNNU", "switch_column_p2", 5.85, -8.235),
    Placement("XNNE", "switch_column_nd", 6.29, -11.78),
    Placement("XNNL", "switch_column_nd", 6.29, -14.39),
)

# outline on the centre line of the ring's tap band, so that abutting units share one band
HALF_PITCH = (8.855, 15.855)

# wire widths (um)
STRAP = 0.4
LINE = 0.3
PAD = 0.32
TRACK = 0.38
VSS_STRAP = 0.6
CUT_PITCH = 0.4

# tracks (um)
VDD_X = -8.2
VDD_RISER_X = 8.195
VDD_LINE_Y = -15.4
OUTP_X, OUTN_X = -1.45, 4.00
BBP_X, BBN_X = -2.5, 5.05
BBP_Y, BBN_Y = 15.51, 14.83
X_JOG_Y = 1.95
# VSS met4 shields between each output strap and the X wire and gate line inside it, from edge
# to edge, tied to the switch ring's top band; a met3 plate on the shield covers the gate line
# where it passes under the output strap
SHIELD_X = -0.75
SHIELD = 0.3
SHIELD_TIE_Y = 1.445
GATE_PLATE = (-2.31, -4.35, -0.15, -2.89)
PAIR_PLATE_Y = (4.85, 13.0)
# VSS met2 fences over the cascodes' outer ring bands, between the gate lines and the cascodes
FENCE_X = -1.285
FENCE_Y = (-12.99, -4.5)
FENCE_TIES = (-12.99, -9.0, -5.4)
# AN leaves the axis for met4 over the ENB line, between these two via rows
AN_HOP_Y = (-1.5, -3.3)
LEG_Y = -5.5
OUT_JOG_Y = -9.6
GATE_LINE_Y = -4.0
ENB_Y = -2.40
ENB_LEFT_X, ENB_RIGHT_X = -2.8, 5.35
VDD_JOG_Y = -6.485


def plan():
    return {placement.name: placement for placement in FLOORPLAN}


# vias: cut size, then the lower and upper pad (width, height) for a pad laid along y
def _via_table():
    via1 = kit.rule("via.1a_a")
    via2 = kit.rule("via2.1a_a")
    via3 = kit.rule("via3.1_a")
    pad1 = via1 + 2 * max(kit.rule("via.5a"), kit.rule("m2.5"))
    pad2 = via2 + 2 * max(kit.rule("via2.5"), kit.rule("m3.4"))
    over3 = 0.09
    pad3 = via3 + 2 * over3
    pad4 = via3 + 2 * kit.rule("m4.3")
    long3 = draw.snap_up(kit.rule("m3.6") / min(pad2, pad3))
    long4 = draw.snap_up(kit.rule("m4.4a") / pad4)
    return {
        "via1": ("met1", "met2", via1, (pad1, pad1), (pad1, pad1)),
        "via2": ("met2", "met3", via2, (pad2, pad2), (max(pad2, pad3), long3)),
        "via3": ("met3", "met4", via3, (max(pad2, pad3), long3), (pad4, long4)),
    }


METALS = ("met1", "met2", "met3", "met4")


class Router:
    """Wires and via stacks drawn at the unit's own level."""

    def __init__(self, cell):
        self.cell = cell
        self.vias = _via_table()

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise UnitError(f"{layer} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        draw.rect(self.cell, layer, min(x1, x2) - half, min(y1, y2) - half,
                  max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width):
        for start, end in zip(points, points[1:]):
            self.wire(layer, *start, *end, width)

    def via(self, name, x, y, along="y", lower=True, upper=True, count=1):
        """count cuts centred on (x, y) at CUT_PITCH along the given axis, with one pad on each metal over them all."""
        bottom, top, size, lower_pad, upper_pad = self.vias[name]
        half = size / 2
        span = (count - 1) * CUT_PITCH
        for index in range(count):
            offset = index * CUT_PITCH - span / 2
            cx, cy = (x, y + offset) if along == "y" else (x + offset, y)
            draw.rect(self.cell, name, cx - half, cy - half, cx + half, cy + half)
        for layer, pad, wanted in ((bottom, lower_pad, lower), (top, upper_pad, upper)):
            if not wanted:
                continue
            width, height = pad if along == "y" else (pad[1], pad[0])
            if along == "y":
                height += span
            else:
                width += span
            draw.rect(self.cell, layer, draw.snap_down(x - width / 2), draw.snap_down(y - height / 2),
                      draw.snap_up(x + width / 2), draw.snap_up(y + height / 2))

    def stack(self, x, y, bottom, top, along="y", land=True, count=1):
        """Vias from metal bottom up to metal top at (x, y); land leaves the bottom pad to the cell's own metal."""
        first, last = METALS.index(bottom), METALS.index(top)
        if last <= first:
            raise UnitError(f"no via stack from {bottom} up to {top}")
        for level in range(first, last):
            self.via(f"via{level + 1}", x, y, along, lower=not (land and level == first), count=count)


def load_primitives(layout, folder):
    """Copy every primitive the floorplan names, and the unit's ring, into layout; return cells and rings."""
    folder = Path(folder)
    cells, rings = {}, {}
    for name in sorted({placement.cell for placement in FLOORPLAN} | {RING}):
        path = folder / f"{name}.gds"
        cells[name] = draw.copy_cell(layout, path, name, UnitError)
        _, rings[name] = declaration.read(path)
    return cells, rings


def _moved_ring(ring, placement):
    x1, y1, x2, y2 = placement.box(*ring.box)
    return declaration.Ring(ring.kind, (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)),
                            ring.width, ring.net)


def _same(first, second, what):
    if abs(first - second) > 1e-6:
        raise UnitError(f"{what}: {first} against {second}")


def route(router, places):
    """Draw every net of the unit at its own level and return where each port is labelled."""
    cell = router.cell
    p = places

    # sources to their own rings: the switch columns to VSS, the pull-ups to VDD
    for name in ("XS1", "XS2"):
        draw.rect(cell, "met1", *p[name].box(-0.92, 0.9, -0.2, 1.3))
    for name in ("XEN", "XNPE", "XNPL", "XNNE", "XNNL"):
        draw.rect(cell, "met1", *p[name].box(-0.92, 0.25, -0.2, 0.61))
    for name in ("XNPU", "XNNU"):
        draw.rect(cell, "met1", *p[name].box(-0.75, 1.5, -0.1, 1.9))
    draw.rect(cell, "met1", *p["XEP"].box(-0.75, 0.35, -0.1, 0.69))

    # X1 and X2: two cuts on each pair's source bar beside its drain-A strip, a via column above
    # the bar, met4 over the drain bars down to a via column on the switch drain
    for pair, switch, bar, column in (("XP1", "XS1", (4.55, 4.87), 4.71), ("XP2", "XS2", (0.48, 0.16), 0.32)):
        for local_x in bar:
            router.via("via1", *p[pair].at(local_x, -0.27), lower=False, upper=False)
        draw.rect(cell, "met2", *p[pair].box(column - 0.29, -0.43, column + 0.29, 1.2))
        top = p[pair].at(column, 0.75)
        router.via("via2", *top, lower=False, count=2)
        router.via("via3", *top, count=2)
        bottom = p[switch].at(0.78, 0.9)
        router.stack(*bottom, "met1", "met4", count=3)
        router.path("met4", [top, (top[0], X_JOG_Y), (bottom[0], X_JOG_Y), bottom], STRAP)

    # AP and AN: the two pairs' drain bars joined, then down the mirror axis stacked (AP on met2,
    # AN on met3, with AN lifted to met4 over the ENB line) to just above the cascodes, where each
    # turns to its own. On the axis a wire stands alike to X1 and X2 and alike to GP and GN, so
    # neither antiphase pair injects into one drain more than the other (design review, L7).
    left_end = p["XP1"].at(5.0, 0)[0]
    right_end = p["XP2"].at(0.03, 0)[0]
    ap_y = p["XP1"].at(0, -0.87)[1]
    an_y = p["XP1"].at(0, -1.47)[1]
    draw.rect(cell, "met2", left_end - 0.2, ap_y - 0.2, right_end + 0.2, ap_y + 0.2)
    draw.rect(cell, "met3", left_end - 0.2, an_y - 0.2, right_end + 0.2, an_y + 0.2)
    hop_top, hop_bottom = AN_HOP_Y
    router.wire("met3", MIRROR_X, an_y, MIRROR_X, hop_top, TRACK)
    for y in AN_HOP_Y:
        router.via("via3", MIRROR_X, y)
    router.wire("met4", MIRROR_X, hop_top, MIRROR_X, hop_bottom, STRAP)
    ap_source, an_source = p["XC1"].at(-0.055, 1.03), p["XC2"].at(-0.055, 1.03)
    router.path("met2", [(MIRROR_X, ap_y), (MIRROR_X, LEG_Y), (ap_source[0], LEG_Y), ap_source], LINE)
    router.path("met3", [(MIRROR_X, hop_bottom), (MIRROR_X, LEG_Y), (an_source[0], LEG_Y), an_source], TRACK)
    for source in (ap_source, an_source):
        router.stack(*source, "met1", "met3", count=3)

    # OUTP and OUTN: met4 straps from edge to edge, joined to the cascode drains by met3 jogs
    for strap_x, cascode in ((OUTP_X, "XC1"), (OUTN_X, "XC2")):
        drain = p[cascode].at(0.785, 4.13)
        _same(drain[1], OUT_JOG_Y, f"{cascode} drain tap")
        router.stack(*drain, "met1", "met3", count=3)
        router.wire("met3", drain[0], OUT_JOG_Y, strap_x, OUT_JOG_Y, TRACK)
        router.via("via3", strap_x, OUT_JOG_Y, upper=False, count=2)
        router.wire("met4", strap_x, -HALF_PITCH[1] + STRAP / 2, strap_x, HALF_PITCH[1] - STRAP / 2, STRAP)

    # BBP and BBN: met4 straps, and met3 tracks above the pairs to their gates
    ends = {"BBP": [], "BBN": []}
    for pair, gate_a_net, gate_b_net in (("XP1", "BBP", "BBN"), ("XP2", "BBN", "BBP")):
        gate_a = p[pair].at(1.33, 9.01)
        gate_b = p[pair].at(2.515, 9.61)
        router.via("via1", *gate_a, lower=False)
        for (x, y), net, width in ((gate_a, gate_a_net, PAD), (gate_b, gate_b_net, 0.37)):
            track = BBP_Y if net == "BBP" else BBN_Y
            router.wire("met2", x, y, x, track, width)
            router.via("via2", x, track, along="x")
            ends[net].append(x)
    for net, track, strap_x in (("BBP", BBP_Y, BBP_X), ("BBN", BBN_Y, BBN_X)):
        xs = ends[net] + [strap_x]
        router.wire("met3", min(xs), track, max(xs), track, TRACK)
        router.via("via3", strap_x, track, along="x", upper=False)
        router.wire("met4", strap_x, -HALF_PITCH[1] + STRAP / 2, strap_x, HALF_PITCH[1] - STRAP / 2, STRAP)

    # GP and GN: each lane's drains on its drain track, then a gate line to its switch
    for lane, switch in ((("XNPL", "XNPE", "XNPU"), "XS1"), (("XNNL", "XNNE", "XNNU"), "XS2")):
        drains = [p[lane[0]].at(0.915, 0.43), p[lane[1]].at(0.915, 0.43), p[lane[2]].at(1.355, 1.75)]
        track_x = drains[0][0]
        for x, y in drains:
            _same(x, track_x, f"{lane} drain track")
            router.via("via1", x, y, lower=False)
        gate = p[switch].at(0.365, 2.705)
        router.via("via1", *gate, lower=False)
        router.path("met2", [drains[0], (track_x, GATE_LINE_Y), (gate[0], GATE_LINE_Y), gate], PAD)

    # VSS shields (design review, L7): a met4 line from edge to edge between each output strap
    # and the X wire, tied to the LO switch's ring; met3 plates on it under the strap, where the
    # gate line passes and over the pair's fingers; a met2 fence over the cascode's outer ring band
    def mirrored(x):
        return 2 * MIRROR_X - x

    for side in (1, -1):
        def at(x):
            return x if side == 1 else mirrored(x)
        shield_x, strap_x = at(SHIELD_X), at(OUTP_X)
        router.wire("met4", shield_x, -HALF_PITCH[1] + SHIELD / 2, shield_x, HALF_PITCH[1] - SHIELD / 2, SHIELD)
        router.stack(shield_x, SHIELD_TIE_Y, "met1", "met4")
        x1, y1, x2, y2 = GATE_PLATE
        draw.rect(cell, "met3", min(at(x1), at(x2)), y1, max(at(x1), at(x2)), y2)
        router.via("via3", shield_x, GATE_LINE_Y)
        bottom, top = PAIR_PLATE_Y
        draw.rect(cell, "met3", min(strap_x, shield_x) - 0.35, bottom, max(strap_x, shield_x) + 0.35, top)
        router.via("via3", shield_x, (bottom + top) / 2)
        fence_x = at(FENCE_X)
        router.wire("met2", fence_x, FENCE_Y[0], fence_x, FENCE_Y[1], PAD)
        for y in FENCE_TIES:
            router.via("via1", fence_x, y, lower=False)

    # ENB: the inverter's drains, a met3 line across below the switches, and a track down each lane
    enb_drain = p["XEN"].at(0.915, 0.31)
    _same(enb_drain[1], ENB_Y, "XEN drain tap")
    pullup = p["XEP"].at(0.965, 0.52)
    router.via("via1", *enb_drain, lower=False)
    router.via("via2", *enb_drain, along="x")
    router.stack(*pullup, "met1", "met3", along="x")
    router.wire("met3", *pullup, pullup[0], ENB_Y, TRACK)
    router.wire("met3", pullup[0], ENB_Y, ENB_RIGHT_X, ENB_Y, TRACK)
    for track_x, upper, lower in ((ENB_LEFT_X, "XNPU", "XNPE"), (ENB_RIGHT_X, "XNNU", "XNNE")):
        gates = [p[upper].at(0.565, -0.02), p[lower].at(0.365, 1.205)]
        router.wire("met3", track_x, ENB_Y, track_x, gates[1][1], TRACK)
        for x, y in gates:
            router.stack(x, y, "met1", "met3", along="x")
            router.wire("met3", x, y, track_x, y, TRACK)

    # EN: the inverter's two gates joined on met4
    en_points = [p["XEP"].at(0.545, 1.25), p["XEN"].at(0.365, 1.205)]
    for point in en_points:
        router.stack(*point, "met1", "met4", along="x")
    router.path("met4", [en_points[0], (en_points[0][0], en_points[1][1]), en_points[1]], STRAP)

    # LOP_B and LON_B: the stacked device's LO pad brought out on met1, joined on met4
    lo_x = {}
    for upper, lower, net in (("XNPU", "XNPL", "LOP_B"), ("XNNU", "XNNL", "LON_B")):
        draw.rect(cell, "met1", *p[upper].box(0.05, 3.355, 1.19, 3.835))
        first = p[upper].at(0.2, 3.595)
        second = p[lower].at(0.365, 1.205)
        router.stack(*first, "met1", "met4")
        router.stack(*second, "met1", "met4", along="x")
        router.path("met4", [first, (first[0], second[1]), second], STRAP)
        lo_x[net] = first[0]

    # VDD: one met3 strap from edge to edge; the pull-ups' well rings, a bottom line to the
    # cascode gates and a riser up the right lane
    router.wire("met3", VDD_X, -HALF_PITCH[1] + STRAP / 2, VDD_X, HALF_PITCH[1] - STRAP / 2, STRAP)
    band = p["XEP"].at(-0.735, 0.52)
    router.stack(*band, "met1", "met3")
    left_band = p["XNPU"].at(2.345, 1.75)
    _same(left_band[1], VDD_JOG_Y, "XNPU band tap")
    router.stack(*left_band, "met1", "met4")
    router.via("via3", VDD_X, VDD_JOG_Y, upper=False)
    router.wire("met4", VDD_X, VDD_JOG_Y, left_band[0], VDD_JOG_Y, STRAP)
    right_band = p["XNNU"].at(2.345, 1.75)
    _same(right_band[0], VDD_RISER_X, "XNNU band tap")
    router.stack(*right_band, "met1", "met3")
    router.wire("met3", VDD_RISER_X, VDD_LINE_Y, VDD_RISER_X, right_band[1], TRACK)
    for x in (VDD_X, VDD_RISER_X):
        router.via("via2", x, VDD_LINE_Y, along="x")
    router.wire("met2", VDD_X, VDD_LINE_Y, VDD_RISER_X, VDD_LINE_Y, LINE)
    for cascode in ("XC1", "XC2"):
        gate = p[cascode].at(0.365, 8.605)
        router.via("via1", *gate, lower=False)
        router.wire("met2", gate[0], VDD_LINE_Y, gate[0], gate[1], PAD)

    # VSS: every primitive's ring joined to the unit's ring by metal, since a source fed only
    # through the substrate counts as open
    ring_x = HALF_PITCH[0]
    ties = [
        (p["XP1"].at(-0.67, 5.42), (-ring_x, p["XP1"].at(0, 5.42)[1])),
        (p["XP2"].at(5.70, 5.42), (ring_x, p["XP2"].at(0, 5.42)[1])),
        (p["XEN"].at(1.645, -0.29), (-ring_x, p["XEN"].at(0, -0.29)[1])),
        (p["XNPL"].at(1.645, 1.4), (-ring_x, p["XNPL"].at(0, 1.4)[1])),
        (p["XNNL"].at(1.645, 1.4), (ring_x, p["XNNL"].at(0, 1.4)[1])),
        (p["XC1"].at(-0.915, 7.52), p["XNPL"].at(-0.915, 1.4)),
    ]
    for start, end in ties:
        _same(start[1], end[1], f"VSS tie at {start}")
        router.via("via1", *start, lower=False)
        router.via("via1", *end, lower=False)
        router.wire("met2", *start, *end, PAD)

    # the LO switches' sources, which carry the unit's current, straight to the ring on a wide strap
    for switch, ring_side in (("XS1", -ring_x), ("XS2", ring_x)):
        source = p[switch].at(-0.055, 0.8)
        router.via("via1", *source, lower=False, count=3)
        router.via("via1", ring_side, source[1], lower=False, count=3)
        draw.rect(cell, "met2", min(source[0], ring_side), source[1] - VSS_STRAP / 2,
                  max(source[0], ring_side), source[1] + VSS_STRAP / 2)

    # port labels on the unit's own metal
    return {
        "VDD": ("met3", VDD_X, 5.0),
        "LOP_B": ("met4", lo_x["LOP_B"], -9.0),
        "LON_B": ("met4", lo_x["LON_B"], -9.0),
        "EN": ("met4", en_points[0][0], 0.0),
        "BBP": ("met4", BBP_X, 6.5),
        "BBN": ("met4", BBN_X, 6.5),
        "OUTP": ("met4", OUTP_X, 9.5),
        "OUTN": ("met4", OUTN_X, 9.5),
    }


def build_unit(primitive_dir, out_dir):
    """Draw mixer_unit into out_dir/mixer_unit.gds with its ring declaration."""
    layout = draw.new_layout()
    cells, rings = load_primitives(layout, primitive_dir)
    top = layout.create_cell(NAME)

    # the unit's ring, centred on the origin, then the primitives
    top.insert(db.CellInstArray(cells[RING].cell_index(), db.Trans()))
    declared = list(rings[RING])
    places = plan()
    for placement in FLOORPLAN:
        top.insert(db.DCellInstArray(cells[placement.cell].cell_index(), placement.trans))
        declared.extend(_moved_ring(ring, placement) for ring in rings[placement.cell])

    labels = route(Router(top), places)
    ring = rings[RING][0]
    labels["VSS"] = ("met1", *guard_ring.label_point(ring))
    if set(labels) != set(PORTS):
        raise UnitError(f"the unit labels {sorted(labels)}, not its ports {sorted(PORTS)}")
    for port in PORTS:
        layer, x, y = labels[port]
        draw.label(top, f"{layer}_label", port, x, y)
    draw.rect(top, "boundary", -HALF_PITCH[0], -HALF_PITCH[1], HALF_PITCH[0], HALF_PITCH[1])
    return generator.publish(layout, NAME, out_dir, declared), labels


def build_tile(unit_gds, out_dir, labels):
    """Tile the unit 2 x 2 with the unit array tiler and label the tile's own ports.

    The unit is placed without its labels: the sign-off extraction keeps only the top cell's
    labels, and a net that abutment fails to join must come out as two nets.
    """
    source = db.Layout()
    source.read(str(unit_gds))
    layout = draw.new_layout()
    unit = layout.create_cell(NAME)
    unit.copy_tree(source.cell(NAME))
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 5:
            unit.shapes(index).clear()
    _, unit_rings = declaration.read(unit_gds)
    top = layout.create_cell(TILE)
    placements, rings = unit_array.tile(top, unit, 2, 2, rings=unit_rings)

    # per-column straps and per-unit pins, each labelled once on a patch of the tile's own metal
    for site in placements:
        for port, (layer, x, y) in labels.items():
            if port == "VSS":
                continue
            text = tile_net(port, site.column, site.row)
            if text is None:
                continue
            px, py = draw.snap(site.x + x), draw.snap(site.y + y)
            draw.rect(top, layer, px - 0.1, py - 0.1, px + 0.1, py + 0.1)
            draw.label(top, f"{layer}_label", text, px, py)
    first = placements[0]
    _, x, y = labels["VSS"]
    draw.rect(top, "met1", first.x + x - 0.1, first.y + y - 0.1, first.x + x + 0.1, first.y + y + 0.1)
    draw.label(top, "met1_label", "VSS", first.x + x, first.y + y)
    return generator.publish(layout, TILE, out_dir, rings), placements


COLUMN_NETS = ("VDD", "BBP", "BBN", "OUTP", "OUTN")
UNIT_NETS = ("LOP_B", "LON_B", "EN")


def tile_net(port, column, row):
    """The tile's net of a unit's port: straps join a column, pins stay the unit's own.

    A column net is labelled on the lower unit only, so that each net carries one label.
    """
    if port in COLUMN_NETS:
        return f"{port}_{column}" if row == 0 else None
    if port in UNIT_NETS:
        return f"{port}_{column}{row}"
    raise UnitError(f"the tile has no net for the unit port {port}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.blocks.mixer_unit",
                                     description="Draw the power-mixer unit and its 2 x 2 tile.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--primitives", default=None, help="folder of the primitives' GDS (default: --out)")
    arguments = parser.parse_args(argv)
    primitive_dir = arguments.primitives or arguments.out
    try:
        unit_gds, labels = build_unit(primitive_dir, arguments.out)
        print(f"mixer_unit: wrote {unit_gds}")
        tile_gds, placements = build_tile(unit_gds, arguments.out, labels)
        print(f"mixer_unit: wrote {tile_gds}, sites " + " ".join(f"{p.column},{p.row}" for p in placements))
    except (UnitError, declaration.DeclarationError, kit.KitError, unit_array.ArrayError) as error:
        print(f"mixer_unit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
