"""Conversion gain post script"""

import math
import re

import numpy as np
import pytest

from benches import conversion_gain as post
from comseg.sizing import UNIT

import posts
import spice

LO = post.LO_HZ
PERIOD = 1 / LO
FS = UNIT.vbb_fs
LEVELS = [0.0, 0.05 * FS, 0.25 * FS, 0.5 * FS, FS, 1.3 * FS]
AMPLITUDES_MA = [0.004, 0.15, 0.74, 1.42, 2.4, 2.6]
IDD_MA = [0.40, 0.41, 0.45, 0.52, 0.66, 0.75]
PHASE = 0.7
RAMP = 1e-12
NAMES = ["fund_fs_ma", "idd_fs_ma", "gain_ss_ms", "gain_fs_ms", "compression_db", "fund_zero_ua"]


def sweep(levels=LEVELS, amplitudes_ma=AMPLITUDES_MA, idd_ma=IDD_MA, periods=5, edges=None, sign=1.0, seed=3):
    """Time, iout, idd and vbb of a stepped sweep with jittered time steps.

    Each level holds iout = A cos(2 pi f t + PHASE) with a DC part and a second harmonic. Up to
    the last WINDOW_PERIODS of every level a large disturbance is added, which fades to nothing
    over the period before them, so a misplaced window shows in every figure.
    """
    rng = np.random.default_rng(seed)
    if edges is None:
        edges = [periods * index for index in range(len(levels) + 1)]

    def currents(index, time):
        phase = 2 * math.pi * LO * time
        iout = 1e-3 * (amplitudes_ma[index] * np.cos(phase + PHASE) + 0.3 + 0.2 * np.cos(2 * phase + 0.3))
        idd = 1e-3 * (idd_ma[index] + 0.05 * np.cos(2 * phase))
        settling = np.clip((edges[index + 1] - post.WINDOW_PERIODS) - time / PERIOD, 0, 1) ** 3
        iout = iout + settling * 4e-3 * np.cos(phase + 2.0)
        idd = idd + settling * 1e-3
        return sign * iout, idd

    pieces = []
    for index, level in enumerate(levels):
        start, stop = edges[index] * PERIOD, edges[index + 1] * PERIOD

        # samples inside the step from the previous level
        if index:
            fraction = np.array([0.25, 0.5, 0.75])
            ramp = start + RAMP * fraction
            vbb = levels[index - 1] + (level - levels[index - 1]) * fraction
            pieces.append((ramp, *currents(index, ramp), vbb))
            start += RAMP

        # jittered steps of about 1/160 of a period
        count = int(2 * 160 * (stop - start) / PERIOD) + 10
        inner = start + np.cumsum(rng.uniform(0.4, 1.6, count) * PERIOD / 160)
        time = np.concatenate([[start], inner[inner < stop - 0.1 * PERIOD / 160], [stop]])
        pieces.append((time, *currents(index, time), np.full_like(time, level)))

    return tuple(np.concatenate(column) for column in zip(*pieces))


def expected(levels=LEVELS, amplitudes_ma=AMPLITUDES_MA, idd_ma=IDD_MA, full_scale=FS):
    full = min(range(len(levels)), key=lambda index: abs(levels[index] - full_scale))
    small = min((index for index in range(len(levels)) if abs(levels[index]) > post.LEVEL_MATCH_V),
                key=lambda index: levels[index])
    gain_ss = amplitudes_ma[small] / levels[small]
    gain_fs = amplitudes_ma[full] / levels[full]
    return {
        "fund_fs_ma": amplitudes_ma[full],
        "idd_fs_ma": idd_ma[full],
        "gain_ss_ms": gain_ss,
        "gain_fs_ms": gain_fs,
        "compression_db": 20 * math.log10(gain_fs / gain_ss),
        "fund_zero_ua": 1e3 * amplitudes_ma[levels.index(0.0)],
    }


def check_figures(figures, wanted):
    assert list(figures) == NAMES
    for name in NAMES:
        if name == "compression_db":
            assert figures[name] == pytest.approx(wanted[name], abs=0.01), name
        else:
            assert figures[name] == pytest.approx(wanted[name], rel=1e-3), name


