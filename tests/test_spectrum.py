"""Coherent DFT"""

import math

import numpy as np
import pytest

from comseg import spectrum
from comseg.spectrum import SpectrumError

LO = 915e6


def waveform(periods, points_per_period=200, components=((1, 0.3, 0.5),), offset=0.0):
    time = np.linspace(0, periods / LO, periods * points_per_period + 1)
    value = np.full_like(time, offset)
    for harmonic, amplitude, phase in components:
        value += amplitude * np.cos(2 * math.pi * harmonic * LO * time + phase)
    return time, value


@pytest.mark.parametrize("start_periods", [0.0, 0.25, 3.0, 2.6])
def test_phasor_phase_is_referred_to_time_zero(start_periods):
    time, value = waveform(20)
    result = spectrum.phasors(time, value, LO, start_periods / LO, 10)
    assert abs(result[1]) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(result[1]) == pytest.approx(0.5, abs=1e-4)


def test_harmonics_and_dc_are_separated():
    time, value = waveform(20, components=((1, 0.3, 0.5), (3, 0.05, -1.0)), offset=0.2)
    result = spectrum.phasors(time, value, LO, 3 / LO, 10, harmonics=(0, 1, 3))
    assert result[0].real == pytest.approx(0.2, rel=1e-6)
    assert abs(result[3]) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(result[3]) == pytest.approx(-1.0, abs=1e-3)


def test_larger_of_two_tones_is_found_in_either_order():
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        time, value = waveform(20, components=((1, first, 0.0), (2, second, 0.0)))
        result = spectrum.phasors(time, value, LO, 0, 10, harmonics=(1, 2))
        assert abs(result[1]) == pytest.approx(first, rel=1e-3)
        assert abs(result[2]) == pytest.approx(second, rel=1e-3)


def test_two_tone_imd3_in_a_coherent_window():
    """Tones at 915 MHz + 2 and 3 times 915 MHz / 128 through a known cubic."""
    tone_step = LO / 128
    window = 128 / LO
    time = np.linspace(0, window, 128 * 64 + 1)
    a = 0.2
    low, high = 2 * tone_step, 3 * tone_step
    x = a * np.cos(2 * math.pi * low * time) + a * np.cos(2 * math.pi * high * time)
    a1, a3 = 1.0, -0.4
    y = a1 * x + a3 * x ** 3
    imd3 = abs(spectrum.tone(time, y, 2 * low - high, 0, window))
    fundamental = abs(spectrum.tone(time, y, low, 0, window))
    assert imd3 == pytest.approx(0.75 * abs(a3) * a ** 3, rel=1e-6)
    assert fundamental == pytest.approx(a1 * a + 2.25 * a3 * a ** 3, rel=1e-6)


def test_window_that_cuts_a_tone_is_refused():
    time, value = waveform(200)
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.tone(time, value, LO / 128, 0, 100 / LO)
    with pytest.raises(SpectrumError, match="whole number of periods"):
        spectrum.phasors(time, value, LO, 0, 2.5)


def test_window_outside_the_waveform_is_refused():
    time, value = waveform(5)
    with pytest.raises(SpectrumError, match="outside the waveform"):
        spectrum.phasors(time, value, LO, 0, 10)


def test_value_that_is_not_finite_is_refused():
    time, value = waveform(5)
    value[10] = math.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.phasors(time, value, LO, 0, 2)


def test_dbc_of_zero_reference_is_refused():
    with pytest.raises(SpectrumError):
        spectrum.dbc(1.0, 0.0)
    assert spectrum.dbc(0.01, 1.0) == pytest.approx(-40.0)
    assert spectrum.dbc(0.0, 1.0) == -math.inf


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = spectrum.read_wrdata(path, columns=2)
    assert list(time) == [0.0, 1e-9]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [2.0, 2.5]


@pytest.mark.parametrize("text, message", [
    (" 0.0 1.0\n 1e-9 nonsense\n", "unparsed line"),
    (" 0.0 1.0\n 1e-9 1.0 2.0\n", "fields"),
    (" 0.0 1.0\n", "fewer than two"),
    (" 1e-9 1.0\n 0.0 1.0\n", "does not increase"),
])
def test_garbled_wrdata_is_refused(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError, match=message):
        spectrum.read_wrdata(path)


