"""Unit start-up time"""

import math
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script from the root
# and the script's own folder is then the only one Python adds.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np

from comseg import bench, spectrum

LO_HZ = 915e6
PERIOD = 1 / LO_HZ
DATA_FILE = "startup.txt"
COLUMNS = ("iout", "en")

STAMPS_PER_PERIOD = 32

# The sum over a window whose amplitude is still changing is only first-order accurate, and 64
# points a period would move the figure by several ps.
POINTS_PER_PERIOD = 1024

BAND_DB = 1.0
BAND_LOW = 10 ** (-BAND_DB / 20)
BAND_HIGH = 10 ** (BAND_DB / 20)

FINAL_PERIODS = 4
STEADY_PERIODS = 8
STEADY_DB = 0.05

# The envelope must stay in the band this long after the settling instant before the instant
# is trusted. With 36 LO periods after the edge, settling up to about 26 ns can still be read.
CONFIRM_PERIODS = 12

MINIMUM_SWING_V = 0.5

# A final amplitude below this fraction of the envelope's peak (60 dB down) is taken as zero,
# because an output that has turned off still reads interpolation noise rather than an exact zero.
ZERO_FRACTION = 1e-3


class StartupError(bench.BenchError):
    pass


def read(path):
    """Time and the iout and en columns of the bench's wrdata file."""
    time, columns = bench.read_columns(path, COLUMNS)
    return time, *columns.values()


def enable_edge(time, en):
    """Time at which EN rises through half its swing, which must happen exactly once.

    The swing runs from the first sample to the last. The extremes are not used, because the
    fast VENB edge couples through the enable inverter and pulls EN a few hundred mV below
    ground just before it rises.
    """
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    start, end = float(en[0]), float(en[-1])
    if abs(end - start) < MINIMUM_SWING_V:
        raise StartupError(f"no EN edge: v(en) starts at {start:.4f} V and ends at {end:.4f} V, "
                           f"less than {MINIMUM_SWING_V} V apart")
    if end < start:
        raise StartupError(f"EN falls from {start:.4f} V to {end:.4f} V instead of rising")

    # find every crossing of the half level
    half = (start + end) / 2
    above = en >= half
    crossings = np.flatnonzero(above[1:] != above[:-1])
    instants = []
    for index in crossings:
        fraction = (half - en[index]) / (en[index + 1] - en[index])
        instants.append(time[index] + fraction * (time[index + 1] - time[index]))
    if len(instants) != 1:
        listed = ", ".join(f"{'rising' if above[index + 1] else 'falling'} at {instant * 1e9:.4f} ns"
                           for index, instant in zip(crossings, instants))
        raise StartupError(f"EN crosses {half:.4f} V {len(instants)} times ({listed}), "
                           f"but exactly one rising edge is needed")
    return instants[0], half


def envelope(time, iout, start):
    """Stamps every 1/32 LO period from start to the end of the run, and the envelope at each.

    The envelope at a stamp is the magnitude of the 915 MHz phasor of iout over the one LO
    period that ends at the stamp, as spectrum.tone gives it with 1024 points.
    """
    if start - PERIOD < time[0] - 1e-6 * PERIOD:
        raise StartupError(f"the EN edge at {start * 1e9:.4f} ns leaves less than one LO period "
                           f"of the run before it")
    count = int(math.floor((time[-1] - start) / PERIOD * STAMPS_PER_PERIOD + 1e-6)) + 1
    stamps = start + np.arange(count) * PERIOD / STAMPS_PER_PERIOD

    # resample once and slide the one-period sum along the grid
    step = POINTS_PER_PERIOD // STAMPS_PER_PERIOD
    points = (count - 1) * step + POINTS_PER_PERIOD
    first = start - PERIOD
    grid = first + np.arange(points) * PERIOD / POINTS_PER_PERIOD
    samples = spectrum.resample(time, iout, first, first + points * PERIOD / POINTS_PER_PERIOD, points)
    sums = np.concatenate([[0], np.cumsum(samples * np.exp(-2j * math.pi * LO_HZ * grid))])
    ends = np.arange(count) * step
    values = np.abs(2 * (sums[ends + POINTS_PER_PERIOD] - sums[ends]) / POINTS_PER_PERIOD)
    return stamps, values


