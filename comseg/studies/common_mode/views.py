"""Extraction views and trial rewiring of the common-mode study"""

import re
from pathlib import Path

from comseg.sizing import UNIT
from comseg.studies.common_mode import ROOT, StudyError, pdk_root
from comseg.studies.common_mode.netlists import expected_sizes, replica_chain, subcircuits

SWITCH_LAYOUT = ROOT / "build" / "gds" / "switch_column_n1.gds"
MAGIC_TECH = Path("sky130A", "libs.tech", "magic", "sky130A.tech")

# Magic puts each switch terminal's contacts, local interconnect and strap into one resistor
# between the device and the terminal's net, under this value; every other resistor on those
# nodes is a mesh branch of kilohms or more.
TERMINAL_OHMS_MAX = 200

# views of the LO switch's terminal resistance, in the unit and in every replica copy
VIEWS = ("magic", "contacts")

# pair on x2: gate A on BBN puts both drain-A strips on AP; gate A on BBP was the first plan's
WIRINGS = {
    "crossed": "XP2 AP AN BBN BBP X2 VSS diff_pair_u",
    "same": "XP2 AN AP BBP BBN X2 VSS diff_pair_u",
}


def resize_replica(text, unit, drawn=UNIT):
    """Rewrite the replica's series count and its pair's finger width, for trials of other replicas.

    An extracted diff_pair_r keeps its drawn width, so only a trial at that width can use it.
    """
    blocks = subcircuits(text)
    for cell in ("mixer_bias", "diff_pair_r"):
        if cell not in blocks:
            raise StudyError(f"the netlist lacks .subckt {cell}")
    if unit.replica_copies < 1:
        raise StudyError(f"a replica needs at least one switch cell, not {unit.replica_copies}")

    # the chain from RX down to VSS, one switch cell per link
    chain = replica_chain(blocks["mixer_bias"])
    nodes = ["RX"] + [f"R{index}" for index in range(1, unit.replica_copies)] + ["VSS"]
    links = [f"XRS{index + 1} {nodes[index]} VDD {nodes[index + 1]} VSS switch_column_n1"
             for index in range(unit.replica_copies)]
    lines = [line for line in blocks["mixer_bias"].splitlines() if line not in chain]
    lines[-1:-1] = links
    text = text.replace(blocks["mixer_bias"], "\n".join(lines) + "\n")

    # the replica pair's fingers
    if "W=" not in blocks["diff_pair_r"].split("\n", 1)[1]:
        if unit.replica_finger_w == drawn.replica_finger_w:
            return text
        raise StudyError("diff_pair_r is extracted; a trial of its finger width needs its schematic")
    widths = {instance: size[0] for (cell, instance), size in expected_sizes(unit).items()
              if cell == "diff_pair_r"}
    lines = []
    for line in blocks["diff_pair_r"].splitlines():
        fields = line.split()
        if fields and fields[0].upper() in widths:
            line = re.sub(r"\bW=\S+", f"W={widths.pop(fields[0].upper()):.4g}", line)
        lines.append(line)
    if widths:
        raise StudyError(f"diff_pair_r lacks {', '.join(sorted(widths))}")
    return text.replace(blocks["diff_pair_r"], "\n".join(lines) + "\n")


