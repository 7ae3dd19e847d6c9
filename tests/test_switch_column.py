"""Switch column generator and bench"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from comseg import declaration, kit
from comseg.checks import guard_ring as check
from comseg.primitives import switch_column
from comseg.primitives.switch_column import NFET, PFET, Column, ColumnError, Device
from comseg.sizing import UNIT

import spice

ROOT = Path(__file__).resolve().parents[1]
EDGE_LIMIT_PS = 150.0
WIRE_FF = 5.0
ENABLE_SETTLE_LIMIT_PS = 2000.0
ENABLE_WIRE_FF = 10.0
# the LO switch width that the first common-mode study chose
FIRST_SWITCH_W = 1.5


def one_high(width=1.0, length=0.15, model=NFET, body="VSS"):
    return Column("column_test", (Device("S", "G", "D", width, length, model),), body)


def stack(count, width=1.0, length=0.15, model=NFET, body="VSS", brought_out=()):
    nets = ["S"] + [f"N{index}" for index in range(1, count)] + ["D"]
    devices = tuple(Device(nets[index], f"G{index + 1}", nets[index + 1], width, length, model)
                    for index in range(count))
    return Column("column_test", devices, body, tuple(brought_out))


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = {}
    for name in ("met1_label", "met2_label"):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = name
    return layout, top, found


# sizes and schematics

def test_switch_is_the_least_width_whose_fifth_the_kit_draws():
    switch = switch_column.sizes()["switch_column_n1"].devices
    least = kit.device_limits(NFET)[0]
    assert len(switch) == 1
    assert switch[0].length == UNIT.switch_l
    assert switch[0].width / 5 >= least - 1e-9
    assert (switch[0].width - 0.005) / 5 < least


def test_sizes_and_their_ports():
    table = switch_column.sizes()
    assert list(table)[0] == "switch_column_n1"
    assert table["switch_column_n1"].ports == ("D", "G", "S", "VSS")
    assert table["switch_column_p2"].ports == ("D", "G1", "G2", "S", "VDD")
    assert table["switch_column_n2"].ports == ("D", "G1", "G2", "S", "N1", "VSS")
    assert table["switch_column_nc"].ports == ("D", "G", "S", "VSS")
    assert table["switch_column_nd"].ports == ("D", "G", "S", "VSS")
    assert table["switch_column_pi"].ports == ("D", "G", "S", "VDD")
    for name in ("switch_column_p2", "switch_column_pi"):
        assert {device.model for device in table[name].devices} == {PFET}


def test_cascode_follows_the_unit_sizing():
    cascode = switch_column.sizes()["switch_column_nc"].devices
    assert [(device.width, device.length, device.model) for device in cascode] == [
        (UNIT.cascode_w, UNIT.cascode_l, NFET)]


def test_enable_pull_up_is_the_least_pmos():
    pull_up = switch_column.sizes()["switch_column_pi"].devices
    assert len(pull_up) == 1
    assert (pull_up[0].width, pull_up[0].length) == kit.device_limits(PFET)


@pytest.mark.parametrize("name", list(switch_column.sizes()))
def test_schematic_matches_the_generator(name):
    column = switch_column.sizes()[name]
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    devices = re.findall(r"\{sky130_fd_pr/(\w+)\.sym\}.*?\{name=(\w+) L=([\d.]+) W=([\d.]+)", text)
    print(f"{name}: {devices}")
    assert sorted(devices, key=lambda found: found[1]) == [
        (device.model.split("__")[1], f"M{index}", f"{device.length:g}", f"{device.width:g}")
        for index, device in enumerate(column.devices, 1)]
    pins = re.findall(r"\{iopin\.sym\}.*\{name=p\d+ lab=(\w+)\}", text)
    assert tuple(pins) == column.ports


def test_bench_places_every_size_with_all_its_ports():
    deck = (ROOT / "benches" / "switch_column.sp").read_text()
    for name, column in switch_column.sizes().items():
        lines = [line.split() for line in deck.splitlines() if line.split()[-1:] == [name]]
        assert len(lines) == 1, f"the bench places {name} {len(lines)} times"
        assert len(lines[0]) - 2 == len(column.ports)


# bad input

@pytest.mark.parametrize("column, message", [
    (Column("column_test", (), "VSS"), "at least one device"),
    (stack(4), "at most 3"),
    (Column("column_test", (Device("S", "G1", "N1", 1.0, 0.15, NFET),
                            Device("N1", "G2", "D", 1.0, 0.15, PFET)), "VSS"), "mixed device types"),
    (Column("column_test", (Device("S", "G", "S", 1.0, 0.15),), "VSS"), "source and drain on one net"),
    (Column("column_test", (Device("VSS_SW", "LO", "X", 1.0, 0.15),
                            Device("AP", "VDD", "OUTP", 1.0, 0.15)), "VSS"), "would share one diffusion strip"),
    (stack(2, brought_out=("S",)), "not an intermediate node"),
    (stack(2, brought_out=("N7",)), "not an intermediate node"),
    (stack(1, brought_out=("D",)), "not an intermediate node"),
    (stack(2, brought_out=("N1", "N1")), "brought out twice"),
    (one_high(width=0.415), "under the kit's minimum"),
    (one_high(length=0.145), "under the kit's minimum"),
    (one_high(model=PFET, width=0.415), "under the kit's minimum"),
    (one_high(width=1.002), "5 nm grid"),
    (one_high(length=0.152), "5 nm grid"),
    (one_high(model="sky130_fd_pr__nfet_g5v0d10v5"), "unknown device"),
    (Column("column_test", (Device("S", "G1", "N1", 1.0, 0.15),
                            Device("N1", "G2", "D", 2.0, 0.15)), "VSS"), "differ in width or length"),
    (Column("column_test", (Device("S", "G1", "N1", 1.0, 0.15),
                            Device("N1", "G2", "D", 1.0, 0.3)), "VSS"), "differ in width or length"),
    (Column("column_test", (Device("S", "D", "D2", 1.0, 0.15),
                            Device("D2", "G", "D", 1.0, 0.15)), "VSS"), "more than one strip"),
    (Column("column_test", (Device("S", "G", "D", 1.0, 0.15),), "S"), "more than one strip"),
    (Column("column_test", (Device("S", "G1", "N1", 1.0, 0.15),
                            Device("N1", "G1", "D", 1.0, 0.15)), "VSS"), "more than one strip"),
    (Column("column_test", Device("S", "G", "D", 1.0, 0.15), "VSS"), "list of Device entries"),
    (Column("column_test", (("S", "G", "D", 1.0, 0.15),), "VSS"), "list of Device entries"),
    (one_high(width="1.0"), "not a number"),
    (one_high(length=float("nan")), "not a number"),
    (Column("column_test", (Device("S", "G", "D", 1.0, 0.15),), ""), "not a usable label"),
    (Column("column_test", (Device("S", "G 1", "D", 1.0, 0.15),), "VSS"), "not a usable label"),
])
def test_bad_column_writes_no_gds(tmp_path, column, message):
    print(f"expecting: {message}")
    with pytest.raises(ColumnError, match=message):
        switch_column.build(column, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_switch_and_cascode_in_one_column_name_both_nets(tmp_path):
    column = Column("column_test", (Device("VSS_SW", "LO", "X", 1.5, 0.15),
                                    Device("AP", "VDD", "OUTP", 8.0, 0.15)), "VSS")
    with pytest.raises(ColumnError) as caught:
        switch_column.validate(column)
    print(caught.value)
    assert "device 1 drain X" in str(caught.value) and "device 2 source AP" in str(caught.value)


def test_cli_reports_an_unknown_cell(capsys):
    assert switch_column.main(["--out", "unused", "switch_column_n9"]) == 2
    assert "unknown cell" in capsys.readouterr().err


# drawn columns

@pytest.mark.parametrize("model", [NFET, PFET])
def test_least_size_is_drawn(tmp_path, model):
    width_min, length_min = kit.device_limits(model)
    column = one_high(width_min, length_min, model, "VSS" if model == NFET else "VDD")
    path = switch_column.build(column, tmp_path)
    lines, faults = check.check(path)
    print("\n".join(lines + faults))
    assert faults == []


@pytest.mark.parametrize("length", [0.15, 0.5])
def test_three_high_column_has_three_gates_and_only_its_ports(tmp_path, length):
    column = stack(3, width=0.84, length=length, brought_out=("N2",))
    path = switch_column.build(column, tmp_path)
    layout, top, found = labels(path)
    poly = layout.find_layer(*kit.LAYERS["poly"])
    diff = layout.find_layer(*kit.LAYERS["diff"])
    gates = db.Region(top.begin_shapes_rec(poly)) & db.Region(top.begin_shapes_rec(diff))
    assert gates.merged().count() == 3
    assert db.Region(top.begin_shapes_rec(diff)).merged().count() == 1
    assert set(found) == set(column.ports) == {"D", "G1", "G2", "G3", "S", "N2", "VSS"}
    assert found["N2"] == "met2_label"
    lines, faults = check.check(path)
    print("\n".join(lines + faults))
    assert faults == []


@pytest.mark.parametrize("name, kind", [
    ("switch_column_n1", "substrate"), ("switch_column_p2", "well"), ("switch_column_n2", "substrate"),
    ("switch_column_nc", "substrate"), ("switch_column_nd", "substrate"), ("switch_column_pi", "well")])
def test_each_size_sits_in_a_declared_ring_of_its_type(tmp_path, name, kind):
    column = switch_column.sizes()[name]
    path = switch_column.build(column, tmp_path)
    cell, rings = declaration.read(path)
    assert cell == name
    assert [(ring.kind, ring.net) for ring in rings] == [(kind, column.body)]
    _, _, found = labels(path)
    assert set(found) == set(column.ports)
    lines, faults = check.check(path)
    print("\n".join(lines + faults))
    assert faults == []


def test_inner_node_left_internal_carries_no_label(tmp_path):
    path = switch_column.build(switch_column.sizes()["switch_column_p2"], tmp_path)
    _, _, found = labels(path)
    assert "N1" not in found


# simulations with the kit's models

def run_ngspice(folder, name, deck):
    log = spice.run(folder, f"{name}.sp", deck, timeout=120)
    values = {key: float(value) for key, value in re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", log, re.MULTILINE)}
    print(", ".join(f"{key} = {value:.4g}" for key, value in values.items()))
    return values


def corner_header(process, temperature):
    return f'.lib "{kit.spice_lib()}" {process}\n.temp {temperature}\nVDD vdd 0 1.8\n'


def bound(row):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [spec for spec in config["spec"] if spec["name"] == row]
    assert len(rows) == 1, f"signoff/primitives.toml has {len(rows)} rows named {row}"
    return rows[0]["max"]


def series(model, width, length, count, gate, source, drain, prefix):
    """Lines of count kit devices in series from source to drain, all gates on gate, body on its rail."""
    body = "0" if model == NFET else "vdd"
    nets = [source] + [f"{prefix}_m{index}" for index in range(1, count)] + [drain]
    return [f"X{prefix}{index} {nets[index + 1]} {gate} {nets[index]} {body} {model} W={width} L={length}"
            for index in range(count)]


@pytest.fixture(scope="module")
def extracted_ss_hot(tmp_path_factory):
    """The column bench on the extracted cells at ss_hot, run by signoff."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    missing = [name for name in switch_column.sizes() if not (ROOT / "build" / "gds" / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout for {', '.join(missing)}; run make layouts netlists first")
    out = tmp_path_factory.mktemp("column_sim")
    print("running signoff sim on the extracted columns at ss_hot")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "column", "--corner", "ss_hot",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)

    # a missed row also exits non-zero, so only the printed figures decide whether it ran
    figures = dict(re.findall(r"(ron_\w+_ohm)=([\d.]+)", result.stdout))
    if len(figures) != len(switch_column.sizes()):
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    print(figures)
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def bare_ss_hot(tmp_path_factory):
    """On-resistance of bare kit devices at ss_hot, 50 mV across, with a deck of its own."""
    table = switch_column.sizes()
    lines = [corner_header("ss", 125)]
    probes = []
    for name, cell, count in (("n1", "n1", 1), ("p2", "p2", 2), ("n2", "n2", 2), ("n2_one", "n2", 1),
                              ("nc", "nc", 1), ("nd", "nd", 1), ("pi", "pi", 1)):
        device = table[f"switch_column_{cell}"].devices[0]
        if device.model == NFET:
            lines += series(NFET, device.width, device.length, count, "vdd", "0", f"{name}_d", name)
            lines.append(f"V{name} {name}_d 0 0.05")
            probes.append(f"let {name} = 0.05 / (-i(v{name}))")
        else:
            lines += series(PFET, device.width, device.length, count, "0", "vdd", f"{name}_d", name)
            lines.append(f"V{name} {name}_d 0 1.75")
            probes.append(f"let {name} = 0.05 / i(v{name})")
        probes.append(f"echo {name} = $&{name}")
    deck = "\n".join(["* bare column devices at 50 mV", *lines, ".control", "set num_threads=1", "op",
                      *probes, ".endc", ".end", ""])
    return run_ngspice(tmp_path_factory.mktemp("bare"), "bare", deck)


