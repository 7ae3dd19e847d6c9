"""Baseband common-mode study"""

import argparse
import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from comseg import spectrum
from comseg.sizing import PAIR_OPERATING_POINT, UNIT
from comseg.studies import write_rows

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "common_mode.sp"
UNIT_DECK = ROOT / "benches" / "common_mode_unit.sp"
SCHEMATICS = ROOT / "xschem"
NETLISTS = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
PRIMITIVES = ROOT / "signoff" / "primitives.toml"
UNIT_CONFIG = ROOT / "signoff" / "mixer_unit.toml"
UNIT_LAYOUT = ROOT / "build" / "gds" / "mixer_unit.gds"
RUNS = ROOT / "build" / "studies" / "common_mode_runs"
SWITCH_LAYOUT = ROOT / "build" / "gds" / "switch_column_n1.gds"
KIT_LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
XSCHEMRC = Path("sky130A", "libs.tech", "xschem", "xschemrc")
MAGIC_TECH = Path("sky130A", "libs.tech", "magic", "sky130A.tech")

# primitives whose extracted netlists replace their schematics in the stack and bias cell
EXTRACTED_CELLS = ("diff_pair_u", "switch_column_nc", "current_mirror_p8", "switch_column_n1", "diff_pair_r")

# Magic puts each switch terminal's contacts, local interconnect and strap into one resistor
# between the device and the terminal's net, under this value; every other resistor on those
# nodes is a mesh branch of kilohms or more.
TERMINAL_OHMS_MAX = 200

# the kit's least nfet_01v8 width, under which ngspice finds no model bin
NFET_LEAST_W = 0.42

# views of the LO switch's terminal resistance, in the unit and in every replica copy
VIEWS = ("magic", "contacts")

# deck node of each port of the drawn unit, and the nets inside it that the deck reads
UNIT_NODES = {"VDD": "vdd", "VSS": "0", "LOP_B": "lop_b", "LON_B": "lon_b", "EN": "en",
              "BBP": "bbp", "BBN": "bbn", "OUTP": "outp", "OUTN": "outn"}
UNIT_PROBES = ("x1", "ap")

LO_HZ = 915e6
SETTLE_PERIODS = 4
WINDOW_PERIODS = 2
MAX_JOBS = 4
SAFETY_LIMIT_S = 900

CORNERS = {
    "tt": ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}
SWEEP_CORNERS = ("tt", "ss_hot", "ff_cold")
VCM_GRID = tuple(round(0.60 + 0.05 * step, 2) for step in range(15))
VBB_GRID = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)

# fixed common mode of design review R10, the replica value at tt in the probe
R10_VCM = 0.956

# Unit budgets. The stack's share of the unit's 0.56 mA leaves 40 uA for the NOR drivers
# and the enable inverter, which drew about 16 uA in the conversion-gain bench.
FUNDAMENTAL_MIN_MA = 0.39
STACK_IDD_MAX_MA = 0.52
UNIT_IDD_MAX_MA = 0.56
NOR_DRIVERS_UA = 16

# pair on x2: gate A on BBN puts both drain-A strips on AP; gate A on BBP was the first plan's
WIRINGS = {
    "crossed": "XP2 AP AN BBN BBP X2 VSS diff_pair_u",
    "same": "XP2 AN AP BBP BBN X2 VSS diff_pair_u",
}

CSV_COLUMNS = ("corner", "vcm", "vbb", "vx", "idd", "fundamental", "gain")
REPORTED = ("vcm", "vbb", "idd", "vx", "vap", "tail")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    zero: float
    full: float
    fixed: float
    vbb: float
    label: str = "sweep"


@dataclass
class Result:
    corner: str
    label: str
    vcm: float
    vbb: float
    vx: float
    vap: float
    idd_ma: float
    tail_ma: float
    phasor_ma: complex

    @property
    def fundamental_ma(self):
        return abs(self.phasor_ma)

    @property
    def gain(self):
        if self.vbb <= 0:
            return math.nan
        return self.fundamental_ma / self.vbb


def corner_setting(name):
    if name not in CORNERS:
        raise StudyError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if not (Path(root) / KIT_LIBRARY).is_file():
        raise StudyError(f"PDK_ROOT has no {KIT_LIBRARY}")
    return Path(root)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise StudyError(f"{name} is not on PATH")
    return path


def ensure_netlist(cell, folder=NETLISTS):
    """Netlist xschem/CELL.sch with its primitives unless the netlist already exists."""
    netlist = Path(folder) / f"{cell}.spice"
    if netlist.is_file():
        return netlist
    xschem = require_tool("xschem")
    rcfile = pdk_root() / XSCHEMRC
    schematic = SCHEMATICS / f"{cell}.sch"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    print(f"netlisting {schematic.relative_to(ROOT)}", flush=True)
    command = [
        xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", f"set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :{SCHEMATICS}",
        "-o", str(netlist.parent), "-N", netlist.name, str(schematic),
    ]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0 or not netlist.is_file():
        raise StudyError(f"xschem did not write {netlist}:\n{completed.stdout}{completed.stderr}")
    if "IS MISSING" in netlist.read_text():
        raise StudyError(f"{netlist}: xschem found no schematic for a symbol")
    return netlist


