"""Layout against schematic for cells without devices"""

import argparse
import re
import shlex
import sys
import tempfile
from pathlib import Path

from comseg import kit, magic

# .ext keywords that carry nothing this check needs
IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "cap", "attr", "port",
           "parameters"}
# the substrate's name when no label sits on it
MAGIC_SUBSTRATE = "VSUBS"


class LvsError(RuntimeError):
    pass


def schematic(path, cell):
    """Ports and device lines of one subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"the schematic netlist {path} does not exist")
    ports = None
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            return ports, devices
        if keyword.startswith(".") or keyword.startswith("+"):
            continue
        devices.append(line.strip())
    raise LvsError(f"{path} holds no complete subcircuit {cell}")


def extraction_tcl(gds_path, cell, folder):
    flat = f"{cell}_flat"
    return "\n".join([
        f"cd {{{folder}}}",
        f"gds read {{{gds_path}}}",
        f"load {cell}",
        f"flatten {flat}",
        f"load {flat}",
        "extract all",
        "quit -noprompt",
        "",
    ])


def parse_ext(text):
    """Labelled nets, unlabelled nets, shorted names and devices of a flat Magic .ext file."""
    nets = []
    devices = []
    shorts = []
    for number, line in enumerate(text.splitlines(), 1):
        words = shlex.split(line) if line.strip() else []
        if not words:
            continue
        keyword = words[0]
        if keyword in IGNORED:
            continue
        if keyword in ("node", "substrate"):
            if len(words) < 2:
                raise LvsError(f"line {number} of the extraction names no net: {line}")
            if keyword == "substrate" and words[1] == MAGIC_SUBSTRATE:
                continue
            nets.append(words[1])
        elif keyword == "equiv":
            shorts.append(tuple(words[1:3]))
        elif keyword in ("device", "fet"):
            devices.append(line)
        else:
            raise LvsError(f"line {number} of the extraction cannot be read: {line}")
    labelled = [net for net in nets if re.fullmatch(r"[A-Za-z_][\w\[\]<>.]*", net) and "#" not in net]
    unlabelled = [net for net in nets if net not in labelled]
    return labelled, unlabelled, shorts, devices


def compare(cell, ports, schematic_devices, extraction):
    """Faults between a device-free schematic and the extraction of its layout."""
    labelled, unlabelled, shorts, devices = extraction
    faults = []
    if schematic_devices:
        faults.append(f"the schematic of {cell} holds {len(schematic_devices)} devices; "
                      "this check serves cells without any")
    if devices:
        faults.append(f"the layout of {cell} holds {len(devices)} devices that its schematic lacks")
    for first, second in shorts:
        faults.append(f"nets {first} and {second} are one net in the layout")
    for net in unlabelled:
        faults.append(f"net {net} of the layout carries no port label")
    missing = sorted(set(ports) - set(labelled))
    extra = sorted(set(labelled) - set(ports))
    if missing:
        faults.append(f"port {', '.join(missing)} of the schematic is not a net of the layout")
    if extra:
        faults.append(f"net {', '.join(extra)} of the layout is not a port of the schematic")
    if len(labelled) != len(set(labelled)):
        faults.append("a label names two separate nets of the layout")
    return faults


def extract(gds_path, cell):
    gds_path = Path(gds_path).resolve()
    if not gds_path.is_file():
        raise LvsError(f"the layout {gds_path} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        magic.run(extraction_tcl(gds_path, cell, folder))
        ext = Path(folder) / f"{cell}_flat.ext"
        if not ext.is_file():
            raise LvsError(f"Magic wrote no extraction for {cell}")
        return parse_ext(ext.read_text())


def check(cell, gds_path, netlist_path):
    ports, devices = schematic(netlist_path, cell)
    extraction = extract(gds_path, cell)
    return ports, extraction, compare(cell, ports, devices, extraction)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Match layouts without devices to their schematics")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            ports, extraction, faults = check(cell, Path(args.gds) / f"{cell}.gds",
                                              Path(args.netlist) / f"{cell}.spice")
        except (LvsError, magic.MagicError, kit.KitError) as error:
            print(f"tap_lvs: {cell}: FAIL: {error}")
            failed += 1
            continue
        for fault in faults:
            print(f"tap_lvs: {cell}: FAIL: {fault}")
        if faults:
            failed += 1
        else:
            print(f"tap_lvs: {cell}: no device in either, nets {', '.join(sorted(extraction[0]))} "
                  f"match ports {', '.join(ports)}")
    print(f"tap_lvs: {len(args.cells) - failed} of {len(args.cells)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
