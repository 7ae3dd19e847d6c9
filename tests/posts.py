"""Post-script test helpers"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def write(path, time, *columns):
    """A wrdata file of the given vectors, each beside its own copy of the time axis."""
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]), fmt="% .15e")
    return path


def run(module, capsys, path):
    """Exit code, printed figures and captured output of a post script run on one file."""
    code = module.main([str(path)])
    captured = capsys.readouterr()
    print(captured.out, end="")
    return code, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured


def refused(module, capsys, path, message):
    """Run a post script that must refuse the file with a message matching the pattern."""
    code, figures, captured = run(module, capsys, path)
    print(captured.err, end="")
    assert code == 1
    assert figures == {}
    assert re.search(message, captured.err), captured.err


def script(name, folder=None, argument=None):
    """Run benches/NAME.py in a process of its own from the project's root, as signoff runs it:
    without PYTHONPATH, with SIGNOFF_DIR set to folder when one is given, and with one argument
    when one is given. Return the finished process."""
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "SIGNOFF_DIR")}
    command = [sys.executable, f"benches/{name}.py"] + ([] if argument is None else [str(argument)])
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    print(f"running {' '.join(command[1:])}" + ("" if folder is None else f" with SIGNOFF_DIR={folder}"))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result