@pytest.mark.parametrize("name", ["n1", "p2", "n2", "nc", "nd", "pi"])
def test_extracted_resistance_against_bare_devices(extracted_ss_hot, bare_ss_hot, name):
    extracted = extracted_ss_hot[f"ron_{name}_ohm"]
    bare = bare_ss_hot[name]
    ratio = extracted / bare
    print(f"{name}: extracted {extracted:.1f} ohm, bare kit devices {bare:.1f} ohm, ratio {ratio:.3f}")

    # the extracted cell adds its contacts and metal, and never loses resistance
    assert 1.0 <= ratio <= 1.5


def test_two_high_is_twice_one_device(extracted_ss_hot, bare_ss_hot):
    one = bare_ss_hot["n2_one"]
    print(f"one device {one:.1f} ohm, two in series {bare_ss_hot['n2']:.1f} ohm, "
          f"extracted column {extracted_ss_hot['ron_n2_ohm']:.1f} ohm")
    assert 1.9 <= bare_ss_hot["n2"] / one <= 2.3
    assert 1.9 <= extracted_ss_hot["ron_n2_ohm"] / one <= 2.3 * 1.5


def edge_deck(process, temperature, model, widths):
    """The column at several widths driving the LO switch gate and the wire allowance."""
    table = switch_column.sizes()
    length = table["switch_column_p2" if model == PFET else "switch_column_n2"].devices[0].length
    switch = table["switch_column_n1"].devices[0]
    lines = [f"* column edges into the LO switch gate at {process} {temperature} C",
             corner_header(process, temperature)]
    if model == PFET:
        lines.append("VIN in 0 pwl(0 1.8 1n 1.8 1.01n 0)")
    else:
        lines.append("VIN in 0 pwl(0 0 1n 0 1.01n 1.8)")
    resistances = []
    probes = []
    for index, width in enumerate(widths):
        out = f"o{index}"
        if model == PFET:

            # enable device at the supply, LO device at the output, off pull-down below
            lines += [f"XA{index} m{index} 0 vdd vdd {PFET} W={width} L={length}",
                      f"XB{index} {out} in m{index} vdd {PFET} W={width} L={length}",
                      f"XC{index} {out} in 0 0 {NFET} W={max(0.42, width / 2):.3f} L={length}",
                      f"XRA{index} rm{index} 0 vdd vdd {PFET} W={width} L={length}",
                      f"XRB{index} r{index} 0 rm{index} vdd {PFET} W={width} L={length}",
                      f"VR{index} r{index} 0 1.75"]
            resistances.append(f"let ron{index} = 0.05 / i(vr{index})")
            probes.append(f"meas tran edge{index} trig v({out}) val=0.18 rise=1 targ v({out}) val=1.62 rise=1")
        else:
            lines += [f"XA{index} m{index} vdd 0 0 {NFET} W={width} L={length}",
                      f"XB{index} {out} in m{index} 0 {NFET} W={width} L={length}",
                      f"XC{index} {out} in vdd vdd {PFET} W={2 * width:.3f} L={length}",
                      f"XRA{index} rm{index} vdd 0 0 {NFET} W={width} L={length}",
                      f"XRB{index} r{index} vdd rm{index} 0 {NFET} W={width} L={length}",
                      f"VR{index} r{index} 0 0.05"]
            resistances.append(f"let ron{index} = 0.05 / (-i(vr{index}))")
            probes.append(f"meas tran edge{index} trig v({out}) val=1.62 fall=1 targ v({out}) val=0.18 fall=1")
        lines += [f"XS{index} x {out} 0 0 {NFET} W={switch.width} L={switch.length}",
                  f"CW{index} {out} 0 {WIRE_FF}f"]
        resistances.append(f"echo ron{index} = $&ron{index}")
        probes += [f"let edge{index}_ps = 1e12 * edge{index}", f"echo edge{index}_ps = $&edge{index}_ps"]
    lines.append("VX x 0 0.3")
    return "\n".join([*lines, ".control", "set num_threads=1", "op", *resistances, "tran 1p 3n", *probes,
                      ".endc", ".end", ""])


