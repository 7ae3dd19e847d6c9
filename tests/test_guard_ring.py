"""Guard ring and tap strip generators"""

import klayout.db as db
import pytest

from comseg import declaration, draw, kit
from comseg.checks import guard_ring as check
from comseg.primitives import diff_pair, guard_ring, tap_strip
from comseg.primitives.guard_ring import RingError
from comseg.primitives.tap_strip import StripError

import drawing


def test_six_ring_cells_three_of_each_type():
    table = guard_ring.cells()
    kinds = [kind for kind, _, _ in table.values()]
    assert len(table) == 6
    assert kinds.count("substrate") == 3 and kinds.count("well") == 3


def test_band_is_one_contact_with_its_enclosures():
    assert guard_ring.band_width() == pytest.approx(kit.rule("licon.3") + 2 * kit.rule("licon.5c"))
    assert guard_ring.band_width() == pytest.approx(0.29)


@pytest.mark.parametrize("name", list(guard_ring.cells()))
def test_ring_cell_is_declared_and_passes_the_check(tmp_path, name):
    path = guard_ring.build(name, *guard_ring.cells()[name], tmp_path)
    cell, rings = declaration.read(path)
    assert cell == name
    assert [ring.kind for ring in rings] == [guard_ring.cells()[name][0]]
    lines, faults = check.check(path)
    print("\n".join(lines + faults))
    assert faults == []


def test_corner_squares_carry_no_cuts():
    layout = draw.new_layout()
    cell = layout.create_cell("corners")
    ring = guard_ring.make("substrate", 0, 0, 4.0, 3.0)
    guard_ring.draw_ring(cell, ring)
    corners = db.Region()
    for x1, y1 in ((-ring.width, -ring.width), (4.0, -ring.width), (-ring.width, 3.0), (4.0, 3.0)):
        corners.insert(db.DBox(x1, y1, x1 + ring.width, y1 + ring.width).to_itype(layout.dbu))
    for name in ("licon", "mcon"):
        cuts = db.Region(cell.shapes(draw.layer(layout, name)))
        assert not cuts.is_empty()
        assert (cuts & corners).is_empty(), f"{name} in a corner square"


def test_moved_declaration_keeps_type_width_and_net():
    ring = declaration.Ring("well", (0.0, 0.0, 2.0, 3.0), 0.29, "VDD")
    moved = declaration.moved(ring, 1.5, -2.0)
    assert moved == declaration.Ring("well", (1.5, -2.0, 3.5, 1.0), 0.29, "VDD")


def test_large_substrate_ring_is_the_unit_outline(tmp_path):
    path = guard_ring.build("guard_ring_sub_l", *guard_ring.cells()["guard_ring_sub_l"], tmp_path)
    _, top, layers = drawing.layers_present(path)
    tap = layers["tap"].bbox()
    assert (tap.width() / 1000, tap.height() / 1000) == pytest.approx((18.0, 32.0))


def test_well_ring_fills_its_box_with_n_well(tmp_path):
    path = guard_ring.build("guard_ring_well_m", *guard_ring.cells()["guard_ring_well_m"], tmp_path)
    layout, _, layers = drawing.layers_present(path)
    _, rings = declaration.read(path)
    outer = db.Region(db.DBox(*rings[0].outer).to_itype(layout.dbu))
    assert (outer - layers["nwell"]).is_empty()
    assert "psdm" not in layers


