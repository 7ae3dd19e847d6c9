"""LO feedthrough post script and the LO load test"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lo_feedthrough as post
from comseg.sizing import UNIT

import posts

ROOT = Path(__file__).resolve().parent.parent
LO = post.LO_HZ
PERIOD = 1 / LO
FS = UNIT.vbb_fs
VDD = 1.8
NAMES = ["fund_ref_ma", "idd_ref_ma", "idrv_ref_ma", "feedthrough_dbc", "idd_off_ua", "leak_zero_dbc", "idd_zero_ma"]

# amplitudes of iout and means of idd in A for the reference, gated and zero-baseband segments
AMPLITUDES = [0.5e-3, 0.5e-3 * 10 ** (-70 / 20), 0.5e-3 * 10 ** (-45 / 20)]
IDD = [0.46e-3, 0.3e-6, 0.37e-3]
IDRV = 0.13e-3
SPIKE = 2e-3
SPIKE_WIDTH = 4e-12


def spikes(time, stop_period):
    """Switching spikes at every LO edge that carry no net charge.

    Rising edges take a triangle of 2 mA and 4 ps and falling edges return the same charge in
    one of 1 mA and 8 ps, so the true mean is the level alone while a uniform resampling is not.
    """
    result = np.zeros_like(time)
    for index in range(2 * stop_period):
        edge = index * PERIOD / 2
        height, width = (SPIKE, SPIKE_WIDTH) if index % 2 == 0 else (-SPIKE / 2, 2 * SPIKE_WIDTH)
        result += height * np.clip(1 - np.abs(time - edge - width / 2) / (width / 2), 0, None)
    return result


def waveforms(amplitudes=AMPLITUDES, idd=IDD, en=(True, False, True), baseband=(FS, FS, 0.0), stop_period=28,
              seed=5):
    """Time and the five columns of a synthetic run of the deck.

    Every LO edge carries a supply spike, and each segment carries a large disturbance that
    fades out before its window.
    """
    corners = [index * PERIOD / 2 + offset for index in range(2 * stop_period)
               for offset in (0, SPIKE_WIDTH / 2, SPIKE_WIDTH, 2 * SPIKE_WIDTH)]
    time, iout, supply, ven, vbb = posts.segment_waveforms(post.SEGMENTS, LO, amplitudes, idd, en, baseband, VDD,
                                                           stop_period, seed, corners)

    # kick EN past the supply at its edges, as the reference inverter does
    for segment in post.SEGMENTS[1:]:
        kick = np.abs(time - (segment.start_period + 0.02) * PERIOD) < 0.01 * PERIOD
        ven[kick] = VDD + 0.4
    switching = spikes(time, stop_period)
    return time, iout, supply + switching, IDRV + 0.5 * switching, ven, vbb


def test_figures_of_a_known_run(tmp_path, capsys):
    code, figures, _ = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms()))
    assert code == 0
    assert list(figures) == NAMES
    print(f"feedthrough {figures['feedthrough_dbc']:.3f} dBc, leakage {figures['leak_zero_dbc']:.3f} dBc, "
          f"disabled supply {figures['idd_off_ua']:.4f} uA")
    assert figures["fund_ref_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["feedthrough_dbc"] == pytest.approx(-70, abs=0.05)
    assert figures["leak_zero_dbc"] == pytest.approx(-45, abs=0.01)
    assert figures["idd_ref_ma"] == pytest.approx(1e3 * IDD[0], rel=1e-5)
    assert figures["idd_off_ua"] == pytest.approx(1e6 * IDD[1], rel=1e-3)
    assert figures["idd_zero_ma"] == pytest.approx(1e3 * IDD[2], rel=1e-5)
    assert figures["idrv_ref_ma"] == pytest.approx(1e3 * IDRV, rel=1e-5)


def test_spikes_alone_would_swamp_a_resampled_mean(tmp_path):
    time, _, idd, *_ = waveforms()
    start, stop = post.GATED.window
    resampled = float(np.mean(np.interp(start + (stop - start) * np.arange(1024) / 1024, time, idd)))
    exact = IDD[1]
    print(f"resampled {1e6 * resampled:.4f} uA against the true mean {1e6 * exact:.4f} uA")
    assert abs(resampled - exact) > 0.1 * exact
    assert post.spectrum.piecewise_mean(time, idd, start, stop) == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("name, index, value, limit", [
    ("feedthrough_dbc", 1, 0.5e-3 * 10 ** (-49.9 / 20), -50),
    ("leak_zero_dbc", 2, 0.5e-3 * 10 ** (-39.9 / 20), -40),
])
def test_leakage_just_past_its_row(tmp_path, capsys, name, index, value, limit):
    amplitudes = list(AMPLITUDES)
    amplitudes[index] = value
    code, figures, _ = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms(amplitudes=amplitudes)))
    assert code == 0
    print(f"{name} {figures[name]:.4f} against at most {limit}")
    assert limit < figures[name] < limit + 0.2


def test_disabled_supply_just_past_its_row(tmp_path, capsys):
    idd = list(IDD)
    idd[1] = 1.01e-6
    code, figures, _ = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms(idd=idd)))
    assert code == 0
    print(f"idd_off_ua {figures['idd_off_ua']:.5f} against under 1")
    assert 1.0 < figures["idd_off_ua"] < 1.02


def test_script_runs_as_signoff_runs_it(tmp_path):
    posts.write(tmp_path / post.DATA_FILE, *waveforms())
    result = posts.script("lo_feedthrough", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in posts.FIGURE.findall(result.stdout)] == NAMES


@pytest.mark.parametrize("en, baseband, message", [
    ((True, True, True), (FS, FS, 0.0), "EN rises to"),
    ((True, False, False), (FS, FS, 0.0), "EN falls to"),
    ((False, False, True), (FS, FS, 0.0), "EN starts at"),
    ((True, False, True), (FS, 0.0, 0.0), "the baseband reaches 0.0000 V during the gated segment"),
    ((True, False, True), (FS, FS, FS), "during the zero baseband segment"),
    ((True, False, True), (0.5 * FS, FS, 0.0), "during the reference segment"),
])
def test_segment_that_breaks_the_deck_is_refused(tmp_path, capsys, en, baseband, message):
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms(en=en, baseband=baseband)))
    assert code == 1 and not figures
    assert message in captured.err


def test_run_that_stops_early_is_refused(tmp_path, capsys):
    code, _, captured = posts.run(post, capsys, posts.write(tmp_path / "run.txt", *waveforms(stop_period=27)))
    assert code == 1
    assert "before the end of the zero baseband segment" in captured.err


def test_zero_amplitude_is_refused_rather_than_read_as_minus_infinity(tmp_path, capsys):
    time, iout, idd, idrv, ven, vbb = waveforms()
    start, _ = post.ZERO.window
    iout = np.where(time >= start - 0.1 * PERIOD, 0.0, iout)
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / "run.txt", time, iout, idd, idrv, ven, vbb))
    assert code == 1 and not figures
    assert "zero-baseband amplitude is exactly 0" in captured.err


# the deck itself, on the schematic at tt

LOAD_FARAD = 1e-12
LOAD_CONFIG = """include = "signoff/mixer_unit.limits.toml"

