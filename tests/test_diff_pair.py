"""Differential pair generator"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from comseg import kit
from comseg.primitives import diff_pair
from comseg.primitives.diff_pair import PairError, PairSize
from comseg.sizing import PAIR_OPERATING_POINT, UNIT


def test_abba_order_with_end_dummies():
    assert diff_pair.slot_order(2) == ["D", "A", "B", "B", "A", "D"]
    assert diff_pair.slot_order(4) == ["D", "A", "B", "B", "A", "A", "B", "B", "A", "D"]


def test_strips_alternate_source_and_drain():
    nets = diff_pair.strip_nets(diff_pair.slot_order(4))
    assert nets == ["S", "DA", "S", "DB", "S", "DA", "S", "DB", "S", "DA", "S"]


def test_drain_strip_shared_by_both_sides_is_refused():
    with pytest.raises(PairError, match="would join"):
        diff_pair.strip_nets(["D", "A", "A", "B", "D"])


@pytest.mark.parametrize("fingers", [1, 3, 0, -2, 2.5])
def test_unbalanced_finger_count_is_refused(fingers):
    with pytest.raises(PairError, match="ABBA"):
        diff_pair.slot_order(fingers)


@pytest.mark.parametrize("size, message", [
    (PairSize("bad_odd", 4.0, 0.5, 3), "ABBA"),
    (PairSize("bad_narrow", 0.41, 0.5, 2), "under the kit's minimum"),
    (PairSize("bad_short", 4.0, 0.14, 2), "under the kit's minimum"),
    (PairSize("bad_grid", 4.001, 0.5, 2), "5 nm grid"),
    (PairSize("bad_kit", 4.0, 0.5, 2, device="nokit__nfet_01v8"), "unknown device"),
])
def test_bad_input_writes_no_gds(tmp_path, size, message):
    print(f"building {size.name}, expecting: {message}")
    with pytest.raises(PairError, match=message):
        diff_pair.build(size, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cli_reports_bad_cell(capsys):
    assert diff_pair.main(["--out", "unused", "diff_pair_nokit"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_just_past_minimum_width_is_drawn(tmp_path):
    width_min, _ = kit.device_limits(diff_pair.DEVICE)
    path = diff_pair.build(PairSize("pair_min", width_min, 0.5, 2), tmp_path)
    assert path.is_file()


def test_drawn_pair_has_every_port_label(tmp_path):
    path = diff_pair.build(PairSize("pair_test", 1.0, 0.5, 2), tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["pair_test"]
    labels = set()
    for name in ("met1_label", "met2_label", "met3_label"):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        for shape in top[0].shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(diff_pair.PORTS)


def test_drawn_pair_has_all_fingers(tmp_path):
    path = diff_pair.build(PairSize("pair_fingers", 1.0, 0.5, 4), tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    poly = layout.find_layer(*kit.LAYERS["poly"])
    diff = layout.find_layer(*kit.LAYERS["diff"])
    gates = db.Region(top.begin_shapes_rec(poly)) & db.Region(top.begin_shapes_rec(diff))
    assert gates.merged().count() == 10


def test_bench_runs_at_the_studied_operating_point():
    deck = (Path(__file__).parent.parent / "benches" / "diff_pair.sp").read_text()
    match = re.search(r"^\.param vdrain=([\d.]+) vcm=([\d.]+) itail=([\d.]+)m$", deck, re.MULTILINE)
    assert match, "the pair bench has no operating-point line"
    drain, vcm, tail = (float(value) for value in match.groups())
    point = PAIR_OPERATING_POINT["tt"]
    assert drain == pytest.approx(point["drain_v"], rel=0.01)
    assert vcm == pytest.approx(point["vcm_v"], rel=0.01)
    assert tail == pytest.approx(point["tail_ma"], rel=0.01)


def test_sizes_follow_the_unit():
    table = diff_pair.sizes()
    unit = table["diff_pair_u"]
    assert (unit.finger_w, unit.length, unit.fingers_per_side) == (
        UNIT.pair_finger_w, UNIT.pair_l, UNIT.pair_fingers_per_side)
    assert table["diff_pair_s"].finger_w * 2 == unit.finger_w
    assert table["diff_pair_l"].fingers_per_side == 2 * unit.fingers_per_side


def test_pair_at_the_least_length_is_refused_without_gds(tmp_path):
    # Magic puts every other gate contact below the diffusion at short lengths, where the
    # pair's wiring cannot reach it, so the generator must stop rather than leave gates open.
    size = PairSize("diff_pair_short", 4.0, 0.15, 2)
    with pytest.raises(PairError, match="gate pads"):
        diff_pair.build(size, tmp_path)
    assert list(tmp_path.iterdir()) == []
