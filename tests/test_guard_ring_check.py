"""Guard-ring check"""

import json

import pytest

from comseg import declaration
from comseg.checks import guard_ring as check
from comseg.primitives import guard_ring

import drawing


def run(capsys, *paths):
    code = check.main([str(path) for path in paths])
    output = capsys.readouterr().out
    print(output)
    return code, output


# rings that pass

@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    layout, _, ring = drawing.ring_layout(tmp_path, kind)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 0
    assert f"{kind} ring (0.0, 0.0, 4.0, 4.0): closed" in output


@pytest.mark.parametrize("kind, well", [("substrate", False), ("well", True)])
def test_device_inside_its_ring_passes(tmp_path, capsys, kind, well):
    layout, top, ring = drawing.ring_layout(tmp_path, kind)
    drawing.gate(top, 1.5, 1.5, well=well)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 0
    assert "1 declared ring, 1 gate" in output


def test_no_device_and_no_ring_passes(tmp_path, capsys):
    layout, top = drawing.new_cell("bare")
    path = drawing.save(layout, tmp_path, [])
    assert run(capsys, path)[0] == 0


# open rings

@pytest.mark.parametrize("kind", ["substrate", "well"])
@pytest.mark.parametrize("side", ["left", "top"])
def test_gap_of_one_grid_step_fails(tmp_path, capsys, kind, side):
    layout, top, ring = drawing.ring_layout(tmp_path, kind)
    if side == "left":
        drawing.cut(top, "tap", -0.5, 2.0, 0.5, 2.005)
    else:
        drawing.cut(top, "tap", 2.0, 3.5, 2.005, 4.5)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "is open: its tap band has a gap" in output


def test_open_met1_band_fails(tmp_path, capsys):
    layout, top, ring = drawing.ring_layout(tmp_path)
    drawing.cut(top, "met1", 2.0, -0.5, 2.005, 0.5)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "open met1 band" in output


def test_uncontacted_side_fails(tmp_path, capsys):
    layout, top, ring = drawing.ring_layout(tmp_path)
    drawing.cut(top, "licon", 4.0, 0.0, 4.29, 4.0)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "no contact on its right side" in output


# wrong type, both ways

@pytest.mark.parametrize("drawn, declared", [("substrate", "well"), ("well", "substrate")])
def test_ring_of_the_wrong_type_fails(tmp_path, capsys, drawn, declared):
    layout, _, ring = drawing.ring_layout(tmp_path, drawn)
    claimed = declaration.Ring(declared, ring.box, ring.width, ring.net)
    path = drawing.save(layout, tmp_path, [claimed])
    code, output = run(capsys, path)
    assert code == 1
    assert "has the wrong type" in output


def test_pfet_in_a_substrate_ring_fails(tmp_path, capsys):
    # The other order cannot be drawn: a well ring's n-well fills its box, so every gate
    # inside it is a pfet.
    layout, top, ring = drawing.ring_layout(tmp_path, "substrate")
    drawing.gate(top, 1.5, 1.5, well=True)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "(pfet) at (1.500, 1.500) to (2.500, 2.000) lies in no well ring" in output


def test_nfet_in_a_well_ring_is_taken_as_a_pfet(tmp_path, capsys):
    # Records a known limit of the check: it types a gate by n-well overlap alone and reads
    # no implant, so an n+ gate drawn in a well ring passes as a pfet.
    layout, top, ring = drawing.ring_layout(tmp_path, "well")
    drawing.gate(top, 1.5, 1.5, well=False)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 0
    assert "1 gate" in output


# devices outside rings

def test_device_outside_every_ring_fails(tmp_path, capsys):
    layout, top, ring = drawing.ring_layout(tmp_path)
    drawing.gate(top, 8.0, 1.5)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "lies outside every ring" in output


def test_gate_just_past_the_box_fails(tmp_path, capsys):
    layout, top, ring = drawing.ring_layout(tmp_path)
    drawing.gate(top, 3.0 + 0.005, 1.5)
    path = drawing.save(layout, tmp_path, [ring])
    code, output = run(capsys, path)
    assert code == 1
    assert "outside every ring" in output


