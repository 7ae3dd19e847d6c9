"""Power-mixer unit and bias cell schematics"""

import re
import shutil
import subprocess

import pytest

import comseg.studies.common_mode.netlists
from comseg import symbols
from comseg.checks import hierarchy
from comseg.primitives import generator, switch_column
from comseg.sizing import PAIR_OPERATING_POINT, UNIT
from comseg.studies import common_mode as study

UNIT_PORTS = ["VDD", "VSS", "LOP_B", "LON_B", "EN", "BBP", "BBN", "OUTP", "OUTN"]
BIAS_PORTS = ["VDD", "VSS", "IREF", "VCM"]
UNIT_CELLS = ("diff_pair_u", "switch_column_n1", "switch_column_nc", "switch_column_nd",
              "switch_column_pi", "switch_column_p2")
SYMBOLS = UNIT_CELLS + ("current_mirror_p8",)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print(f"netlisting the unit and the bias cell into {folder}")
    return {cell: study.netlists.ensure_netlist(cell, folder).read_text() for cell in ("mixer_unit", "mixer_bias")}


def ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {cell}"
    return match.group(1).split()


def instance(text, name):
    match = re.search(rf"^{re.escape(name)} (.*)$", text, re.MULTILINE)
    assert match, f"no instance {name}"
    return match.group(1).split()


# hierarchy

def test_unit_holds_only_primitive_cells(netlists):
    found = hierarchy.check(netlists["mixer_unit"], "mixer_unit", hierarchy.primitive_cells())
    print(f"{len(found)} instances: {', '.join(sorted({cell for _, cell in found}))}")
    assert {cell for _, cell in found} == set(UNIT_CELLS)
    assert len(found) == 14


def test_kit_device_at_unit_level_fails(netlists):
    text = netlists["mixer_unit"].replace(
        "XS1 X1 GP VSS VSS switch_column_n1",
        "XS1 X1 GP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 m=1", 1)
    assert text != netlists["mixer_unit"]
    with pytest.raises(hierarchy.HierarchyError, match="XS1 \\(sky130_fd_pr__nfet_01v8\\)"):
        hierarchy.check(text, "mixer_unit", hierarchy.primitive_cells())


def test_kit_device_inside_a_primitive_passes(netlists):
    # the pair's own devices are one level down, so only the unit's level is judged
    assert "sky130_fd_pr__nfet_01v8" in netlists["mixer_unit"]
    hierarchy.check(netlists["mixer_unit"], "mixer_unit", hierarchy.primitive_cells())


@pytest.mark.parametrize("line, message", [
    ("R1 X1 VSS 100", "no subcircuit call"),
    ("XS9 X1 GP VSS VSS mixer_bias", "XS9 \\(mixer_bias\\)"),
    (".param w=1", "control line"),
])
def test_other_lines_at_unit_level_fail(netlists, line, message):
    text = netlists["mixer_unit"].replace("XS2 ", f"{line}\nXS2 ", 1)
    with pytest.raises(hierarchy.HierarchyError, match=message):
        hierarchy.check(text, "mixer_unit", hierarchy.primitive_cells())


def test_missing_symbol_fails(netlists):
    text = netlists["mixer_unit"] + "*  XS3 -  switch_column_nx  IS MISSING !!!!\n"
    with pytest.raises(hierarchy.HierarchyError, match="could not find"):
        hierarchy.check(text, "mixer_unit", hierarchy.primitive_cells())