def subcircuits(text, source="netlist"):
    """Every .subckt block of a netlist by name, in order."""
    blocks = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if current is not None:
                raise StudyError(f"{source}: .subckt {fields[1]} opens inside {current[0]}")
            current = (fields[1], [line])
        elif current is not None:
            current[1].append(line)
            if fields and fields[0].lower() == ".ends":
                name, lines = current
                if name in blocks:
                    raise StudyError(f"{source}: .subckt {name} appears twice")
                blocks[name] = "\n".join(lines) + "\n"
                current = None
    if current is not None:
        raise StudyError(f"{source}: .subckt {current[0]} has no .ends")
    if not blocks:
        raise StudyError(f"{source}: no .subckt found")
    return blocks


def extract(cells=EXTRACTED_CELLS, folder=EXTRACTED, out=None):
    """Magic netlists of the drawn primitives, from signoff's extraction of the built layouts.

    signoff empties its log folder first, build/signoff/primitives unless out names another.
    """
    signoff = require_tool("signoff")
    print(f"extracting {', '.join(cells)}", flush=True)
    command = [signoff, "extract", str(PRIMITIVES.relative_to(ROOT)), *cells]
    if out is not None:
        command += ["--out", str(Path(out).resolve())]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0:
        raise StudyError(f"signoff extract failed; build the layouts first (make layouts):\n"
                         f"{completed.stdout}{completed.stderr}")
    texts = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"signoff extract wrote no {path}")
        blocks = subcircuits(path.read_text(), str(path))
        if cell not in blocks:
            raise StudyError(f"{path} holds no .subckt {cell}")
        texts[cell] = blocks[cell]
    return texts


def unit_instance(block, source="the extracted mixer_unit"):
    """Instance line of the unit with each port on its deck node, matched by name."""
    lines = block.splitlines()
    header = lines[0].split()[2:]
    body = lines[1:]
    while body and body[0].startswith("+"):
        header += body.pop(0)[1:].split()
    ports = [port.upper() for port in header]
    missing = [port for port in UNIT_NODES if port not in ports]
    if missing:
        raise StudyError(f"{source} lacks the port {', '.join(missing)}")
    unknown = [port for port in ports if port not in UNIT_NODES]
    if unknown or len(ports) != len(set(ports)):
        raise StudyError(f"{source} has ports {' '.join(header)}, not once each of {' '.join(UNIT_NODES)}")
    nets = {token.lower() for line in body for token in line.split()}
    absent = [net for net in UNIT_PROBES if net not in nets]
    if absent:
        raise StudyError(f"{source} has no net {', '.join(absent)}, which the deck reads")
    return "XUNIT " + " ".join(UNIT_NODES[port] for port in ports) + " mixer_unit"


def unit_block(text, source="the extracted netlist"):
    """The .subckt mixer_unit of an extracted netlist, checked for the deck."""
    blocks = subcircuits(text, source)
    if "mixer_unit" not in blocks:
        raise StudyError(f"{source} holds no .subckt mixer_unit")
    unit_instance(blocks["mixer_unit"], source)
    return blocks["mixer_unit"]


def extract_unit(folder=EXTRACTED, layout=UNIT_LAYOUT, out=None):
    """The drawn unit's extracted netlist, made by signoff when it is missing or older than the layout."""
    layout = Path(layout)
    netlist = Path(folder) / "mixer_unit.spice"
    if not layout.is_file():
        raise StudyError(f"no {layout}; build the layouts first (make layouts)")
    if not netlist.is_file() or netlist.stat().st_mtime < layout.stat().st_mtime:
        signoff = shutil.which("signoff")
        if signoff is None:
            raise StudyError(f"signoff is not on PATH, and the extracted unit needs it: {netlist} is "
                             "missing or older than the layout")
        print(f"extracting mixer_unit into {netlist}", flush=True)

        # keep signoff's logs out of build/signoff/mixer_unit, which it empties first, when out is given
        command = [signoff, "extract", str(UNIT_CONFIG.relative_to(ROOT)), "mixer_unit",
                   "--to", str(Path(folder).resolve())]
        if out is not None:
            command += ["--out", str(Path(out).resolve())]
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if completed.returncode != 0:
            raise StudyError(f"signoff extract of mixer_unit failed:\n{completed.stdout}{completed.stderr}")
        if not netlist.is_file():
            raise StudyError(f"signoff extract wrote no {netlist}")
    return unit_block(netlist.read_text(), str(netlist))