def test_gate_on_the_box_edge_passes(tmp_path, capsys):
    layout, top, ring = drawing.ring_layout(tmp_path)
    drawing.gate(top, 3.0, 1.5)
    path = drawing.save(layout, tmp_path, [ring])
    assert run(capsys, path)[0] == 0


# a primitive's ring inside an outer ring

def nested(tmp_path, draw_inner):
    layout, top = drawing.new_cell("unit_test")
    outer = guard_ring.make("substrate", 0.0, 0.0, 12.0, 12.0)
    inner = guard_ring.make("substrate", 3.0, 3.0, 8.0, 8.0)
    guard_ring.draw_ring(top, outer)
    if draw_inner:
        guard_ring.draw_ring(top, inner)
    drawing.gate(top, 5.0, 5.0)
    return drawing.save(layout, tmp_path, [outer, inner])


def test_pair_with_its_own_ring_inside_an_outer_ring_passes(tmp_path, capsys):
    assert run(capsys, nested(tmp_path, True))[0] == 0


def test_pair_that_lost_its_ring_inside_an_outer_ring_fails(tmp_path, capsys):
    code, output = run(capsys, nested(tmp_path, False))
    assert code == 1
    assert "substrate ring (3.0, 3.0, 8.0, 8.0) is missing" in output


# inputs that cannot be read

def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert "does not exist" in output


def test_missing_declaration_fails(tmp_path, capsys):
    layout, _, ring = drawing.ring_layout(tmp_path)
    path = drawing.save(layout, tmp_path, [ring])
    declaration.path_for(path).unlink()
    code, output = run(capsys, path)
    assert code == 1
    assert "no ring declaration" in output


@pytest.mark.parametrize("text, message", [
    ("{not json", "not readable JSON"),
    ('{"cell": "ring_test", "units": "um"}', "exactly the keys"),
    ('{"cell": "ring_test", "units": "um", "rings": [{"type": "moat", "box": [0, 0, 4, 4], '
     '"width": 0.29, "net": "VSS"}]}', "unknown ring type"),
    ('{"cell": "ring_test", "units": "um", "rings": [{"type": "substrate", "box": [0, 0, 4], '
     '"width": 0.29, "net": "VSS"}]}', "four finite numbers"),
    ('{"cell": "ring_test", "units": "um", "rings": [{"type": "substrate", "box": [4, 0, 0, 4], '
     '"width": 0.29, "net": "VSS"}]}', "is empty"),
    ('{"cell": "ring_test", "units": "um", "rings": [{"type": "substrate", "box": [0, 0, 4, 4], '
     '"width": -0.29, "net": "VSS"}]}', "not positive"),
    ('{"cell": "ring_test", "units": "mm", "rings": []}', "units of um"),
])
def test_garbled_declaration_fails(tmp_path, capsys, text, message):
    layout, _, ring = drawing.ring_layout(tmp_path)
    path = drawing.save(layout, tmp_path, [ring])
    declaration.path_for(path).write_text(text)
    code, output = run(capsys, path)
    assert code == 1
    assert message in output


def test_declaration_of_another_cell_fails(tmp_path, capsys):
    layout, _, ring = drawing.ring_layout(tmp_path)
    path = drawing.save(layout, tmp_path, [ring])
    record = json.loads(declaration.path_for(path).read_text())
    record["cell"] = "other_cell"
    declaration.path_for(path).write_text(json.dumps(record))
    code, output = run(capsys, path)
    assert code == 1
    assert "declaration is for other_cell" in output


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "ring_test.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    declaration.write(path, "ring_test", [])
    code, output = run(capsys, path)
    assert code == 1
    assert "cannot be read as GDS" in output


def test_one_bad_layout_among_good_ones_fails(tmp_path, capsys):
    good_folder = tmp_path / "good"
    bad_folder = tmp_path / "bad"
    good_folder.mkdir()
    bad_folder.mkdir()
    layout, _, ring = drawing.ring_layout(good_folder)
    good = drawing.save(layout, good_folder, [ring])
    layout, top, ring = drawing.ring_layout(bad_folder)
    drawing.cut(top, "tap", -0.5, 2.0, 0.5, 2.005)
    bad = drawing.save(layout, bad_folder, [ring])
    for order in ((good, bad), (bad, good)):
        code, output = run(capsys, *order)
        assert code == 1
        assert "1 of 2 layouts pass" in output