def test_ring_label_is_on_met1_of_the_top_cell(tmp_path):
    path = guard_ring.build("guard_ring_well_s", *guard_ring.cells()["guard_ring_well_s"], tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*kit.LAYERS["met1_label"])
    labels = [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert labels == ["VDD"]


# bad ring input

def test_least_box_is_drawn_and_one_step_less_is_refused(tmp_path):
    least = guard_ring.least_side()
    print(f"least enclosed side {least} um")
    assert guard_ring.build("ring_least", "substrate", least, least, tmp_path).is_file()
    smaller = draw.snap(least - 0.01)
    with pytest.raises(RingError, match="smaller than the least box"):
        guard_ring.build("ring_small", "substrate", smaller, least, tmp_path)
    with pytest.raises(RingError, match="smaller than the least box"):
        guard_ring.build("ring_small", "well", least, smaller, tmp_path)
    assert not (tmp_path / "ring_small.gds").exists()


@pytest.mark.parametrize("kind, width, height, message", [
    ("moat", 4.0, 4.0, "unknown ring type"),
    ("substrate", -4.0, 4.0, "positive size"),
    ("well", 4.0, 0.0, "positive size"),
])
def test_bad_ring_input_writes_nothing(tmp_path, kind, width, height, message):
    with pytest.raises(RingError, match=message):
        guard_ring.build("ring_bad", kind, width, height, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_box_off_the_grid_is_refused():
    with pytest.raises(RingError, match="5 nm grid"):
        guard_ring.make("substrate", 0.0, 0.0, 4.001, 4.0)


def test_ring_cli_refuses_an_unknown_cell(capsys):
    assert guard_ring.main(["--out", "unused", "guard_ring_nokit"]) == 2
    assert "unknown cell" in capsys.readouterr().err


# tap strips

def test_six_strip_cells_three_lengths_of_each_type():
    table = tap_strip.cells()
    assert len(table) == 6
    assert sorted({kind for kind, _ in table.values()}) == ["n", "p"]
    assert len({length for _, length in table.values()}) == 3


@pytest.mark.parametrize("name", list(tap_strip.cells()))
def test_strip_is_drawn_to_length_with_an_empty_declaration(tmp_path, name):
    kind, length = tap_strip.cells()[name]
    path = tap_strip.build(name, kind, length, tmp_path)
    _, top, layers = drawing.layers_present(path)
    tap = layers["tap"].bbox()
    assert tap.width() / 1000 == pytest.approx(length)
    assert declaration.read(path) == (name, [])
    if kind == "n":
        well = layers["nwell"].bbox()
        assert well.height() / 1000 >= kit.rule("nwell.1")
        assert "psdm" not in layers
    else:
        assert "nwell" not in layers and "nsdm" not in layers


@pytest.mark.parametrize("kind, length, message", [
    ("p", -2.0, "must be positive"),
    ("n", 0.0, "must be positive"),
    ("x", 2.0, "unknown strip type"),
    ("p", 2.001, "5 nm grid"),
    ("n", "2", "must be positive"),
])
def test_bad_strip_input_writes_nothing(tmp_path, kind, length, message):
    with pytest.raises(StripError, match=message):
        tap_strip.build("strip_bad", kind, length, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_least_strip_is_drawn_and_one_step_less_is_refused(tmp_path):
    least = tap_strip.least_length()
    assert tap_strip.build("strip_least", "p", least, tmp_path).is_file()
    with pytest.raises(StripError, match="under the least"):
        tap_strip.build("strip_short", "p", draw.snap(least - 0.005), tmp_path)
    assert not (tmp_path / "strip_short.gds").exists()


# the pair's ring

def test_pair_declares_its_ring_and_draws_it_as_a_child_cell(tmp_path):
    path = diff_pair.build(diff_pair.PairSize("pair_ring", 1.0, 0.5, 2), tmp_path)
    cell, rings = declaration.read(path)
    assert cell == "pair_ring"
    assert [(ring.kind, ring.net) for ring in rings] == [("substrate", "VSS")]
    layout = db.Layout()
    layout.read(str(path))
    children = {layout.cell(index).name for index in layout.top_cells()[0].each_child_cell()}
    assert "pair_ring_ring" in children
    lines, faults = check.check(path)
    print("\n".join(lines))
    assert faults == []
    # two fingers a side and a dummy at each end
    assert "6 gates" in lines[-1]