def compose(texts, extracted=None):
    """One netlist of the named schematic netlists, with extracted primitives in place of theirs."""
    extracted = extracted or {}
    blocks = {}
    for source, text in texts.items():
        for name, block in subcircuits(text, source).items():
            if name in blocks and blocks[name] != block:
                raise StudyError(f"{source}: .subckt {name} differs from an earlier netlist's")
            blocks[name] = block
    unused = set(extracted) - set(blocks)
    if unused:
        raise StudyError(f"no schematic uses the extracted {', '.join(sorted(unused))}")
    blocks.update(extracted)
    return "\n".join(blocks.values())


def unit_netlist(texts, extracted, block):
    """The bias cell and the cells under it, extracted where given, beside the extracted unit."""
    blocks = subcircuits(compose(texts, extracted))
    if "mixer_bias" not in blocks:
        raise StudyError("no netlist holds .subckt mixer_bias")
    if "mixer_unit" in blocks:
        raise StudyError("the schematic netlists already hold a .subckt mixer_unit")

    # keep the bias cell and every cell that it instances, and leave out the stack
    kept = ["mixer_bias"]
    for name in kept:
        for line in blocks[name].splitlines()[1:]:
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) > 1 and fields[0].upper().startswith("X") and fields[-1] in blocks:
                if fields[-1] not in kept:
                    kept.append(fields[-1])
    return "\n".join(blocks[name] for name in kept) + "\n" + block


def device_sizes(block):
    """Return {instance: (W, L)} for every device line of a .subckt block."""
    sizes = {}
    for line in block.splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "=" not in line:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        values = {name.upper(): value for name, value in values.items()}
        try:
            sizes[fields[0].upper()] = (float(values["W"]), float(values["L"]))
        except (KeyError, ValueError):
            raise StudyError(f"cannot read the size of {fields[0]} from {line!r}") from None
    return sizes


def expected_sizes(unit):
    """(cell, instance): (W, L) of every device that the unit sizing fixes."""
    replica_side = unit.replica_finger_w * unit.pair_fingers_per_side
    return {
        ("switch_column_n1", "XM1"): (unit.switch_w, unit.switch_l),
        ("switch_column_nc", "XM1"): (unit.cascode_w, unit.cascode_l),
        ("diff_pair_u", "XMA"): (unit.pair_side_w, unit.pair_l),
        ("diff_pair_u", "XMB"): (unit.pair_side_w, unit.pair_l),
        ("diff_pair_r", "XMA"): (replica_side, unit.pair_l),
        ("diff_pair_r", "XMB"): (replica_side, unit.pair_l),
        ("diff_pair_r", "XMDL"): (unit.replica_finger_w, unit.pair_l),
        ("diff_pair_r", "XMDR"): (unit.replica_finger_w, unit.pair_l),
    }


def replica_chain(block):
    """Lines of the bias cell's series switch cells, from the pair's source RX down to VSS."""
    links = []
    for line in block.splitlines()[1:]:
        fields = line.split()
        if fields and fields[-1] == "switch_column_n1":
            if len(fields) != 6 or fields[2] != "VDD" or fields[4] != "VSS":
                raise StudyError(f"mixer_bias: {line.strip()!r} is not a switch cell held on, body on VSS")
            links.append((fields[1], fields[3], line))
    if not links:
        raise StudyError("mixer_bias holds no switch_column_n1")
    ends = {source for _, source, _ in links}
    node, chain = "RX", []
    while node != "VSS":
        step = [link for link in links if link[0] == node]
        if len(step) != 1 or len(chain) > len(links):
            raise StudyError(f"mixer_bias: the switch cells do not run in one series chain from RX to VSS")
        chain.append(step[0][2])
        node = step[0][1]
    if len(chain) != len(links) or "RX" in ends:
        raise StudyError("mixer_bias: a switch cell lies outside the series chain from RX to VSS")
    return chain


def check_netlist(text, unit):
    """Fail when a schematic size or the replica's series count differs from the unit sizing."""
    blocks = subcircuits(text)
    if "mixer_bias" not in blocks:
        raise StudyError("the netlist lacks .subckt mixer_bias")
    copies = len(replica_chain(blocks["mixer_bias"]))
    if copies != unit.replica_copies:
        raise StudyError(f"mixer_bias holds {copies} switch cells in series, the unit sizing "
                         f"{unit.replica_copies}; netlist the schematic again or correct comseg/sizing.py")
    for (cell, instance), size in expected_sizes(unit).items():
        if cell not in blocks:
            raise StudyError(f"the netlist lacks .subckt {cell}")
        found = device_sizes(blocks[cell])
        if instance not in found:
            raise StudyError(f"{cell} has no device {instance}")
        if any(abs(a - b) > 1e-9 for a, b in zip(found[instance], size)):
            raise StudyError(
                f"{cell} {instance} is W={found[instance][0]:g} L={found[instance][1]:g} in the netlist "
                f"but W={size[0]:g} L={size[1]:g} in the unit sizing; "
                "netlist the schematic again or correct comseg/sizing.py")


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


