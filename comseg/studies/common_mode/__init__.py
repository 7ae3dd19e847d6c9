"""Baseband common-mode study"""

import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

KIT_LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

CORNERS = {
    "tt": ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}


class StudyError(RuntimeError):
    pass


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