def test_missing_or_unclosed_cell_fails(netlists):
    with pytest.raises(hierarchy.HierarchyError, match="no .subckt mixer_unit"):
        hierarchy.check(netlists["mixer_bias"], "mixer_unit", {"x"})
    with pytest.raises(hierarchy.HierarchyError, match="no .ends"):
        hierarchy.check(".subckt mixer_unit A\nX1 A cell\n", "mixer_unit", {"cell"})
    with pytest.raises(hierarchy.HierarchyError, match="no instance"):
        hierarchy.check(".subckt mixer_unit A\n.ends\n", "mixer_unit", {"cell"})


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert hierarchy.main([str(tmp_path / "absent.spice"), "mixer_unit"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_missing_primitives_configuration_fails(tmp_path):
    with pytest.raises(hierarchy.HierarchyError, match="no such configuration"):
        hierarchy.primitive_cells(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("[library]\n")
    with pytest.raises(hierarchy.HierarchyError, match="no \\[library\\] cells"):
        hierarchy.primitive_cells(empty)


# ports and wiring

def test_ports_follow_the_plan(netlists):
    assert ports(netlists["mixer_unit"], "mixer_unit") == UNIT_PORTS
    assert ports(netlists["mixer_bias"], "mixer_bias") == BIAS_PORTS


def test_both_drain_a_strips_land_on_ap(netlists):
    # diff_pair_u ports: DA DB GA GB S VSS
    first = instance(netlists["mixer_unit"], "XP1")
    second = instance(netlists["mixer_unit"], "XP2")
    assert first[:5] == ["AP", "AN", "BBP", "BBN", "X1"]
    assert second[:5] == ["AP", "AN", "BBN", "BBP", "X2"]


def test_nor_enable_device_sits_at_the_supply(netlists):
    # switch_column_p2 ports: D G1 G2 S VDD, with G1 on the device at the source end
    for name, gate, phase in (("XNPU", "GP", "LOP_B"), ("XNNU", "GN", "LON_B")):
        assert instance(netlists["mixer_unit"], name)[:5] == [gate, "ENB", phase, "VDD", "VDD"]


def test_symbols_match_their_schematics():
    for cell in SYMBOLS:
        committed = (symbols.FOLDER / f"{cell}.sym").read_text()
        assert committed == symbols.symbol(cell, symbols.ports(symbols.FOLDER / f"{cell}.sch")), \
            f"xschem/{cell}.sym is stale; run python3 -m comseg.symbols {cell}"


def test_symbol_of_a_schematic_without_ports_fails(tmp_path):
    (tmp_path / "blank.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(symbols.SymbolError, match="no iopin"):
        symbols.ports(tmp_path / "blank.sch")
    with pytest.raises(symbols.SymbolError, match="no such schematic"):
        symbols.ports(tmp_path / "absent.sch")


# sizes

def test_fifth_of_the_switch_is_a_legal_device():
    fifth = UNIT.switch_w / 5
    print(f"switch {UNIT.switch_w} um, fifth {fifth:.3f} um")
    generator.check_size(switch_column.NFET, round(fifth, 4), UNIT.switch_l, ValueError, "narrow switch")
    assert switch_column.sizes()["switch_column_n1"].devices[0].width == UNIT.switch_w
    assert UNIT.switch_w == switch_column.lo_switch_width()


def test_fifth_of_a_narrower_switch_is_refused():
    with pytest.raises(ValueError, match="under the kit's minimum"):
        generator.check_size(switch_column.NFET, round((UNIT.switch_w - 0.005) / 5, 4), UNIT.switch_l, ValueError)
    with pytest.raises(ValueError, match="5 nm grid"):
        generator.check_size(switch_column.NFET, round(2.11 / 5, 4), UNIT.switch_l, ValueError)


def test_bias_cell_replica_has_the_unit_sizing(netlists):
    text = study.netlists.compose({"unit": netlists["mixer_unit"], "bias": netlists["mixer_bias"]})
    study.netlists.check_netlist(text, UNIT)
    assert ports(netlists["mixer_bias"], "current_mirror_p8") == ["IN", "OUT", "VDD"]
    assert instance(netlists["mixer_bias"], "XM") == ["IREF", "VCM", "VDD", "current_mirror_p8"]


def test_conversion_gain_deck_takes_the_unit_full_scale():
    deck = (study.ROOT / "benches" / "conversion_gain.sp").read_text()
    match = re.search(r"^\.param vbb_fs=(\S+)$", deck, re.MULTILINE)
    assert match and float(match.group(1)) == pytest.approx(UNIT.vbb_fs, abs=1e-9)


# bias cell bench against the study

def test_bias_cell_gives_the_study_common_mode_at_tt(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in ("mixer_bias", "current_mirror_p8"):
        if not (study.ROOT / "build" / "netlist" / f"{cell}.spice").is_file():
            pytest.fail(f"no netlist of {cell}; run make netlists first")
    if not (study.ROOT / "build" / "gds" / "mixer_bias.gds").is_file():
        pytest.fail("no layout of mixer_bias; run make layouts first")
    print("running the bias bench at tt on the extracted bias cell")
    result = subprocess.run(["signoff", "sim", "signoff/mixer_unit.toml", "bias", "--corner", "tt",
                             "--out", str(tmp_path / "bias")],
                            cwd=study.ROOT, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in re.findall(r"(vcm_v|bias_idd_ua)=([-\d.e+]+)", result.stdout)}
    if set(figures) != {"vcm_v", "bias_idd_ua"}:
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    recorded = PAIR_OPERATING_POINT["tt"]["vcm_v"]
    print(f"VCM {figures['vcm_v']:.4f} V against the study's {recorded} V; supply {figures['bias_idd_ua']:.2f} uA")
    assert figures["vcm_v"] == pytest.approx(recorded, abs=0.005)

    # IREF plus the mirrored 80 uA, less the PMOS mirror's error of under 1.5 %
    assert 10 + 80 * 0.985 <= figures["bias_idd_ua"] <= 90.0