# figures of a known sweep

def test_figures_of_a_known_sweep(tmp_path, capsys):
    path = posts.write(tmp_path / post.DATA_FILE, *sweep())
    code, figures, captured = posts.run(post, capsys, path)
    assert code == 0, captured.err
    check_figures(figures, expected())
    assert figures["compression_db"] < 0
    assert len(re.findall(r"^level ", captured.out, re.MULTILINE)) == len(LEVELS)


def test_script_runs_as_signoff_runs_it(tmp_path):
    posts.write(tmp_path / post.DATA_FILE, *sweep())
    result = posts.script("conversion_gain", folder=tmp_path)
    assert result.returncode == 0
    figures = {name: float(value) for name, value in posts.FIGURE.findall(result.stdout)}
    check_figures(figures, expected())


def test_signoff_dir_is_read_without_an_argument(tmp_path, capsys, monkeypatch):
    posts.write(tmp_path / post.DATA_FILE, *sweep())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    assert "fund_fs_ma = " in capsys.readouterr().out


def test_phasor_phase_follows_the_output_sign():
    for sign, phase in ((1.0, PHASE), (-1.0, PHASE - math.pi)):
        time, iout, idd, vbb = sweep(sign=sign)
        full = post.plateaus(time, vbb)[LEVELS.index(FS)]
        result = post.measure(time, iout, idd, full)
        print(f"sign {sign:+.0f}: phasor {result.phasor_ma:.5f} mA")
        assert abs(result.phasor_ma) == pytest.approx(AMPLITUDES_MA[LEVELS.index(FS)], rel=1e-3)
        assert np.angle(result.phasor_ma * np.exp(-1j * phase)) == pytest.approx(0, abs=1e-3)


def test_window_is_the_last_whole_periods_of_each_level():
    time, iout, idd, vbb = sweep(periods=6)
    found = post.plateaus(time, vbb)
    assert [(item.start_period, item.stop_period) for item in found] == [(6 * index, 6 * index + 6)
                                                                         for index in range(len(LEVELS))]
    assert [item.level_v for item in found] == pytest.approx(LEVELS, abs=1e-12)
    for item in found:
        start, stop = item.window
        assert start * LO == pytest.approx(item.stop_period - post.WINDOW_PERIODS)
        assert stop * LO == pytest.approx(item.stop_period)


def test_settle_and_window_lengths_can_be_changed(monkeypatch):
    time, iout, idd, vbb = sweep(periods=5)
    monkeypatch.setattr(post, "SETTLE_PERIODS", 3)
    assert len(post.plateaus(time, vbb)) == len(LEVELS)
    monkeypatch.setattr(post, "SETTLE_PERIODS", 4)
    with pytest.raises(post.GainError, match="holds 5 LO periods"):
        post.plateaus(time, vbb)
    monkeypatch.setattr(post, "SETTLE_PERIODS", 2)
    monkeypatch.setattr(post, "WINDOW_PERIODS", 3)
    time, iout, idd, vbb = sweep(periods=5)
    found = post.plateaus(time, vbb)
    assert found[0].window[0] * LO == pytest.approx(2)
    figures = post.figures([post.measure(time, iout, idd, item) for item in found])
    check_figures(figures, expected())


# choices among the levels

@pytest.mark.parametrize("amplitudes_ma", [
    [0.004, 0.15, 0.74, 1.42, 2.4, 2.6],
    [0.004, 0.10, 0.60, 1.30, 2.9, 4.2],
    [0.004, 0.90, 0.60, 1.30, 2.4, 2.6],
], ids=["gain falls", "gain rises", "fundamental dips"])
def test_small_signal_level_is_the_smallest_whichever_way_the_gain_goes(tmp_path, capsys, amplitudes_ma):
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, *sweep(amplitudes_ma=amplitudes_ma)))
    assert code == 0, captured.err
    wanted = expected(amplitudes_ma=amplitudes_ma)
    check_figures(figures, wanted)
    assert figures["gain_ss_ms"] == pytest.approx(amplitudes_ma[1] / LEVELS[1], rel=1e-3)
    assert (figures["compression_db"] > 0) == (wanted["gain_fs_ms"] > wanted["gain_ss_ms"])