@pytest.mark.parametrize("row, name, model, process, temperature", [
    ("column_p2_ron", "switch_column_p2", PFET, "ss", -40),
    ("column_n2_ron", "switch_column_n2", NFET, "ss", 125),
])
def test_edge_meets_its_limit_at_the_bound(tmp_path, row, name, model, process, temperature):
    chosen = switch_column.sizes()[name].devices[0].width
    least = kit.device_limits(model)[0]
    narrower = {max(least, round(chosen * factor / 0.005) * 0.005) for factor in (0.7, 0.55, 0.45, 0.35)}
    widths = [chosen] + sorted(narrower, reverse=True)
    values = run_ngspice(tmp_path, "edge", edge_deck(process, temperature, model, widths))
    points = sorted((values[f"ron{index}"], values[f"edge{index}_ps"]) for index in range(len(widths)))
    limit = bound(row)

    # the chosen size is well inside both the bound and the edge limit
    assert values["ron0"] < 0.8 * limit
    assert values["edge0_ps"] < 0.8 * EDGE_LIMIT_PS

    # the edge reaches 150 ps close to the bound, on the fast side
    below = max(point for point in points if point[0] <= limit)
    above = min(point for point in points if point[0] > limit)
    edge = below[1] + (above[1] - below[1]) * (limit - below[0]) / (above[0] - below[0])
    print(f"{name}: {edge:.1f} ps at the {limit} ohm bound")
    assert 140.0 <= edge <= EDGE_LIMIT_PS

    # report the resistance at which the edge reaches 150 ps
    slow = min(point for point in points if point[1] > EDGE_LIMIT_PS)
    fast = max(point for point in points if point[1] <= EDGE_LIMIT_PS)
    reach = fast[0] + (slow[0] - fast[0]) * (EDGE_LIMIT_PS - fast[1]) / (slow[1] - fast[1])
    print(f"{name}: the edge reaches {EDGE_LIMIT_PS} ps at {reach:.0f} ohm")
    assert limit <= reach


