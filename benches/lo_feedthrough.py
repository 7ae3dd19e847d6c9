"""Unit LO feedthrough"""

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
DATA_FILE = "lo_feedthrough.txt"
COLUMNS = ("iout", "idd", "idrv", "ven", "vbb")

# EN and the baseband may still be moving this long after a segment's first LO edge.
EDGE_PERIODS = 0.1

# EN reads high above this fraction of its level at the operating point, where the deck holds
# it high, and low below the complement. Its largest value is no guide, because the reference
# inverter's fast edge kicks it 0.4 V past the supply.
EN_FRACTION = 0.9
LEVEL_MATCH_V = 1e-3


class FeedthroughError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    start_period: int
    stop_period: int
    window_periods: int
    enabled: bool
    baseband: str

    @property
    def window(self):
        return (self.stop_period - self.window_periods) / LO_HZ, self.stop_period / LO_HZ


# the deck's three segments, in LO periods
REFERENCE = Segment("reference", 0, 4, 2, True, "full scale")
GATED = Segment("gated", 4, 24, 4, False, "full scale")
ZERO = Segment("zero baseband", 24, 28, 2, True, "zero")
SEGMENTS = (REFERENCE, GATED, ZERO)


def read(path):
    """Time and the named columns of the bench's wrdata file."""
    return bench.read_columns(path, COLUMNS)


def check_segment(time, columns, segment, full_scale_v):
    """Refuse a segment whose EN or baseband is not what the deck promises."""
    first = (segment.start_period + EDGE_PERIODS) / LO_HZ
    last = segment.stop_period / LO_HZ
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise FeedthroughError(f"the {segment.name} segment, LO periods {segment.start_period} to "
                               f"{segment.stop_period}, holds fewer than two samples")

    # EN level
    en_top = float(columns["ven"][0])
    if not en_top > 0:
        raise FeedthroughError(f"EN starts at {en_top:.4g} V, but the run must start with EN high")
    en = columns["ven"][inside]
    if segment.enabled and np.min(en) < EN_FRACTION * en_top:
        raise FeedthroughError(f"EN falls to {np.min(en):.4g} V during the {segment.name} segment, "
                               f"which needs it high")
    if not segment.enabled and np.max(en) > (1 - EN_FRACTION) * en_top:
        raise FeedthroughError(f"EN rises to {np.max(en):.4g} V during the {segment.name} segment, "
                               f"which needs it low")

    # baseband level
    target = full_scale_v if segment.baseband == "full scale" else 0.0
    vbb = columns["vbb"][inside]
    worst = float(vbb[np.argmax(np.abs(vbb - target))])
    if abs(worst - target) > LEVEL_MATCH_V:
        raise FeedthroughError(f"the baseband reaches {worst:.4f} V during the {segment.name} segment, "
                               f"which needs {segment.baseband} ({target:.4f} V)")


def check_run(time, columns, segments, full_scale_v):
    """Refuse a run that stops before its last segment ends, or a segment that breaks the deck."""
    stop = segments[-1].stop_period / LO_HZ
    if time[-1] < stop * (1 - 1e-6):
        raise FeedthroughError(f"the run stops at {time[-1] * 1e9:.4f} ns, before the end of the "
                               f"{segments[-1].name} segment at {stop * 1e9:.4f} ns")
    for segment in segments:
        check_segment(time, columns, segment, full_scale_v)


def measure(time, columns, segment):
    """915 MHz phasor of iout in mA and the means of idd and idrv in mA over the segment's window.

    Both are integrated over the simulator's own points: a disabled unit draws a fraction of a
    microampere under switching spikes of milliamperes, which a uniform resampling aliases.
    """
    start, stop = segment.window
    phasor = 1e3 * spectrum.piecewise_tone(time, columns["iout"], LO_HZ, start, stop)
    means = {name: 1e3 * spectrum.piecewise_mean(time, columns[name], start, stop) for name in ("idd", "idrv")}
    return phasor, means


def relative(amplitude, reference, what):
    """Ratio in dB; an exact zero has no level, so it is refused rather than read as -inf."""
    if not amplitude > 0:
        raise FeedthroughError(f"the {what} amplitude is exactly {amplitude}, which has no level in dB")
    return spectrum.dbc(amplitude, reference)


def figures(time, columns, full_scale_v=None):
    """Feedthrough, zero-baseband leakage and disabled supply, with the reference they are taken against."""
    if full_scale_v is None:
        full_scale_v = UNIT.vbb_fs
    check_run(time, columns, SEGMENTS, full_scale_v)

    reference, reference_supply = measure(time, columns, REFERENCE)
    gated, gated_supply = measure(time, columns, GATED)
    zero, zero_supply = measure(time, columns, ZERO)
    if not abs(reference) > 0:
        raise FeedthroughError("no fundamental in the reference window")

    result = {
        "fund_ref_ma": abs(reference),
        "idd_ref_ma": reference_supply["idd"],
        "idrv_ref_ma": reference_supply["idrv"],
        "feedthrough_dbc": relative(abs(gated), abs(reference), "gated"),
        "idd_off_ua": 1e3 * gated_supply["idd"],
        "leak_zero_dbc": relative(abs(zero), abs(reference), "zero-baseband"),
        "idd_zero_ma": zero_supply["idd"],
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise FeedthroughError(f"{name} is {value}")
    return result


def announce(path, segments):
    """Print the windows that the figures of a run are taken over."""
    print(f"{len(segments)} segments in {path}: " + ", ".join(
        f"{item.name} measured over LO periods {item.stop_period - item.window_periods} to {item.stop_period}"
        for item in segments), flush=True)


def evaluate(path):
    time, columns = read(path)
    announce(path, SEGMENTS)
    return figures(time, columns)


def main(argv=None):
    return bench.run("lo_feedthrough", DATA_FILE, evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