@pytest.mark.parametrize("amplitudes_ma", [
    [0.004, 0.1, 1.5, 2.0, 2.5],
    [0.004, 0.1, 2.5, 2.0, 1.5],
], ids=["neighbours rise", "neighbours fall"])
def test_full_scale_level_is_picked_between_close_neighbours(tmp_path, capsys, amplitudes_ma):
    levels = [0.0, 0.05 * FS, FS - 0.01, FS, FS + 0.01]
    idd_ma = [0.4, 0.41, 0.6, 0.65, 0.7] if amplitudes_ma[2] < amplitudes_ma[4] else [0.4, 0.41, 0.7, 0.65, 0.6]
    time, iout, idd, vbb = sweep(levels, amplitudes_ma, idd_ma)
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, time, iout, idd, vbb))
    assert code == 0, captured.err
    assert figures["fund_fs_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idd_fs_ma"] == pytest.approx(0.65, rel=1e-3)
    check_figures(figures, expected(levels, amplitudes_ma, idd_ma))


def test_three_levels_are_enough(tmp_path, capsys):
    levels, amplitudes_ma, idd_ma = [0.0, 0.1 * FS, FS], [0.002, 0.3, 2.4], [0.4, 0.45, 0.66]
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, *sweep(levels, amplitudes_ma, idd_ma)))
    assert code == 0, captured.err
    check_figures(figures, expected(levels, amplitudes_ma, idd_ma))


# limits of the sweep

@pytest.mark.parametrize("short", [False, True], ids=["exactly long enough", "one period short"])
def test_level_one_period_too_short_is_refused(tmp_path, capsys, short):
    length = post.SETTLE_PERIODS + post.WINDOW_PERIODS
    edges = list(np.cumsum([0, 5, 5, length - short, 5, 5, 5]))
    path = posts.write(tmp_path / post.DATA_FILE, *sweep(edges=edges))
    if short:
        posts.refused(post, capsys, path, f"holds {length - 1} LO periods")
    else:
        code, figures, captured = posts.run(post, capsys, path)
        assert code == 0, captured.err
        check_figures(figures, expected())


@pytest.mark.parametrize("edge", [3, 6], ids=["step", "end of the run"])
@pytest.mark.parametrize("shift", [-1.2, -0.8, 0.8, 1.2])
def test_edge_off_the_period_grid_is_refused(tmp_path, capsys, edge, shift):
    edges = [0, 5, 10, 15, 20, 25, 30]
    edges[edge] += shift * post.GRID_TOLERANCE_PERIODS
    path = posts.write(tmp_path / post.DATA_FILE, *sweep(edges=edges))
    if abs(shift) > 1:
        posts.refused(post, capsys, path, "off the whole-period grid")
    elif edge == len(edges) - 1 and shift < 0:
        posts.refused(post, capsys, path, "before the end of its last LO period")
    else:
        code, figures, captured = posts.run(post, capsys, path)
        assert code == 0, captured.err
        assert list(figures) == NAMES


def test_step_that_spans_a_period_is_refused():
    time, iout, idd, vbb = sweep()
    slow = (time > 10 * PERIOD) & (time < 11 * PERIOD)
    vbb = vbb.copy()
    vbb[slow] = LEVELS[1] + (LEVELS[2] - LEVELS[1]) * (time[slow] / PERIOD - 10)
    with pytest.raises(post.GainError, match="lasts from LO period 10 to 11"):
        post.plateaus(time, vbb)


