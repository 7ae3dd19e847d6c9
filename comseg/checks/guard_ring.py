"""Guard-ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from comseg import declaration, kit
from comseg.declaration import DeclarationError

# implant a ring of each type must carry, and the one it must not
IMPLANTS = {"substrate": ("psdm", "nsdm"), "well": ("nsdm", "psdm")}
DEVICE_RING = {False: "substrate", True: "well"}


class CheckError(RuntimeError):
    pass


def _dbu_box(layout, box):
    return db.DBox(*box).to_itype(layout.dbu)


def _region(layout, top, name):
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    region = db.Region()
    if index is not None:
        region.insert(top.begin_shapes_rec(index))
    return region.merged()


def _where(layout, region):
    box = region.bbox().to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def _closed(layout, region, ring):
    """True if some piece of region encircles the ring's box."""
    inside = _dbu_box(layout, ring.box).center()
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        if hull.inside(inside) and not polygon.inside(inside):
            return True
    return False


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _encloses(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def _sides(ring):
    x1, y1, x2, y2 = ring.box
    ox1, oy1, ox2, oy2 = ring.outer
    return {"bottom": (ox1, oy1, ox2, y1), "top": (ox1, y2, ox2, oy2),
            "left": (ox1, y1, x1, y2), "right": (x2, y1, ox2, y2)}


def ring_faults(layout, layers, ring):
    """Faults of one declared ring: missing, open, wrong type, uncontacted or its metal open."""
    outer = db.Region(_dbu_box(layout, ring.outer))
    band = outer - db.Region(_dbu_box(layout, ring.box))
    tap = layers["tap"]
    where = f"{ring.kind} ring {ring.box}"
    if (band & tap).is_empty():
        return [f"declared {where} is missing: no tap lies in its band"]

    faults = []
    gaps = band - tap
    if not gaps.is_empty():
        faults.append(f"declared {where} is open: its tap band has a gap at {_where(layout, gaps)}")

    wanted, other = IMPLANTS[ring.kind]
    if not (band - layers[wanted]).is_empty() or not (band & layers[other]).is_empty():
        sign = "p+" if ring.kind == "substrate" else "n+"
        faults.append(f"declared {where} has the wrong type: its tap is not {sign} all round")
    in_well = band & layers["nwell"]
    if ring.kind == "substrate" and not in_well.is_empty():
        faults.append(f"declared {where} has the wrong type: its tap lies in n-well at {_where(layout, in_well)}")
    if ring.kind == "well" and not (outer - layers["nwell"]).is_empty():
        faults.append(f"declared {where} has the wrong type: n-well does not cover the ring and its box")

    for side, box in _sides(ring).items():
        if (db.Region(_dbu_box(layout, box)) & layers["licon"]).is_empty():
            faults.append(f"declared {where} has no contact on its {side} side")
    if not _closed(layout, (layers["met1"] & band).merged(), ring):
        faults.append(f"declared {where} has an open met1 band")
    return faults


def device_faults(layout, layers, rings):
    """Gates (poly over diffusion) that no good ring of their type encloses."""
    gates = (layers["poly"] & layers["diff"]).merged()
    faults = []
    for gate in gates.each():
        box = gate.bbox()
        in_well = not (db.Region(gate) & layers["nwell"]).is_empty()
        wanted = DEVICE_RING[in_well]
        inside = [ring for ring in rings if _encloses(_dbu_box(layout, ring.box), box)]
        place = _where(layout, db.Region(gate))
        kind = "pfet" if in_well else "nfet"
        if not inside:
            faults.append(f"device ({kind}) at {place} lies outside every ring")
        elif not any(ring.kind == wanted for ring in inside):
            faults.append(f"device ({kind}) at {place} lies in no {wanted} ring")
    return gates.count(), faults


def check(gds_path):
    """Check one layout against its declaration. Returns the lines to print and the faults."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"{gds_path} does not exist")
    cell_name, rings = declaration.read(gds_path)
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"{gds_path} cannot be read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds_path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.name != cell_name:
        raise CheckError(f"{gds_path} holds cell {top.name}, but its declaration is for {cell_name}")

    layers = {name: _region(layout, top, name)
              for name in ("tap", "diff", "poly", "psdm", "nsdm", "nwell", "licon", "met1")}
    lines = []
    faults = []
    good = []
    for ring in rings:
        found = ring_faults(layout, layers, ring)
        faults.extend(found)
        if not found:
            good.append(ring)
            lines.append(f"{ring.kind} ring {ring.box}: closed, of its type, contacted on four sides, "
                         "met1 band closed")
    count, found = device_faults(layout, layers, good)
    faults.extend(found)
    lines.append(f"{_count(len(rings), 'declared ring')}, {_count(count, 'gate')}")
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the declared guard rings of layouts")
    parser.add_argument("layouts", nargs="+", help="GDS files, each with NAME.rings.json beside it")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.layouts:
        try:
            lines, faults = check(path)
        except (CheckError, DeclarationError, kit.KitError) as error:
            print(f"guard_ring: {path}: FAIL: {error}")
            failed += 1
            continue
        for line in lines:
            print(f"guard_ring: {path}: {line}")
        for fault in faults:
            print(f"guard_ring: {path}: FAIL: {fault}")
        if faults:
            failed += 1
        else:
            print(f"guard_ring: {path}: pass")
    print(f"guard_ring: {len(args.layouts) - failed} of {len(args.layouts)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
