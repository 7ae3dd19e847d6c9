"""Segmented generation model tests"""

import csv
import math
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from comseg.spectrum import SpectrumError
from comseg.studies import segmented
from comseg.studies.segmented import A1, A3, ModelError, Segmented

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 1e-6


def cubic_fundamental(amplitude):
    return A1 * amplitude + 0.75 * A3 * amplitude ** 3


@pytest.mark.parametrize("overlap", [0.0, 1.0])
@pytest.mark.parametrize("amplitude", [0.02, 0.3, 0.75, 1.0])
def test_single_unit_fundamental_is_the_cubic(overlap, amplitude):
    phasor = Segmented(1, overlap).single_tone(amplitude)
    assert phasor.real == pytest.approx(cubic_fundamental(amplitude), abs=TOLERANCE)
    assert abs(phasor.imag) < TOLERANCE


@pytest.mark.parametrize("overlap", [0.0, 1.0])
@pytest.mark.parametrize("amplitude", [0.02, 0.3, 0.75, 1.0])
def test_single_unit_imd3_is_the_cubic(overlap, amplitude):
    tone = amplitude / 2
    products = Segmented(1, overlap).two_tone(amplitude)
    for name in ("lower", "upper"):
        assert products[name].real == pytest.approx(0.75 * A3 * tone ** 3, abs=TOLERANCE)
        assert abs(products[name].imag) < TOLERANCE
    assert products["low"].real == pytest.approx(A1 * tone + 2.25 * A3 * tone ** 3, abs=TOLERANCE)


def test_single_unit_hand_point():
    # A = 0.5 with a1 = 1, a3 = -1/3: fundamental 0.46875, IMD3 tone -0.00390625
    assert (A1, A3) == (1.0, -1.0 / 3.0)
    row = segmented.sweep(1, 0.0, [0.5])[0]
    full = 1.0 - 0.25
    assert row["output"] == pytest.approx(0.46875 / full, abs=TOLERANCE)
    assert row["gain"] == pytest.approx(0.46875 / full / 0.5, abs=TOLERANCE)
    assert row["imd3"] == pytest.approx(0.00390625 / full, abs=TOLERANCE)


