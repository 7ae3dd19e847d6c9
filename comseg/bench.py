"""Bench post-script plumbing"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from comseg import spectrum


class BenchError(ValueError):
    pass


def read_columns(path, names):
    """Time and the named vectors of a wrdata file; a value that is not finite is refused."""
    time, values = spectrum.read_wrdata(path, len(names))
    columns = dict(zip(names, values))
    for name, data in (("time", time), *columns.items()):
        bad = np.flatnonzero(~np.isfinite(data))
        if bad.size:
            raise BenchError(f"{path}: {name} is {data[bad[0]]} at sample {bad[0] + 1}")
    return time, columns


def on_lo_grid(time, what, frequency, tolerance, error=BenchError):
    """Nearest whole LO period to an edge at `time`; an edge further off than `tolerance` periods is refused."""
    periods = time * frequency
    nearest = round(periods)
    if abs(periods - nearest) > tolerance:
        raise error(f"{what} at {time * 1e9:.4f} ns, {periods:.4f} LO periods, which is off the "
                    f"whole-period grid by more than {tolerance} period")
    return nearest


def waveform_path(argv, data_file, script):
    """The waveform file given on the command line, or the bench's file in $SIGNOFF_DIR."""
    if len(argv) > 1:
        raise BenchError(f"usage: python3 {script} [WAVEFORM_FILE_OR_FOLDER]")
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("SIGNOFF_DIR is not set and no waveform file was given")
    return path / data_file if path.is_dir() else path


def run(name, data_file, evaluate, argv=None):
    """Run a post script: evaluate its waveform file and print each figure as "name = value".

    Any refusal prints one line on standard error and returns 1, so signoff sees the run fail
    and never reads a figure from it.
    """
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = waveform_path(argv, data_file, f"benches/{name}.py")
        result = evaluate(path)
        for figure, value in result.items():
            if not math.isfinite(value):
                raise BenchError(f"{figure} is {value}")
    except (BenchError, spectrum.SpectrumError, OSError, UnicodeDecodeError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0