def contact_ohms(layout=SWITCH_LAYOUT, tech=None):
    """Contact estimate of one LO switch terminal: its diffusion contacts in parallel, at the technology file's value."""
    import klayout.db as kdb

    tech = Path(tech) if tech is not None else pdk_root() / MAGIC_TECH
    if not tech.is_file():
        raise StudyError(f"{tech}: no such technology file")
    match = re.search(r"^\s*contact\s+ndc,nsc\s+(\d+)\s*$", tech.read_text(errors="replace"), re.MULTILINE)
    if match is None:
        raise StudyError(f"{tech}: no contact resistance for ndc,nsc")
    each = float(match.group(1)) / 1000
    layout = Path(layout)
    if not layout.is_file():
        raise StudyError(f"no {layout}; build the layouts first (make layouts)")

    # count the contacts on the diffusion each side of the gate
    drawing = kdb.Layout()
    drawing.read(str(layout))
    top = drawing.top_cell()
    region = {name: kdb.Region(top.begin_shapes_rec(drawing.layer(*number)))
              for name, number in (("diff", (65, 20)), ("poly", (66, 20)), ("licon", (66, 44)))}
    gate = (region["diff"] & region["poly"]).bbox()
    if gate.empty():
        raise StudyError(f"{layout}: no gate over diffusion")
    contacts = [box.bbox() for box in (region["licon"] & region["diff"]).each()]
    left = sum(1 for box in contacts if box.right <= gate.left)
    right = sum(1 for box in contacts if box.left >= gate.right)
    if not left or left != right or left + right != len(contacts):
        raise StudyError(f"{layout}: {left} and {right} diffusion contacts each side of the gate, "
                         f"{len(contacts)} in all; expected two equal terminals")
    return each / left


def switch_terminals(block, unit, source="netlist"):
    """Names of the terminal resistors of every LO switch device in a .subckt block."""
    lines = block.splitlines()[1:]
    terminals = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "nfet_01v8" not in fields[5]:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = (float(values["w"]), float(values["l"]))
        except (KeyError, ValueError):
            continue
        if abs(size[0] - unit.switch_w) > 1e-9 or abs(size[1] - unit.switch_l) > 1e-9:
            continue
        for node in (fields[1], fields[3]):
            found = []
            for other in lines:
                parts = other.split()
                if len(parts) == 4 and parts[0].upper().startswith("R") and node in parts[1:3]:
                    try:
                        ohms = float(parts[3])
                    except ValueError:
                        raise StudyError(f"{source}: cannot read {other.strip()!r}") from None
                    if ohms < TERMINAL_OHMS_MAX:
                        found.append(parts[0])
            if len(found) != 1:
                raise StudyError(f"{source}: {len(found)} resistors under {TERMINAL_OHMS_MAX} ohm at the LO switch "
                                 f"terminal {node} of {fields[0]}, expected one")
            terminals.append(found[0])
    if not terminals:
        raise StudyError(f"{source}: no LO switch device of W={unit.switch_w:g} L={unit.switch_l:g}")
    return terminals


def set_terminals(block, names, ohms):
    """The block with each named resistor set to ohms."""
    lines = []
    left = set(names)
    for line in block.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] in left:
            line = f"{parts[0]} {parts[1]} {parts[2]} {ohms:.6g}"
            left.discard(parts[0])
        lines.append(line)
    if left:
        raise StudyError(f"no resistor {', '.join(sorted(left))} to set")
    return "\n".join(lines) + ("\n" if block.endswith("\n") else "")


def contact_view(text, unit, ohms, cells=("mixer_unit", "switch_column_n1")):
    """The netlist with every extracted LO switch terminal set to the contact estimate.

    Returns the text and the number of terminals set. A cell of the list that the netlist
    holds only as a schematic has no terminal resistors and is left as it is.
    """
    blocks = subcircuits(text)
    count = 0
    for cell in cells:
        if cell not in blocks or not re.search(r"^R", blocks[cell], re.MULTILINE):
            continue
        names = switch_terminals(blocks[cell], unit, cell)
        text = text.replace(blocks[cell], set_terminals(blocks[cell], names, ohms))
        count += len(names)
    if not count:
        raise StudyError("the netlist holds no extracted LO switch to give the contact estimate")
    return text, count


def rewire(text, wiring):
    """The stack with the pair on x2 wired as committed or with gate A on BBP, as the first plan had it."""
    if wiring not in WIRINGS:
        raise StudyError(f"unknown pair wiring {wiring!r}; known: {', '.join(WIRINGS)}")
    committed = WIRINGS["crossed"]
    if len(re.findall(re.escape(committed), text)) != 1:
        raise StudyError(f"the stack netlist lacks the line {committed!r} exactly once")
    return text.replace(committed, WIRINGS[wiring])