def replica_widths(unit):
    """Switch width and length and pair width of the ideal full-scale copy that the bias cell's form is compared with.

    A switch narrower than the kit's least width keeps its W/L at that width and a longer gate.
    """
    if unit.replica_state != "zero":
        raise StudyError(f"the bias cell copies the zero-baseband state, not {unit.replica_state!r}")
    width, length = unit.switch_w / unit.switch_ratio, unit.switch_l
    if width < NFET_LEAST_W:
        width, length = NFET_LEAST_W, unit.switch_l * NFET_LEAST_W / width
    return {"full": (width, length, unit.pair_side_w / unit.pair_ratio)}


def fill(template, fields):
    """Replace every @name@ field of the deck; an unknown or unused field is an error."""
    used = set()

    def replace(match):
        name = match.group(1)
        if name not in fields:
            raise StudyError(f"the deck asks for @{name}@, which the study does not set")
        used.add(name)
        return str(fields[name])

    text = re.sub(r"@([a-z_]+)@", replace, template)
    unused = set(fields) - used
    if unused:
        raise StudyError(f"the deck has no field for {', '.join(sorted(unused))}")
    return text


def write_run(folder, corner, points, unit, netlist, template=None, extra_fields=None):
    process, temperature = corner_setting(corner)
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist}: no such netlist")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Refuse negative values, because ngspice reads "1 -2" in a value list as 1-2.
    for point in points:
        if min(point.zero, point.full, point.fixed, point.vbb) < 0:
            raise StudyError(f"negative value in {point}")
    template = DECK.read_text() if template is None else template
    widths = replica_widths(unit)
    fields = {
        "pdk_root": pdk_root(),
        "process": process,
        "temp": temperature,
        "netlist": Path(netlist).resolve(),
        "replica_ua": f"{unit.replica_ua:g}",
        "full_shift": f"{unit.vbb_fs / 2:g}",
        "iref_ua": f"{unit.iref_ua:g}",
        "full_switch_w": f"{widths['full'][0]:.4g}",
        "full_switch_l": f"{widths['full'][1]:.4g}",
        "full_pair_w": f"{widths['full'][2]:.4g}",
        "pair_l": f"{unit.pair_l:g}",
        "save_from": f"{(SETTLE_PERIODS - 0.25) / LO_HZ:.12e}",
        "settle": f"{SETTLE_PERIODS / LO_HZ:.12e}",
        "stop": f"{(SETTLE_PERIODS + WINDOW_PERIODS) / LO_HZ:.12e}",
        "tran_stop": f"{(SETTLE_PERIODS + WINDOW_PERIODS + 0.1) / LO_HZ:.12e}",
        "on_from": f"{(SETTLE_PERIODS + WINDOW_PERIODS - 0.85) / LO_HZ:.12e}",
        "on_to": f"{(SETTLE_PERIODS + WINDOW_PERIODS - 0.55) / LO_HZ:.12e}",
        "zero_list": " ".join(f"{point.zero:g}" for point in points),
        "full_list": " ".join(f"{point.full:g}" for point in points),
        "fixed_list": " ".join(f"{point.fixed:.6g}" for point in points),
        "vbb_list": " ".join(f"{point.vbb:.6g}" for point in points),
        **(extra_fields or {}),
    }
    (folder / "deck.sp").write_text(fill(template, fields))
    return folder


def run_ngspice(folder, limit=SAFETY_LIMIT_S):
    ngspice = require_tool("ngspice")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            completed = subprocess.run(
                [ngspice, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                env=environment, timeout=limit)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{folder}: ngspice ran past the {limit} s safety limit") from None
    if completed.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {completed.returncode}; see ngspice.log")
    return time.monotonic() - started


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_all(folders, jobs=MAX_JOBS):
    """Run every deck, at most MAX_JOBS ngspice processes at a time, and return their CPU-seconds."""
    jobs = max(1, min(jobs, MAX_JOBS))

    def one(folder):
        seconds = run_ngspice(folder)
        print(f"  {folder.name} done in {seconds:.1f} s", flush=True)

    before = child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, folders))
    return child_cpu_seconds() - before


def parse_log(text, count, source="ngspice.log"):
    """Return one dict of reported figures for each point of a run."""
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise StudyError(f"{source}: ngspice reported {line.strip()!r}")
    blocks = []
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "point":
            current = {"point": value}
            continue
        if current is None or name not in REPORTED + ("end",):
            continue
        if name == "end":
            if value != current["point"]:
                raise StudyError(f"{source}: point {current['point']} ends as point {value}")
            blocks.append(current)
            current = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{source}: point {current['point']} has {name} = {value!r}") from None
        if not math.isfinite(number):
            raise StudyError(f"{source}: point {current['point']} has {name} = {value}")
        current[name] = number
    if len(blocks) != count:
        raise StudyError(f"{source}: {len(blocks)} complete points, expected {count}")
    for index, block in enumerate(blocks):
        if block["point"] != str(index):
            raise StudyError(f"{source}: point {block['point']} found where point {index} belongs")
        missing = [name for name in REPORTED if name not in block]
        if missing:
            raise StudyError(f"{source}: point {index} lacks {', '.join(missing)}")
    return blocks


