"""Magic device generation"""

import shutil
import subprocess
import tempfile
from pathlib import Path

from comseg import kit


class MagicError(RuntimeError):
    pass


DEVICE_DEFAULTS = {
    "m": 1,
    "guard": 0,
    "topc": 1,
    "botc": 0,
    "full_metal": 1,
    "viasrc": 100,
    "viadrn": 100,
    "viagate": 100,
    "diffcov": 100,
    "polycov": 100,
    "poverlap": 0,
    "doverlap": 1,
}


def device_tcl(cell, device, width, length, fingers, gds_path, **options):
    """Tcl that draws one multi-finger device with the kit's generator and writes GDS."""
    kit.check_device(device)
    params = dict(DEVICE_DEFAULTS)
    params.update(options)
    params.update({"w": _number(width), "l": _number(length), "nf": int(fingers)})
    pairs = " ".join(f"{key} {value}" for key, value in params.items())
    return "\n".join([
        f"# {device} for {cell}",
        f"load {cell} -silent",
        "box 0 0 0 0",
        f"set params [dict create {pairs}]",
        f"if {{[catch {{magic::gencell sky130::{device} {cell}_dev {{*}}$params}} message]}} {{",
        "    puts stderr \"gencell failed: $message\"",
        "    exit 1",
        "}",
        f"gds write {gds_path}",
        "quit -noprompt",
        "",
    ])


def _number(value):
    text = f"{float(value):.4f}".rstrip("0").rstrip(".")
    return text


def run(script, workdir=None, timeout=300):
    """Run a Magic Tcl script in batch mode and fail on any error."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    with tempfile.TemporaryDirectory(dir=workdir) as scratch:
        path = Path(scratch) / "script.tcl"
        path.write_text(script)
        try:
            result = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), str(path)],
                cwd=scratch, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic did not finish within {timeout} s") from None
    if result.returncode != 0 or "gencell failed" in result.stderr:
        raise MagicError(f"magic failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    return result.stdout


def draw_device(cell, device, width, length, fingers, gds_path, **options):
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    if gds_path.exists():
        gds_path.unlink()
    run(device_tcl(cell, device, width, length, fingers, gds_path, **options))
    if not gds_path.is_file():
        raise MagicError(f"magic wrote no GDS for {cell}")
    return gds_path