def final_amplitude(values):
    """Mean envelope over the last FINAL_PERIODS, checked to be steady over the last STEADY_PERIODS."""
    if len(values) <= CONFIRM_PERIODS * STAMPS_PER_PERIOD:
        raise StartupError(f"the run ends {(len(values) - 1) / STAMPS_PER_PERIOD:.2f} LO periods after "
                           f"the EN edge, but more than the {CONFIRM_PERIODS} needed to confirm settling")
    final = float(np.mean(values[-FINAL_PERIODS * STAMPS_PER_PERIOD:]))
    peak = float(np.max(values))
    if not final > ZERO_FRACTION * peak:
        raise StartupError(f"the final amplitude is zero ({final * 1e3:.3g} mA against a peak envelope "
                           f"of {peak * 1e3:.3g} mA), so the output is off at the end of the run")

    # reject an envelope that still moves at the end of the run
    tail = values[-STEADY_PERIODS * STAMPS_PER_PERIOD:]
    with np.errstate(divide="ignore"):
        low, high = 20 * np.log10(np.min(tail) / final), 20 * np.log10(np.max(tail) / final)
    if low < -STEADY_DB or high > STEADY_DB:
        raise StartupError(f"the envelope is not steady: over the last {STEADY_PERIODS} LO periods it "
                           f"spans {low:+.3f} to {high:+.3f} dB about its final {final * 1e3:.5f} mA, "
                           f"beyond +/-{STEADY_DB} dB, so the output has not settled")
    return final, max(-low, high)


def settling(stamps, values, final):
    """Last instant at which the envelope comes back into the band about the final amplitude."""
    low, high = BAND_LOW * final, BAND_HIGH * final
    outside = np.flatnonzero((values < low) | (values > high))
    if not outside.size:
        raise StartupError(f"the envelope is already within {BAND_DB} dB of its final {final * 1e3:.5f} mA "
                           f"at the EN edge, so the edge did not start the output")

    # interpolate the crossing of the band edge after the last stamp outside it
    last = outside[-1]
    if last == len(values) - 1:
        raise StartupError(f"the envelope is outside the {BAND_DB} dB band at the end of the run")
    bound = low if values[last] < low else high
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    instant = stamps[last] + fraction * (stamps[last + 1] - stamps[last])
    held = (stamps[-1] - instant) / PERIOD
    if held < CONFIRM_PERIODS:
        raise StartupError(f"the envelope last enters the band at {instant * 1e9:.4f} ns, only {held:.2f} LO "
                           f"periods before the end of the run, too late to confirm that it stays "
                           f"(at least {CONFIRM_PERIODS} are needed)")
    return instant, held


def evaluate(path):
    """startup_ns, from EN crossing half its swing to the envelope's last entry into the band.

    Every envelope stamp lies at the end of its one-period window, so the figure includes up to
    one LO period of window lag. A step in amplitude reads 0.74 to 0.95 of a period late,
    depending on where in the LO cycle it falls.
    """

    # read the waveforms and find the edge
    time, iout, en = read(path)
    edge, half = enable_edge(time, en)
    print(f"EN rises through {half:.4f} V at {edge * 1e9:.4f} ns in {path}", flush=True)

    # take the envelope and its final amplitude
    stamps, values = envelope(time, iout, edge)
    final, spread = final_amplitude(values)
    print(f"final amplitude {final * 1e3:.5f} mA over the last {FINAL_PERIODS} LO periods, steady "
          f"within {spread:.4f} dB over the last {STEADY_PERIODS}", flush=True)

    # find the last entry into the band
    instant, held = settling(stamps, values, final)
    startup_ns = (instant - edge) * 1e9
    print(f"the envelope last enters the {BAND_DB} dB band at {instant * 1e9:.4f} ns and stays in it "
          f"for the remaining {held:.2f} LO periods", flush=True)
    if not math.isfinite(startup_ns) or startup_ns <= 0:
        raise StartupError(f"startup_ns is {startup_ns}")
    return {"startup_ns": startup_ns}


def main(argv=None):
    return bench.run("startup", DATA_FILE, evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
