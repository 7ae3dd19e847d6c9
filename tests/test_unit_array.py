"""Unit array tiler tests"""

import dataclasses

import klayout.db as db
import pytest

from comseg import declaration, draw, kit
from comseg.primitives import unit_array
from comseg.primitives.unit_array import ArrayError



def blank(layout, name="blank", width=18.0, height=32.0):
    cell = layout.create_cell(name)
    draw.rect(cell, "boundary", 0, 0, width, height)
    return cell


def tiled_box(ring):
    layout = draw.new_layout()
    unit = blank(layout)
    top = layout.create_cell("top")
    unit_array.tile(top, unit, 4, 4, ring=ring)
    return top.dbbox()


def test_blank_unit_tiled_four_by_four_is_72_by_128():
    box = tiled_box(ring=False)
    print(f"4 x 4 of 18 x 32 um: {box.width()} x {box.height()} um")
    assert (box.width(), box.height()) == (72.0, 128.0)


def test_blank_unit_tiled_with_dummy_ring_is_108_by_192():
    box = tiled_box(ring=True)
    print(f"4 x 4 of 18 x 32 um with the dummy ring: {box.width()} x {box.height()} um")
    assert (box.width(), box.height()) == (108.0, 192.0)


def prefix_misses(columns, rows):
    """Prefixes of two or more codes whose centroid lies more than half a pitch off the centre."""
    order = unit_array.centroid_order(columns, rows)
    middle = ((columns - 1) / 2, (rows - 1) / 2)
    misses = []
    for count in range(2, len(order) + 1):
        x = sum(site[0] for site in order[:count]) / count - middle[0]
        y = sum(site[1] for site in order[:count]) / count - middle[1]
        if abs(x) > 0.5 + 1e-9 or abs(y) > 0.5 + 1e-9:
            misses.append((count, round(x, 3), round(y, 3)))
    return misses


def test_every_prefix_of_the_four_by_four_order_is_centred():
    misses = prefix_misses(4, 4)
    print(f"4 x 4 prefixes off centre by more than half a pitch: {misses or 'none'}")
    assert misses == []


@pytest.mark.parametrize("columns, rows", [(2, 2), (8, 2), (3, 3), (5, 2)])
def test_other_grids_keep_their_prefixes_centred(columns, rows):
    assert prefix_misses(columns, rows) == []


def test_even_prefixes_sit_exactly_on_the_centre():
    order = unit_array.centroid_order(4, 4)
    for count in range(2, 17, 2):
        assert sum(site[0] for site in order[:count]) / count == pytest.approx(1.5)
        assert sum(site[1] for site in order[:count]) / count == pytest.approx(1.5)


def test_the_prefix_check_sees_an_order_off_centre():
    order = sorted(unit_array.centroid_order(4, 4))
    middle = 1.5
    first_two = sum(site[0] for site in order[:2]) / 2 - middle
    assert abs(first_two) > 0.5


@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 2), (4, 4), (8, 2), (3, 5)])
def test_order_names_every_site_once(columns, rows):
    order = unit_array.centroid_order(columns, rows)
    assert sorted(order) == sorted((column, row) for row in range(rows) for column in range(columns))


@pytest.mark.parametrize("order, message", [
    ([(0, 0), (1, 0), (0, 1)], "does not cover every site"),
    ([(0, 0), (1, 0), (0, 1), (0, 1)], "more than once"),
    ([(0, 0), (1, 0), (0, 1), (2, 1)], "outside"),
    ([(0, 0), (1, 0), (0, 1), (1, 1), (1, 1)], "more than once"),
    ([0, 1, 2, 3], "must be a list"),
    ([("a", 0), (1, 0), (0, 1), (1, 1)], "must be a list"),
])
def test_bad_order_is_refused_and_nothing_is_placed(order, message):
    layout = draw.new_layout()
    unit = blank(layout)
    top = layout.create_cell("top")
    with pytest.raises(ArrayError, match=message):
        unit_array.tile(top, unit, 2, 2, order=order)
    assert top.child_instances() == 0


def test_given_order_sets_the_codes():
    layout = draw.new_layout()
    unit = blank(layout)
    top = layout.create_cell("top")
    order = [(1, 1), (0, 0), (1, 0), (0, 1)]
    placements, _ = unit_array.tile(top, unit, 2, 2, order=order)
    assert [(p.code, p.column, p.row) for p in placements] == [
        (0, 1, 1), (1, 0, 0), (2, 1, 0), (3, 0, 1)]
    assert (placements[0].x, placements[0].y) == (18.0, 32.0)


@pytest.mark.parametrize("columns, rows", [(0, 2), (2, -1), (2.5, 2), (True, 2)])
def test_bad_grid_is_refused(columns, rows):
    with pytest.raises(ArrayError, match="whole number"):
        unit_array.centroid_order(columns, rows)


def test_dummy_of_another_outline_is_refused():
    layout = draw.new_layout()
    unit = blank(layout)
    dummy = blank(layout, "dummy", 18.0, 30.0)
    top = layout.create_cell("top")
    with pytest.raises(ArrayError, match="dummy cell dummy"):
        unit_array.tile(top, unit, 2, 2, dummy=dummy, ring=True)


