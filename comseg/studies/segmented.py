"""Segmented power generation model"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from comseg.spectrum import phasors, tone
from comseg.studies import write_rows

A1 = 1.0
A3 = -1.0 / 3.0
OVERLAP = 1.0
FULL_SCALE = 1.0
UNITS = (1, 4, 16)

# The single tone is a 1 Hz carrier. The two tones at 255 Hz and 257 Hz are a
# 256 Hz carrier under a 1 Hz envelope, so a 1 s window holds whole periods of
# both tones and of both IMD3 products (253 Hz and 259 Hz). The carrier sits
# far above the envelope to keep the third-harmonic zone off the IMD3 bins.
SINGLE_SAMPLES = 256
TONES = (255.0, 257.0)
WINDOW = 1.0
TWO_TONE_SAMPLES = 4096

LOWEST_INPUT = 0.02
POINTS = 197
MINIMUM_POINTS = 20
COLUMNS = ("units", "overlap", "input", "output", "gain", "imd3")


class ModelError(ValueError):
    pass


def finite(value, name):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return number


def whole(value, name):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a whole number, not {value!r}")
    if isinstance(value, str):
        text = value.strip()
        if not text.lstrip("+-").isdigit():
            raise ModelError(f"{name} must be a whole number, not {value!r}")
        return int(text)
    number = finite(value, name)
    if number != int(number):
        raise ModelError(f"{name} must be a whole number, not {value!r}")
    return int(number)


def check_units(units):
    units = whole(units, "units")
    if units < 1:
        raise ModelError(f"units must be at least 1, not {units}")
    return units


def check_overlap(overlap):
    overlap = finite(overlap, "overlap")
    if not 0.0 <= overlap <= 1.0:
        raise ModelError(f"overlap must lie in [0, 1] segments, not {overlap:g}")
    return overlap


def check_coefficients(a1, a3):
    a1 = finite(a1, "a1")
    a3 = finite(a3, "a3")
    if a1 <= 0:
        raise ModelError(f"a1 must be positive, not {a1:g}")
    if a3 >= 0:
        raise ModelError(f"a3 must be negative (a compressive unit), not {a3:g}")

    # check the slope a1 + 3 a3 x^2 at the edge of a unit's range
    if a1 + 3.0 * a3 < -1e-12 * a1:
        raise ModelError(
            f"a3 = {a3:g} folds the unit characteristic back before full scale "
            f"(slope a1 + 3 a3 = {a1 + 3.0 * a3:g} at x = 1); "
            f"a3 must be at least -a1/3 = {-a1 / 3.0:g}")
    return a1, a3


def check_full_scale(full_scale):
    full_scale = finite(full_scale, "full scale")
    if not 0.0 < full_scale <= 1.0:
        raise ModelError(f"full scale must lie in (0, 1], not {full_scale:g}")
    return full_scale


def check_amplitude(amplitude, full_scale=FULL_SCALE):
    amplitude = finite(amplitude, "input amplitude")
    if not 0.0 < amplitude <= full_scale * (1.0 + 1e-12):
        raise ModelError(
            f"input amplitude {amplitude:g} lies outside (0, {full_scale:g}]")
    return min(amplitude, full_scale)


def check_tones(tones):
    try:
        low, high = tones
    except (TypeError, ValueError):
        raise ModelError(f"two tones are needed, not {tones!r}") from None
    low = finite(low, "lower tone")
    high = finite(high, "upper tone")
    if not 0.0 < low < high < 2.0 * low:
        raise ModelError(
            f"tones {low:g} and {high:g} Hz must satisfy 0 < f1 < f2 < 2 f1 "
            "so that both IMD3 products are above DC")
    return low, high


def check_points(points):
    points = whole(points, "points")
    if points < MINIMUM_POINTS:
        raise ModelError(f"points must be at least {MINIMUM_POINTS}, not {points}")
    return points


def amplitudes(points=POINTS, full_scale=FULL_SCALE):
    points = check_points(points)
    full_scale = check_full_scale(full_scale)
    if full_scale <= LOWEST_INPUT:
        raise ModelError(f"full scale {full_scale:g} is not above the lowest input {LOWEST_INPUT:g}")
    return np.round(np.linspace(LOWEST_INPUT, full_scale, points), 12)


def smooth_ramp(level, width):
    """clip(level, 0, 1) averaged over a window `width` wide."""
    if width == 0.0:
        return np.clip(level, 0.0, 1.0)

    def integral(value):
        inside = np.clip(value, 0.0, 1.0)
        return 0.5 * inside * inside + np.maximum(value - 1.0, 0.0)

    half = 0.5 * width
    return (integral(level + half) - integral(level - half)) / width


@dataclass(frozen=True)
class Segmented:
    units: int
    overlap: float = OVERLAP
    a1: float = A1
    a3: float = A3
    full_scale: float = FULL_SCALE

    def __post_init__(self):
        object.__setattr__(self, "units", check_units(self.units))
        object.__setattr__(self, "overlap", check_overlap(self.overlap))
        a1, a3 = check_coefficients(self.a1, self.a3)
        object.__setattr__(self, "a1", a1)
        object.__setattr__(self, "a3", a3)
        object.__setattr__(self, "full_scale", check_full_scale(self.full_scale))

    @property
    def full_output(self):
        """Fundamental with every unit at full power."""
        drive = self.full_scale
        return self.a1 * drive + 0.75 * self.a3 * drive ** 3

    def unit(self, signal):
        return signal * (self.a1 + self.a3 * signal * signal)

    def shares(self, envelope):
        """Drive of every unit, 0 (off) to 1 (full power), for each envelope sample."""
        envelope = np.atleast_1d(np.asarray(envelope, dtype=float))
        level = self.units * np.clip(np.abs(envelope) / self.full_scale, 0.0, 1.0)
        offset = np.arange(self.units, dtype=float).reshape(-1, 1)
        top = 2.0 * self.units

        # Mirror each smoothed ramp at both ends of the range, so the drives
        # still add up to exactly `level` where the first and last ramps spill over.
        def ramp(value):
            return smooth_ramp(value - offset, self.overlap)

        drive = ramp(level) - ramp(-level) + ramp(top) - ramp(top - level)
        return np.clip(drive, 0.0, 1.0)

    def output(self, envelope, carrier):
        """Summed output of the units for a signed envelope times a carrier."""
        envelope = np.atleast_1d(np.asarray(envelope, dtype=float))
        carrier = np.atleast_1d(np.asarray(carrier, dtype=float))

        # A negative envelope flips the carrier phase, as the LO path does for a
        # zero crossing of the envelope, so every unit sees a non-negative share.
        drive = self.full_scale * self.shares(envelope) * np.sign(envelope)
        return self.unit(drive * carrier).sum(axis=0) / self.units

    def single_tone(self, amplitude, periods=1, samples=SINGLE_SAMPLES):
        """Fundamental phasor for x = A cos(2 pi t)."""
        amplitude = check_amplitude(amplitude, self.full_scale)
        count = int(math.ceil(finite(periods, "periods") * samples))
        time = np.arange(count + 1) / samples
        value = self.output(np.full_like(time, amplitude), np.cos(2.0 * math.pi * time))
        return phasors(time, value, 1.0, 0.0, periods, harmonics=(1,),
                       points_per_period=samples)[1]

    def two_tone(self, amplitude, tones=TONES, window=WINDOW, samples=TWO_TONE_SAMPLES):
        """Phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1 for two tones of A/2 each."""
        amplitude = check_amplitude(amplitude, self.full_scale)
        low, high = check_tones(tones)
        window = finite(window, "window")
        if window <= 0:
            raise ModelError(f"window must be positive, not {window:g}")
        time = window * np.arange(samples + 1) / samples

        # split (A/2)(cos w1 t + cos w2 t) into A cos(dw t / 2) times cos(w t)
        envelope = amplitude * np.cos(math.pi * (high - low) * time)
        carrier = np.cos(math.pi * (high + low) * time)
        value = self.output(envelope, carrier)

        frequencies = {"low": low, "high": high,
                       "lower": 2.0 * low - high, "upper": 2.0 * high - low}
        return {name: tone(time, value, frequency, 0.0, window, points=samples)
                for name, frequency in frequencies.items()}


def sweep(units, overlap, inputs, a1=A1, a3=A3, full_scale=FULL_SCALE):
    model = Segmented(units, overlap, a1, a3, full_scale)
    rows = []
    for amplitude in inputs:
        output = abs(model.single_tone(amplitude)) / model.full_output
        products = model.two_tone(amplitude)
        imd3 = 0.5 * (abs(products["lower"]) + abs(products["upper"])) / model.full_output
        rows.append({"units": model.units, "overlap": model.overlap, "input": float(amplitude),
                     "output": output, "gain": output * model.full_scale / amplitude,
                     "imd3": imd3})
    return rows


def decibels(value):
    return 20.0 * math.log10(value) if value > 0 else -math.inf


def run(a1=A1, a3=A3, overlap=OVERLAP, points=POINTS, report=print):
    a1, a3 = check_coefficients(a1, a3)
    overlap = check_overlap(overlap)
    inputs = amplitudes(points)
    rows = []
    for units in UNITS:
        for spread in sorted({0.0, overlap}):
            block = sweep(units, spread, inputs, a1, a3)
            upper = [row for row in block if row["input"] >= 0.25]
            spread_db = decibels(max(row["gain"] for row in upper) / min(row["gain"] for row in upper))
            worst = decibels(max(row["imd3"] for row in upper))
            report(f"segmented: N = {units:2d}, overlap {spread:g}: {len(block)} inputs, "
                   f"gain spread above 0.25 {spread_db:.2f} dB, worst IMD3 above 0.25 "
                   f"{worst:.1f} dBFS, at full scale {decibels(block[-1]['imd3']):.1f} dBFS")
            rows.extend(block)
    return rows


def write_csv(rows, path):
    return write_rows(path, COLUMNS, (
        [row["units"], f"{row['overlap']:g}", f"{row['input']:.6g}", f"{row['output']:.9g}",
         f"{row['gain']:.9g}", f"{row['imd3']:.6e}"]
        for row in rows))


def pick(rows, units, overlap):
    block = [row for row in rows if row["units"] == units and row["overlap"] == overlap]
    return (np.array([row["input"] for row in block]),
            {column: np.array([row[column] for row in block]) for column in ("output", "gain", "imd3")})


def write_plots(rows, directory, a1=A1, a3=A3, overlap=OVERLAP, report=print):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    colours = {1: "tab:blue", 4: "tab:orange", 16: "tab:green"}

    # plot output amplitude and gain, as in Fig. 4
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 7.2), sharex=True)
    for units in UNITS:
        inputs, values = pick(rows, units, 0.0)
        upper.plot(inputs, values["output"], color=colours[units], label=f"N = {units}")
        lower.plot(inputs, 20 * np.log10(values["gain"]), color=colours[units], label=f"N = {units}")
    upper.plot([0, 1], [0, 1], color="grey", linestyle=":", linewidth=1, label="straight line")

    inputs = amplitudes(MINIMUM_POINTS * 5, full_scale=0.5)
    gain = [row["gain"] for row in sweep(16, 0.0, inputs, a1, a3, full_scale=0.5)]
    lower.plot(inputs, 20 * np.log10(gain), color=colours[16], linestyle="--",
               label="N = 16, full scale 0.5")

    upper.set_ylabel("output amplitude (full scale)")
    upper.set_title("Segmented generation, cubic unit, no overlap")
    upper.legend(loc="upper left")
    lower.set_ylabel("gain (dB)")
    lower.set_xlabel("input amplitude (full scale)")
    lower.legend(loc="upper right")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    lower.set_xlim(0, 1)
    figure.tight_layout()
    target = directory / "segmented_amplitude.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    report(f"segmented: wrote {target}")

    # plot IMD3 with and without overlap, as in Fig. 5
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for units in UNITS:
        inputs, values = pick(rows, units, 0.0)
        axis.plot(inputs, 20 * np.log10(values["imd3"]), color=colours[units], label=f"N = {units}")
        if units > 1:
            inputs, values = pick(rows, units, overlap)
            axis.plot(inputs, 20 * np.log10(values["imd3"]), color=colours[units], linestyle="--",
                      label=f"N = {units}, overlap {overlap:g}")
    axis.set_xscale("log")
    axis.set_xlim(LOWEST_INPUT, 1)
    axis.set_xlabel("input amplitude, two-tone peak (full scale)")
    axis.set_ylabel("IMD3 tone (dB relative to full-scale output)")
    axis.set_title("Two-tone IMD3 of the segmented array")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    target = directory / "segmented_imd3.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    report(f"segmented: wrote {target}")

    # plot unit drives against input, as in Fig. 6
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    signal = np.linspace(0, 1, 801)
    for panel, spread in zip(panels, (0.0, overlap)):
        drive = Segmented(4, spread, a1, a3).shares(signal)
        for index, share in enumerate(drive, 1):
            panel.plot(signal, share, label=f"unit {index}")
        panel.set_title(f"N = 4, overlap {spread:g}")
        panel.set_xlabel("input (full scale)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("unit drive (unit full scale)")
    panels[1].legend(loc="lower right")
    figure.tight_layout()
    target = directory / "segmented_split.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    report(f"segmented: wrote {target}")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m comseg.studies.segmented",
        description="Output amplitude, gain and two-tone IMD3 of a segmented array of cubic units.")
    parser.add_argument("--csv", metavar="PATH", help="write the sweep as CSV")
    parser.add_argument("--plots", metavar="DIRECTORY", help="write the PNG plots here")
    parser.add_argument("--a1", default=str(A1), help=f"unit linear coefficient (default {A1:g})")
    parser.add_argument("--a3", default=str(A3), help=f"unit cubic coefficient (default {A3:.6g})")
    parser.add_argument("--overlap", default=str(OVERLAP),
                        help=f"overlap of adjacent units in segments, 0 to 1 (default {OVERLAP:g})")
    parser.add_argument("--points", default=str(POINTS),
                        help=f"input amplitudes from {LOWEST_INPUT:g} to 1 (default {POINTS})")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        if not arguments.csv and not arguments.plots:
            raise ModelError("nothing to do, give --csv PATH or --plots DIRECTORY")
        a1, a3 = check_coefficients(finite(arguments.a1, "a1"), finite(arguments.a3, "a3"))
        overlap = check_overlap(arguments.overlap)
        points = check_points(arguments.points)

        print(f"segmented: a1 = {a1:g}, a3 = {a3:.6g}, overlap {overlap:g}, {points} inputs")
        rows = run(a1, a3, overlap, points)
        if arguments.csv:
            write_csv(rows, arguments.csv)
            print(f"segmented: wrote {arguments.csv} ({len(rows)} rows)")
        if arguments.plots:
            write_plots(rows, arguments.plots, a1, a3, overlap)
    except ValueError as error:
        print(f"segmented: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
