"""Post-script test helpers"""

import re

import numpy as np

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
