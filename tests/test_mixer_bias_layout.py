"""Replica bias cell layout"""

import re
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from comseg import declaration, draw, kit
from comseg.blocks import mixer_bias
from comseg.blocks.mixer_bias import MIRROR, PAIR, SWITCH, BiasError
from comseg.checks import guard_ring as ring_check
from comseg.checks import hierarchy
from comseg.sizing import UNIT

from drawing import check_port_labels, own_texts

ROOT = hierarchy.ROOT
GDS = ROOT / "build" / "gds"
NETLIST = ROOT / "build" / "netlist" / "mixer_bias.spice"
PORTS = ("VDD", "VSS", "IREF", "VCM")
METALS = ("met1", "met2", "met3", "met4")
LAYER_NAMES = {key: name for name, key in kit.LAYERS.items()}
AREA = 1600.0

# metal and cut layers joined in order, for the connectivity test
STACK = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(mixer_bias.NAME)


def area(cell):
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height()


@pytest.fixture(scope="module")
def primitives():
    missing = [name for name in mixer_bias.PRIMITIVES if not (GDS / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout for {', '.join(missing)} in {GDS}; run make layouts first")
    return GDS


@pytest.fixture(scope="module")
def built(tmp_path_factory, primitives):
    folder = tmp_path_factory.mktemp("bias")
    print(f"building the bias cell into {folder}")
    gds, placements = mixer_bias.build_bias(primitives, folder)
    return gds, placements


@pytest.fixture(scope="module")
def bias(built):
    return read(built[0])


# the cell

def test_bias_places_the_netlist_instances_as_primitives(bias, built):
    layout, top = bias
    assert [cell.name for cell in layout.top_cells()] == [mixer_bias.NAME]
    placed = Counter()
    for instance in top.each_inst():
        placed[instance.cell.name] += instance.size()
    print("placed: " + ", ".join(f"{name} x {count}" for name, count in sorted(placed.items())))

    # compare with the netlist and the sizing's switch count
    found = hierarchy.instances(NETLIST.read_text(), mixer_bias.NAME)
    print("netlist: " + ", ".join(f"{name} ({cell})" for name, cell in found))
    expected = Counter({MIRROR: 1, PAIR: 1, SWITCH: UNIT.replica_copies})
    assert Counter(cell for _, cell in found) == expected
    assert placed == expected
    assert set(placed) <= hierarchy.primitive_cells()

    # match every placement to its netlist instance by name
    _, placements = built
    assert {placement.name: placement.cell for placement in placements} == dict(found)


def test_every_port_is_labelled_once_on_metal(bias):
    layout, top = bias
    check_port_labels(layout, top, PORTS, METALS)


def test_cell_fits_its_area(bias):
    _, top = bias
    width, height, size = area(top)
    print(f"{UNIT.replica_copies} switch cells: {width:.3f} x {height:.3f} um, {size:.1f} um2")
    assert size <= AREA


@pytest.mark.parametrize("copies", range(mixer_bias.LEAST_COPIES, mixer_bias.MOST_COPIES + 1))
def test_every_copy_count_fits_and_keeps_its_rings(tmp_path, primitives, copies):
    gds, placements = mixer_bias.build_bias(primitives, tmp_path, copies)
    _, top = read(gds)
    width, height, size = area(top)
    print(f"{copies} switch cells: {width:.3f} x {height:.3f} um, {size:.1f} um2")
    assert size < AREA
    assert sum(placement.cell == SWITCH for placement in placements) == copies

    # one declared ring for each placement, every one good and every gate inside one
    cell, rings = declaration.read(gds)
    assert cell == mixer_bias.NAME and len(rings) == copies + 2
    lines, faults = ring_check.check(gds)
    print("\n".join(lines + faults))
    assert faults == []


def test_hierarchy_check_passes(built, primitives):
    line = hierarchy.check_layout(built[0], mixer_bias.NAME, hierarchy.primitive_cells(), primitives)
    print(line)
    assert line.startswith(f"mixer_bias: {UNIT.replica_copies + 2} instances in the layout")


def probe(gds):
    """A function giving the cluster of metal under a point (um), over the flattened cell."""
    layout, top = read(gds)
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(draw.layer(layout, name), name) for name in STACK}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    def net(metal, x, y):
        found = extractor.probe_net(layers[metal], db.DPoint(x, y))
        assert found is not None, f"no {metal} at ({x}, {y})"
        return found.cluster_id

    return net


def test_metal_joins_the_chain_gates_and_vcm(built, bias):
    gds, placements = built
    net = probe(gds)
    loaded = mixer_bias.load_primitives(draw.new_layout(), GDS)
    places = {placement.name: placement for placement in placements}

    def pin(name, cell, port):
        box = mixer_bias.placed(places[name], loaded[cell].pin(port))
        return mixer_bias.centre(box)

    labels = {string: (LAYER_NAMES[key].removesuffix("_label"), point.x / 1000, point.y / 1000)
              for key, string, point in own_texts(bias[1])}
    ports = {port: net(*labels[port]) for port in PORTS}
    print(f"port clusters: {ports}")
    assert len(set(ports.values())) == len(PORTS)

    # RX, then each switch's source on the next one's drain, the last one's on VSS
    switches = [f"XRS{index}" for index in range(1, UNIT.replica_copies + 1)]
    nodes = [net("met1", *pin("XRP", PAIR, "S"))]
    for first, second in zip(switches, switches[1:]):
        source, drain = net("met1", *pin(first, SWITCH, "S")), net("met1", *pin(second, SWITCH, "D"))
        assert source == drain, f"{first} S and {second} D are apart"
        nodes.append(source)
    assert net("met1", *pin(switches[0], SWITCH, "D")) == nodes[0]
    assert net("met1", *pin(switches[-1], SWITCH, "S")) == ports["VSS"]
    print(f"chain clusters: {nodes}")
    assert len(set(nodes) | set(ports.values())) == len(nodes) + len(PORTS)

    # every gate on VDD, the pair's drains and gates and the mirror's output on VCM
    for name in switches:
        assert net("met1", *pin(name, SWITCH, "G")) == ports["VDD"], f"{name} gate"
    for port, metal in (("DA", "met2"), ("DB", "met3"), ("GA", "met1"), ("GB", "met2")):
        assert net(metal, *pin("XRP", PAIR, port)) == ports["VCM"], f"pair {port}"
    assert net("met3", *pin("XM", MIRROR, "OUT")) == ports["VCM"]
    assert net("met2", *pin("XM", MIRROR, "IN")) == ports["IREF"]


# refusals

@pytest.mark.parametrize("copies", [2, 7, 0, 4.5, True, "5"])
def test_copy_count_outside_the_range_is_refused(tmp_path, primitives, copies):
    with pytest.raises(BiasError) as caught:
        mixer_bias.build_bias(primitives, tmp_path, copies)
    print(f"refused: {caught.value}")
    assert not (tmp_path / "mixer_bias.gds").exists()


def test_command_refuses_seven_copies(tmp_path, primitives):
    command = [sys.executable, "-m", "comseg.blocks.mixer_bias", "--primitives", str(primitives),
               "--out", str(tmp_path), "--copies", "7"]
    print("running " + " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("mixer_bias: error: 7 replica switch cells; the bias cell places 3 to 6")
    assert not (tmp_path / "mixer_bias.gds").exists()


def test_missing_primitive_is_refused(tmp_path, primitives):
    for name in (MIRROR, SWITCH):
        gds = primitives / f"{name}.gds"
        shutil.copy(gds, tmp_path / gds.name)
        shutil.copy(declaration.path_for(gds), tmp_path / declaration.path_for(gds).name)
    missing = tmp_path / f"{PAIR}.gds"
    with pytest.raises(BiasError, match=re.escape(str(missing))) as caught:
        mixer_bias.build_bias(tmp_path, tmp_path / "out")
    print(f"refused: {caught.value}")
    assert not (tmp_path / "out").exists()


def test_stray_cell_fails_the_hierarchy_check(tmp_path, built, primitives):
    layout, top = read(built[0])
    stray = layout.create_cell("bias_patch")
    draw.rect(stray, "met1", 0.0, 0.0, 1.0, 1.0)
    top.insert(db.DCellInstArray(stray.cell_index(), db.DTrans(140.0, 0.0)))
    path = tmp_path / "mixer_bias.gds"
    draw.write(layout, path)
    with pytest.raises(hierarchy.HierarchyError) as caught:
        hierarchy.check_layout(path, mixer_bias.NAME, hierarchy.primitive_cells(), primitives)
    print(f"refused: {caught.value}")
    assert "mixer_bias places what is not a primitive: bias_patch (1)" in str(caught.value)
