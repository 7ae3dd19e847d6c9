"""Netlists of the common-mode study"""

import shutil
import subprocess
from pathlib import Path

from comseg.studies.common_mode import ROOT, StudyError, pdk_root, require_tool

SCHEMATICS = ROOT / "xschem"
NETLISTS = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
PRIMITIVES = ROOT / "signoff" / "primitives.toml"
UNIT_CONFIG = ROOT / "signoff" / "mixer_unit.toml"
UNIT_LAYOUT = ROOT / "build" / "gds" / "mixer_unit.gds"

XSCHEMRC = Path("sky130A", "libs.tech", "xschem", "xschemrc")

# primitives whose extracted netlists replace their schematics in the stack and bias cell
EXTRACTED_CELLS = ("diff_pair_u", "switch_column_nc", "current_mirror_p8", "switch_column_n1", "diff_pair_r")

# deck node of each port of the drawn unit, and the nets inside it that the deck reads
UNIT_NODES = {"VDD": "vdd", "VSS": "0", "LOP_B": "lop_b", "LON_B": "lon_b", "EN": "en",
              "BBP": "bbp", "BBN": "bbn", "OUTP": "outp", "OUTN": "outn"}
UNIT_PROBES = ("x1", "ap")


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