def test_dummy_without_the_ring_is_refused():
    layout = draw.new_layout()
    unit = blank(layout)
    dummy = blank(layout, "dummy")
    with pytest.raises(ArrayError, match="without the dummy ring"):
        unit_array.tile(layout.create_cell("top"), unit, 2, 2, dummy=dummy)


def test_empty_unit_is_refused():
    layout = draw.new_layout()
    unit = layout.create_cell("empty")
    with pytest.raises(ArrayError, match="no outline"):
        unit_array.tile(layout.create_cell("top"), unit, 2, 2)


def test_outline_falls_back_to_the_bounding_box():
    layout = draw.new_layout()
    unit = layout.create_cell("plain")
    draw.rect(unit, "met1", 0, 0, 2.0, 3.0)
    top = layout.create_cell("top")
    unit_array.tile(top, unit, 3, 2)
    assert (top.dbbox().width(), top.dbbox().height()) == (6.0, 6.0)


def test_rings_move_with_their_units():
    layout = draw.new_layout()
    unit = blank(layout)
    ring = declaration.Ring("substrate", (1.0, 1.0, 17.0, 31.0), 0.29, "VSS")
    placements, rings = unit_array.tile(layout.create_cell("top"), unit, 2, 1, ring=True, rings=[ring])
    assert len(rings) == 2 + 10
    assert rings[0].box == (1.0 + placements[0].x, 1.0 + placements[0].y, 17.0 + placements[0].x,
                            31.0 + placements[0].y)


@pytest.mark.parametrize("change, message", [
    ({"columns": 0}, "whole number"),
    ({"finger_w": 0.4}, "under the kit's minimum"),
    ({"length": 0.502}, "5 nm grid"),
    ({"fingers": 3}, "two fingers"),
    ({"device": "nokit_nfet"}, "nokit_nfet"),
])
def test_bad_size_writes_no_gds(tmp_path, change, message):
    size = dataclasses.replace(unit_array.sizes()["unit_array_2x2"], **change)
    with pytest.raises((ArrayError, kit.KitError), match=message):
        unit_array.build(size, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cli_reports_bad_cell(capsys):
    assert unit_array.main(["--out", "/nonexistent", "unit_array_9x9"]) == 2
    assert "unknown cell unit_array_9x9" in capsys.readouterr().err


@pytest.fixture(scope="module")
def drawn_2x8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit_array")
    path, placements = unit_array.build(unit_array.sizes()["unit_array_2x8"], folder)
    return path, placements


def test_drawn_array_with_ring_has_every_unit_and_dummy(drawn_2x8):
    path, placements = drawn_2x8
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    counts = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        counts[name] = counts.get(name, 0) + 1
    print(f"instances: {counts}")
    assert counts == {"unit_array_2x8_unit": 16, "unit_array_2x8_dummy": 24}
    assert [p.code for p in placements] == list(range(16))

    poly = layout.layer(*kit.LAYERS["poly"])
    diff = layout.layer(*kit.LAYERS["diff"])
    gates = db.Region(top.begin_shapes_rec(poly)) & db.Region(top.begin_shapes_rec(diff))
    assert gates.merged().count() == 80


def test_drawn_array_labels_every_port(drawn_2x8):
    path, _ = drawn_2x8
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    texts = set()
    for shape in top.each_shape(layout.layer(*kit.LAYERS["met1_label"])):
        texts.add(shape.text.string)
    for shape in top.each_shape(layout.layer(*kit.LAYERS["met2_label"])):
        texts.add(shape.text.string)
    assert texts == set(unit_array.PORTS)


def test_drawn_array_declares_a_ring_for_every_site(drawn_2x8):
    path, _ = drawn_2x8
    name, rings = declaration.read(path)
    assert name == "unit_array_2x8"
    assert len(rings) == 40
    assert {ring.kind for ring in rings} == {"substrate"}


def test_neighbouring_rings_share_one_band(drawn_2x8):
    path, _ = drawn_2x8
    _, rings = declaration.read(path)
    boxes = sorted(ring.box for ring in rings)
    lower_left, above = boxes[0], boxes[1]
    assert above[1] - lower_left[3] == pytest.approx(rings[0].width)
    print(f"rings at {lower_left} and {above} share the band between them")


def test_drawn_four_by_four_returns_a_centred_code_order(tmp_path):
    size = unit_array.sizes()["unit_array_4x4"]
    path, placements = unit_array.build(size, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    box = unit_array.outline(layout.cell("unit_array_4x4_unit")).to_dtype(layout.dbu)
    centre_x = sum(p.x for p in placements) / len(placements)
    centre_y = sum(p.y for p in placements) / len(placements)
    misses = []
    for count in range(2, len(placements) + 1):
        x = sum(p.x for p in placements[:count]) / count - centre_x
        y = sum(p.y for p in placements[:count]) / count - centre_y
        if abs(x) > box.width() / 2 + 1e-6 or abs(y) > box.height() / 2 + 1e-6:
            misses.append((count, round(x, 3), round(y, 3)))
    print(f"pitch {box.width()} x {box.height()} um; prefixes off centre by more than half a pitch: "
          f"{misses or 'none'}")
    assert misses == []
    assert sorted((p.column, p.row) for p in placements) == sorted(
        (column, row) for row in range(4) for column in range(4))