def corners():
    """Process and temperature of every corner in the locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    return {corner["name"]: (corner["process"], corner["temp"]) for corner in limits["corner"]}


def with_series(name, drain, gate, source, body, model, width, length, resistance):
    """One kit device, with the resistance split between its drain and source ends."""
    if resistance <= 0:
        return [f"X{name} {drain} {gate} {source} {body} {model} W={width} L={length}"]
    return [f"X{name} {name}_d {gate} {name}_s {body} {model} W={width} L={length}",
            f"R{name}_d {drain} {name}_d {resistance / 2:g}",
            f"R{name}_s {name}_s {source} {resistance / 2:g}"]


def resistance_probe(name, model, width, length, resistance):
    """Lines that read one device's resistance at 50 mV into NAME_ron, as the column bench does."""
    node = f"{name}_r"
    if model == NFET:
        lines = with_series(f"{name}r", node, "vdd", "0", "0", NFET, width, length, resistance)
        lines.append(f"V{name}r {node} 0 0.05")
        current = f"(-i(v{name}r))"
    else:
        lines = with_series(f"{name}r", node, "0", "vdd", "vdd", PFET, width, length, resistance)
        lines.append(f"V{name}r {node} 0 1.75")
        current = f"i(v{name}r)"
    return lines, [f"let {name}_ron = 0.05 / {current}", f"echo {name}_ron = $&{name}_ron"]