def test_missing_wrdata_is_refused(tmp_path):
    with pytest.raises(SpectrumError, match="no such waveform"):
        spectrum.read_wrdata(tmp_path / "absent.txt")


# exact integration over the simulator's points

def square(periods, edge=1e-12):
    """A +/-1 square wave at LO with straight edges of 1 ps, rising at t = 0, sampled at its corners."""
    period = 1 / LO
    time, value = [], []
    for index in range(periods):
        start = index * period
        time += [start, start + edge, start + period / 2, start + period / 2 + edge]
        value += [-1.0, 1.0, 1.0, -1.0]
    return np.array(time + [periods * period]), np.array(value + [-1.0])


@pytest.mark.parametrize("start_periods", [0, 3])
def test_piecewise_tone_of_a_square_wave_is_four_over_pi(start_periods):
    time, value = square(8)
    result = spectrum.piecewise_tone(time, value, LO, start_periods / LO, (start_periods + 4) / LO)

    # a square wave with 1 ps edges, rising at t = 0: 4/pi at a phase of -pi/2, less its edges' sinc
    edge_angle = math.pi * LO * 1e-12
    expected = 4 / math.pi * math.sin(edge_angle) / edge_angle
    print(f"fundamental {abs(result):.6f} against 4/pi = {4 / math.pi:.6f}")
    assert abs(result) == pytest.approx(expected, rel=1e-9)
    assert np.angle(result) == pytest.approx(-math.pi / 2 - edge_angle, abs=1e-9)


def test_piecewise_tone_matches_the_resampled_tone_on_a_smooth_wave():
    time, value = waveform(12, points_per_period=2000, components=((1, 0.3, 0.5), (3, 0.1, 1.0)), offset=0.2)
    exact = spectrum.piecewise_tone(time, value, LO, 2 / LO, 10 / LO)
    assert exact == pytest.approx(spectrum.tone(time, value, LO, 2 / LO, 10 / LO), rel=1e-5)
    assert exact == pytest.approx(0.3 * np.exp(0.5j), rel=1e-5)


def test_piecewise_mean_keeps_a_narrow_spike_that_resampling_loses():
    period = 1 / LO
    time = np.array([0.0, 0.3 * period, 0.3 * period + 1e-12, 0.3 * period + 2e-12, period, 2 * period])
    value = np.array([1e-7, 1e-7, 1e-3 + 1e-7, 1e-7, 1e-7, 1e-7])

    # one triangle of 1 mA and 2 ps over one period: 1e-3 x 1e-12 / T above the 0.1 uA floor
    expected = 1e-7 + 1e-3 * 1e-12 / period
    print(f"mean {spectrum.piecewise_mean(time, value, 0, period):.6e} A against {expected:.6e} A in closed form")
    assert spectrum.piecewise_mean(time, value, 0, period) == pytest.approx(expected, rel=1e-9)
    assert float(np.mean(spectrum.resample(time, value, 0, period, 64))) == pytest.approx(1e-7, rel=1e-9)


def test_piecewise_mean_of_part_of_a_piece_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])

    # 0.75 under the ramp from 0.5 to 1 and 1.0 under the flat part to 1.5
    assert spectrum.piecewise_mean(time, value, 0.5, 1.5) == pytest.approx(1.75)


def test_piecewise_window_that_cuts_a_tone_or_lies_outside_is_refused():
    time, value = waveform(6)
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.piecewise_tone(time, value, LO, 0, 2.5 / LO)
    with pytest.raises(SpectrumError, match="outside the waveform"):
        spectrum.piecewise_tone(time, value, LO, 2 / LO, 8 / LO)
    with pytest.raises(SpectrumError, match="outside the waveform"):
        spectrum.piecewise_mean(time, value, -1 / LO, 1 / LO)
    with pytest.raises(SpectrumError, match="is empty"):
        spectrum.piecewise_mean(time, value, 2 / LO, 2 / LO)


def test_piecewise_value_that_is_not_finite_is_refused():
    time, value = waveform(5)
    value[10] = math.inf
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.piecewise_mean(time, value, 0, 2 / LO)
