"""Declared guard rings"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

KINDS = ("substrate", "well")
SUFFIX = ".rings.json"


class DeclarationError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    """A tap ring whose band runs from the edge of box outward by width (um)."""

    kind: str
    box: tuple
    width: float
    net: str

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DeclarationError(f"unknown ring type {self.kind!r}; the types are {', '.join(KINDS)}")
        if len(self.box) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                          for value in self.box):
            raise DeclarationError(f"a ring box needs four finite numbers, not {self.box!r}")
        x1, y1, x2, y2 = self.box
        if x2 <= x1 or y2 <= y1:
            raise DeclarationError(f"the ring box {self.box} is empty")
        if not isinstance(self.width, (int, float)) or not self.width > 0:
            raise DeclarationError(f"the ring width {self.width!r} is not positive")
        if not isinstance(self.net, str) or not self.net:
            raise DeclarationError("a ring needs a net name")

    @property
    def outer(self):
        x1, y1, x2, y2 = self.box
        return (x1 - self.width, y1 - self.width, x2 + self.width, y2 + self.width)

    def as_dict(self):
        return {"type": self.kind, "box": [round(value, 4) for value in self.box],
                "width": round(self.width, 4), "net": self.net}


def path_for(gds_path):
    gds_path = Path(gds_path)
    return gds_path.with_name(gds_path.stem + SUFFIX)


def write(gds_path, cell, rings):
    """Write the declaration of the rings that cell draws, beside its GDS."""
    entries = ",\n".join("  " + json.dumps(ring.as_dict()) for ring in rings)
    text = (f'{{"cell": {json.dumps(cell)}, "units": "um", "rings": [\n'
            + (entries + "\n" if entries else "") + "]}\n")
    path = path_for(gds_path)
    path.write_text(text)
    return path


def read(gds_path):
    """Return the cell name and rings declared beside a GDS; any fault in the file raises."""
    path = path_for(gds_path)
    if not path.is_file():
        raise DeclarationError(f"no ring declaration {path.name} beside {Path(gds_path).name}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DeclarationError(f"{path.name} is not readable JSON: {error}") from None
    if not isinstance(record, dict) or set(record) != {"cell", "units", "rings"}:
        raise DeclarationError(f"{path.name} must hold exactly the keys cell, units and rings")
    if record["units"] != "um" or not isinstance(record["cell"], str) or not record["cell"]:
        raise DeclarationError(f"{path.name} needs a cell name and units of um")
    if not isinstance(record["rings"], list):
        raise DeclarationError(f"{path.name}: rings must be a list")
    rings = []
    for index, entry in enumerate(record["rings"]):
        if not isinstance(entry, dict) or set(entry) != {"type", "box", "width", "net"}:
            raise DeclarationError(f"{path.name}: ring {index} must hold exactly type, box, width and net")
        try:
            rings.append(Ring(entry["type"], tuple(entry["box"]), entry["width"], entry["net"]))
        except (DeclarationError, TypeError) as error:
            raise DeclarationError(f"{path.name}: ring {index}: {error}") from None
    return record["cell"], rings


def moved(ring, dx, dy):
    """The ring as declared in a parent that places its cell shifted by (dx, dy) um."""
    x1, y1, x2, y2 = ring.box
    box = tuple(round(value, 4) for value in (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    return Ring(ring.kind, box, ring.width, ring.net)
