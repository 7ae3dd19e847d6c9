"""ngspice runs for tests"""

import re
import shutil
import subprocess

import pytest

FIRST_HARMONIC = re.compile(r"^\s*1\s+9\.15e\+0?8\s+(\S+)", re.MULTILINE)


def run(folder, name, deck, timeout=60):
    """Write the deck as folder/name, run ngspice on it in batch mode and return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / name
    path.write_text(deck)
    print(f"running ngspice on {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted", log, re.MULTILINE | re.IGNORECASE):
        pytest.fail(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


def first_harmonic(log):
    """Magnitude of the 915 MHz line of the last fourier table in a log."""
    found = FIRST_HARMONIC.findall(log)
    assert found, "no first harmonic in the fourier table"
    return float(found[-1])