[library]
cells = ["mixer_unit", "mixer_bias"]
layout = ""
schematic = "build/netlist/{{cell}}.spice"
{benches}"""
LOAD_BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
post = "python3 benches/lo_feedthrough.py"
"""


def simulate(folder, name):
    """Figures of one bench of the test's own configuration at tt, on the schematic."""
    config = folder / "lo_load.toml"
    print(f"running {name} at tt on the schematic", flush=True)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", "tt", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    line = re.search(rf"^{name} tt: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode or not line:
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))}


@pytest.fixture(scope="module")
def loaded_runs():
    """The deck at tt as committed, with ngspice's own averages added, and with 1 pF on LOP_B."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in ("mixer_unit", "mixer_bias"):
        if not (ROOT / "build" / "netlist" / f"{cell}.spice").is_file():
            pytest.fail(f"no netlist of {cell}; run make netlists first")
    folder = ROOT / "build" / "tests" / "lo_load"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = (ROOT / "benches" / "lo_feedthrough.sp").read_text()
    assert "\n.control\n" in deck and "\nwrdata " in deck

    # ngspice's averages over the post script's windows
    averages = "".join(f"meas tran {name} avg {vector} from={start!r} to={stop!r}\n" for name, vector, (start, stop) in (
        ("ngspice_idd_ref", "idd", post.REFERENCE.window),
        ("ngspice_idrv_ref", "idrv", post.REFERENCE.window),
        ("ngspice_idd_off", "idd", post.GATED.window)))
    (folder / "unloaded.sp").write_text(deck.replace("\nwrdata ", "\n" + averages + "wrdata ", 1))
    load = f"\n* test load on the unit's LO input\nCLOAD lop_b 0 {LOAD_FARAD!r}\n\n.control\n"
    (folder / "loaded.sp").write_text(deck.replace("\n.control\n", load, 1))
    benches = "".join(LOAD_BENCH.format(name=name, deck=(folder / f"{name}.sp").relative_to(ROOT))
                      for name in ("unloaded", "loaded"))
    (folder / "lo_load.toml").write_text(LOAD_CONFIG.format(benches=benches))
    return simulate(folder, "unloaded"), simulate(folder, "loaded")


def test_post_script_averages_match_ngspice(loaded_runs):
    unloaded, _ = loaded_runs
    print(f"disabled supply {unloaded['idd_off_ua']:.5f} uA, ngspice {1e6 * unloaded['ngspice_idd_off']:.5f} uA; "
          f"reference supply {unloaded['idd_ref_ma']:.5f} mA, ngspice {1e3 * unloaded['ngspice_idd_ref']:.5f} mA")
    assert unloaded["idd_off_ua"] == pytest.approx(1e6 * unloaded["ngspice_idd_off"], rel=0.01)
    assert unloaded["idd_ref_ma"] == pytest.approx(1e3 * unloaded["ngspice_idd_ref"], rel=0.001)
    assert unloaded["idrv_ref_ma"] == pytest.approx(1e3 * unloaded["ngspice_idrv_ref"], rel=0.001)


def test_lo_load_is_drawn_from_the_driver_supply_alone(loaded_runs):
    unloaded, loaded = loaded_runs
    expected_ma = 1e3 * LOAD_FARAD * VDD * LO
    rise_ma = loaded["idrv_ref_ma"] - unloaded["idrv_ref_ma"]
    print(f"driver supply rises by {rise_ma:.4f} mA against C V f = {expected_ma:.4f} mA")
    assert rise_ma == pytest.approx(expected_ma, rel=0.10)

    # The slower LOP_B edge moves the unit's own figures a little, but none of the load's charge
    # may reach them, so each moves by less than 1 % of C V f.
    moved_ua = {"idd_ref": 1e3 * abs(loaded["idd_ref_ma"] - unloaded["idd_ref_ma"]),
                "idd_off": abs(loaded["idd_off_ua"] - unloaded["idd_off_ua"])}
    print("the unit's supply moves by " + ", ".join(f"{name} {value:.4f} uA" for name, value in moved_ua.items()))
    for name, value in moved_ua.items():
        assert value < 0.01 * 1e3 * expected_ma, name
