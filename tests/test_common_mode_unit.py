"""Common-mode study on the extracted unit"""

import cmath
import math
import os

import numpy as np
import pytest

import comseg.studies.common_mode.analysis
import comseg.studies.common_mode.command_line
import comseg.studies.common_mode.netlists
import comseg.studies.common_mode.runs
import comseg.studies.common_mode.views
from comseg import spectrum
from comseg.sizing import UNIT
from comseg.studies import common_mode as study

# fund_fs at tt from signoff run signoff/mixer_unit.toml with the unit and the bias cell extracted, on
# the tree that drew the bias cell (Power-mixer unit guide, On the extracted unit and bias cell)
BENCH_FUNDAMENTAL_TT_MA = 0.5065
BIAS_PRIMITIVES = ("current_mirror_p8", "switch_column_n1", "diff_pair_r")

PORTS = "VDD VSS LOP_B LON_B EN BBP BBN OUTP OUTN"
BODY = ("X0 x1__a_1t0 gp VSS__label0xt1 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15\n"
        "X1 ap BBP x1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5\n")


def unit_text(ports=PORTS, body=BODY):
    return f"* mixer_unit, extracted by Magic\n.subckt mixer_unit {ports}\n{body}.ends mixer_unit\n"


def stand_in(cell, ports):
    return f".subckt {cell} {ports}\nR0 {ports.split()[0]} {ports.split()[1]} 1k\n.ends\n"


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print(f"netlisting the stack and the bias cell into {folder}")
    return {cell: study.netlists.ensure_netlist(cell, folder).read_text() for cell in ("mixer_stack", "mixer_bias")}


# ports and nets

def test_ports_are_matched_by_name():
    block = study.netlists.unit_block(unit_text(" ".join(reversed(PORTS.lower().split()))))
    assert study.netlists.unit_instance(block) == "XUNIT outn outp bbn bbp en lon_b lop_b 0 vdd mixer_unit"
    wrapped = study.netlists.unit_block(unit_text("VDD VSS LOP_B LON_B\n+ EN BBP BBN OUTP OUTN"))
    assert study.netlists.unit_instance(wrapped) == "XUNIT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit"


@pytest.mark.parametrize("ports, message", [
    (PORTS.replace(" EN", ""), "lacks the port EN"),
    (PORTS + " VSUBS", "not once each of"),
    (PORTS + " BBP", "not once each of"),
])
def test_wrong_ports_are_refused(ports, message):
    with pytest.raises(study.StudyError, match=message):
        study.netlists.unit_block(unit_text(ports))


def test_unit_without_a_probed_net_is_refused():
    with pytest.raises(study.StudyError, match="no net ap, which the deck reads"):
        study.netlists.unit_block(unit_text(body=BODY.replace("X1 ap ", "X1 ap__a_2t0 ")))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (unit_text().replace(".ends mixer_unit\n", ""), "has no .ends"),
    (unit_text().replace("mixer_unit", "mixer_stack"), "holds no .subckt mixer_unit"),
])
def test_garbled_extracted_unit_is_refused(tmp_path, text, message):
    layout = tmp_path / "mixer_unit.gds"
    layout.write_bytes(b"")
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(text)
    os.utime(netlist, (layout.stat().st_mtime + 10,) * 2)
    with pytest.raises(study.StudyError, match=message):
        study.netlists.extract_unit(tmp_path, layout)


def test_missing_or_stale_extracted_unit_needs_signoff(tmp_path, monkeypatch):
    layout = tmp_path / "mixer_unit.gds"
    with pytest.raises(study.StudyError, match="build the layouts first"):
        study.netlists.extract_unit(tmp_path, layout)
    layout.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="signoff is not on PATH"):
        study.netlists.extract_unit(tmp_path, layout)

    # make a netlist older than the layout again rather than use it
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(unit_text())
    os.utime(netlist, (layout.stat().st_mtime - 10,) * 2)
    with pytest.raises(study.StudyError, match="older than the layout"):
        study.netlists.extract_unit(tmp_path, layout)


# netlist and deck

