"""Common-mode study"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import comseg.studies.common_mode.analysis
import comseg.studies.common_mode.command_line
import comseg.studies.common_mode.netlists
import comseg.studies.common_mode.runs
import comseg.studies.common_mode.views
from comseg import spectrum
from comseg.sizing import PAIR_OPERATING_POINT, UNIT
from comseg.studies import common_mode as study

CASES = Path(__file__).parent / "cases" / "common_mode"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print(f"netlisting the stack and the bias cell into {folder}")
    texts = {cell: study.netlists.ensure_netlist(cell, folder).read_text() for cell in ("mixer_stack", "mixer_bias")}
    path = folder / "stack_and_bias.spice"
    path.write_text(study.netlists.compose(texts))
    return path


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
    assert text.splitlines()[0].split()[:2] == [".subckt", "mixer_stack"]
    study.netlists.check_netlist(text, UNIT)


@pytest.mark.parametrize("old, new, message", [
    ("L=0.5 W=4 nf=2", "L=0.5 W=4.4 nf=2", "diff_pair_r XMA"),
    ("L=0.5 W=16 nf=2", "L=0.5 W=8 nf=2", "diff_pair_u XMA"),
    ("XRS5 R4 VDD VSS VSS switch_column_n1", "XRS5 R4 VDD R5 VSS switch_column_n1\n"
     "XRS6 R5 VDD VSS VSS switch_column_n1", "6 switch cells in series"),
])
def test_netlist_with_other_sizes_is_refused(netlist, old, new, message):
    altered = netlist.read_text().replace(old, new, 1)
    assert altered != netlist.read_text()
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.netlists.check_netlist(altered, UNIT)


def test_trial_replica_is_resized(netlist):
    trial = study.command_line.override(UNIT, ["replica_copies=4", "replica_finger_w=2.4"])
    text = study.views.resize_replica(netlist.read_text(), trial)
    study.netlists.check_netlist(text, trial)
    bias = study.netlists.subcircuits(text)["mixer_bias"]
    assert "XRS4 R3 VDD VSS VSS switch_column_n1" in bias and "XRS5" not in bias
    assert "L=0.5 W=4.8 nf=2" in study.netlists.subcircuits(text)["diff_pair_r"]
    with pytest.raises(study.StudyError, match="4 switch cells in series"):
        study.netlists.check_netlist(text, UNIT)
    with pytest.raises(study.StudyError, match="at least one switch cell"):
        study.views.resize_replica(netlist.read_text(), study.command_line.override(UNIT, ["replica_copies=0"]))


@pytest.mark.parametrize("old, new, message", [
    ("XRS3 R2 VDD R3 VSS", "XRS3 R2 VDD R9 VSS", "one series chain"),
    ("XRS3 R2 VDD R3 VSS", "XRS3 R2 VSS R3 VSS", "held on"),
    ("XRS5 R4 VDD VSS VSS switch_column_n1", "XRS5 R4 VDD VSS VSS switch_column_n1\n"
     "XRS6 R7 VDD R8 VSS switch_column_n1", "outside the series chain"),
])
def test_broken_replica_chain_is_refused(netlist, old, new, message):
    altered = netlist.read_text().replace(old, new, 1)
    assert altered != netlist.read_text()
    with pytest.raises(study.StudyError, match=message):
        study.netlists.check_netlist(altered, UNIT)


def test_drawn_replica_pair_cannot_be_resized(netlist):
    extracted = (".subckt diff_pair_r DA DB GA GB S VSS\n"
                 "X0 DA GA S VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5\nRw0 S S_1 1\n.ends\n")
    text = study.netlists.compose({"netlist": netlist.read_text()}, {"diff_pair_r": extracted})
    trial = study.command_line.override(UNIT, ["replica_finger_w=2.4"])
    with pytest.raises(study.StudyError, match="needs its schematic"):
        study.views.resize_replica(text, trial)

    # a trial of the series count alone keeps the drawn pair
    copies = study.command_line.override(UNIT, ["replica_copies=6"])
    resized = study.views.resize_replica(text, copies)
    assert study.netlists.subcircuits(resized)["diff_pair_r"] == extracted
    assert "XRS6 R5 VDD VSS VSS switch_column_n1" in study.netlists.subcircuits(resized)["mixer_bias"]


def test_full_scale_copy_keeps_its_switch_drawable():
    five = study.runs.replica_widths(UNIT)["full"]
    assert five[0] == pytest.approx(UNIT.switch_w / 5) and five[1] == UNIT.switch_l
    six = study.runs.replica_widths(study.command_line.override(UNIT, ["replica_copies=6"]))["full"]
    print(f"six copies: full-scale switch {six[0]:.3f} um / {six[1]:.4f} um")
    assert six[0] == study.runs.NFET_LEAST_W
    assert six[0] / six[1] == pytest.approx(UNIT.switch_w / UNIT.switch_l / 6)


def test_trial_of_a_drawn_size_is_refused():
    with pytest.raises(study.StudyError, match="cannot apply 'switch_w=1.5'"):
        study.command_line.override(UNIT, ["switch_w=1.5"])


def test_other_wiring_swaps_the_second_pair(netlist):
    text = netlist.read_text()
    assert study.views.rewire(text, "crossed") == text
    other = study.views.rewire(text, "same")
    assert "XP2 AN AP BBP BBN X2 VSS diff_pair_u" in other
    assert "XP2 AP AN BBN BBP X2 VSS diff_pair_u" not in other
    with pytest.raises(study.StudyError, match="exactly once"):
        study.views.rewire(other, "same")
    with pytest.raises(study.StudyError, match="unknown pair wiring"):
        study.views.rewire(text, "nokit")


def test_extracted_cell_replaces_its_schematic(netlist):
    extracted = ".subckt diff_pair_u DA DB GA GB S VSS\nX0 DA GA S VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5\n.ends\n"
    text = study.netlists.compose({"netlist": netlist.read_text()}, {"diff_pair_u": extracted})
    assert study.netlists.subcircuits(text)["diff_pair_u"] == extracted
    assert text.count(".subckt diff_pair_u") == 1
    with pytest.raises(study.StudyError, match="no schematic uses the extracted switch_column_nx"):
        study.netlists.compose({"netlist": netlist.read_text()}, {"switch_column_nx": extracted})


def test_differing_copies_of_a_cell_are_refused(netlist):
    text = netlist.read_text()
    changed = text.replace("L=0.5 W=4 nf=2", "L=0.5 W=4.1 nf=2", 1)
    assert changed != text
    with pytest.raises(study.StudyError, match="differs"):
        study.netlists.compose({"first": text, "second": changed})


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt"),
    (".subckt a x\nR1 x 0 1\n", "no .ends"),
    (".subckt a x\n.subckt b y\n.ends\n", "opens inside a"),
    (".subckt a x\n.ends\n.subckt a x\n.ends\n", "appears twice"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.netlists.subcircuits(text)


def test_missing_netlist_is_an_error(tmp_path):
    points = [study.runs.Point(0, 0, 1.0, 0.38)]
    with pytest.raises(study.StudyError, match="no such netlist"):
        study.runs.write_run(tmp_path / "run", "tt", points, UNIT, tmp_path / "absent.spice")


def test_missing_xschem_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="xschem is not on PATH"):
        study.netlists.ensure_netlist("mixer_stack", tmp_path)


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT is not set"):
        study.pdk_root()


# corners

def test_unknown_corner_is_refused(tmp_path, netlist):
    with pytest.raises(study.StudyError, match="unknown corner 'nokit'"):
        study.corner_setting("nokit")
    with pytest.raises(study.StudyError, match="unknown corner"):
        study.runs.write_run(tmp_path / "run", "nokit", [study.runs.Point(0, 0, 1.0, 0.38)], UNIT, netlist)


def test_command_line_refuses_unknown_corner(tmp_path, capsys):
    code = study.command_line.main(["--csv", str(tmp_path / "out.csv"), "--corners", "tt", "nokit"])
    assert code == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_plan_holds_every_recorded_corner():
    assert set(PAIR_OPERATING_POINT) == set(study.CORNERS)
    runs = study.analysis.plan(UNIT, list(study.CORNERS))
    assert len(runs) == len(study.CORNERS) + len(study.analysis.SWEEP_CORNERS)
    assert {runs[corner][2] for corner in study.CORNERS} == {"design"}
    sweep = runs["tt_sweep"][1]
    assert runs["tt_sweep"][2] == "sweep"
    assert {point.label for point in sweep} == {"sweep"}
    assert len(sweep) == len(study.analysis.VCM_GRID) * len(study.analysis.VBB_GRID)
    assert not any(point.label == "sweep" for point in runs["tt"][1])


# deck fields

def test_deck_fields_are_all_filled():
    template = study.runs.DECK.read_text()
    assert not template.startswith(("*", ".")), "the deck must begin with a title line"
    with pytest.raises(study.StudyError, match="does not set"):
        study.runs.fill(template, {})
    with pytest.raises(study.StudyError, match="no field for"):
        study.runs.fill("title\n@temp@\n", {"temp": 27, "corner": "tt"})


def test_negative_list_values_are_refused(tmp_path, netlist):
    with pytest.raises(study.StudyError, match="negative"):
        study.runs.write_run(tmp_path / "run", "tt", [study.runs.Point(0, 0, -0.1, 0.38)], UNIT, netlist)


# ngspice output

def test_log_is_read_point_by_point():
    text = log_block(0, idd="3.2e-4") + "noise line\n" + log_block(1, idd="4.1E-04")
    blocks = study.runs.parse_log(text, 2)
    assert [block["idd"] for block in blocks] == [3.2e-4, 4.1e-4]


def test_garbled_value_is_an_error():
    with pytest.raises(study.StudyError, match="idd = '4.1e-4x'"):
        study.runs.parse_log(log_block(0, idd="4.1e-4x"), 1)


def test_missing_line_is_an_error():
    text = log_block(0).replace("vx = 0.2\n", "")
    with pytest.raises(study.StudyError, match="lacks vx"):
        study.runs.parse_log(text, 1)


def test_truncated_log_is_an_error():
    text = log_block(0) + log_block(1).rsplit("end", 1)[0]
    with pytest.raises(study.StudyError, match="1 complete points, expected 2"):
        study.runs.parse_log(text, 2)


def test_ngspice_error_is_an_error():
    text = log_block(0) + "doAnalyses: TRAN:  Timestep too small\n\ntran simulation(s) aborted\n"
    with pytest.raises(study.StudyError, match="aborted"):
        study.runs.parse_log(text, 1)


def test_missing_waveform_is_an_error(tmp_path):
    (tmp_path / "ngspice.log").write_text(log_block(0))
    with pytest.raises(spectrum.SpectrumError, match="no such waveform file"):
        study.runs.collect(tmp_path, "tt", [study.runs.Point(1, 0, 0, 0.38)])


def test_short_waveform_is_an_error(tmp_path):
    (tmp_path / "ngspice.log").write_text(log_block(0))
    times = np.linspace(0, 3 / study.runs.LO_HZ, 300)
    (tmp_path / "wave_0.txt").write_text("".join(f" {t:.8e} {1e-4:.8e}\n" for t in times))
    with pytest.raises(spectrum.SpectrumError, match="outside the waveform"):
        study.runs.collect(tmp_path, "tt", [study.runs.Point(1, 0, 0, 0.38)])


# flattest point

def test_flattest_point_is_the_stationary_gain():
    amplitudes = np.array([0.1, 0.25, 0.35, 0.5, 0.7, 0.95])
    gains = 1.2 - 0.8 * (amplitudes - 0.42) ** 2
    forward = study.analysis.flattest(amplitudes, gains)
    backward = study.analysis.flattest(amplitudes[::-1], gains[::-1])
    print(f"flattest point {forward:.4f} and {backward:.4f}")
    assert forward == pytest.approx(0.42, abs=1e-9)
    assert backward == forward


def test_flattest_point_of_a_monotonic_gain_is_its_least_slope():
    amplitudes = np.array([0.2, 0.1, 0.6, 0.4, 0.8])
    gains = 1.0 / (1.0 + amplitudes)
    assert study.analysis.flattest(amplitudes, gains) == 0.8
    assert study.analysis.flattest(amplitudes[::-1], gains[::-1]) == 0.8


def test_flattest_point_refuses_repeated_amplitudes():
    with pytest.raises(study.StudyError, match="twice"):
        study.analysis.flattest([0.1, 0.2, 0.2], [1.0, 1.1, 1.2])


def test_flattest_common_mode_picks_the_least_spread():
    rows = []
    for vcm in (0.6, 0.7, 0.8, 0.9, 1.0):
        for vbb in (0.1, 0.3, 0.5, 0.7):
            # the gain rises with amplitude below 0.78 V and falls above it
            gain = 1.0 + (0.78 - vcm) * vbb
            rows.append(study.runs.Result("tt", "sweep", vcm, vbb, 0.1, 0.8, 0.3, 0.3, complex(gain * vbb, 0)))
    for order in (rows, rows[::-1]):
        level, spread = study.analysis.flattest_common_mode(order)
        assert level == pytest.approx(0.78, abs=0.03)
        assert spread < 0.02


# fundamental against ngspice

def test_fundamental_matches_ngspice_fourier(tmp_path, netlist):
    point = study.analysis.replica_point(UNIT, UNIT.replica_state, UNIT.vbb_fs, "replica")
    folder = study.runs.write_run(tmp_path / "tt", "tt", [point], UNIT, netlist)
    print(f"running ngspice in {folder}")
    study.runs.run_ngspice(folder)
    (result,) = study.runs.collect(folder, "tt", [point])
    magnitude, phase = fourier_line((folder / "ngspice.log").read_text())

    # ngspice gives a sine phase taken from the start of the last simulated period
    stop = (study.runs.SETTLE_PERIODS + study.runs.WINDOW_PERIODS + 0.1) / study.runs.LO_HZ
    start = stop - 1 / study.runs.LO_HZ
    reference = math.radians(phase - 90) - 2 * math.pi * study.runs.LO_HZ * start
    expected = 1e3 * magnitude * complex(math.cos(reference), math.sin(reference))
    print(f"spectrum {result.phasor_ma:.5f} mA, ngspice fourier {expected:.5f} mA")
    assert result.fundamental_ma > 0.3
    assert abs(result.phasor_ma - expected) < 0.02 * abs(expected)
    assert result.fundamental_ma >= study.analysis.FUNDAMENTAL_MIN_MA


# budget and operating-point checks
def budget_figures(fundamental=0.45, current=0.45, **corners):
    figures = {}
    for corner in study.CORNERS:
        figures[f"fundamental_fs_ma_{corner}"], figures[f"idd_fs_ma_{corner}"] = corners.get(
            corner, (fundamental, current))
    return figures


def test_budgets_met_just_inside_both_limits():
    study.analysis.check_budgets(budget_figures(study.analysis.FUNDAMENTAL_MIN_MA + 1e-4, study.analysis.STACK_IDD_MAX_MA - 1e-4))


@pytest.mark.parametrize("corner, values, message", [
    ("tt_hot", (study.analysis.FUNDAMENTAL_MIN_MA - 1e-4, 0.4), "fundamental at tt_hot"),
    ("ss_cold", (0.45, study.analysis.STACK_IDD_MAX_MA + 1e-4), "stack current at ss_cold"),
    ("ff_hot", (math.nan, 0.4), "fundamental at ff_hot"),
])
def test_budget_just_past_a_limit_fails(corner, values, message):
    with pytest.raises(study.StudyError, match=message):
        study.analysis.check_budgets(budget_figures(**{corner: values}))


def test_budget_without_figures_fails():
    with pytest.raises(study.StudyError, match="no replica-biased figures at tt"):
        study.analysis.check_budgets({})


@pytest.mark.parametrize("first, second", [("tt_hot", "ff_hot"), ("ff_hot", "tt_hot")])
def test_binding_corner_is_the_worst_in_either_order(first, second):
    figures = budget_figures(**{first: (0.41, 0.50), second: (0.42, 0.51)})
    assert study.analysis.binding(figures, "fundamental") == (first, 0.41)
    assert study.analysis.binding(figures, "idd") == (second, 0.51)
    with pytest.raises(study.StudyError, match="no fundamental_fs_ma"):
        study.analysis.binding({}, "fundamental")


def operating_figures(tail, drain, vcm):
    return {"tail_ma_tt": tail, "drain_v_tt": drain, "vcm_tt": vcm}


def test_fresh_operating_point_passes():
    record = {"tt": {"tail_ma": 0.34, "drain_v": 0.89, "vcm_v": 1.05}}
    study.analysis.check_operating_points(operating_figures(0.3403, 0.8905, 1.0502), record)


@pytest.mark.parametrize("figures", [
    operating_figures(0.40, 0.89, 1.05),
    operating_figures(0.34, 0.80, 1.05),
    operating_figures(0.34, 0.89, 1.15),
])
def test_stale_operating_point_fails(figures):
    record = {"tt": {"tail_ma": 0.34, "drain_v": 0.89, "vcm_v": 1.05}}
    with pytest.raises(study.StudyError, match="stale"):
        study.analysis.check_operating_points(figures, record)


# contact estimate of the LO switch terminals

def test_contact_estimate_is_six_contacts_in_parallel():
    ohms = study.views.contact_ohms()
    print(f"contact estimate {ohms:.3f} ohm a terminal")

    # hand figure: six diffusion contacts on each side of the 2.1 um gate, 185 ohm each
    assert ohms == pytest.approx(185 / 6, rel=1e-6)


def test_contact_estimate_needs_its_inputs(tmp_path):
    with pytest.raises(study.StudyError, match="no such technology file"):
        study.views.contact_ohms(tech=tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("extract\n contact pdc,psc 585000\nend\n")
    with pytest.raises(study.StudyError, match="no contact resistance"):
        study.views.contact_ohms(tech=garbled)
    tech = tmp_path / "ok.tech"
    tech.write_text("extract\n contact ndc,nsc\t\t185000\nend\n")
    with pytest.raises(study.StudyError, match="build the layouts"):
        study.views.contact_ohms(layout=tmp_path / "none.gds", tech=tech)


def switch_block():
    return study.netlists.subcircuits((CASES / "switch_column_n1.spice").read_text())["switch_column_n1"]


def test_switch_terminals_are_found_and_set():
    block = switch_block()
    assert study.views.switch_terminals(block, UNIT) == ["Rw0", "Rw1"]
    text, count = study.views.contact_view(block, UNIT, 30.8333)
    assert count == 2
    assert "Rw0 D D__label1xt0 30.8333" in text and "Rw1 S S__label0xt0 30.8333" in text
    assert "Rw2 G G__label2xt0 558.283" in text and "Rw3 VSS VSS__label3xt0 217.43" in text


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 D D__label1xt0 91.3206", "Rw0 D D__label1xt0 200", "0 resistors under 200 ohm"),
    ("Rw0 D D__label1xt0 91.3206", "Rw0 D D__label1xt0 91.3206\nRw9 D D__label1xt0 199.9", "2 resistors"),
    ("Rw1 S S__label0xt0 91.3206", "Rw1 S S__label0xt0 ninety", "cannot read"),
    ("w=2.1 l=0.15", "w=2.0 l=0.15", "no LO switch device"),
])
def test_switch_terminals_just_past_the_bound_or_garbled_fail(old, new, message):
    block = switch_block()
    altered = block.replace(old, new)
    assert altered != block
    with pytest.raises(study.StudyError, match=message):
        study.views.switch_terminals(altered, UNIT)


def test_switch_terminal_just_under_the_bound_is_taken():
    block = switch_block().replace("Rw0 D D__label1xt0 91.3206", "Rw0 D D__label1xt0 199.9")
    assert study.views.switch_terminals(block, UNIT) == ["Rw0", "Rw1"]


def test_contact_view_needs_an_extracted_switch(netlist):
    with pytest.raises(study.StudyError, match="no extracted LO switch"):
        study.views.contact_view(netlist.read_text(), UNIT, 30.8)


def test_sweep_without_a_table_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        study.command_line.main(["--corners", "tt"])
    assert stop.value.code == 2
    assert "--csv is needed" in capsys.readouterr().err