def measure(name, trigger, target):
    """Time in ps from trigger to target, each a (node, level, rise or fall) crossing."""
    (start, start_level, start_way), (end, end_level, end_way) = trigger, target
    return [f"meas tran {name} trig v({start}) val={start_level} {start_way}=1 "
            f"targ v({end}) val={end_level} {end_way}=1",
            f"let {name}_ps = 1e12 * {name}", f"echo {name}_ps = $&{name}_ps"]


def edges(name, node):
    return (measure(f"{name}_rise", (node, 0.18, "rise"), (node, 1.62, "rise"))
            + measure(f"{name}_fall", (node, 1.62, "fall"), (node, 0.18, "fall")))


def settling(name, enable, enable_b):
    """Time from EN's midpoint until EN_B is within 10 % of its final level, up and down."""
    return (measure(f"{name}_up", (enable, 0.9, "fall"), (enable_b, 1.62, "rise"))
            + measure(f"{name}_down", (enable, 0.9, "rise"), (enable_b, 0.18, "fall")))


def nor_lines(nor, out, lo_b, enable_b, lo_pull_down):
    """One NOR of kit devices into the LO switch gate and its wire, with the LO pull-down given."""
    table = switch_column.sizes()
    pull_up = table["switch_column_p2"].devices[0]
    pull_down = table["switch_column_nd"].devices[0]
    switch = table["switch_column_n1"].devices[0]
    inner = f"{nor}_m"
    return [f"X{nor}a {inner} {enable_b} vdd vdd {PFET} W={pull_up.width} L={pull_up.length}",
            f"X{nor}b {out} {lo_b} {inner} vdd {PFET} W={pull_up.width} L={pull_up.length}",
            *lo_pull_down,
            f"X{nor}e {out} {enable_b} 0 0 {NFET} W={pull_down.width} L={pull_down.length}",
            f"X{nor}s x {out} 0 0 {NFET} W={switch.width} L={switch.length}",
            f"C{nor}w {out} 0 {WIRE_FF}f"]


def nor_part(tag, points):
    """One enabled NOR for each (width, series resistance) of its LO pull-down, into the LO switch gate."""
    pull_down = switch_column.sizes()["switch_column_nd"].devices[0]
    lo_b = f"{tag}_in"
    lines = [f"V{tag} {lo_b} 0 pwl(0 1.8 1n 1.8 1.01n 0 3n 0 3.01n 1.8)"]
    reads = []
    probes = []
    for index, (width, resistance) in enumerate(points):
        name = f"{tag}{index}"
        out = f"{name}_o"

        # EN_B low on the supply-side device and on the second pull-down
        lines += nor_lines(name, out, lo_b, "0",
                           with_series(f"{name}c", out, lo_b, "0", "0", NFET, width, pull_down.length, resistance))
        probe, read = resistance_probe(name, NFET, width, pull_down.length, resistance)
        lines += probe
        reads += read
        probes += edges(name, out)
    return lines, reads, probes


