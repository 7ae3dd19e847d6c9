"""Power-mixer unit layout"""

import os
import re
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from comseg import declaration, draw, kit, symbols
from comseg.blocks import mixer_unit
from comseg.blocks.mixer_unit import FLOORPLAN, Router, UnitError
from comseg.checks import hierarchy

from drawing import check_port_labels, own_texts

ROOT = hierarchy.ROOT
GDS = ROOT / "build" / "gds"
FAULT = ROOT / "tests" / "faults" / "unit_bare_diffusion.patch"
PORTS = ("VDD", "VSS", "LOP_B", "LON_B", "EN", "BBP", "BBN", "OUTP", "OUTN")
INSTANCES = ("XEP", "XEN", "XNPU", "XNPL", "XNPE", "XNNU", "XNNL", "XNNE",
             "XS1", "XS2", "XP1", "XP2", "XC1", "XC2")
METALS = ("met1", "met2", "met3", "met4")
SYMBOL = re.compile(r"^C \{(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)", re.MULTILINE)
NEEDED = sorted({placement.cell for placement in FLOORPLAN} | {mixer_unit.RING})


def copy_primitives(folder, without=None):
    """A folder with the GDS and ring declaration of every primitive that the unit needs."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in NEEDED:
        if name == without:
            continue
        gds = GDS / f"{name}.gds"
        shutil.copy(gds, folder / gds.name)
        shutil.copy(declaration.path_for(gds), folder / declaration.path_for(gds).name)
    return folder


def generate(primitive_dir, out_dir):
    """Run the unit's generator as a command and return the finished process."""
    command = [sys.executable, "-m", "comseg.blocks.mixer_unit", "--primitives", str(primitive_dir),
               "--out", str(out_dir)]
    print("running " + " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    return result


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


@pytest.fixture(scope="module")
def primitives():
    missing = [name for name in NEEDED if not (GDS / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout for {', '.join(missing)} in {GDS}; run make layouts first")
    return GDS


@pytest.fixture(scope="module")
def built(tmp_path_factory, primitives):
    folder = tmp_path_factory.mktemp("unit")
    print(f"building the unit into {folder}")
    assert mixer_unit.main(["--primitives", str(primitives), "--out", str(folder)]) == 0
    return folder


@pytest.fixture(scope="module")
def unit(built):
    return read(built / "mixer_unit.gds", "mixer_unit")


@pytest.fixture(scope="module")
def tile(built):
    return read(built / "mixer_unit_2x2.gds", "mixer_unit_2x2")


# the unit

def test_every_port_is_labelled_once_on_its_own_metal(unit):
    layout, top = unit
    assert [cell.name for cell in layout.top_cells()] == ["mixer_unit"]
    check_port_labels(layout, top, PORTS, METALS)


def test_boundary_is_centred_and_the_cell_fits_its_area(unit):
    layout, top = unit
    boundary = [shape.dbbox() for shape in top.shapes(draw.layer(layout, "boundary")).each()]
    box = top.dbbox()
    print(f"boundary {boundary}, cell {box.width():.3f} x {box.height():.3f} um, "
          f"{box.width() * box.height():.2f} um2")
    assert len(boundary) == 1
    assert boundary[0].center() == db.DPoint(0, 0)
    assert (boundary[0].width(), boundary[0].height()) == pytest.approx((17.71, 31.71), abs=1e-9)
    assert box.width() <= 18.25 + 1e-9 and box.height() <= 32.25 + 1e-9
    assert box.width() * box.height() <= 589


def test_ring_declaration_holds_the_unit_ring_and_one_per_primitive(built, primitives):
    cell, rings = declaration.read(built / "mixer_unit.gds")
    print(f"{cell} declares {len(rings)} rings")
    assert cell == "mixer_unit" and len(rings) == 15
    _, (own,) = declaration.read(primitives / f"{mixer_unit.RING}.gds")
    assert rings[0] == own
    for ring, placement in zip(rings[1:], FLOORPLAN):
        _, (placed,) = declaration.read(primitives / f"{placement.cell}.gds")
        assert (ring.kind, ring.width, ring.net) == (placed.kind, placed.width, placed.net), placement.name

    # mirror XEN's ring about the y axis (MY), then move it to (-3.74, -2.71)
    _, (column,) = declaration.read(primitives / "switch_column_nd.gds")
    x1, y1, x2, y2 = column.box
    expected = (-x2 - 3.74, y1 - 2.71, -x1 - 3.74, y2 - 2.71)
    ring = rings[1 + [placement.name for placement in FLOORPLAN].index("XEN")]
    print(f"XEN: switch_column_nd declares {column.box}, the unit {ring.box}, expected {expected}")
    assert expected == pytest.approx((-5.24, -3.11, -2.97, -0.79), abs=1e-9)
    assert ring.box == pytest.approx(expected, abs=1e-9)
    assert (ring.kind, ring.net) == ("substrate", "VSS")


def test_unit_places_the_schematic_instances_as_primitives(unit):
    _, top = unit
    placed = Counter()
    for instance in top.each_inst():
        placed[instance.cell.name] += instance.size()
    print("placed: " + ", ".join(f"{name} x {count}" for name, count in sorted(placed.items())))
    assert sum(placed.values()) == 15
    assert set(placed) <= hierarchy.primitive_cells()
    assert placed == Counter(placement.cell for placement in FLOORPLAN) + Counter([mixer_unit.RING])

    # match every placement to its schematic instance and symbol
    text = (ROOT / "xschem" / "mixer_unit.sch").read_text()
    schematic = {name: cell for cell, name in SYMBOL.findall(text) if cell not in ("lab_pin", "iopin")}
    print(f"schematic instances: {schematic}")
    assert sorted(schematic) == sorted(INSTANCES)
    assert {placement.name: placement.cell for placement in FLOORPLAN} == schematic


# refusals

def test_missing_primitive_is_refused(tmp_path, primitives):
    folder = copy_primitives(tmp_path / "gds", without="switch_column_pi")
    missing = folder / "switch_column_pi.gds"
    with pytest.raises(UnitError, match=re.escape(str(missing))) as caught:
        mixer_unit.build_unit(folder, tmp_path / "out")
    print(f"refused: {caught.value}")

    result = generate(folder, tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr.startswith("mixer_unit: error:") and str(missing) in result.stderr
    assert not (tmp_path / "out" / "mixer_unit.gds").exists()


def test_primitive_without_its_cell_is_refused(tmp_path, primitives):
    folder = copy_primitives(tmp_path / "gds")
    layout, cell = read(folder / "switch_column_nd.gds", "switch_column_nd")
    cell.name = "switch_column_nx"
    layout.write(str(folder / "switch_column_nd.gds"))
    with pytest.raises(UnitError, match="switch_column_nd.gds holds no cell switch_column_nd$") as caught:
        mixer_unit.build_unit(folder, tmp_path / "out")
    print(f"refused: {caught.value}")


def blank_router():
    # return the layout too, which owns the cell
    layout = draw.new_layout()
    return layout, Router(layout.create_cell("scratch"))


@pytest.mark.parametrize("start, end", [((0.0, 0.0), (1.0, 1.0)), ((0.0, 0.0), (0.5, 2.0))])
def test_bent_wire_is_refused(start, end):
    layout, router = blank_router()
    with pytest.raises(UnitError, match="is not straight") as caught:
        router.wire("met3", *start, *end, 0.3)
    print(f"refused: {caught.value}")
    assert router.cell.bbox().empty() and layout.cells() == 1


@pytest.mark.parametrize("bottom, top", [("met3", "met1"), ("met2", "met2")])
def test_stack_that_does_not_go_up_is_refused(bottom, top):
    layout, router = blank_router()
    with pytest.raises(UnitError, match=f"no via stack from {bottom} up to {top}") as caught:
        router.stack(0.0, 0.0, bottom, top)
    print(f"refused: {caught.value}")
    assert router.cell.bbox().empty() and layout.cells() == 1


@pytest.mark.parametrize("port", ["GP", "X1", "outp"])
def test_tile_net_of_an_unknown_port_is_refused(port):
    with pytest.raises(UnitError, match=f"no net for the unit port {port}$"):
        mixer_unit.tile_net(port, 0, 0)


def test_tile_nets_follow_the_column_or_the_unit():
    for port in ("VDD", "BBP", "BBN", "OUTP", "OUTN"):
        assert [mixer_unit.tile_net(port, column, 0) for column in (0, 1)] == [f"{port}_0", f"{port}_1"]
        assert [mixer_unit.tile_net(port, column, 1) for column in (0, 1)] == [None, None]
    for port in ("LOP_B", "LON_B", "EN"):
        names = [mixer_unit.tile_net(port, column, row) for column in (0, 1) for row in (0, 1)]
        print(f"{port}: {names}")
        assert names == [f"{port}_00", f"{port}_01", f"{port}_10", f"{port}_11"]


# the 2 x 2 tile

def test_tile_places_four_unlabelled_units(tile):
    layout, top = tile
    assert [cell.name for cell in layout.top_cells()] == ["mixer_unit_2x2"]
    placed = [(instance.cell.name, instance.size()) for instance in top.each_inst()]
    print(f"tile instances: {placed}")
    assert placed == [("mixer_unit", 1)] * 4
    assert own_texts(layout.cell("mixer_unit")) == []


def test_tile_labels_are_the_ports_of_its_schematic(tile):
    _, top = tile
    labels = Counter(string for _, string, _ in own_texts(top))
    ports = symbols.ports(ROOT / "xschem" / "mixer_unit_2x2.sch")
    print(f"tile labels: {sorted(labels)}")
    assert len(ports) == 23
    assert labels == Counter(ports)


# planted fault

def test_bare_diffusion_in_the_unit_fails_the_hierarchy_check(tmp_path, built, primitives):
    allowed = hierarchy.primitive_cells()
    print(hierarchy.check_layout(built / "mixer_unit.gds", "mixer_unit", allowed, primitives))

    # patch a copy of the package, then build the unit from it
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "comseg", copy / "comseg", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {FAULT.name} in {copy}")
    applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(FAULT)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0

    environment = dict(os.environ, PYTHONPATH=str(copy))
    command = [sys.executable, "-m", "comseg.blocks.mixer_unit", "--primitives", str(primitives),
               "--out", str(tmp_path / "out")]
    result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    with pytest.raises(hierarchy.HierarchyError) as caught:
        hierarchy.check_layout(tmp_path / "out" / "mixer_unit.gds", "mixer_unit", allowed, primitives)
    print(f"refused: {caught.value}")
    assert "mixer_unit draws diff (65/20) at its own level" in str(caught.value)


UNBALANCED = ROOT / "tests" / "faults" / "unbalanced_pair.patch"


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .subckt {cell}"
    return match.group(0)


def device_widths(text):
    """Width W of each device of a pair subcircuit, by device name."""
    widths = {}
    for name, width in re.findall(r"^X(M\w+) .*?\bW=([\d.]+)", text, re.MULTILINE):
        widths[name] = float(width)
    return widths


def test_unbalanced_pair_patch_puts_a_pair_of_its_own_on_xp1_alone(tmp_path, primitives):
    patch_text = UNBALANCED.read_text()
    assert patch_text.startswith("Deliberate test bug")

    # patch a copy of the package, the schematics and the Makefile
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "comseg", copy / "comseg", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    print(f"applying {UNBALANCED.name} in {copy}")
    applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(UNBALANCED)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0

    # netlist the patched unit
    xschemrc = kit.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc),
               "--tcl", f"set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :{copy / 'xschem'}",
               "-o", str(tmp_path), "-N", "mixer_unit.spice", str(copy / "xschem" / "mixer_unit.sch")]
    print("netlisting the patched unit")
    subprocess.run(command, cwd=copy, check=True, capture_output=True, timeout=120, stdin=subprocess.DEVNULL)
    text = (tmp_path / "mixer_unit.spice").read_text()
    assert "IS MISSING" not in text
    assert re.search(r"^XP1 .* diff_pair_u_a1$", text, re.MULTILINE)
    assert re.search(r"^XP2 .* diff_pair_u$", text, re.MULTILINE)

    # one finger fewer on side A, kept as a third dummy; side B as in diff_pair_u
    short = device_widths(subcircuit(text, "diff_pair_u_a1"))
    whole = device_widths(subcircuit(text, "diff_pair_u"))
    print(f"device widths: diff_pair_u_a1 {short}, diff_pair_u {whole}")
    assert (short["MA"], whole["MA"]) == (8.0, 16.0)
    assert short["MB"] == whole["MB"] == 16.0
    assert sum(width for name, width in short.items() if name.startswith("MD")) == 24.0

    # draw the short pair from the patched generator, then the unit beside the built primitives
    gds = copy_primitives(tmp_path / "gds")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    for command in ([sys.executable, "-m", "comseg.primitives.diff_pair", "--out", str(gds), "diff_pair_u_a1"],
                    [sys.executable, "-m", "comseg.blocks.mixer_unit", "--primitives", str(gds),
                     "--out", str(tmp_path / "out")]):
        print("running " + " ".join(command[1:]))
        result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True,
                                timeout=180, stdin=subprocess.DEVNULL)
        print(result.stdout, result.stderr)
        assert result.returncode == 0

    # the unit holds two different pair cells, the short one at XP1's place
    layout, top = read(tmp_path / "out" / "mixer_unit.gds", "mixer_unit")
    places = {placement.name: placement for placement in FLOORPLAN}
    pairs = {}
    for placed in top.each_inst():
        if placed.cell.name.startswith("diff_pair"):
            origin = placed.dcplx_trans.disp
            pairs[placed.cell.name] = (round(origin.x, 3), round(origin.y, 3))
    print(f"pair cells placed: {pairs}")
    assert pairs == {"diff_pair_u_a1": (places["XP1"].x, places["XP1"].y),
                     "diff_pair_u": (places["XP2"].x, places["XP2"].y)}

    # same devices drawn, wired apart on met1, where one side-A gate goes to the ring
    def flat(name, layer):
        return db.Region(layout.cell(name).begin_shapes_rec(draw.layer(layout, layer))).merged()

    for layer in ("diff", "poly"):
        assert (flat("diff_pair_u_a1", layer) ^ flat("diff_pair_u", layer)).is_empty(), layer
    assert not (flat("diff_pair_u_a1", "met1") ^ flat("diff_pair_u", "met1")).is_empty()
