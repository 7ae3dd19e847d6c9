"""Post script of the mismatch deck, which measures zero-baseband leakage without a gated segment"""

import math

import numpy as np
import pytest

from benches import leak_zero as post
from comseg.sizing import UNIT

import posts

LO = post.feedthrough.LO_HZ
PERIOD = 1 / LO
FS = UNIT.vbb_fs
VDD = 1.8
NAMES = ["fund_ref_ma", "idd_ref_ma", "leak_zero_dbc", "idd_zero_ma"]

# amplitudes of iout and means of idd in A for the reference and zero-baseband segments
AMPLITUDES = [0.5e-3, 0.5e-3 * 10 ** (-45 / 20)]
IDD = [0.46e-3, 0.37e-3]
IDRV = 0.13e-3


def waveforms(amplitudes=AMPLITUDES, idd=IDD, en=(True, True), baseband=(FS, 0.0), stop_period=8, seed=5):
    """Time and the five columns of a synthetic run of the deck, each segment with a disturbance
    that fades out before its window."""
    time, iout, supply, ven, vbb = posts.segment_waveforms(post.SEGMENTS, LO, amplitudes, idd, en, baseband, VDD,
                                                           stop_period, seed)
    return time, iout, supply, IDRV + 0 * time, ven, vbb


def test_segments_follow_the_feedthrough_deck():
    # the reference is the feedthrough deck's own, and the zero-baseband window is as long as its
    assert post.REFERENCE == post.feedthrough.REFERENCE
    assert post.ZERO.window_periods == post.feedthrough.ZERO.window_periods
    assert post.ZERO.start_period == post.REFERENCE.stop_period
    assert (post.ZERO.enabled, post.ZERO.baseband) == (True, "zero")


def test_figures_of_a_known_run(tmp_path, capsys):
    code, figures, _ = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms()))
    assert code == 0
    assert list(figures) == NAMES
    assert figures["fund_ref_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["leak_zero_dbc"] == pytest.approx(-45, abs=0.01)
    assert figures["idd_ref_ma"] == pytest.approx(1e3 * IDD[0], rel=1e-5)
    assert figures["idd_zero_ma"] == pytest.approx(1e3 * IDD[1], rel=1e-5)


@pytest.mark.parametrize("level_dbc", [-40.1, -39.9], ids=["inside", "past"])
def test_leakage_either_side_of_its_row(tmp_path, capsys, level_dbc):
    amplitudes = [AMPLITUDES[0], AMPLITUDES[0] * 10 ** (level_dbc / 20)]
    code, figures, _ = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms(amplitudes=amplitudes)))
    assert code == 0
    print(f"leak_zero_dbc {figures['leak_zero_dbc']:.4f} against at most -40")
    assert figures["leak_zero_dbc"] == pytest.approx(level_dbc, abs=0.01)
    assert (figures["leak_zero_dbc"] > -40) == (level_dbc > -40)


def test_script_runs_as_signoff_runs_it(tmp_path):
    posts.write(tmp_path / post.DATA_FILE, *waveforms())
    result = posts.script("leak_zero", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in posts.FIGURE.findall(result.stdout)] == NAMES


@pytest.mark.parametrize("en, baseband, message", [
    ((True, False), (FS, 0.0), "EN falls to .* during the zero baseband segment"),
    ((False, True), (FS, 0.0), "EN starts at"),
    ((True, True), (FS, FS), "during the zero baseband segment"),
    ((True, True), (0.5 * FS, 0.0), "during the reference segment"),
])
def test_segment_that_breaks_the_deck_is_refused(tmp_path, capsys, en, baseband, message):
    path = posts.write(tmp_path / "run.txt", *waveforms(en=en, baseband=baseband))
    posts.refused(post, capsys, path, message)


def test_the_feedthrough_deck_is_refused(tmp_path, capsys):
    # a run of the 28-period feedthrough deck has EN low from period 4, where this deck needs it high
    time = np.linspace(0, 28 * PERIOD, 28 * 400 + 1)
    ven = np.where((time > 4.01 * PERIOD) & (time < 24 * PERIOD), 0.0, VDD)
    vbb = np.where(time <= 24 * PERIOD, FS, 0.0)
    iout = 0.5e-3 * np.cos(2 * math.pi * LO * time)
    path = posts.write(tmp_path / "run.txt", time, iout, 0 * time + 4e-4, 0 * time + 1e-4, ven, vbb)
    posts.refused(post, capsys, path, "EN falls to .* during the zero baseband segment")


def test_run_that_stops_early_is_refused(tmp_path, capsys):
    path = posts.write(tmp_path / "run.txt", *waveforms(stop_period=7))
    posts.refused(post, capsys, path, "before the end of the zero baseband segment")


def test_zero_amplitude_is_refused_rather_than_read_as_minus_infinity(tmp_path, capsys):
    time, iout, idd, idrv, ven, vbb = waveforms()
    start, _ = post.ZERO.window
    iout = np.where(time >= start - 0.1 * PERIOD, 0.0, iout)
    path = posts.write(tmp_path / "run.txt", time, iout, idd, idrv, ven, vbb)
    posts.refused(post, capsys, path, "zero-baseband amplitude is exactly 0")


def test_missing_file_is_refused(tmp_path, capsys):
    posts.refused(post, capsys, tmp_path / "absent.txt", "absent.txt")


def test_missing_folder_file_fails_the_script(tmp_path):
    result = posts.script("leak_zero", folder=tmp_path)
    assert result.returncode == 1
    assert post.DATA_FILE in result.stderr


def test_garbled_file_is_refused(tmp_path, capsys):
    path = posts.write(tmp_path / "run.txt", *waveforms())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, captured = posts.run(post, capsys, path)
    print(captured.err)
    assert code == 1 and not figures


def test_file_with_too_few_columns_is_refused(tmp_path, capsys):
    time, iout, idd, idrv, ven, _ = waveforms()
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / "run.txt", time, iout, idd, idrv, ven))
    print(captured.err)
    assert code == 1 and not figures