def enable_part(tag, points):
    """One enable inverter into both NORs' EN_B inputs for each (width, series resistance) of its pull-up.

    EN falls at 1 ns, so EN_B rises through the pull-up, and rises at 5 ns, so EN_B falls through the
    drawn pull-down. The two NORs sit in opposite LO phases.
    """
    table = switch_column.sizes()
    pull_down = table["switch_column_nd"].devices[0]
    enable = table["switch_column_pi"].devices[0]
    en = f"{tag}_en"
    lines = [f"V{tag} {en} 0 pwl(0 1.8 1n 1.8 1.01n 0 5n 0 5.01n 1.8)"]
    reads = []
    probes = []
    for index, (width, resistance) in enumerate(points):
        name = f"{tag}{index}"
        enable_b = f"{name}_enb"
        lines += [*with_series(f"{name}p", enable_b, en, "vdd", "vdd", PFET, width, enable.length, resistance),
                  f"X{name}n {enable_b} {en} 0 0 {NFET} W={pull_down.width} L={pull_down.length}",
                  f"C{name}w {enable_b} 0 {ENABLE_WIRE_FF}f"]
        for phase, lo_b in enumerate(("0", "vdd")):
            nor = f"{name}_{phase}"
            out = f"{nor}_o"
            lines += nor_lines(nor, out, lo_b, enable_b,
                               [f"X{nor}c {out} {lo_b} 0 0 {NFET} W={pull_down.width} L={pull_down.length}"])
        probe, read = resistance_probe(name, PFET, width, enable.length, resistance)
        lines += probe
        reads += read
        probes += edges(name, enable_b) + settling(name, en, enable_b)
    return lines, reads, probes


def extracted_part(tag):
    """The enabled NOR and the enable inverter into both NORs, built from the extracted columns."""
    lo_b, out, en, enable_b = f"{tag}_in", f"{tag}_o", f"{tag}_en", f"{tag}_enb"
    lines = [f"V{tag}in {lo_b} 0 pwl(0 1.8 1n 1.8 1.01n 0 3n 0 3.01n 1.8)",
             f"X{tag}u {out} 0 {lo_b} vdd vdd switch_column_p2",
             f"X{tag}a {out} {lo_b} 0 0 switch_column_nd",
             f"X{tag}b {out} 0 0 0 switch_column_nd",
             f"X{tag}s x {out} 0 0 switch_column_n1",
             f"C{tag}w {out} 0 {WIRE_FF}f",
             f"V{tag}en {en} 0 pwl(0 1.8 1n 1.8 1.01n 0 5n 0 5.01n 1.8)",
             f"X{tag}p {enable_b} {en} vdd vdd switch_column_pi",
             f"X{tag}n {enable_b} {en} 0 0 switch_column_nd",
             f"C{tag}e {enable_b} 0 {ENABLE_WIRE_FF}f"]
    for phase, lo_b_level in enumerate(("0", "vdd")):
        nor = f"{tag}{phase}"
        lines += [f"X{nor}u {nor}_o {lo_b_level} {enable_b} vdd vdd switch_column_p2",
                  f"X{nor}a {nor}_o {lo_b_level} 0 0 switch_column_nd",
                  f"X{nor}b {nor}_o {enable_b} 0 0 switch_column_nd",
                  f"X{nor}s x {nor}_o 0 0 switch_column_n1",
                  f"C{nor}w {nor}_o 0 {WIRE_FF}f"]
    return lines, [], edges(tag, out) + settling(tag, en, enable_b)


def assemble(title, process, temperature, parts, includes=()):
    lines, reads, probes = [], [], []
    for part_lines, part_reads, part_probes in parts:
        lines += part_lines
        reads += part_reads
        probes += part_probes
    return "\n".join([f"* {title} at {process} {temperature} C", corner_header(process, temperature),
                      *includes, "VX x 0 0.3", *lines, ".control", "set num_threads=1", "op", *reads,
                      "tran 1p 8n", *probes, ".endc", ".end", ""])


def value_at(points, x):
    """Linear interpolation of y at x through points sorted by x."""
    below = max(point for point in points if point[0] <= x)
    above = min(point for point in points if point[0] > x)
    return below[1] + (above[1] - below[1]) * (x - below[0]) / (above[0] - below[0])


def where_reached(points, y):
    """The x at which y, rising with x, reaches the given value."""
    fast = max(point for point in points if point[1] <= y)
    slow = min(point for point in points if point[1] > y)
    return fast[0] + (slow[0] - fast[0]) * (y - fast[1]) / (slow[1] - fast[1])


