"""Coherent DFT for transient waveforms"""

import math
from pathlib import Path

import numpy as np


class SpectrumError(ValueError):
    pass


def read_wrdata(path, columns=1):
    """Read an ngspice wrdata file and return time and one array per vector."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise SpectrumError(f"{path}:{number}: unparsed line {text[:60]!r}") from None
            if len(values) != 2 * columns:
                raise SpectrumError(
                    f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SpectrumError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def resample(time, value, start, stop, points):
    """Interpolate a waveform onto a uniform grid over [start, stop)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise SpectrumError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(value)):
        raise SpectrumError("waveform holds a value that is not finite")
    tolerance = 1e-6 * (stop - start)
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise SpectrumError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def clip(time, value, start, stop):
    """The simulator's own points inside [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise SpectrumError(f"the window {start:.4g} to {stop:.4g} s is empty")
    ends = resample(time, value, start, stop, 1)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((ends, value[inside], np.interp([stop], time, value)))
    return points, values


def piecewise_mean(time, value, start, stop):
    """Mean over [start, stop] of the waveform taken as straight between its points.

    A uniform resampling misses or hits narrow spikes, which matters when a tiny mean sits under
    large switching currents.
    """
    points, values = clip(time, value, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def piecewise_tone(time, value, frequency, start, stop):
    """Complex peak phasor of one tone, integrated exactly over the waveform's straight pieces.

    The window must hold whole periods of the tone. Like piecewise_mean, it does not alias the
    switching spikes, so it suits a tone far below them.
    """
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise SpectrumError(f"the window holds {cycles:.6g} periods of {frequency:.6g} Hz, not a whole number")
    points, values = clip(time, value, start, stop)

    # integrate (v0 + slope (t - t0)) exp(-j w t) over each piece, in time relative to the window
    omega = 2 * math.pi * frequency
    left = points[:-1] - start
    width = np.diff(points)
    slope = np.diff(values) / width
    rotation = np.exp(-1j * omega * start)
    first = np.exp(-1j * omega * left)
    last = np.exp(-1j * omega * (left + width))
    flat = 1j * (last - first) / omega
    ramp = (last - first) / omega ** 2 + 1j * width * last / omega
    integral = np.sum(values[:-1] * flat + slope * ramp)
    return 2.0 * rotation * integral / (stop - start)


def phasors(time, value, fundamental, start, periods, harmonics=(1,), points_per_period=64):
    """Complex peak phasors of the given harmonics of `fundamental` over whole periods.

    The window starts at `start` and spans `periods` periods of `fundamental`.
    A phasor X means the waveform holds |X| cos(2 pi k f t + angle(X)).
    """
    if fundamental <= 0 or periods < 1 or int(periods) != periods:
        raise SpectrumError("the window needs a positive frequency and a whole number of periods")
    periods = int(periods)
    stop = start + periods / fundamental
    points = periods * points_per_period
    for harmonic in harmonics:
        if harmonic * periods * 2 >= points:
            raise SpectrumError(f"harmonic {harmonic} is above half the sampling rate")
    samples = resample(time, value, start, stop, points)
    spectrum = np.fft.rfft(samples) / points
    result = {}
    for harmonic in harmonics:
        bin_index = harmonic * periods
        scale = 1.0 if bin_index == 0 else 2.0
        # the phase is taken relative to t = 0, not to the window start
        rotation = np.exp(-2j * math.pi * harmonic * fundamental * start)
        result[harmonic] = scale * spectrum[bin_index] * rotation
    return result


def tone(time, value, frequency, start, stop, points=None):
    """Complex peak phasor of one tone over a window that holds whole periods of it."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise SpectrumError(f"the window holds {cycles:.6g} periods of {frequency:.6g} Hz, not a whole number")
    if points is None:
        points = max(64 * int(round(cycles)), 1024)
    samples = resample(time, value, start, stop, points)
    grid = start + (stop - start) * np.arange(points) / points
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def dbc(amplitude, reference):
    """Ratio of two amplitudes in dB; a zero reference is an error."""
    if reference <= 0:
        raise SpectrumError("the reference amplitude must be positive")
    if amplitude <= 0:
        return -math.inf
    return 20.0 * math.log10(amplitude / reference)