@pytest.mark.parametrize("units", [1, 4, 16])
@pytest.mark.parametrize("overlap", [0.0, 1.0])
def test_small_signal_and_full_scale(units, overlap):
    small, full = segmented.sweep(units, overlap, [1e-4, 1.0])
    assert small["gain"] == pytest.approx(A1 / (A1 + 0.75 * A3), rel=1e-5)
    assert full["output"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("units", [1, 4, 16])
@pytest.mark.parametrize("overlap", [0.0, 0.3, 1.0])
def test_shares_add_up_to_the_input(units, overlap):
    signal = np.linspace(-1.0, 1.0, 2001)
    shares = Segmented(units, overlap).shares(signal)
    assert shares.min() >= 0.0 and shares.max() <= 1.0
    assert np.allclose(shares.sum(axis=0) / units, np.abs(signal), atol=1e-12)

    rising = Segmented(units, overlap).shares(np.linspace(0.0, 1.0, 1001))
    assert np.all(np.diff(rising, axis=1) >= -1e-12)


def test_segmentation_lowers_full_scale_imd3():
    imd3 = {units: segmented.sweep(units, 0.0, [1.0])[0]["imd3"] for units in (1, 4, 16)}
    assert imd3[16] < imd3[4] / 4 < imd3[1] / 16


def test_incoherent_window_is_refused():
    model = Segmented(4, 0.0)
    with pytest.raises(SpectrumError, match="whole number"):
        model.single_tone(0.5, periods=1.5)
    with pytest.raises(SpectrumError, match="not a whole number"):
        model.two_tone(0.5, tones=(255.5, 257.0))
    with pytest.raises(SpectrumError, match="not a whole number"):
        model.two_tone(0.5, window=1.25)


@pytest.mark.parametrize("arguments, message", [
    ({"units": 0}, "units must be at least 1"),
    ({"units": -3}, "units must be at least 1"),
    ({"units": 2.5}, "units must be a whole number"),
    ({"units": "four"}, "units must be a whole number"),
    ({"units": None}, "units must be a number"),
    ({"units": 4, "overlap": -0.1}, "overlap must lie in"),
    ({"units": 4, "overlap": 1.5}, "overlap must lie in"),
    ({"units": 4, "overlap": float("nan")}, "overlap must be finite"),
    ({"units": 4, "a1": 0.0}, "a1 must be positive"),
    ({"units": 4, "a3": 0.0}, "a3 must be negative"),
    ({"units": 4, "a3": 0.2}, "a3 must be negative"),
    ({"units": 4, "a3": -0.5}, "folds the unit characteristic"),
    ({"units": 4, "a3": "steep"}, "a3 must be a number"),
    ({"units": 4, "full_scale": 0.0}, "full scale must lie in"),
    ({"units": 4, "full_scale": 1.5}, "full scale must lie in"),
])
def test_bad_model_parameters(arguments, message):
    with pytest.raises(ModelError, match=message):
        Segmented(**arguments)


@pytest.mark.parametrize("amplitude, message", [
    (0.0, "outside"),
    (-0.2, "outside"),
    (1.2, "outside"),
    (float("nan"), "must be finite"),
    ("large", "must be a number"),
])
def test_bad_amplitudes(amplitude, message):
    model = Segmented(4)
    with pytest.raises(ModelError, match=message):
        model.single_tone(amplitude)
    with pytest.raises(ModelError, match=message):
        model.two_tone(amplitude)


@pytest.mark.parametrize("tones", [(257.0, 255.0), (100.0, 300.0), (255.0,), "ab"])
def test_bad_tones(tones):
    with pytest.raises(ModelError):
        Segmented(4).two_tone(0.5, tones=tones)


@pytest.mark.parametrize("options, message", [
    ([], "nothing to do"),
    (["--a3", "abc"], "a3 must be a number"),
    (["--a3=-0.5"], "folds the unit characteristic"),
    (["--a1", "0"], "a1 must be positive"),
    (["--overlap", "2"], "overlap must lie in"),
    (["--overlap", "half"], "overlap must be a number"),
    (["--points", "5"], "points must be at least 20"),
    (["--points", "20.5"], "points must be a whole number"),
])
def test_cli_refuses_bad_options(tmp_path, capsys, options, message):
    target = tmp_path / "segmented.csv"
    arguments = options if not options else ["--csv", str(target), *options]
    assert segmented.main(arguments) == 2
    assert message in capsys.readouterr().err
    assert not target.exists()


def test_cli_exits_non_zero(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "comseg.studies.segmented", "--csv", str(tmp_path / "out.csv"),
         "--a3", "-1"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "folds the unit characteristic" in result.stderr


def test_csv_columns_and_amplitudes(tmp_path):
    assert segmented.POINTS >= 20
    target = tmp_path / "studies" / "segmented.csv"
    result = subprocess.run(
        [sys.executable, "-m", "comseg.studies.segmented", "--csv", str(target), "--points", "20"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "segmented: N = 16" in result.stdout

    with open(target, newline="") as handle:
        reader = csv.reader(handle)
        assert next(reader) == ["units", "overlap", "input", "output", "gain", "imd3"]
        rows = list(reader)

    inputs = defaultdict(list)
    for units, overlap, amplitude, output, gain, imd3 in rows:
        values = [float(field) for field in (amplitude, output, gain, imd3)]
        assert all(math.isfinite(value) for value in values)
        assert float(gain) == pytest.approx(float(output) / float(amplitude), rel=1e-6)
        inputs[(int(units), float(overlap))].append(float(amplitude))

    assert set(inputs) == {(units, overlap) for units in (1, 4, 16) for overlap in (0.0, 1.0)}
    for amplitudes in inputs.values():
        assert len(set(amplitudes)) >= 20
        assert min(amplitudes) == pytest.approx(0.02)
        assert max(amplitudes) == pytest.approx(1.0)


def test_plots_are_written(tmp_path):
    rows = segmented.run(points=20, report=lambda line: None)
    segmented.write_plots(rows, tmp_path, report=lambda line: None)
    for name in ("segmented_amplitude.png", "segmented_imd3.png", "segmented_split.png"):
        assert (tmp_path / name).stat().st_size > 10000
