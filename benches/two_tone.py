"""Unit two-tone IMD3"""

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
BLOCK_PERIODS = 128
TONE_STEP_HZ = LO_HZ / BLOCK_PERIODS
REFERENCE_SETTLE_PERIODS = 2
REFERENCE_WINDOW_PERIODS = 2
SETTLE_PERIODS = 4
DATA_FILE = "two_tone.txt"
COLUMNS = ("iout", "idd", "vbb")

# The full-scale reference lasts while vbb stays this close to its first sample.
PLATEAU_TOLERANCE_V = 50e-6

# Edges may miss the LO grid by this fraction of a period (about 22 ps).
GRID_TOLERANCE_PERIODS = 0.02

LEVEL_MATCH_V = 1e-3
MINIMUM_TONE_V = 1e-3

# A bin of the baseband's DFT is a tone when it holds this fraction of the largest bin.
TONE_FRACTION = 0.01

# The baseband must equal its DC and its tones to this rms fraction of the larger tone. A tone
# that the window cuts by a thousandth of a cycle already leaves more than this.
RESIDUAL_FRACTION = 1e-3

VBB_POINTS_PER_PERIOD = 16


class TwoToneError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Tones:
    """Two baseband tones, numbered in steps of 915 MHz / 128, with their peak amplitudes."""
    low: int
    high: int
    low_v: float
    high_v: float
    dc_v: float

    @property
    def main(self):
        return (-self.high, -self.low, self.low, self.high)

    @property
    def im3(self):
        lower, upper = 2 * self.low - self.high, 2 * self.high - self.low
        return (-upper, -lower, lower, upper)


@dataclass(frozen=True)
class Measurement:
    fund_fs_ma: float
    main_ma: dict
    im3_ma: dict
    idd_ma: float


def read(path):
    """Time and the iout, idd and vbb columns of the bench's wrdata file."""
    time, columns = bench.read_columns(path, COLUMNS)
    return time, *columns.values()


def on_grid(time, edge):
    return bench.on_lo_grid(time, edge, LO_HZ, GRID_TOLERANCE_PERIODS, TwoToneError)


def reference(time, vbb, full_scale_v=None):
    """LO period on which the opening full-scale plateau ends."""
    if full_scale_v is None:
        full_scale_v = UNIT.vbb_fs
    level = vbb[0]
    if abs(level - full_scale_v) > LEVEL_MATCH_V:
        raise TwoToneError(f"the run opens at {level:.4f} V, not within {LEVEL_MATCH_V * 1e3:g} mV of full "
                           f"scale ({full_scale_v:.4f} V), so the full-scale reference is missing")

    # find the last sample of the plateau
    away = np.flatnonzero(np.abs(vbb - level) > PLATEAU_TOLERANCE_V)
    if not away.size:
        raise TwoToneError(f"vbb stays at {level:.4f} V to the end of the run, so it holds no tones")
    last = away[0] - 1

    needed = REFERENCE_SETTLE_PERIODS + REFERENCE_WINDOW_PERIODS
    held = (time[last] - time[0]) * LO_HZ
    if held < needed - GRID_TOLERANCE_PERIODS:
        raise TwoToneError(f"vbb stays flat at full scale (within {PLATEAU_TOLERANCE_V * 1e6:g} uV) for only "
                           f"{held:.4f} LO periods, fewer than {REFERENCE_SETTLE_PERIODS} to settle and "
                           f"{REFERENCE_WINDOW_PERIODS} to measure")
    return on_grid(time[last], "the full-scale reference ends")


def window(time, tones_start):
    """First and last LO period of the tones' window, which ends with the run."""
    end = on_grid(time[-1], "the run ends")
    if time[-1] * LO_HZ < end - 1e-6:
        raise TwoToneError(f"the run stops at {time[-1] * 1e9:.4f} ns, before the end of LO period {end} "
                           f"at {end / LO_HZ * 1e9:.4f} ns")
    start = tones_start + SETTLE_PERIODS
    periods = end - start
    if periods < BLOCK_PERIODS:
        raise TwoToneError(f"the run ends {end - tones_start} LO periods after the tones start, fewer than "
                           f"{SETTLE_PERIODS} to settle and {BLOCK_PERIODS} to measure")
    if periods % BLOCK_PERIODS:
        raise TwoToneError(f"the window after {SETTLE_PERIODS} LO periods of settling holds {periods} LO periods, "
                           f"not a whole multiple of {BLOCK_PERIODS}, so it cuts the tones")
    return start, end


