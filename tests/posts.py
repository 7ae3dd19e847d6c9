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


def segment_waveforms(segments, lo_hz, amplitudes, idd, en, baseband, vdd, stop_period, seed, extra_times=()):
    """Time, iout, the supply, v(en) and vbb of a synthetic run of a deck in LO-period segments.

    Each segment holds its own 915 MHz amplitude, supply mean, EN level and baseband, and carries
    a large disturbance that fades out before its measured window, so a window placed too early
    reads it. The time points are uniform, random and extra_times.
    """
    period = 1 / lo_hz
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate((np.linspace(0, stop_period * period, 400 * stop_period + 1),
                                     rng.uniform(0, stop_period * period, 40 * stop_period), extra_times)))
    time = time[time <= stop_period * period]
    time = time[np.concatenate(([True], np.diff(time) > 1e-16))]
    phase = 2 * np.pi * lo_hz * time

    iout = np.zeros_like(time)
    supply = np.zeros_like(time)
    ven = np.zeros_like(time)
    vbb = np.zeros_like(time)
    for index, segment in enumerate(segments):
        inside = (time >= segment.start_period * period) & (time <= segment.stop_period * period)
        if index:
            inside &= time > segment.start_period * period
        window_start = segment.stop_period - segment.window_periods
        fade = np.clip(window_start - time / period, 0, 1) ** 2
        iout[inside] = (amplitudes[index] * np.cos(phase[inside] + 0.4) + 0.2e-3 * np.cos(2 * phase[inside])
                        + fade[inside] * 1e-3 * np.cos(phase[inside] + 2.0))
        supply[inside] = idd[index] + fade[inside] * 50e-6
        ven[inside] = vdd if en[index] else 0.0
        vbb[inside] = baseband[index]
    return time, iout, supply, ven, vbb