@pytest.mark.parametrize("offset_mv", [-1.05, -0.95, 0.95, 1.05])
def test_full_scale_level_within_one_millivolt(tmp_path, capsys, offset_mv):
    levels = list(LEVELS)
    levels[LEVELS.index(FS)] = FS + offset_mv * 1e-3
    path = posts.write(tmp_path / post.DATA_FILE, *sweep(levels))
    if abs(offset_mv) > 1:
        posts.refused(post, capsys, path, "no full-scale level within 1 mV")
    else:
        code, figures, captured = posts.run(post, capsys, path)
        assert code == 0, captured.err
        check_figures(figures, expected(levels, full_scale=levels[LEVELS.index(FS)]))


@pytest.mark.parametrize("levels, message", [
    ([0.0, FS], "2 baseband levels"),
    ([0.1 * FS, 0.5 * FS, FS], "no zero level"),
    ([0.0, 0.1 * FS, 0.5 * FS], "no full-scale level"),
    ([0.0, FS, 1.2 * FS], "no small-signal level"),
    ([0.0, FS, 0.1 * FS, 1.2 * FS], "must rise"),
    ([0.0, 0.5 * FS, 0.1 * FS, FS], "must rise"),
    ([-0.1 * FS, 0.0, 0.1 * FS, FS], "below zero"),
    ([0.0, 0.0009, 0.1 * FS, FS], "2 levels lie within 1 mV of the zero"),
])
def test_sweep_without_the_needed_levels_is_refused(tmp_path, capsys, levels, message):
    amplitudes_ma = [0.01 + 2 * level for level in levels]
    idd_ma = [0.4 + level for level in levels]
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *sweep(levels, amplitudes_ma, idd_ma)), message)


def test_small_signal_without_fundamental_is_refused():
    time, iout, idd, vbb = sweep()
    found = post.plateaus(time, vbb)
    measured = [post.measure(time, iout, idd, item) for item in found]
    measured[1] = post.Measurement(found[1], 0j, measured[1].idd_ma)
    with pytest.raises(post.GainError, match="no fundamental at the small-signal level"):
        post.figures(measured)


# against ngspice

def test_fundamental_matches_ngspice_fourier(tmp_path, capsys):
    levels = [0.0, 0.02, FS]
    edges = [4 * index * PERIOD for index in range(len(levels) + 1)]
    corners = [f"{edges[0]:.12e} {levels[0]}"]
    for index in range(1, len(levels)):
        corners.append(f"{edges[index]:.12e} {levels[index - 1]}")
        corners.append(f"{edges[index] + RAMP:.12e} {levels[index]}")
    corners.append(f"{edges[-1]:.12e} {levels[-1]}")
    deck = f"""Post script against ngspice fourier
VBB vbb 0 PWL({' '.join(corners)})
BOUT 0 out I = (5u + 2.5m*v(vbb))*cos(2*pi*915e6*time + {PHASE}) + 0.1m*cos(4*pi*915e6*time) + 0.3m
VSENSE out load 0
RLOAD load 0 100
VDD vdd 0 1.8
RDD vdd 0 3.6k
.control
set num_threads=1
set rndseed=1
tran 5p {edges[-1]:.12e}
let iout = i(vsense)
let idd = -i(vdd)
let vbb = v(vbb)
wrdata {post.DATA_FILE} iout idd vbb
fourier 915e6 iout
.endc
.end
"""
    fourier_ma = 1e3 * spice.first_harmonic(spice.run(tmp_path, "fourier.sp", deck))

    # ngspice takes its fourier table over the last period, which lies in the last window
    code, figures, captured = posts.run(post, capsys, tmp_path / post.DATA_FILE)
    assert code == 0, captured.err
    print(f"script {figures['fund_fs_ma']:.6f} mA, ngspice fourier {fourier_ma:.6f} mA")
    assert figures["fund_fs_ma"] == pytest.approx(fourier_ma, rel=0.01)
    assert figures["fund_fs_ma"] == pytest.approx(0.005 + 2.5 * FS, rel=1e-3)
    assert figures["gain_ss_ms"] == pytest.approx((0.005 + 2.5 * 0.02) / 0.02, rel=1e-3)
    assert figures["fund_zero_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["idd_fs_ma"] == pytest.approx(0.5, rel=1e-6)