def find_tones(time, vbb, first, last):
    """The two baseband tones over LO periods first to last, found from the DFT of vbb."""
    periods = last - first
    blocks = periods // BLOCK_PERIODS
    points = VBB_POINTS_PER_PERIOD * periods
    samples = spectrum.resample(time, vbb, first / LO_HZ, last / LO_HZ, points)
    bins = np.fft.rfft(samples) / points
    amplitudes = 2 * np.abs(bins[1:points // 2])
    largest = float(np.max(amplitudes))
    if largest < MINIMUM_TONE_V:
        raise TwoToneError(f"vbb holds no tone of {MINIMUM_TONE_V * 1e3:g} mV or more over LO periods "
                           f"{first} to {last}")
    found = 1 + np.flatnonzero(amplitudes >= TONE_FRACTION * largest)

    # rebuild vbb from its DC and the tones
    kept = np.zeros_like(bins)
    kept[0] = bins[0]
    kept[found] = bins[found]
    residual = float(np.sqrt(np.mean((samples - np.fft.irfft(kept, points) * points) ** 2)))
    allowed = RESIDUAL_FRACTION * largest
    if residual > allowed:
        raise TwoToneError(f"vbb over LO periods {first} to {last} differs from its DC and {found.size} "
                           f"tones by {residual * 1e6:.1f} uV rms, more than the {allowed * 1e6:.1f} uV "
                           f"allowed, so the window cuts a tone or vbb holds a spur")

    # check the tones
    frequencies = ", ".join(f"{index / blocks * TONE_STEP_HZ / 1e6:.4f}" for index in found)
    if found.size != 2:
        raise TwoToneError(f"vbb holds {found.size} tone{'' if found.size == 1 else 's'} over the window "
                           f"({frequencies} MHz), not two")
    for index in found:
        if index % blocks:
            raise TwoToneError(f"the tone at {index / blocks * TONE_STEP_HZ / 1e6:.4f} MHz is not a whole "
                               f"multiple of 915 MHz / {BLOCK_PERIODS}")
    low, high = (int(index) // blocks for index in found)
    if 2 * low <= high:
        raise TwoToneError(f"the tones {low} and {high} steps of 915 MHz / {BLOCK_PERIODS} put 2 f1 - f2 "
                           f"at or below zero")
    if 2 * high - low >= BLOCK_PERIODS // 2:
        raise TwoToneError(f"the tones {low} and {high} steps of 915 MHz / {BLOCK_PERIODS} put 2 f2 - f1 "
                           f"at or above half the LO frequency")

    # Below those bounds only f2 = 1.5 f1 puts an IM3 product on DC, a harmonic or a second-order product.
    if 2 * high == 3 * low:
        raise TwoToneError(f"the tones {low} and {high} steps of 915 MHz / {BLOCK_PERIODS} put 2 f1 - f2 on "
                           f"f2 - f1 and 2 f2 - f1 on 2 f1")
    return Tones(low, high, float(2 * abs(bins[found[0]])), float(2 * abs(bins[found[1]])), float(bins[0].real))


def measure(time, iout, idd, tones, reference_stop, first, last):
    """Full-scale fundamental, sideband amplitudes and mean idd, all in mA."""
    fund = spectrum.tone(time, iout, LO_HZ, (reference_stop - REFERENCE_WINDOW_PERIODS) / LO_HZ,
                         reference_stop / LO_HZ, max(64 * REFERENCE_WINDOW_PERIODS, 1024))

    # integrate over the simulator's own points, which aliases none of the driver spikes
    def sideband(offset):
        frequency = LO_HZ + offset * TONE_STEP_HZ
        return 1e3 * float(abs(spectrum.piecewise_tone(time, iout, frequency, first / LO_HZ, last / LO_HZ)))

    supply = spectrum.piecewise_mean(time, idd, first / LO_HZ, last / LO_HZ)
    return Measurement(1e3 * float(abs(fund)), {offset: sideband(offset) for offset in tones.main},
                       {offset: sideband(offset) for offset in tones.im3}, 1e3 * supply)


def figures(measurement):
    """IMD3 against the weakest main sideband, and the back-off from full scale."""
    weakest = min(measurement.main_ma.values())
    strongest = max(measurement.im3_ma.values())
    if not weakest > 0:
        raise TwoToneError("a main sideband is missing from iout")
    if not measurement.fund_fs_ma > 0:
        raise TwoToneError("iout holds no 915 MHz fundamental in the full-scale reference")
    result = {
        "imd3_dbc": spectrum.dbc(strongest, weakest),
        "backoff_db": 20 * math.log10(measurement.fund_fs_ma / sum(measurement.main_ma.values())),
        "main_min_ma": weakest,
        "im3_max_ua": 1e3 * strongest,
        "fund_fs_ma": measurement.fund_fs_ma,
        "idd_ma": measurement.idd_ma,
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise TwoToneError(f"{name} is {value}")
    return result


def label(offset):
    return f"LO {'+' if offset > 0 else '-'} {abs(offset)} ({(LO_HZ + offset * TONE_STEP_HZ) / 1e6:.3f} MHz)"


def evaluate(time, iout, idd, vbb):
    """Figures of one run, printing the windows, the tones and every sideband on the way."""

    # find the reference and the window
    stop = reference(time, vbb)
    first, last = window(time, stop)
    print(f"full-scale reference over LO periods {stop - REFERENCE_WINDOW_PERIODS} to {stop}, "
          f"tones measured over LO periods {first} to {last}", flush=True)

    # find the tones in the baseband
    tones = find_tones(time, vbb, first, last)
    print(f"tones {tones.low} and {tones.high} steps of {TONE_STEP_HZ / 1e6:.4f} MHz: "
          f"{tones.low_v * 1e3:.3f} and {tones.high_v * 1e3:.3f} mV peak, DC {tones.dc_v * 1e3:.3f} mV", flush=True)

    # measure the sidebands
    measurement = measure(time, iout, idd, tones, stop, first, last)
    print(f"full-scale fundamental {measurement.fund_fs_ma:.5f} mA", flush=True)
    for name, sidebands in (("main", measurement.main_ma), ("IM3", measurement.im3_ma)):
        for offset, amplitude in sidebands.items():
            print(f"{name} sideband {label(offset)}: {amplitude * 1e3:.3f} uA", flush=True)
    return figures(measurement)


def main(argv=None):
    return bench.run("two_tone", DATA_FILE, lambda path: evaluate(*read(path)), argv)


if __name__ == "__main__":
    sys.exit(main())
