"""Common-mode study"""

import math
import re

import numpy as np
import pytest

from comseg import spectrum
from comseg.blocks.sizing import PAIR_OPERATING_POINT, UNIT
from comseg.studies import common_mode as study


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "mixer_stack.spice"
    print(f"netlisting the stack into {path}")
    return study.ensure_netlist(path)


def fourier_line(log):
    """Magnitude and phase of the first harmonic in an ngspice fourier table."""
    match = re.search(r"^\s*1\s+9\.15e\+0?8\s+(\S+)\s+(\S+)", log, re.MULTILINE)
    assert match, "no first harmonic in the fourier table"
    return float(match.group(1)), float(match.group(2))


def log_block(index, **values):
    names = dict(vcm=1.0, vbb=0.38, idd=4e-4, vx=0.2, vap=0.85, tail=4.2e-4)
    names.update(values)
    lines = [f"point = {index}"] + [f"{name} = {value}" for name, value in names.items()]
    return "\n".join(lines + [f"end = {index}"]) + "\n"


# schematic and netlist

def test_schematic_netlists_with_the_unit_sizes(netlist):
    text = netlist.read_text()
    assert text.splitlines()[1].split()[:2] == [".subckt", "mixer_stack"]
    study.check_netlist(text, UNIT)


def test_netlist_with_other_sizes_is_refused(netlist):
    altered = netlist.read_text().replace("W=8 nf=1 m=2", "W=8 nf=1 m=1", 1)
    with pytest.raises(study.StudyError, match="XMP1"):
        study.check_netlist(altered, UNIT)


def test_missing_netlist_is_an_error(tmp_path):
    points = [study.Point(0, 0, 1.0, 0.38)]
    with pytest.raises(study.StudyError, match="no such netlist"):
        study.write_run(tmp_path / "run", "tt", points, UNIT, tmp_path / "absent.spice")


def test_missing_xschem_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="xschem is not on PATH"):
        study.ensure_netlist(tmp_path / "mixer_stack.spice")


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT is not set"):
        study.pdk_root()


# corners

def test_unknown_corner_is_refused(tmp_path, netlist):
    with pytest.raises(study.StudyError, match="unknown corner 'nokit'"):
        study.corner_setting("nokit")
    with pytest.raises(study.StudyError, match="unknown corner"):
        study.write_run(tmp_path / "run", "nokit", [study.Point(0, 0, 1.0, 0.38)], UNIT, netlist)


def test_command_line_refuses_unknown_corner(tmp_path, capsys):
    code = study.main(["--csv", str(tmp_path / "out.csv"), "--corners", "tt", "nokit"])
    assert code == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_plan_holds_every_recorded_corner():
    assert set(PAIR_OPERATING_POINT) == set(study.CORNERS)
    runs = study.plan(UNIT, list(study.CORNERS))
    assert len(runs) == len(study.CORNERS)
    sweep = [point for point in runs["tt"][1] if point.label == "sweep"]
    assert len(sweep) == len(study.VCM_GRID) * len(study.VBB_GRID)


# deck fields

def test_deck_fields_are_all_filled():
    template = study.DECK.read_text()
    assert not template.startswith(("*", ".")), "the deck must begin with a title line"
    with pytest.raises(study.StudyError, match="does not set"):
        study.fill(template, {})
    with pytest.raises(study.StudyError, match="no field for"):
        study.fill("title\n@temp@\n", {"temp": 27, "corner": "tt"})


def test_negative_list_values_are_refused(tmp_path, netlist):
    with pytest.raises(study.StudyError, match="negative"):
        study.write_run(tmp_path / "run", "tt", [study.Point(0, 0, -0.1, 0.38)], UNIT, netlist)


# ngspice output

def test_log_is_read_point_by_point():
    text = log_block(0, idd="3.2e-4") + "noise line\n" + log_block(1, idd="4.1E-04")
    blocks = study.parse_log(text, 2)
    assert [block["idd"] for block in blocks] == [3.2e-4, 4.1e-4]


def test_garbled_value_is_an_error():
    with pytest.raises(study.StudyError, match="idd = '4.1e-4x'"):
        study.parse_log(log_block(0, idd="4.1e-4x"), 1)


def test_missing_line_is_an_error():
    text = log_block(0).replace("vx = 0.2\n", "")
    with pytest.raises(study.StudyError, match="lacks vx"):
        study.parse_log(text, 1)


def test_truncated_log_is_an_error():
    text = log_block(0) + log_block(1).rsplit("end", 1)[0]
    with pytest.raises(study.StudyError, match="1 complete points, expected 2"):
        study.parse_log(text, 2)


def test_ngspice_error_is_an_error():
    text = log_block(0) + "doAnalyses: TRAN:  Timestep too small\n\ntran simulation(s) aborted\n"
    with pytest.raises(study.StudyError, match="aborted"):
        study.parse_log(text, 1)


def test_missing_waveform_is_an_error(tmp_path):
    (tmp_path / "ngspice.log").write_text(log_block(0))
    with pytest.raises(spectrum.SpectrumError, match="no such waveform file"):
        study.collect(tmp_path, "tt", [study.Point(1, 0, 0, 0.38)])


