"""Hierarchy check of a block layout"""

import re
import shutil

import klayout.db as db
import pytest

from comseg import draw, kit
from comseg.checks import hierarchy

ROOT = hierarchy.ROOT
GDS = ROOT / "build" / "gds"
COLUMN = "switch_column_nd"
RING = "guard_ring_sub_s"
NETLIST = f".subckt mixer_unit A B VSS\nXS1 A B VSS VSS {COLUMN}\nXR1 VSS {RING}\n.ends\n"
SUMMARY = ("mixer_unit: {} in the layout, all primitive cells equal to their own layouts, "
           "no device layer at its own level")


@pytest.fixture(scope="module")
def allowed():
    missing = [name for name in (COLUMN, RING) if not (GDS / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout for {', '.join(missing)}; run make layouts first")
    return hierarchy.primitive_cells()


def block(names=(COLUMN, RING), top="mixer_unit"):
    """A layout holding the primitives read from their own GDS and a top cell placing each once."""
    layout = draw.new_layout()
    for name in names:
        layout.read(str(GDS / f"{name}.gds"))
    cell = layout.create_cell(top)
    for index, name in enumerate(names):
        cell.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans(index * 20000, -30000)))
    return layout, cell


def write(layout, path):
    layout.write(str(path))
    return path


def check(path, allowed, primitive_dir=GDS):
    summary = hierarchy.check_layout(path, "mixer_unit", allowed, primitive_dir)
    print(summary)
    return summary


def refused(path, allowed, message, primitive_dir=GDS):
    with pytest.raises(hierarchy.HierarchyError, match=message) as caught:
        hierarchy.check_layout(path, "mixer_unit", allowed, primitive_dir)
    print(f"refused: {caught.value}")
    return str(caught.value)


def first_shape(cell, name):
    """The first polygon or box on a layer of the cell's own shapes."""
    for shape in cell.shapes(draw.layer(cell.layout(), name)).each():
        if not shape.is_text():
            return shape
    raise AssertionError(f"{cell.name} draws no {name}")


# blocks that pass

def test_primitives_with_metal_and_labels_pass(tmp_path, allowed):
    layout, top = block()
    for name in ("li", "met1", "met2", "met3"):
        draw.rect(top, name, 0.0, 0.0, 4.0, 1.0)
    for name in ("mcon", "via1", "via2"):
        draw.rect(top, name, 0.5, 0.3, 0.8, 0.6)
    draw.rect(top, "boundary", -5.0, -40.0, 45.0, 5.0)
    draw.label(top, "met1_label", "OUTP", 1.0, 0.5)
    draw.label(top, "met2_label", "VDD", 2.0, 0.5)
    assert check(write(layout, tmp_path / "mixer_unit.gds"), allowed) == SUMMARY.format("2 instances")


def test_every_member_of_an_array_is_counted(tmp_path, allowed):
    layout, top = block([COLUMN])
    top.insert(db.CellInstArray(layout.cell(COLUMN).cell_index(), db.Trans(0, 20000),
                                db.Vector(20000, 0), db.Vector(0, 40000), 3, 2))
    assert check(write(layout, tmp_path / "mixer_unit.gds"), allowed) == SUMMARY.format("7 instances")


@pytest.mark.parametrize("order", [(COLUMN, RING), (RING, COLUMN)])
def test_order_of_instances_does_not_matter(tmp_path, allowed, order):
    layout, _ = block(order)
    assert check(write(layout, tmp_path / "mixer_unit.gds"), allowed) == SUMMARY.format("2 instances")


@pytest.mark.parametrize("rotation, mirror", [(1, False), (2, True), (3, False)])
def test_rotated_and_mirrored_primitives_pass(tmp_path, allowed, rotation, mirror):
    layout, top = block([RING])
    top.insert(db.CellInstArray(layout.cell(RING).cell_index(),
                                db.Trans(rotation, mirror, 30000, 0)))
    assert check(write(layout, tmp_path / "mixer_unit.gds"), allowed) == SUMMARY.format("2 instances")


# device layers at the block's level

def test_diffusion_at_block_level_fails(tmp_path, allowed):
    layout, top = block()
    draw.rect(top, "diff", 1.0, 2.0, 3.0, 2.5)
    message = refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
                      re.escape("mixer_unit draws diff (65/20) at its own level"))
    assert "first at (1.000, 2.000, 3.000, 2.500) um" in message


@pytest.mark.parametrize("name", sorted(hierarchy.DEVICE_LAYERS))
def test_each_device_layer_at_block_level_fails(tmp_path, allowed, name):
    number, datatype = hierarchy.DEVICE_LAYERS[name]
    layout, top = block([COLUMN])
    top.shapes(layout.layer(number, datatype)).insert(db.Box(0, 0, 500, 500))
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
            re.escape(f"draws {name} ({number}/{datatype}) at its own level (1 shape"))