@pytest.fixture(scope="module")
def extracted_cells(tmp_path_factory):
    """Netlists of the NOR and enable columns as signoff extracts them, wire resistance included."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    names = ["switch_column_n1", "switch_column_p2", "switch_column_nd", "switch_column_pi"]
    missing = [name for name in names if not (ROOT / "build" / "gds" / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout for {', '.join(missing)}; run make layouts netlists first")
    folder = tmp_path_factory.mktemp("extracted")
    print(f"running signoff extract on {', '.join(names)}")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *names, "-j", "1",
                             "--out", str(folder / "logs"), "--to", str(folder)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    paths = [folder / f"{name}.spice" for name in names]
    if result.returncode != 0 or not all(path.is_file() for path in paths):
        pytest.fail(f"signoff extract failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return paths


@pytest.fixture(scope="module")
def corner_edges(tmp_path_factory, extracted_cells):
    """NOR and EN_B edges at every corner, from kit devices of the drawn sizes and from the extracted columns."""
    table = switch_column.sizes()
    nor = [(table["switch_column_nd"].devices[0].width, 0)]
    enable = [(table["switch_column_pi"].devices[0].width, 0)]
    includes = [f'.include "{path}"' for path in extracted_cells]
    folder = tmp_path_factory.mktemp("corner_edges")
    values = {}
    for corner, (process, temperature) in corners().items():
        parts = [nor_part("nor", nor), enable_part("en", enable), extracted_part("ex")]
        values[corner] = run_ngspice(folder, f"edges_{corner}",
                                     assemble("NOR and EN_B edges", process, temperature, parts, includes))
    return values


def test_nor_fall_is_no_slower_than_its_rise(corner_edges):
    for corner, values in corner_edges.items():
        print(f"{corner}: rise {values['nor0_rise_ps']:.1f} ps, fall {values['nor0_fall_ps']:.1f} ps")
        assert values["nor0_fall_ps"] <= values["nor0_rise_ps"]
    assert max(values["nor0_fall_ps"] for values in corner_edges.values()) < 0.8 * EDGE_LIMIT_PS


def test_enable_settles_well_within_start_up(corner_edges):
    for corner, values in corner_edges.items():
        print(f"{corner}: EN_B rise {values['en0_rise_ps']:.0f} ps, settled {values['en0_up_ps']:.0f} ps after EN; "
              f"fall {values['en0_fall_ps']:.0f} ps, settled {values['en0_down_ps']:.0f} ps after EN")
        assert values["en0_up_ps"] < 0.8 * ENABLE_SETTLE_LIMIT_PS
        assert values["en0_down_ps"] < 0.8 * ENABLE_SETTLE_LIMIT_PS


def test_extracted_nor_and_enable_edges(corner_edges):
    for corner, values in corner_edges.items():
        print(f"{corner}: NOR rise {values['ex_rise_ps']:.0f} ps, fall {values['ex_fall_ps']:.0f} ps; "
              f"EN_B settled {values['ex_up_ps']:.0f} ps (rise) and {values['ex_down_ps']:.0f} ps (fall) after EN")
        assert values["ex_fall_ps"] <= values["ex_rise_ps"]
        assert values["ex_fall_ps"] <= EDGE_LIMIT_PS
        assert max(values["ex_up_ps"], values["ex_down_ps"]) < 0.8 * ENABLE_SETTLE_LIMIT_PS


def test_nor_pull_down_edge_meets_its_limit_at_the_bound(tmp_path):
    chosen = switch_column.sizes()["switch_column_nd"].devices[0].width
    least = kit.device_limits(NFET)[0]
    points = [(chosen, 0)] + [(least, resistance) for resistance in (0, 500, 1000, 1500, 2000, 2500)]
    values = run_ngspice(tmp_path, "nor_bound", assemble("NOR pull-down sweep", "ss", 125, [nor_part("nor", points)]))
    curve = sorted((values[f"nor{index}_ron"], values[f"nor{index}_fall_ps"]) for index in range(1, len(points)))
    limit = bound("column_nd_ron")

    # the chosen size is well inside both the bound and the edge limit
    assert values["nor0_ron"] < 0.8 * limit
    assert values["nor0_fall_ps"] < 0.8 * EDGE_LIMIT_PS

    # the least width with resistance in series reaches 150 ps close to the bound, on the fast side
    edge = value_at(curve, limit)
    print(f"switch_column_nd: {edge:.1f} ps at the {limit} ohm bound")
    assert 140.0 <= edge <= EDGE_LIMIT_PS
    reach = where_reached(curve, EDGE_LIMIT_PS)
    print(f"switch_column_nd: the fall reaches {EDGE_LIMIT_PS} ps at {reach:.0f} ohm")
    assert limit <= reach


def test_enable_pull_up_settles_within_its_limit_at_the_bound(tmp_path):
    chosen = switch_column.sizes()["switch_column_pi"].devices[0].width
    least = kit.device_limits(PFET)[0]
    points = [(chosen, 0)] + [(least, resistance) for resistance in (0, 10000, 20000, 30000, 35000, 40000, 45000)]
    values = run_ngspice(tmp_path, "enable_bound",
                         assemble("enable pull-up sweep", "ss", -40, [enable_part("en", points)]))
    curve = sorted((values[f"en{index}_ron"], values[f"en{index}_up_ps"]) for index in range(1, len(points)))
    limit = bound("column_pi_ron")

    # the chosen size is well inside both the bound and the settling limit
    assert values["en0_ron"] < 0.8 * limit
    assert values["en0_up_ps"] < 0.8 * ENABLE_SETTLE_LIMIT_PS

    # EN_B settles in 2 ns close to the bound, on the fast side
    settled = value_at(curve, limit)
    print(f"switch_column_pi: EN_B settles {settled:.0f} ps after EN at the {limit} ohm bound")
    assert 0.93 * ENABLE_SETTLE_LIMIT_PS <= settled <= ENABLE_SETTLE_LIMIT_PS
    reach = where_reached(curve, ENABLE_SETTLE_LIMIT_PS)
    print(f"switch_column_pi: settling reaches {ENABLE_SETTLE_LIMIT_PS:.0f} ps at {reach:.0f} ohm")
    assert limit <= reach


def test_switch_gate_charge_per_volt(tmp_path):
    switch = switch_column.sizes()["switch_column_n1"].devices[0]
    deck = "\n".join([
        "* LO switch gate charge per 1.8 V at ss_hot, drain and source at 0 V",
        corner_header("ss", 125),
        "VG g 0 pwl(0 0 1n 1.8)",
        f"X1 0 g 0 0 {NFET} W={switch.width} L={switch.length}",
        ".control", "set num_threads=1", "tran 1p 1n", "let charge = -integ(i(vg))",
        "meas tran total find charge at=1n", "let gate_ff = 1e15 * total / 1.8",
        "echo gate_ff = $&gate_ff", ".endc", ".end", ""])
    values = run_ngspice(tmp_path, "gate", deck)

    # the edge bounds were derived with this load; Cox W L alone is about 2.6 fF
    assert values["gate_ff"] == pytest.approx(2.64, rel=0.03)


def test_switch_meets_its_bound_at_ss_hot(extracted_ss_hot):
    print(f"extracted {extracted_ss_hot['ron_n1_ohm']} ohm, bound {bound('column_n1_ron')} ohm")
    assert extracted_ss_hot["ron_n1_ohm"] <= bound("column_n1_ron")


@pytest.fixture(scope="module")
def first_switch_ss_hot(tmp_path_factory):
    """The column bench at ss_hot with the LO switch at the first common-mode study's 1.5 um, in a scratch copy."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    names = list(switch_column.sizes())
    missing = [name for name in names if not (ROOT / "build" / "netlist" / f"{name}.spice").is_file()
               or not (ROOT / "build" / "gds" / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout or netlist for {', '.join(missing)}; run make layouts netlists first")
    project = tmp_path_factory.mktemp("first_switch")
    for folder in ("signoff", "benches"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (project / "build" / "gds").mkdir(parents=True)
    (project / "build" / "netlist").mkdir(parents=True)
    for name in names[1:]:
        for path in (ROOT / "build" / "gds").glob(f"{name}.*"):
            shutil.copy(path, project / "build" / "gds" / path.name)
        shutil.copy(ROOT / "build" / "netlist" / f"{name}.spice", project / "build" / "netlist")

    # redraw the switch at the first study's width and give its schematic the same width
    drawn = switch_column.sizes()["switch_column_n1"]
    first = Column(drawn.name, (Device("S", "G", "D", FIRST_SWITCH_W, UNIT.switch_l, NFET),), drawn.body)
    switch_column.build(first, project / "build" / "gds")
    netlist = (ROOT / "build" / "netlist" / "switch_column_n1.spice").read_text()
    width = f"W={drawn.devices[0].width:g} "
    assert width in netlist, f"the switch schematic has no {width.strip()}"
    (project / "build" / "netlist" / "switch_column_n1.spice").write_text(
        netlist.replace(width, f"W={FIRST_SWITCH_W:g} "))
    print(f"running signoff sim on a {FIRST_SWITCH_W} um switch at ss_hot in {project}")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "column", "--corner", "ss_hot"],
                            cwd=project, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"(ron_\w+_ohm)=([\d.]+)", result.stdout))
    if "ron_n1_ohm" not in figures:
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(figures["ron_n1_ohm"])


@pytest.mark.xfail(strict=True, reason="Magic's extraction puts about 190 ohm of contact and metal resistance in "
                   "series with the first study's 1.5 um / 0.15 um switch, ten times the 18.5 ohm that the unit's "
                   "margin left for it; the unit now uses the 2.1 um switch, whose fifth is also a legal device (U1)")
def test_first_study_switch_meets_the_bound_at_ss_hot(first_switch_ss_hot):
    print(f"1.5 um switch extracted {first_switch_ss_hot} ohm, bound {bound('column_n1_ron')} ohm")
    assert first_switch_ss_hot <= bound("column_n1_ron")