def test_short_waveform_is_an_error(tmp_path):
    (tmp_path / "ngspice.log").write_text(log_block(0))
    times = np.linspace(0, 3 / study.LO_HZ, 300)
    (tmp_path / "wave_0.txt").write_text("".join(f" {t:.8e} {1e-4:.8e}\n" for t in times))
    with pytest.raises(spectrum.SpectrumError, match="outside the waveform"):
        study.collect(tmp_path, "tt", [study.Point(1, 0, 0, 0.38)])


# flattest point

def test_flattest_point_is_the_stationary_gain():
    amplitudes = np.array([0.1, 0.25, 0.35, 0.5, 0.7, 0.95])
    gains = 1.2 - 0.8 * (amplitudes - 0.42) ** 2
    forward = study.flattest(amplitudes, gains)
    backward = study.flattest(amplitudes[::-1], gains[::-1])
    print(f"flattest point {forward:.4f} and {backward:.4f}")
    assert forward == pytest.approx(0.42, abs=1e-9)
    assert backward == forward


def test_flattest_point_of_a_monotonic_gain_is_its_least_slope():
    amplitudes = np.array([0.2, 0.1, 0.6, 0.4, 0.8])
    gains = 1.0 / (1.0 + amplitudes)
    assert study.flattest(amplitudes, gains) == 0.8
    assert study.flattest(amplitudes[::-1], gains[::-1]) == 0.8


def test_flattest_point_refuses_repeated_amplitudes():
    with pytest.raises(study.StudyError, match="twice"):
        study.flattest([0.1, 0.2, 0.2], [1.0, 1.1, 1.2])


def test_flattest_common_mode_picks_the_least_spread():
    rows = []
    for vcm in (0.6, 0.7, 0.8, 0.9, 1.0):
        for vbb in (0.1, 0.3, 0.5, 0.7):
            # the gain rises with amplitude below 0.78 V and falls above it
            gain = 1.0 + (0.78 - vcm) * vbb
            rows.append(study.Result("tt", "sweep", vcm, vbb, 0.1, 0.8, 0.3, 0.3, complex(gain * vbb, 0)))
    for order in (rows, rows[::-1]):
        level, spread = study.flattest_common_mode(order)
        assert level == pytest.approx(0.78, abs=0.03)
        assert spread < 0.02


# fundamental against ngspice

def test_fundamental_matches_ngspice_fourier(tmp_path, netlist):
    point = study.replica_point(UNIT, UNIT.replica_state, UNIT.vbb_fs, "replica")
    folder = study.write_run(tmp_path / "tt", "tt", [point], UNIT, netlist)
    print(f"running ngspice in {folder}")
    study.run_ngspice(folder)
    (result,) = study.collect(folder, "tt", [point])
    magnitude, phase = fourier_line((folder / "ngspice.log").read_text())

    # ngspice gives a sine phase taken from the start of the last simulated period
    stop = (study.SETTLE_PERIODS + study.WINDOW_PERIODS + 0.1) / study.LO_HZ
    start = stop - 1 / study.LO_HZ
    reference = math.radians(phase - 90) - 2 * math.pi * study.LO_HZ * start
    expected = 1e3 * magnitude * complex(math.cos(reference), math.sin(reference))
    print(f"spectrum {result.phasor_ma:.5f} mA, ngspice fourier {expected:.5f} mA")
    assert result.fundamental_ma > 0.3
    assert abs(result.phasor_ma - expected) < 0.02 * abs(expected)
    assert result.fundamental_ma >= study.FUNDAMENTAL_MIN_MA


# budget and operating-point checks
def budget_figures(fundamental, current):
    return {"replica_fundamental_ss_hot_ma": fundamental, "replica_idd_ff_cold_ma": current}


def test_budgets_met_just_inside_both_limits():
    study.check_budgets(budget_figures(study.FUNDAMENTAL_MIN_MA + 1e-4, study.STACK_IDD_MAX_MA - 1e-4))


@pytest.mark.parametrize("fundamental, current, message", [
    (study.FUNDAMENTAL_MIN_MA - 1e-4, study.STACK_IDD_MAX_MA - 1e-4, "fundamental at ss_hot"),
    (study.FUNDAMENTAL_MIN_MA + 1e-4, study.STACK_IDD_MAX_MA + 1e-4, "stack current at ff_cold"),
    (math.nan, 0.4, "fundamental at ss_hot"),
])
def test_budget_just_past_a_limit_fails(fundamental, current, message):
    with pytest.raises(study.StudyError, match=message):
        study.check_budgets(budget_figures(fundamental, current))


def test_budget_without_figures_fails():
    with pytest.raises(study.StudyError, match="no replica-biased figures"):
        study.check_budgets({})


def operating_figures(tail, drain, vcm):
    return {"tail_ma_tt": tail, "drain_v_tt": drain, "vcm_tt": vcm}


def test_fresh_operating_point_passes():
    record = {"tt": {"tail_ma": 0.34, "drain_v": 0.89, "vcm_v": 1.05}}
    study.check_operating_points(operating_figures(0.3403, 0.8905, 1.0502), record)


@pytest.mark.parametrize("figures", [
    operating_figures(0.40, 0.89, 1.05),
    operating_figures(0.34, 0.80, 1.05),
    operating_figures(0.34, 0.89, 1.15),
])
def test_stale_operating_point_fails(figures):
    record = {"tt": {"tail_ma": 0.34, "drain_v": 0.89, "vcm_v": 1.05}}
    with pytest.raises(study.StudyError, match="stale"):
        study.check_operating_points(figures, record)