def fundamental(path):
    """Peak 915 MHz phasor of the differential output current in the window, in mA."""
    # Use tone rather than phasors, whose phase is wrong when the window does not start on a
    # whole LO period.
    times, (current,) = spectrum.read_wrdata(path, 1)
    start = SETTLE_PERIODS / LO_HZ
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / LO_HZ
    return 1e3 * spectrum.tone(times, current, LO_HZ, start, stop)


def collect(folder, corner, points):
    folder = Path(folder)
    log = folder / "ngspice.log"
    if not log.is_file():
        raise StudyError(f"{log}: no such log")
    blocks = parse_log(log.read_text(errors="replace"), len(points), str(log))
    results = []
    for index, (point, block) in enumerate(zip(points, blocks)):
        results.append(Result(
            corner=corner, label=point.label, vcm=block["vcm"], vbb=block["vbb"],
            vx=block["vx"], vap=block["vap"], idd_ma=1e3 * block["idd"],
            tail_ma=1e3 * block["tail"], phasor_ma=fundamental(folder / f"wave_{index}.txt")))
    return results


def simulate(jobs_by_name, unit, netlists, runs=RUNS, jobs=MAX_JOBS, decks=None):
    """Write, run and read a set of decks and gather the results of each corner.

    jobs_by_name maps a run name to (corner, points, stage), and netlists maps each stage to its netlist.
    decks maps a stage that does not use the stack's deck to its template and the fields that only it has.
    """
    decks = decks or {}
    folders = {}
    for name, (corner, points, stage) in jobs_by_name.items():
        if stage not in netlists:
            raise StudyError(f"run {name} asks for the {stage} netlist, which the study has not written")
        template, fields = decks.get(stage, (None, None))
        folders[name] = write_run(Path(runs) / name, corner, points, unit, netlists[stage], template, fields)
    cpu = run_all(list(folders.values()), jobs)
    results = {}
    for name, (corner, points, _) in jobs_by_name.items():
        results.setdefault(corner, []).extend(collect(folders[name], corner, points))
    return results, cpu


