"""SKY130 kit paths, layers and rules"""

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# GDS layer and datatype for each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def magic_rc():
    return _existing(pdk_root() / "libs.tech/magic/sky130A.magicrc")


def magic_tech():
    return _existing(pdk_root() / "libs.tech/magic/sky130A.tech")


def klayout_deck():
    return _existing(pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc")


def xschem_rc():
    return _existing(pdk_root() / "libs.tech/xschem/xschemrc")


def spice_lib():
    return _existing(pdk_root() / "libs.tech/combined/sky130.lib.spice")


def _existing(path):
    if not path.is_file():
        raise KitError(f"the kit file {path} is missing")
    return path


@lru_cache(maxsize=None)
def rules():
    """Rule values in um, keyed by the kit's rule names (m1.1, licon.7 and so on).

    The KLayout deck states most rules with their value in its messages. The
    Magic technology file adds the enclosure rules that the deck leaves out,
    in nanometres. Where both give a rule, the deck's value is kept.
    """
    values = {}
    deck = klayout_deck().read_text()
    for name, value in re.findall(r'output\("([\w./]+)",\s*"[^"]*?:\s*([0-9.]+)\s*um', deck):
        values.setdefault(name, float(value))
    tech = magic_tech().read_text().replace("\\\n", " ")
    for line in tech.splitlines():
        match = re.match(
            r'\s*(width|spacing|surround|extend)\s.*?\s(\d+)\s+\w*\s*"[^"]*\(([\w./]+)\)"', line)
        if match and match.group(1) in ("surround", "spacing", "width", "extend"):
            values.setdefault(match.group(3), int(match.group(2)) / 1000.0)
    if not values:
        raise KitError("no rule could be read from the kit's DRC files")
    return values


@lru_cache(maxsize=None)
def implant_enclosure():
    """Implant enclosure of tap in um, as Magic grows it when writing GDS."""
    match = re.search(r"bloat-or\s+allpactivetap\s+\*\s+(\d+)", magic_tech().read_text())
    if not match:
        raise KitError("the Magic technology file gives no implant enclosure of tap")
    return int(match.group(1)) / 1000.0


def rule(name):
    table = rules()
    if name not in table:
        raise KitError(f"the kit's DRC files give no value for rule {name}")
    return table[name]


@lru_cache(maxsize=None)
def device_limits(name):
    """Least width and length in um that the kit's Magic generator accepts for a device."""
    check_device(name)
    tcl = (pdk_root() / "libs.tech/magic/sky130A.tcl")
    text = _existing(tcl).read_text()
    match = re.search(r"proc sky130::" + re.escape(name) + r"_defaults \{\} \{(.*?)\n\}", text, re.S)
    if not match:
        raise KitError(f"the kit's Magic generator has no defaults for {name}")
    body = match.group(1)
    limits = {}
    for key in ("wmin", "lmin"):
        found = re.search(r"\b" + key + r"\s+([0-9.]+)", body)
        if not found:
            raise KitError(f"the kit's Magic generator gives no {key} for {name}")
        limits[key] = float(found.group(1))
    return limits["wmin"], limits["lmin"]


def check_device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; comseg draws {', '.join(DEVICES)}")
    return name
