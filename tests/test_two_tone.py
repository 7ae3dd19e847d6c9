"""Two-tone post script"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import two_tone as post
from comseg.sizing import UNIT

import posts
import spice

ROOT = Path(__file__).resolve().parent.parent
LO = post.LO_HZ
PERIOD = 1 / LO
STEP = post.TONE_STEP_HZ
FS = UNIT.vbb_fs
TONE_V = FS / 4
FUND_FS_MA = 0.532
IDD_MA = 0.38
RAMP = 1e-12
PHASE = 0.7
MAIN_UA = {-5: 85.4, -4: 85.3, 4: 85.2, 5: 85.1}
IM3_UA = {-6: 0.85, -3: 0.86, 3: 0.87, 6: 0.88}
NAMES = ["imd3_dbc", "backoff_db", "main_min_ma", "im3_max_ua", "fund_fs_ma", "idd_ma"]


def baseband(time, start, tones, tone_v, spur):
    """Tones that start from zero phase at start, and an optional spur (steps, volts)."""
    value = np.zeros_like(time)
    for number, amplitude in zip(tones, tone_v):
        value += amplitude * np.sin(2 * math.pi * number * STEP * (time - start))
    if spur:
        value += spur[1] * np.sin(2 * math.pi * spur[0] * STEP * (time - start))
    return value


def run(sidebands_ua=None, tones=(4, 5), tone_v=(TONE_V, TONE_V), reference_v=FS, reference_periods=4,
        end_periods=136, fund_fs_ma=FUND_FS_MA, drift_v=0.0, spur=None, cubic=None, seed=3):
    """Time, iout, idd and vbb of a two-tone run with jittered time steps.

    iout holds the given sidebands (offsets in steps of 915 MHz / 128, amplitudes in uA) beside
    DC, the LO, its second harmonic and second-order sidebands. With cubic = (c1, c3) it is
    instead (c1 vbb + c3 vbb^3) cos(LO) throughout. A large disturbance fades to nothing just
    before each measured window, so a misplaced window shows in every figure.
    """
    if sidebands_ua is None:
        sidebands_ua = {**MAIN_UA, **IM3_UA}
    rng = np.random.default_rng(seed)
    step_at = reference_periods * PERIOD
    end = end_periods * PERIOD

    # jittered steps of about 1/120 of a period, with the step and its ramp on the grid
    count = int(2 * 120 * end_periods) + 10
    inner = np.cumsum(rng.uniform(0.4, 1.6, count) * PERIOD / 120)
    inner = inner[inner < end - 0.1 * PERIOD / 120]
    marks = [0.0, step_at, *(step_at + RAMP * np.array([0.25, 0.5, 0.75, 1.0])), end]
    time = np.unique(np.concatenate([inner, marks]))
    time = time[time <= end]
    before = time <= step_at
    during = (time > step_at) & (time < step_at + RAMP)

    # baseband, flat at reference_v up to the step
    tones_now = baseband(time, step_at, tones, tone_v, spur)
    vbb = np.where(before, reference_v + drift_v * time / step_at, tones_now)
    after_ramp = baseband(np.array([step_at + RAMP]), step_at, tones, tone_v, spur)[0]
    vbb[during] = reference_v + (after_ramp - reference_v) * (time[during] - step_at) / RAMP

    # output current
    phase = 2 * math.pi * LO * time
    if cubic:
        c1, c3 = cubic
        iout = (c1 * vbb + c3 * vbb ** 3) * np.cos(phase + PHASE)
    else:
        tones_part = np.zeros_like(time)
        for offset, amplitude in sidebands_ua.items():
            tones_part += 1e-6 * amplitude * np.cos(phase + 2 * math.pi * offset * STEP * time + 0.3 * offset)
        low, high = sorted(tones)
        for offset in (high - low, high + low):
            tones_part += 2e-6 * np.cos(phase + 2 * math.pi * offset * STEP * time)
            tones_part += 2e-6 * np.cos(phase - 2 * math.pi * offset * STEP * time)
        iout = np.where(before, 1e-3 * fund_fs_ma * np.cos(phase + PHASE), tones_part)
        iout = iout + 0.3e-3 + 0.02e-3 * np.cos(2 * phase + 0.3) + 0.1e-6 * np.cos(phase)
    reference_fade = np.clip((reference_periods - post.REFERENCE_WINDOW_PERIODS) - time / PERIOD, 0, 1) ** 3
    tones_fade = np.clip(reference_periods + post.SETTLE_PERIODS - time / PERIOD, 0, 1) ** 3 * ~before
    iout = iout + (reference_fade + tones_fade) * 4e-3 * np.cos(phase + 2.0)
    idd = 1e-3 * (IDD_MA + 0.05 * np.cos(2 * phase)) + tones_fade * 1e-3
    return time, iout, idd, vbb


def evaluated(**options):
    """Figures of a synthetic run, taken without a file."""
    figures = post.evaluate(*run(**options))
    print(", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    assert list(figures) == NAMES
    return figures


def rejected(message, **options):
    with pytest.raises(post.TwoToneError, match=message) as error:
        post.evaluate(*run(**options))
    print(f"refused: {error.value}")


def expected(sidebands_ua=None, fund_fs_ma=FUND_FS_MA):
    """Figures of a run with tones 4 and 5 from its sideband amplitudes."""
    sidebands_ua = {**MAIN_UA, **IM3_UA} if sidebands_ua is None else sidebands_ua
    main = [amplitude for offset, amplitude in sidebands_ua.items() if abs(offset) in (4, 5)]
    im3 = [amplitude for offset, amplitude in sidebands_ua.items() if abs(offset) in (3, 6)]
    return {
        "imd3_dbc": 20 * math.log10(max(im3) / min(main)),
        "backoff_db": 20 * math.log10(fund_fs_ma / (1e-3 * sum(main))),
        "main_min_ma": 1e-3 * min(main),
        "im3_max_ua": max(im3),
        "fund_fs_ma": fund_fs_ma,
        "idd_ma": IDD_MA,
    }


def check_figures(figures, wanted):
    assert list(figures) == NAMES
    for name in NAMES:
        if name.endswith("db") or name.endswith("dbc"):
            assert figures[name] == pytest.approx(wanted[name], abs=0.01), name
        else:
            assert figures[name] == pytest.approx(wanted[name], rel=1e-3), name


# figures of known runs

def test_figures_of_known_sidebands(tmp_path, capsys):
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, *run()))
    assert code == 0, captured.err
    check_figures(figures, expected())
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.88 / 85.1), abs=0.01)
    assert "tones measured over LO periods 8 to 136" in captured.out
    assert "tones 4 and 5 steps" in captured.out
    assert len(re.findall(r"^(main|IM3) sideband ", captured.out, re.MULTILINE)) == 8


def test_cubic_matches_its_closed_form():
    c1, c3 = 1.8e-3, -2.7e-3
    figures = evaluated(cubic=(c1, c3))

    # each tone gives c1 a + 9/4 c3 a^3 and each product 3/4 c3 a^3, split over two sidebands
    main = c1 * TONE_V + 2.25 * c3 * TONE_V ** 3
    im3 = 0.75 * abs(c3) * TONE_V ** 3
    full = c1 * FS + c3 * FS ** 3
    print(f"closed form: main {main / 2 * 1e6:.4f} uA, IM3 {im3 / 2 * 1e6:.5f} uA, full scale {full * 1e3:.5f} mA")
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(im3 / main), abs=0.01)
    assert figures["backoff_db"] == pytest.approx(20 * math.log10(full / (2 * main)), abs=0.01)
    assert figures["main_min_ma"] == pytest.approx(1e3 * main / 2, rel=1e-3)
    assert figures["im3_max_ua"] == pytest.approx(1e6 * im3 / 2, rel=1e-3)
    assert figures["fund_fs_ma"] == pytest.approx(1e3 * full, rel=1e-3)


def test_linear_output_is_backed_off_by_six_db():
    figures = evaluated(cubic=(1.8e-3, 0.0))
    assert figures["backoff_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["im3_max_ua"] < 1e-3


def test_found_tones_and_their_products():
    time, iout, idd, vbb = run()
    tones = post.find_tones(time, vbb, 8, 136)
    print(tones)
    assert (tones.low, tones.high) == (4, 5)
    assert tones.low_v == pytest.approx(TONE_V, rel=1e-4)
    assert tones.high_v == pytest.approx(TONE_V, rel=1e-4)
    assert tones.dc_v == pytest.approx(0, abs=1e-5)
    assert tones.main == (-5, -4, 4, 5)
    assert tones.im3 == (-6, -3, 3, 6)


def test_window_of_two_blocks():
    check_figures(evaluated(end_periods=264), expected())


def test_longer_reference_moves_the_window(capsys):
    check_figures(evaluated(reference_periods=6, end_periods=138), expected())
    assert "over LO periods 4 to 6, tones measured over LO periods 10 to 138" in capsys.readouterr().out


@pytest.mark.parametrize("tones, sidebands_ua", [
    ((3, 4), {-4: 85.0, -3: 85.5, 3: 85.6, 4: 85.2, -5: 0.9, -2: 0.7, 2: 0.75, 5: 0.8}),
    ((5, 7), {-7: 85.0, -5: 85.5, 5: 85.6, 7: 85.2, -9: 0.9, -3: 0.7, 3: 0.75, 9: 0.8}),
], ids=["tones 3 and 4", "tones 5 and 7"])
def test_other_tone_numbers_are_followed(tones, sidebands_ua):
    figures = evaluated(sidebands_ua=sidebands_ua, tones=tones)
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.9 / 85.0), abs=0.01)
    assert figures["main_min_ma"] == pytest.approx(0.085, rel=1e-3)


# worst and least picks

@pytest.mark.parametrize("tone_v", [(TONE_V, 0.9 * TONE_V), (0.9 * TONE_V, TONE_V)],
                         ids=["lower tone larger", "upper tone larger"])
@pytest.mark.parametrize("mirrored", [False, True], ids=["as given", "mirrored about the LO"])
def test_tones_in_either_order_give_the_same_figures(tone_v, mirrored):
    sidebands_ua = {-5: 84.0, -4: 86.0, 4: 85.0, 5: 87.0, -6: 0.80, -3: 0.95, 3: 0.90, 6: 0.85}
    if mirrored:
        sidebands_ua = {-offset: amplitude for offset, amplitude in sidebands_ua.items()}
    figures = evaluated(sidebands_ua=sidebands_ua, tone_v=tone_v)
    check_figures(figures, expected(sidebands_ua))
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.95 / 84.0), abs=0.01)


@pytest.mark.parametrize("im3_ua", [
    {-6: 0.99, -3: 0.80, 3: 0.81, 6: 1.00},
    {-6: 1.00, -3: 0.80, 3: 0.81, 6: 0.99},
    {-6: 0.80, -3: 0.99, 3: 1.00, 6: 0.81},
    {-6: 0.80, -3: 1.00, 3: 0.99, 6: 0.81},
], ids=["upper product, upper sideband", "upper product, lower sideband",
        "lower product, upper sideband", "lower product, lower sideband"])
def test_largest_im3_sideband_is_picked(im3_ua):
    sidebands_ua = {**MAIN_UA, **im3_ua}
    figures = evaluated(sidebands_ua=sidebands_ua)
    check_figures(figures, expected(sidebands_ua))
    assert figures["im3_max_ua"] == pytest.approx(1.00, rel=1e-3)


@pytest.mark.parametrize("main_ua", [
    {-5: 80.0, -4: 80.8, 4: 86.0, 5: 87.0},
    {-5: 87.0, -4: 86.0, 4: 80.8, 5: 80.0},
    {-5: 86.0, -4: 80.0, 4: 80.8, 5: 87.0},
    {-5: 86.0, -4: 80.8, 4: 80.0, 5: 87.0},
], ids=["upper tone, lower sideband", "upper tone, upper sideband",
        "lower tone, lower sideband", "lower tone, upper sideband"])
def test_weakest_main_sideband_is_picked(main_ua):
    sidebands_ua = {**main_ua, **IM3_UA}
    figures = evaluated(sidebands_ua=sidebands_ua)
    check_figures(figures, expected(sidebands_ua))
    assert figures["main_min_ma"] == pytest.approx(0.080, rel=1e-3)
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.88 / 80.0), abs=0.01)


def test_missing_main_sideband_is_refused():
    measurement = post.Measurement(0.5, {-5: 0.08, -4: 0.0, 4: 0.08, 5: 0.08}, dict.fromkeys((-6, -3, 3, 6), 1e-3),
                                   0.38)
    with pytest.raises(post.TwoToneError, match="a main sideband is missing"):
        post.figures(measurement)


def test_missing_full_scale_fundamental_is_refused():
    measurement = post.Measurement(0.0, dict.fromkeys((-5, -4, 4, 5), 0.08), dict.fromkeys((-6, -3, 3, 6), 1e-3),
                                   0.38)
    with pytest.raises(post.TwoToneError, match="no 915 MHz fundamental"):
        post.figures(measurement)


# the window

@pytest.mark.parametrize("end_periods", [137, 200, 263, 265], ids=str)
def test_window_that_is_not_whole_blocks_is_refused(end_periods):
    rejected(f"holds {end_periods - 8} LO periods, not a whole multiple of 128", end_periods=end_periods)


@pytest.mark.parametrize("end_periods", [100, 135], ids=str)
def test_window_shorter_than_one_block_is_refused(end_periods):
    rejected(f"the run ends {end_periods - 4} LO periods after the tones start, fewer than 4 to settle and 128",
             end_periods=end_periods)


@pytest.mark.parametrize("tones", [(4.5, 5), (4, 5.01), (4.002, 5)], ids=str)
def test_window_that_cuts_a_tone_is_refused(tones):
    rejected("so the window cuts a tone", tones=tones)


def test_tone_off_the_step_grid_is_refused():
    rejected("tone at 39.3164 MHz is not a whole multiple of 915 MHz / 128", tones=(4, 5.5), end_periods=264)


@pytest.mark.parametrize("shift", [-1.2, -0.5, 0.5, 1.2])
def test_run_that_ends_off_the_period_grid_is_refused(shift):
    end_periods = 136 + shift * post.GRID_TOLERANCE_PERIODS
    if abs(shift) > 1:
        rejected("the run ends at .* off the whole-period grid", end_periods=end_periods)
    elif shift < 0:
        rejected("before the end of LO period 136", end_periods=end_periods)
    else:
        check_figures(evaluated(end_periods=end_periods), expected())


# the tones

@pytest.mark.parametrize("tone_v, message", [
    ((TONE_V, 0.0), "vbb holds 1 tone over the window"),
    ((0.0, 0.0), "vbb holds no tone of 1 mV or more"),
    ((0.5e-3, 0.5e-3), "vbb holds no tone of 1 mV or more"),
], ids=["one tone", "no tone", "tones under 1 mV"])
def test_too_few_tones_are_refused(tone_v, message):
    rejected(message, tone_v=tone_v)


@pytest.mark.parametrize("fraction", [0.95, 1.05])
def test_third_tone_either_side_of_the_tone_threshold_is_refused(fraction):
    spur = (7, fraction * post.TONE_FRACTION * TONE_V)
    if fraction > 1:
        rejected(r"vbb holds 3 tones over the window \(28.5938, 35.7422, 50.0391 MHz\)", spur=spur)
    else:
        rejected("differs from its DC and 2 tones", spur=spur)


@pytest.mark.parametrize("fraction", [0.9, 1.1])
def test_spur_either_side_of_the_residual_limit(fraction):
    # a whole-period spur of amplitude b leaves b / sqrt(2) rms
    spur = (7, fraction * math.sqrt(2) * post.RESIDUAL_FRACTION * TONE_V)
    if fraction > 1:
        rejected("so the window cuts a tone or vbb holds a spur", spur=spur)
    else:
        check_figures(evaluated(spur=spur), expected())


@pytest.mark.parametrize("tones, message", [
    ((2, 3), "put 2 f1 - f2 on f2 - f1 and 2 f2 - f1 on 2 f1"),
    ((4, 6), "put 2 f1 - f2 on f2 - f1 and 2 f2 - f1 on 2 f1"),
    ((3, 6), "put 2 f1 - f2 at or below zero"),
    ((4, 9), "put 2 f1 - f2 at or below zero"),
    ((40, 52), "put 2 f2 - f1 at or above half the LO frequency"),
], ids=str)
def test_tones_whose_products_collide_are_refused(tones, message):
    rejected(message, tones=tones)


def test_tones_just_inside_the_bounds_are_measured():
    sidebands_ua = {-38: 85.0, -33: 85.5, 33: 85.6, 38: 85.2, -43: 0.9, -28: 0.7, 28: 0.75, 43: 0.8}
    figures = evaluated(sidebands_ua=sidebands_ua, tones=(33, 38))
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.9 / 85.0), abs=0.01)


# the full-scale reference

@pytest.mark.parametrize("offset_mv", [-1.05, -0.95, 0.95, 1.05])
def test_reference_level_within_one_millivolt(offset_mv):
    if abs(offset_mv) > 1:
        rejected("the full-scale reference is missing", reference_v=FS + offset_mv * 1e-3)
    else:
        check_figures(evaluated(reference_v=FS + offset_mv * 1e-3), expected())


def test_run_without_a_reference_is_refused():
    rejected("the run opens at 0.0000 V, not within 1 mV of full scale", reference_v=0.0)


@pytest.mark.parametrize("periods", [3, 4], ids=["one period short", "exactly long enough"])
def test_reference_one_period_too_short_is_refused(periods):
    if periods < 4:
        rejected("for only 3.0000 LO periods, fewer than 2 to settle and 2 to measure",
                 reference_periods=periods, end_periods=periods + 132)
    else:
        check_figures(evaluated(reference_periods=periods, end_periods=periods + 132), expected())


@pytest.mark.parametrize("drift_uv", [45, 60])
def test_reference_that_is_not_flat_is_refused(drift_uv):
    if drift_uv > post.PLATEAU_TOLERANCE_V * 1e6:
        rejected(r"vbb stays flat at full scale \(within 50 uV\) for only 3.3", drift_v=drift_uv * 1e-6)
    else:
        check_figures(evaluated(drift_v=drift_uv * 1e-6), expected())


def test_reference_that_ends_off_the_grid_is_refused():
    rejected("the full-scale reference ends at .* off the whole-period grid", reference_periods=4.5, end_periods=136.5)


def test_baseband_that_never_leaves_full_scale_is_refused():
    rejected("holds no tones", reference_periods=136)


# how the script is run

def test_script_runs_as_signoff_runs_it(tmp_path):
    posts.write(tmp_path / post.DATA_FILE, *run())
    result = posts.script("two_tone", folder=tmp_path)
    assert result.returncode == 0
    check_figures({name: float(value) for name, value in posts.FIGURE.findall(result.stdout)}, expected())


def test_script_runs_with_a_file_argument(tmp_path):
    path = posts.write(tmp_path / post.DATA_FILE, *run())
    result = posts.script("two_tone", argument=path)
    assert result.returncode == 0
    check_figures({name: float(value) for name, value in posts.FIGURE.findall(result.stdout)}, expected())


def test_script_exits_nonzero_on_a_bad_run(tmp_path):
    path = posts.write(tmp_path / post.DATA_FILE, *run(end_periods=137))
    print("running benches/two_tone.py on a 129-period window")
    result = posts.script("two_tone", argument=path)
    assert result.returncode == 1
    assert posts.FIGURE.findall(result.stdout) == []
    assert "two_tone: error: the window after 4 LO periods of settling holds 129" in result.stderr


def test_signoff_dir_is_read_without_an_argument(tmp_path, capsys, monkeypatch):
    posts.write(tmp_path / post.DATA_FILE, *run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    assert "imd3_dbc = " in capsys.readouterr().out


# against ngspice

def test_figures_match_ngspice_fourier(tmp_path, capsys):
    c1, c3 = 1.8e-3, -2.7e-3
    deck = f"""Two-tone post script against ngspice fourier
