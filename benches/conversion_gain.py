"""Unit conversion gain"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script from the root
# and the script's own folder is then the only one Python adds.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np

from comseg import bench, spectrum
from comseg.sizing import UNIT

LO_HZ = 915e6
SETTLE_PERIODS = 2
WINDOW_PERIODS = 2
DATA_FILE = "conversion_gain.txt"
COLUMNS = ("iout", "idd", "vbb")

# A sample joins a plateau while it stays this close to the plateau's first sample.
PLATEAU_TOLERANCE_V = 50e-6

# Plateau edges may miss the LO grid by this fraction of a period, so a baseband step must
# finish within about 22 ps of the LO edge that starts it.
GRID_TOLERANCE_PERIODS = 0.02

LEVEL_MATCH_V = 1e-3
MINIMUM_LEVELS = 3


class GainError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Plateau:
    level_v: float
    start_period: int
    stop_period: int

    @property
    def periods(self):
        return self.stop_period - self.start_period

    @property
    def window(self):
        return (self.stop_period - WINDOW_PERIODS) / LO_HZ, self.stop_period / LO_HZ


@dataclass(frozen=True)
class Measurement:
    plateau: Plateau
    phasor_ma: complex
    idd_ma: float

    @property
    def level_v(self):
        return self.plateau.level_v

    @property
    def fundamental_ma(self):
        return abs(self.phasor_ma)


def read(path):
    """Time and the iout, idd and vbb columns of the bench's wrdata file."""
    time, columns = bench.read_columns(path, COLUMNS)
    return time, *columns.values()


def on_grid(time, edge):
    return bench.on_lo_grid(time, f"the plateau {edge}", LO_HZ, GRID_TOLERANCE_PERIODS, GainError)


def runs(vbb):
    """Index ranges of consecutive samples that stay within the plateau tolerance."""
    found = []
    first = 0
    for index in range(1, len(vbb) + 1):
        if index == len(vbb) or abs(vbb[index] - vbb[first]) > PLATEAU_TOLERANCE_V:
            found.append((first, index))
            first = index
    return found


def plateaus(time, vbb):
    """Baseband plateaus in time order, each on the LO grid and long enough to settle and measure."""
    time = np.asarray(time, dtype=float)
    vbb = np.asarray(vbb, dtype=float)
    found = []
    for first, stop in runs(vbb):

        # skip samples taken during a baseband step
        if (time[stop - 1] - time[first]) * LO_HZ < 0.5:
            continue

        level = float(np.mean(vbb[first:stop]))
        start_period = on_grid(time[first], f"at {level:.4f} V starts")
        stop_period = on_grid(time[stop - 1], f"at {level:.4f} V ends")
        plateau = Plateau(level, start_period, stop_period)
        if plateau.periods < SETTLE_PERIODS + WINDOW_PERIODS:
            raise GainError(f"the plateau at {level:.4f} V holds {plateau.periods} LO periods, fewer than "
                            f"{SETTLE_PERIODS} to settle and {WINDOW_PERIODS} to measure")
        if found and start_period != found[-1].stop_period:
            raise GainError(f"the step from {found[-1].level_v:.4f} V to {level:.4f} V lasts from LO period "
                            f"{found[-1].stop_period} to {start_period} instead of happening at one LO edge")
        found.append(plateau)

    # check the sweep
    if found and time[-1] * LO_HZ < found[-1].stop_period - 1e-6:
        raise GainError(f"the run stops at {time[-1] * 1e9:.4f} ns, before the end of its last LO period "
                        f"at {found[-1].stop_period / LO_HZ * 1e9:.4f} ns")
    if len(found) < MINIMUM_LEVELS:
        raise GainError(f"{len(found)} baseband levels found, at least {MINIMUM_LEVELS} are needed")
    for before, after in zip(found, found[1:]):
        if after.level_v <= before.level_v:
            raise GainError(f"the level {after.level_v:.4f} V follows {before.level_v:.4f} V, "
                            f"but the sweep must rise")
    if found[0].level_v < -LEVEL_MATCH_V:
        raise GainError(f"the sweep starts at {found[0].level_v:.4f} V, below zero")
    return found


def measure(time, iout, idd, plateau):
    """915 MHz phasor of iout and mean idd, both in mA, over the plateau's window."""
    start, stop = plateau.window
    points = max(64 * WINDOW_PERIODS, 1024)
    phasor = spectrum.tone(time, iout, LO_HZ, start, stop, points)
    supply = spectrum.piecewise_mean(time, idd, start, stop)
    return Measurement(plateau, 1e3 * phasor, 1e3 * supply)


def matching(measurements, level, what):
    """The one measurement whose level lies within LEVEL_MATCH_V of level."""
    near = [item for item in measurements if abs(item.level_v - level) <= LEVEL_MATCH_V]
    levels = ", ".join(f"{item.level_v:.4f}" for item in measurements)
    if not near:
        raise GainError(f"no {what} level within {LEVEL_MATCH_V * 1e3:g} mV of {level:.4f} V among {levels} V")
    if len(near) > 1:
        raise GainError(f"{len(near)} levels lie within {LEVEL_MATCH_V * 1e3:g} mV of the {what} "
                        f"level {level:.4f} V")
    return near[0]


def figures(measurements, full_scale_v=None):
    """Full-scale, small-signal and zero-baseband figures of a sweep."""
    if full_scale_v is None:
        full_scale_v = UNIT.vbb_fs
    zero = matching(measurements, 0.0, "zero")
    full = matching(measurements, full_scale_v, "full-scale")
    small = min((item for item in measurements if item is not zero), key=lambda item: item.level_v)
    if small is full:
        raise GainError(f"no small-signal level between zero and full scale at {full.level_v:.4f} V")

    # gains in mA/V, which is mS
    gain_ss = small.fundamental_ma / small.level_v
    gain_fs = full.fundamental_ma / full.level_v
    if not gain_ss > 0:
        raise GainError(f"no fundamental at the small-signal level {small.level_v:.4f} V")
    if not gain_fs > 0:
        raise GainError(f"no fundamental at the full-scale level {full.level_v:.4f} V")

    result = {
        "fund_fs_ma": full.fundamental_ma,
        "idd_fs_ma": full.idd_ma,
        "gain_ss_ms": gain_ss,
        "gain_fs_ms": gain_fs,
        "compression_db": 20 * math.log10(gain_fs / gain_ss),
        "fund_zero_ua": 1e3 * zero.fundamental_ma,
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise GainError(f"{name} is {value}")
    return result


def evaluate(path):
    """Figures of one run, printing every level on the way."""

    # read the waveforms and find the levels
    time, iout, idd, vbb = read(path)
    found = plateaus(time, vbb)
    print(f"{len(found)} baseband levels in {path}, each measured over its last "
          f"{WINDOW_PERIODS} LO periods", flush=True)

    # measure every level
    measurements = []
    for plateau in found:
        item = measure(time, iout, idd, plateau)
        measurements.append(item)
        print(f"level {item.level_v:.4f} V over periods {plateau.start_period} to {plateau.stop_period}: "
              f"fundamental {item.fundamental_ma:.5f} mA, idd {item.idd_ma:.5f} mA", flush=True)
    return figures(measurements)


def main(argv=None):
    return bench.run("conversion_gain", DATA_FILE, evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