def flattest(amplitudes, gains):
    """Amplitude at which the gain changes least with amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if amplitudes.shape != gains.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise StudyError("the flattest point needs at least three amplitudes, each with one gain")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise StudyError("the flattest point needs finite amplitudes and gains")
    order = np.argsort(amplitudes)
    amplitudes = amplitudes[order]
    gains = gains[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise StudyError("an amplitude appears twice")
    slopes = np.gradient(gains, amplitudes)
    steepness = np.abs(slopes)
    least = int(np.argmin(steepness))

    # interpolate stationary points, else take the sample of least slope
    crossings = []
    for index in range(len(amplitudes) - 1):
        low, high = slopes[index], slopes[index + 1]
        if low * high < 0:
            fraction = low / (low - high)
            crossings.append(amplitudes[index] + fraction * (amplitudes[index + 1] - amplitudes[index]))
    if not crossings:
        return float(amplitudes[least])
    return float(min(crossings, key=lambda value: abs(value - amplitudes[least])))


def gain_spread(gains):
    """Spread of a set of gains as a fraction of their mean."""
    gains = np.asarray(gains, dtype=float)
    return float((gains.max() - gains.min()) / gains.mean())


def flattest_common_mode(results):
    """Common mode of a fixed-common-mode sweep whose gain spreads least over amplitude."""
    curves = {}
    for result in results:
        if result.vbb > 0:
            curves.setdefault(round(result.vcm, 4), []).append((result.vbb, result.gain))
    if len(curves) < 3:
        raise StudyError("the flattest common mode needs at least three common modes")
    levels = sorted(curves)
    spreads = [gain_spread([gain for _, gain in sorted(curves[level])]) for level in levels]
    best = int(np.argmin(spreads))

    # refine with a parabola through the best level and its neighbours
    if 0 < best < len(levels) - 1:
        x = np.array(levels[best - 1:best + 2])
        y = np.array(spreads[best - 1:best + 2])
        coefficients = np.polyfit(x, y, 2)
        if coefficients[0] > 0:
            vertex = -coefficients[1] / (2 * coefficients[0])
            return float(vertex), float(np.polyval(coefficients, vertex))
    return float(levels[best]), float(spreads[best])


def replica_point(unit, form, vbb, label):
    if form == "zero":
        return Point(zero=1, full=0, fixed=0.0, vbb=vbb, label=label)
    if form == "full_scale":
        return Point(zero=0, full=1, fixed=0.0, vbb=vbb, label=label)
    raise StudyError(f"unknown replica state {form!r}")


def plan(unit, corners, recorded_vcm=None, sweep=True, comparisons=True):
    """Points of every run: one design run for each corner, and a sweep run at each sweep corner.

    The design runs use the netlist with the extracted primitives. The fixed common-mode sweep only
    maps the gain and runs on the schematics, which is several times faster. Without comparisons a
    design run holds the bias cell's points alone, with no fixed common mode and no other replica form.
    """
    other = "full_scale" if unit.replica_state == "zero" else "zero"
    runs = {}
    for corner in corners:
        corner_setting(corner)
        points = []
        amplitudes = {0.0, unit.vbb_fs}
        if sweep and corner in SWEEP_CORNERS:
            grid = [Point(0, 0, vcm, vbb) for vcm in VCM_GRID for vbb in VBB_GRID]
            runs[f"{corner}_sweep"] = (corner, grid, "sweep")
            amplitudes |= {vbb for vbb in VBB_GRID if vbb < unit.vbb_fs}
        points += [replica_point(unit, unit.replica_state, vbb, "replica") for vbb in sorted(amplitudes)]
        if comparisons:
            points += [Point(0, 0, R10_VCM, vbb, "fixed") for vbb in (0.0, unit.vbb_fs)]
            if recorded_vcm is not None:
                points += [Point(0, 0, recorded_vcm, vbb, "fixed_tt") for vbb in (0.0, unit.vbb_fs)]
            points += [replica_point(unit, other, vbb, "other_form") for vbb in (0.0, unit.vbb_fs)]
        runs[corner] = (corner, points, "design")
    return runs


def pick(results, label, vbb):
    matches = [result for result in results if result.label == label and abs(result.vbb - vbb) < 1e-9]
    if len(matches) != 1:
        raise StudyError(f"expected one {label} point at vbb = {vbb}, found {len(matches)}")
    return matches[0]


def analyse(results, unit, idd_max_ma=STACK_IDD_MAX_MA):
    """Figures of the study, in print order, with the current margin taken against idd_max_ma."""
    figures = {}
    fs = unit.vbb_fs
    if "tt" in results:
        figures["vcm"] = pick(results["tt"], "replica", 0.0).vcm
    figures["vbb_fs"] = fs
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"ratio_zero_fs_{corner}"] = zero.idd_ma / full.idd_ma
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"vcm_{corner}"] = zero.vcm
        figures[f"vx_{corner}"] = full.vx
        figures[f"idd_zero_ma_{corner}"] = zero.idd_ma
        figures[f"idd_fs_ma_{corner}"] = full.idd_ma
        figures[f"fundamental_fs_ma_{corner}"] = full.fundamental_ma
        figures[f"tail_ma_{corner}"] = zero.tail_ma
        figures[f"drain_v_{corner}"] = zero.vap
    for corner, rows in results.items():
        sweep = [row for row in rows if row.label == "sweep"]
        if not sweep:
            continue
        level, spread = flattest_common_mode(sweep)
        nearest = min({row.vcm for row in sweep}, key=lambda value: abs(value - level))
        curve = sorted((row.vbb, row.gain) for row in sweep if row.vcm == nearest and row.vbb > 0)
        figures[f"vcm_flattest_{corner}"] = level
        figures[f"gain_spread_flattest_pct_{corner}"] = 100 * spread
        figures[f"vbb_flattest_{corner}"] = flattest(*zip(*curve))
        design = sorted((row for row in rows if row.label == "replica" and row.vbb > 0), key=lambda row: row.vbb)
        figures[f"gain_spread_pct_{corner}"] = 100 * gain_spread([row.gain for row in design])
    for corner, rows in results.items():
        zero = pick(rows, "replica", 0.0)
        full = pick(rows, "replica", fs)
        figures[f"leak_zero_dbc_{corner}"] = spectrum.dbc(zero.fundamental_ma, full.fundamental_ma)
    for label in ("replica", "fixed", "fixed_tt", "other_form"):
        if not all(any(row.label == label for row in rows) for rows in results.values()):
            continue
        fundamental = min(pick(rows, label, fs).fundamental_ma for rows in results.values())
        current = max(pick(rows, label, fs).idd_ma for rows in results.values())
        figures[f"{label}_fundamental_min_ma"] = fundamental
        figures[f"{label}_idd_max_ma"] = current
        figures[f"{label}_merit"] = fundamental / current
    if "replica_fundamental_min_ma" in figures:
        figures["margin_fundamental_pct"] = 100 * (figures["replica_fundamental_min_ma"] / FUNDAMENTAL_MIN_MA - 1)
        figures["margin_idd_pct"] = 100 * (1 - figures["replica_idd_max_ma"] / idd_max_ma)
    return figures


def write_csv(path, results):
    rows = [row for corner in results for row in results[corner] if row.label == "sweep"]
    rows.sort(key=lambda row: (list(CORNERS).index(row.corner), row.vcm, row.vbb))
    return write_rows(path, CSV_COLUMNS, (
        [row.corner, f"{row.vcm:.4f}", f"{row.vbb:.4f}", f"{row.vx:.5f}", f"{row.idd_ma:.5f}",
         f"{row.fundamental_ma:.5f}", "nan" if math.isnan(row.gain) else f"{row.gain:.5f}"]
        for row in rows))


def check_operating_points(figures, recorded=None):
    """Fail when the pair operating points recorded in the sizing module are stale."""
    recorded = PAIR_OPERATING_POINT if recorded is None else recorded
    stale = []
    for corner, values in recorded.items():
        if f"tail_ma_{corner}" not in figures:
            continue
        fresh = {"tail_ma": figures[f"tail_ma_{corner}"], "drain_v": figures[f"drain_v_{corner}"],
                 "vcm_v": figures[f"vcm_{corner}"]}
        for name, value in fresh.items():
            if abs(values[name] - value) > 0.01 * abs(value) + 1e-3:
                stale.append(f"PAIR_OPERATING_POINT[{corner!r}][{name!r}] is {values[name]}, "
                             f"this run gives {value:.4g}")
    if stale:
        raise StudyError("the recorded pair operating points are stale: " + "; ".join(stale))


def binding(figures, name):
    """Corner and value of the least fundamental or the greatest current among per-corner figures."""
    prefix = {"fundamental": "fundamental_fs_ma_", "idd": "idd_fs_ma_"}[name]
    values = {key[len(prefix):]: value for key, value in figures.items() if key.startswith(prefix)}
    if not values:
        raise StudyError(f"the run gives no {prefix}* figures")
    pick_worst = min if name == "fundamental" else max
    corner = pick_worst(values, key=values.get)
    return corner, values[corner]


def check_budgets(figures, idd_max_ma=STACK_IDD_MAX_MA, what="stack current"):
    """Fail when the committed sizes miss either unit budget at any corner."""
    missed = []
    for corner in CORNERS:
        fundamental = figures.get(f"fundamental_fs_ma_{corner}")
        current = figures.get(f"idd_fs_ma_{corner}")
        if fundamental is None or current is None:
            raise StudyError(f"the run gives no replica-biased figures at {corner}")
        if not fundamental >= FUNDAMENTAL_MIN_MA:
            missed.append(f"fundamental at {corner} {fundamental:.4g} mA is under {FUNDAMENTAL_MIN_MA} mA")
        if not current <= idd_max_ma:
            missed.append(f"{what} at {corner} {current:.4g} mA is over {idd_max_ma} mA")
    if missed:
        raise StudyError("the unit sizes miss their budget: " + "; ".join(missed))


def override(unit, settings):
    """Copy of the sizing with NAME=VALUE settings applied."""
    types = {field.name: field.type for field in dataclasses.fields(unit) if field.name in TRIAL_FIELDS}
    changes = {}
    for setting in settings:
        name, _, text = setting.partition("=")
        if name not in types or not text:
            raise StudyError(f"cannot apply {setting!r}; settable fields: {', '.join(types)}")
        try:
            changes[name] = (types[name] if types[name] in (int, str) else float)(text)
        except ValueError:
            raise StudyError(f"cannot apply {setting!r}") from None
    return dataclasses.replace(unit, **changes)


# fields that a trial may set; the unit's device sizes are drawn in the primitives
TRIAL_FIELDS = ("vbb_fs", "iref_ua", "replica_copies", "replica_finger_w")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comseg.studies.common_mode",
                                     description="Sweep the baseband common mode of one power-mixer stack.")
    parser.add_argument("--csv", help="where to write the sweep table; needed unless --no-sweep")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--runs", default=str(RUNS), help="run folder")
    parser.add_argument("--schematic", action="store_true",
                        help="use the primitives' schematics instead of their extracted netlists")
    parser.add_argument("--extract", nargs="+", default=list(EXTRACTED_CELLS), metavar="CELL",
                        help="primitives whose extracted netlists replace their schematics")
    parser.add_argument("--wiring", default="crossed", choices=sorted(WIRINGS),
                        help="gate A of the pair on x2 on BBN (crossed, as drawn) or on BBP (same)")
    parser.add_argument("--view", default="magic", choices=VIEWS,
                        help="LO switch terminals as Magic extracts them, or each set to its contacts in parallel")
    parser.add_argument("--unit-extracted", action="store_true",
                        help="run the extracted mixer_unit, NOR drivers included, in place of the stack, "
                             "at the design point alone")
    parser.add_argument("--no-sweep", action="store_true",
                        help="leave out the fixed common-mode sweep, for quick trials")
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help=f"try other values of {', '.join(TRIAL_FIELDS)}")
    arguments = parser.parse_args(argv)
    if arguments.unit_extracted and not arguments.no_sweep:
        parser.error("--unit-extracted runs the design point alone; give --no-sweep")
    if arguments.unit_extracted and arguments.wiring != "crossed":
        parser.error("--wiring changes the stack; the extracted unit is wired as drawn")
    if not arguments.no_sweep and not arguments.csv:
        parser.error("--csv is needed unless --no-sweep is given")
    try:

        # check the corners, tools and netlists
        for corner in arguments.corners:
            corner_setting(corner)
        unit = override(UNIT, arguments.set)
        pdk_root()
        require_tool("ngspice")
        texts = {str(path): path.read_text() for path in (ensure_netlist("mixer_stack"), ensure_netlist("mixer_bias"))}
        schematic = compose(texts)
        check_netlist(schematic, UNIT)
        recorded_vcm = PAIR_OPERATING_POINT.get("tt", {}).get("vcm_v")

        # write the design netlist with the extracted primitives, or the bias cell's beside the extracted
        # unit, and the sweep netlist without
        netlists = {}
        decks = {}
        logs = Path(arguments.runs) / "extract"
        cells = list(arguments.extract)
        if unit.replica_finger_w != UNIT.replica_finger_w and "diff_pair_r" in cells:
            cells.remove("diff_pair_r")
            print("the trial's replica pair is not drawn, so diff_pair_r runs as its schematic", flush=True)
        stages = {"design": None if arguments.schematic else extract(cells, out=logs), "sweep": None}
        ohms = contact_ohms() if arguments.view == "contacts" else None
        if arguments.unit_extracted:
            block = extract_unit(out=logs)
            stages.pop("sweep")
            decks["design"] = (UNIT_DECK.read_text(), {"unit_instance": unit_instance(block)})
        for stage, extracted in stages.items():
            if arguments.unit_extracted:
                text = unit_netlist(texts, extracted, block)
            else:
                text = rewire(compose(texts, extracted), arguments.wiring)
            if unit != UNIT:
                text = resize_replica(text, unit)
            if ohms is not None and extracted is not None:
                text, count = contact_view(text, unit, ohms)
                print(f"{stage}: {count} LO switch terminals set to the contact estimate, {ohms:.4g} ohm", flush=True)
            netlists[stage] = Path(arguments.runs) / f"{stage}.spice"
            netlists[stage].parent.mkdir(parents=True, exist_ok=True)
            netlists[stage].write_text(text)
        if unit != UNIT:
            recorded_vcm = None
        committed = (unit == UNIT and not arguments.schematic and arguments.wiring == "crossed"
                     and set(arguments.extract) == set(EXTRACTED_CELLS) and arguments.view == "magic"
                     and not arguments.unit_extracted)
        if arguments.unit_extracted:
            print(f"the extracted mixer_unit stands in for the stack; its idd includes the NOR drivers and "
                  f"the enable inverter, about {NOR_DRIVERS_UA} uA, which the stack's idd leaves out", flush=True)

        # run every corner
        runs = plan(unit, arguments.corners, recorded_vcm, sweep=not arguments.no_sweep,
                    comparisons=not arguments.unit_extracted)
        count = sum(len(points) for _, points, _ in runs.values())
        print(f"running {count} points in {len(runs)} ngspice runs, {min(arguments.jobs, MAX_JOBS)} at a time",
              flush=True)
        started = time.monotonic()
        results, cpu = simulate(runs, unit, netlists, runs=arguments.runs, jobs=arguments.jobs, decks=decks)
        elapsed = time.monotonic() - started

        # write the sweep and report the figures
        if arguments.csv:
            written = write_csv(arguments.csv, results)
            print(f"wrote {written} sweep rows to {arguments.csv}")
        figures = analyse(results, unit, UNIT_IDD_MAX_MA if arguments.unit_extracted else STACK_IDD_MAX_MA)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")

        # list the replica-biased curves behind the figures
        for corner, rows in results.items():
            for row in sorted((row for row in rows if row.label == "replica"), key=lambda row: row.vbb):
                print(f"replica {corner} vcm {row.vcm:.4f} vbb {row.vbb:.3f} vx {row.vx:.4f} "
                      f"idd {row.idd_ma:.4f} fundamental {row.fundamental_ma:.4f} gain {row.gain:.4f}")
        print(f"points = {count}")
        print(f"ngspice_cpu_s = {cpu:.1f}")
        print(f"elapsed_s = {elapsed:.1f}")
        current = "greatest stack current"
        if arguments.unit_extracted:
            current = "greatest unit current, NOR drivers included"
        for name, words in (("fundamental", "least fundamental"), ("idd", current)):
            corner, value = binding(figures, name)
            print(f"{words} at {corner}: {value:.4g} mA")
        if committed:
            check_operating_points(figures)
            if set(arguments.corners) == set(CORNERS):
                check_budgets(figures)
        drawn = unit == UNIT and not arguments.schematic and set(arguments.extract) == set(EXTRACTED_CELLS)
        if drawn and arguments.unit_extracted and set(arguments.corners) == set(CORNERS):
            check_budgets(figures, UNIT_IDD_MAX_MA, "unit current")
    except (StudyError, spectrum.SpectrumError) as error:
        print(f"common_mode: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