def test_label_on_a_device_layer_fails(tmp_path, allowed):
    layout, top = block([COLUMN])
    top.shapes(layout.layer(66, 83)).insert(db.Text("sky130_fd_pr__nfet_01v8_lvt", db.Trans(0, 0)))
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed, re.escape("draws poly_model (66/83)"))


def test_every_device_layer_is_read_by_the_kit_lvs_rules():
    deck = (kit.pdk_root() / "libs.tech/klayout/lvs/sky130.lvs").read_text()
    inputs = {name: (int(number), int(datatype)) for name, number, datatype in re.findall(
        r"^\s*(\w+)\s*=\s*(?:polygons|input|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", deck, re.MULTILINE)}
    print(f"{len(hierarchy.DEVICE_LAYERS)} device layers, {len(inputs)} inputs in the LVS rules")
    for name, key in hierarchy.DEVICE_LAYERS.items():
        assert inputs.get(name) == key, f"{name} {key} is not read so by the kit's LVS rules"
        assert kit.LAYERS.get(name, key) == key
    for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "met1_label", "boundary"):
        assert kit.LAYERS[name] not in hierarchy.DEVICE_KEYS


# instances

def test_cell_that_is_not_a_primitive_fails(tmp_path, allowed):
    layout, top = block([COLUMN])
    stranger = layout.create_cell("level_shifter")
    draw.rect(stranger, "met1", 0.0, 0.0, 1.0, 1.0)
    top.insert(db.CellInstArray(stranger.cell_index(), db.Trans()))
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
            re.escape("mixer_unit places what is not a primitive: level_shifter (1)"))


def test_subcell_of_a_primitive_placed_alone_fails(tmp_path, allowed):
    layout, top = block([COLUMN])
    top.insert(db.CellInstArray(layout.cell(f"{COLUMN}_nfet").cell_index(), db.Trans(0, 50000)))
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed, re.escape(f"{COLUMN}_nfet (1)"))


def test_block_without_instances_fails(tmp_path, allowed):
    layout = draw.new_layout()
    top = layout.create_cell("mixer_unit")
    draw.rect(top, "met1", 0.0, 0.0, 1.0, 1.0)
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed, "mixer_unit holds no instance")


def test_magnified_primitive_fails(tmp_path, allowed):
    layout, top = block([RING])
    top.insert(db.CellInstArray(layout.cell(RING).cell_index(), db.ICplxTrans(2.0, 0, False, 0, 0)))
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed, f"places {RING} with the transformation")


# primitives edited in place

def add_shape(layout):
    draw.rect(layout.cell(COLUMN), "met1", 0.0, 0.0, 0.5, 0.5)
    return "met1 (68/20)"


def remove_shape(layout):
    cell = layout.cell(f"{COLUMN}_nfet")
    cell.shapes(draw.layer(layout, "poly")).erase(first_shape(cell, "poly"))
    return "poly (66/20)"


def move_shape(layout):
    shape = first_shape(layout.cell(f"{COLUMN}_nfet"), "diff")
    shape.box = shape.box.moved(int(round(draw.GRID / draw.DBU)), 0)
    return "diff (65/20)"


def rename_label(layout):
    cell = layout.cell(COLUMN)
    for shape in cell.shapes(draw.layer(layout, "met1_label")).each():
        shape.text_string = "XX"
        break
    return "met1_label (68/5), label"


@pytest.mark.parametrize("edit", [add_shape, remove_shape, move_shape, rename_label])
def test_edited_primitive_fails(tmp_path, allowed, edit):
    layout, _ = block()
    where = edit(layout)
    message = refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
                      re.escape(f"{COLUMN} differs from its own layout on {where}"))
    assert RING not in message


def test_shapes_split_differently_pass(tmp_path, allowed):
    # an equal union of polygons is the same geometry
    layout, _ = block([COLUMN])
    cell = layout.cell(COLUMN)
    shape = first_shape(cell, "met1")
    box = shape.box
    middle = (box.left + box.right) // 2
    cell.shapes(shape.layer).erase(shape)
    cell.shapes(draw.layer(layout, "met1")).insert(db.Box(box.left, box.bottom, middle, box.top))
    cell.shapes(draw.layer(layout, "met1")).insert(db.Box(middle, box.bottom, box.right, box.top))
    assert check(write(layout, tmp_path / "mixer_unit.gds"), allowed) == SUMMARY.format("1 instance")


# inputs that cannot be read

def test_missing_gds_fails(tmp_path, allowed):
    refused(tmp_path / "mixer_unit.gds", allowed, "mixer_unit.gds does not exist")