def test_unit_takes_the_place_of_the_stack(tmp_path, schematics):
    mirror = stand_in("current_mirror_p8", "IN OUT VDD")
    extracted = {"current_mirror_p8": mirror, "diff_pair_u": stand_in("diff_pair_u", "DA DB GA GB S VSS")}
    block = study.netlists.unit_block(unit_text())
    text = study.netlists.unit_netlist(schematics, extracted, block)
    blocks = study.netlists.subcircuits(text)
    assert list(blocks) == ["mixer_bias", "current_mirror_p8", "diff_pair_r", "switch_column_n1", "mixer_unit"]
    assert blocks["current_mirror_p8"] == mirror
    with pytest.raises(study.StudyError, match="lacks the line .XP2"):
        study.views.rewire(text, "crossed")

    # fill the unit's deck, whose instance line the stack's deck has no field for
    path = tmp_path / "unit.spice"
    path.write_text(text)
    points = [study.runs.Point(1, 0, 0, UNIT.vbb_fs)]
    fields = {"unit_instance": study.netlists.unit_instance(block)}
    folder = study.runs.write_run(tmp_path / "run", "tt", points, UNIT, path, study.runs.UNIT_DECK.read_text(), fields)
    assert "\nXUNIT vdd 0 lop_b lon_b en bbp bbn outp outn mixer_unit\n" in (folder / "deck.sp").read_text()
    with pytest.raises(study.StudyError, match="does not set"):
        study.runs.write_run(tmp_path / "run", "tt", points, UNIT, path, study.runs.UNIT_DECK.read_text())
    with pytest.raises(study.StudyError, match="no field for unit_instance"):
        study.runs.write_run(tmp_path / "run", "tt", points, UNIT, path, None, fields)


def test_unit_runs_the_design_point_alone():
    runs = study.analysis.plan(UNIT, ["tt", "ss_hot"], 0.993, sweep=False, comparisons=False)
    assert list(runs) == ["tt", "ss_hot"]
    assert [(point.label, point.vbb) for point in runs["tt"][1]] == [("replica", 0.0), ("replica", UNIT.vbb_fs)]


@pytest.mark.parametrize("argv, message", [
    (["--unit-extracted", "--csv", "out.csv"], "give --no-sweep"),
    (["--unit-extracted", "--no-sweep", "--wiring", "same"], "wired as drawn"),
])
def test_command_line_refuses_the_unit_with_stack_options(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        study.command_line.main(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


# fundamental against signoff's conversion-gain bench

def test_unit_fundamental_matches_the_bench_at_tt(tmp_path, schematics):
    print("extracting mixer_unit and the bias cell's primitives with signoff")
    block = study.netlists.extract_unit(tmp_path / "extracted", out=tmp_path / "logs")
    primitives = study.netlists.extract(BIAS_PRIMITIVES, out=tmp_path / "primitive_logs")
    netlist = tmp_path / "unit.spice"
    netlist.write_text(study.netlists.unit_netlist(schematics, primitives, block))
    point = study.analysis.replica_point(UNIT, UNIT.replica_state, UNIT.vbb_fs, "replica")
    folder = study.runs.write_run(tmp_path / "tt", "tt", [point], UNIT, netlist, study.runs.UNIT_DECK.read_text(),
                             {"unit_instance": study.netlists.unit_instance(block)})
    print(f"running ngspice in {folder}")
    study.runs.run_ngspice(folder)
    (result,) = study.runs.collect(folder, "tt", [point])

    # compare with the bench, which drives the NOR gates through inverters where the study has ideal edges
    difference = result.fundamental_ma / BENCH_FUNDAMENTAL_TT_MA - 1
    print(f"study {result.fundamental_ma:.5f} mA, bench {BENCH_FUNDAMENTAL_TT_MA} mA, {100 * difference:+.2f} %; "
          f"idd {result.idd_ma:.4f} mA, vcm {result.vcm:.4f} V")
    assert abs(difference) < 0.03

    # check the sign: the output lags a square wave that is high while LOP_B is low by under a quarter period
    times = np.linspace(0, (study.runs.SETTLE_PERIODS + study.runs.WINDOW_PERIODS) / study.runs.LO_HZ, 24001)
    square = np.where((times * study.runs.LO_HZ) % 1 < 0.5, 1.0, -1.0)
    reference = spectrum.tone(times, square, study.runs.LO_HZ, study.runs.SETTLE_PERIODS / study.runs.LO_HZ, times[-1])
    lag = -math.degrees(cmath.phase(result.phasor_ma / reference))
    print(f"the fundamental lags the LO square wave by {lag:.1f} degrees")
    assert 0 < lag < 90