.param tlo={{1/915e6}}
VFS vfs 0 pwl(0 {FS} {{4*tlo-5p}} {FS} {{4*tlo+5p}} 0)
VTONE1 tone1 vfs sin(0 {TONE_V} {4 * STEP} {{4*tlo}} 0 0)
VTONE2 vbb tone1 sin(0 {TONE_V} {5 * STEP} {{4*tlo}} 0 0)
BOUT 0 out I = ({c1}*v(vbb) + {c3}*v(vbb)*v(vbb)*v(vbb)) * cos(2*pi*915e6*time + {PHASE})
VSENSE out load 0
RLOAD load 0 100
VDD vdd 0 1.8
RDD vdd 0 4.7k
.control
set num_threads=1
set rndseed=1
set nfreqs=140
set fourgridsize=65536
tran 5p {136 * PERIOD:.12e} 0 5p
let iout = i(vsense)
let idd = -i(vdd)
let vbb = v(vbb)
wrdata {post.DATA_FILE} iout idd vbb
fourier {STEP} iout
.endc
.end
"""
    log = spice.run(tmp_path, "fourier.sp", deck)

    # ngspice takes its table over the last period of 915 MHz / 128, which is the post's window
    table = {int(number): float(magnitude) for number, magnitude
             in re.findall(r"^\s*(\d+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", log, re.MULTILINE)}
    main_ua = [1e6 * table[128 + offset] for offset in (-5, -4, 4, 5)]
    im3_ua = [1e6 * table[128 + offset] for offset in (-6, -3, 3, 6)]
    fourier_dbc = 20 * math.log10(max(im3_ua) / min(main_ua))
    code, figures, captured = posts.run(post, capsys, tmp_path / post.DATA_FILE)
    assert code == 0, captured.err
    print(f"script {figures['imd3_dbc']:.4f} dBc, main {figures['main_min_ma'] * 1e3:.4f} uA, "
          f"IM3 {figures['im3_max_ua']:.5f} uA")
    print(f"ngspice fourier {fourier_dbc:.4f} dBc, main {min(main_ua):.4f} uA, IM3 {max(im3_ua):.5f} uA")
    assert figures["imd3_dbc"] == pytest.approx(fourier_dbc, abs=0.01)
    assert figures["main_min_ma"] * 1e3 == pytest.approx(min(main_ua), rel=0.002)
    assert figures["im3_max_ua"] == pytest.approx(max(im3_ua), rel=0.005)

    # the fourier table covers only the window, so the back-off is held to the closed form
    main = c1 * TONE_V + 2.25 * c3 * TONE_V ** 3
    full = c1 * FS + c3 * FS ** 3
    assert figures["backoff_db"] == pytest.approx(20 * math.log10(full / (2 * main)), abs=0.01)
    assert figures["fund_fs_ma"] == pytest.approx(1e3 * full, rel=0.002)
    assert figures["idd_ma"] == pytest.approx(1e3 * 1.8 / 4.7e3, rel=1e-6)


# the deck on the schematic at tt

def test_deck_gives_six_db_of_back_off_at_tt():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in ("mixer_unit", "mixer_bias"):
        if not (ROOT / "build" / "netlist" / f"{cell}.spice").is_file():
            pytest.fail(f"no netlist of {cell}; run make netlists first")
    print("running the two-tone bench at tt on the schematic", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/mixer_unit.toml", "two_tone", "--corner", "tt", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    line = re.search(r"^two_tone tt: (.*)$", result.stdout, re.MULTILINE)
    if not line:
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))}
    print(f"back-off {figures['backoff_db']:.3f} dB, IMD3 {figures['imd3_dbc']:.2f} dBc")

    # vbb_tone is set for 6 dB at tt, so a change of the unit's gain curve shows here
    assert figures["backoff_db"] == pytest.approx(6.0, abs=0.1)