def test_garbled_gds_fails(tmp_path, allowed):
    path = tmp_path / "mixer_unit.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    refused(path, allowed, "cannot be read as GDS")


def test_wrong_top_cell_fails(tmp_path, allowed):
    layout, _ = block(top="mixer_cell")
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
            "has the top cell mixer_cell, expected mixer_unit")


def test_two_top_cells_fail(tmp_path, allowed):
    layout, _ = block()
    draw.rect(layout.create_cell("spare"), "met1", 0.0, 0.0, 1.0, 1.0)
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
            re.escape("has 2 top cells (mixer_unit, spare), expected mixer_unit alone"))


def test_empty_gds_fails(tmp_path, allowed):
    refused(write(draw.new_layout(), tmp_path / "mixer_unit.gds"), allowed, "holds no cell")


def test_missing_primitive_gds_fails(tmp_path, allowed):
    layout, _ = block()
    folder = tmp_path / "primitives"
    folder.mkdir()
    shutil.copy(GDS / f"{COLUMN}.gds", folder)
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed,
            re.escape(f"the layout of primitive {RING}: {folder / RING}.gds does not exist"), folder)


def test_primitive_gds_of_another_cell_fails(tmp_path, allowed):
    layout, _ = block([COLUMN])
    folder = tmp_path / "primitives"
    folder.mkdir()
    shutil.copy(GDS / f"{RING}.gds", folder / f"{COLUMN}.gds")
    refused(write(layout, tmp_path / "mixer_unit.gds"), allowed, f"holds no cell {COLUMN}", folder)


# command line

def run(capsys, *arguments):
    code = hierarchy.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def test_command_line_without_layout(tmp_path, capsys):
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(NETLIST)
    code, out, err = run(capsys, netlist, "mixer_unit")
    assert (code, out, err) == (0, "mixer_unit: 2 instances in the netlist, all of primitive cells\n", "")


def test_command_line_with_layout(tmp_path, capsys, allowed):
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(NETLIST)
    layout, _ = block()
    path = write(layout, tmp_path / "mixer_unit.gds")
    code, out, err = run(capsys, netlist, "mixer_unit", "--layout", path, "--primitives", GDS)
    assert code == 0 and not err
    assert out.splitlines() == ["mixer_unit: 2 instances in the netlist, all of primitive cells",
                                SUMMARY.format("2 instances")]


def test_command_line_takes_primitives_from_the_layout_folder(tmp_path, capsys, allowed):
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(NETLIST)
    for name in (COLUMN, RING):
        shutil.copy(GDS / f"{name}.gds", tmp_path)
    layout, _ = block()
    code, out, _ = run(capsys, netlist, "mixer_unit", "--layout", write(layout, tmp_path / "mixer_unit.gds"))
    assert code == 0
    assert out.splitlines()[-1] == SUMMARY.format("2 instances")

    (tmp_path / f"{RING}.gds").unlink()
    code, _, err = run(capsys, netlist, "mixer_unit", "--layout", tmp_path / "mixer_unit.gds")
    assert code == 1
    assert err.startswith(f"hierarchy: error: the layout of primitive {RING}:")


def test_command_line_fails_on_a_bad_layout(tmp_path, capsys, allowed):
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(NETLIST)
    layout, top = block()
    draw.rect(top, "diff", 0.0, 0.0, 1.0, 1.0)
    path = write(layout, tmp_path / "mixer_unit.gds")
    code, out, err = run(capsys, netlist, "mixer_unit", "--layout", path, "--primitives", GDS)
    assert code == 1
    assert "in the netlist" in out
    assert err.startswith("hierarchy: error: mixer_unit draws diff (65/20) at its own level")

    code, _, err = run(capsys, netlist, "mixer_unit", "--layout", tmp_path / "absent.gds")
    assert code == 1
    assert err.startswith("hierarchy: error: the layout of mixer_unit:") and "does not exist" in err


def test_command_line_fails_on_a_bad_netlist(tmp_path, capsys, allowed):
    layout, _ = block()
    path = write(layout, tmp_path / "mixer_unit.gds")
    netlist = tmp_path / "mixer_unit.spice"
    netlist.write_text(NETLIST.replace(RING, "mixer_bias"))
    code, out, err = run(capsys, netlist, "mixer_unit", "--layout", path, "--primitives", GDS)
    assert (code, out) == (1, "")
    assert "XR1 (mixer_bias)" in err


def test_primitives_without_layout_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        hierarchy.main([str(tmp_path / "mixer_unit.spice"), "mixer_unit", "--primitives", str(GDS)])
    assert caught.value.code == 2
    assert "--primitives needs --layout" in capsys.readouterr().err
