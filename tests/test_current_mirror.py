"""Current mirror generator and bench"""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import comseg.studies.common_mode.netlists
from benches import current_mirror as bench
from comseg import declaration, draw, kit
from comseg.checks import guard_ring as ring_check
from comseg.primitives import current_mirror
from comseg.primitives.current_mirror import MirrorError, MirrorSize
from comseg.sizing import PAIR_OPERATING_POINT, PMOS_MIRROR_FINGER_W, PMOS_MIRROR_L, UNIT
from comseg.studies import common_mode

ROOT = Path(__file__).resolve().parent.parent
ORDERS = {"current_mirror_1": "ABBA", "current_mirror_4": "BBABB", "current_mirror_8": "BBBBABBBB",
          "current_mirror_p8": "BBBBABBBB"}
NMOS_SIZES = ["current_mirror_1", "current_mirror_4", "current_mirror_8"]


def labels_of(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert len(top) == 1
    found = set()
    for name in ("met1_label", "met2_label", "met3_label"):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        for shape in top[0].shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return top[0].name, found


def gate_count(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    poly = layout.find_layer(*kit.LAYERS["poly"])
    diff = layout.find_layer(*kit.LAYERS["diff"])
    gates = db.Region(top.begin_shapes_rec(poly)) & db.Region(top.begin_shapes_rec(diff))
    return gates.merged().count()


# placement

@pytest.mark.parametrize("name", list(ORDERS))
def test_sizes_are_placed_in_the_expected_order(name):
    size = current_mirror.sizes()[name]
    order = current_mirror.unit_order(size.ratio, size.reference_units)
    assert "".join(order) == ORDERS[name]


@pytest.mark.parametrize("ratio, reference", [(1, 2), (4, 1), (8, 1), (2, 1), (1, 4), (3, 2), (6, 2), (8, 2)])
def test_order_is_a_palindrome_with_common_centroid(ratio, reference):
    order = current_mirror.unit_order(ratio, reference)
    print(f"1:{ratio} with {reference} reference units: {''.join(order)}")
    assert order == order[::-1]
    assert order.count("A") == reference
    assert order.count("B") == ratio * reference
    centre = (len(order) - 1) / 2
    for device in "AB":
        positions = [index for index, slot in enumerate(order) if slot == device]
        assert sum(positions) / len(positions) == pytest.approx(centre)


def test_slots_have_one_dummy_at_each_end():
    slots = current_mirror.slot_order(4, 1)
    assert slots == ["D", "B", "B", "B", "B", "A", "A", "B", "B", "B", "B", "D"]


def test_strips_put_dummies_and_sources_on_vss():
    nets = current_mirror.strip_nets(current_mirror.slot_order(4, 1))
    assert nets == ["VSS", "VSS", "OUT", "VSS", "OUT", "VSS", "IN", "VSS", "OUT", "VSS", "OUT", "VSS", "VSS"]


def test_pmos_strips_put_dummies_and_sources_on_vdd():
    size = current_mirror.sizes()["current_mirror_p8"]
    nets = current_mirror.strip_nets(current_mirror.slot_order(size.ratio, size.reference_units), size.rail)
    assert size.rail == "VDD"
    assert nets[:2] == nets[-2:] == ["VDD", "VDD"]
    assert nets[1::2] == ["VDD"] * 10
    assert nets[2:-2:2] == ["OUT"] * 4 + ["IN"] + ["OUT"] * 4


@pytest.mark.parametrize("name", list(ORDERS))
def test_drain_strips_never_join_in_and_out(name):
    size = current_mirror.sizes()[name]
    slots = current_mirror.slot_order(size.ratio, size.reference_units)
    nets = current_mirror.strip_nets(slots, size.rail)
    for index, net in enumerate(nets):
        if net == size.rail:
            continue
        assert {slots[index - 1], slots[index]} == {"IN": {"A"}, "OUT": {"B"}}[net]
    assert nets.count("IN") == size.reference_units
    assert nets.count("OUT") == size.output_units


@pytest.mark.parametrize("slots", [
    ["D", "A", "B", "D"],
    ["D", "D", "A", "A", "D"],
    ["D", "A", "A", "B", "A", "D"],
])
def test_drain_strip_across_two_devices_is_refused(slots):
    with pytest.raises(MirrorError, match="would join"):
        current_mirror.strip_nets(slots)


@pytest.mark.parametrize("ratio, reference, message", [
    (3, 1, "both odd"),
    (1, 1, "both odd"),
    (5, 3, "both odd"),
    (0, 2, "whole number"),
    (-4, 1, "whole number"),
    (2.5, 2, "whole number"),
    (4, 0, "whole number"),
    (4, 1.5, "whole number"),
    (True, 2, "whole number"),
    ("8", 1, "whole number"),
    (float("nan"), 2, "whole number"),
    (float("inf"), 2, "whole number"),
])
def test_ratio_without_common_centroid_is_refused(ratio, reference, message):
    with pytest.raises(MirrorError, match=message):
        current_mirror.unit_order(ratio, reference)


# drawing

@pytest.mark.parametrize("size, message", [
    (MirrorSize("bad_ratio", 2.0, 8.0, 3, 1), "both odd"),
    (MirrorSize("bad_fraction", 2.0, 8.0, 2.5, 2), "whole number"),
    (MirrorSize("bad_narrow", 0.41, 8.0, 4, 1), "under the kit's minimum"),
    (MirrorSize("bad_short", 2.0, 0.14, 4, 1), "under the kit's minimum"),
    (MirrorSize("bad_width_grid", 2.001, 8.0, 4, 1), "5 nm grid"),
    (MirrorSize("bad_length_grid", 2.0, 8.002, 4, 1), "5 nm grid"),
    (MirrorSize("bad_kit", 2.0, 8.0, 4, 1, device="nokit__nfet_01v8"), "unknown device"),
    (MirrorSize("bad_pmos_narrow", 0.41, 5.5, 8, 1, device=current_mirror.PMOS_DEVICE), "under the kit's minimum"),
    (MirrorSize("bad_pmos_ratio", 6.0, 5.5, 3, 1, device=current_mirror.PMOS_DEVICE), "both odd"),
    (MirrorSize("bad_missing", None, 8.0, 4, 1), "not a number"),
    (MirrorSize("bad_nan", 2.0, float("nan"), 4, 1), "not a number"),
    (MirrorSize("bad_text", "2", 8.0, 4, 1), "not a number"),
])
def test_bad_input_writes_no_gds(tmp_path, size, message):
    print(f"building {size.name}, expecting: {message}")
    with pytest.raises(MirrorError, match=message):
        current_mirror.build(size, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cli_reports_bad_cell(capsys):
    assert current_mirror.main(["--out", "unused", "current_mirror_3"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_just_past_minimum_width_is_drawn(tmp_path):
    width_min, _ = kit.device_limits(current_mirror.DEVICE)
    path = current_mirror.build(MirrorSize("mirror_min", width_min, 0.5, 1, 2), tmp_path)
    assert path.is_file()
    assert gate_count(path) == 10


def test_minimum_length_is_refused_without_gds(tmp_path):
    _, length_min = kit.device_limits(current_mirror.DEVICE)
    with pytest.raises(MirrorError, match="joins the gates"):
        current_mirror.build(MirrorSize("mirror_short", 2.0, length_min, 1, 2), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    paths = {}
    for name, size in current_mirror.sizes().items():
        print(f"drawing {name}")
        paths[name] = current_mirror.build(size, folder)
    return paths


@pytest.mark.parametrize("name", list(ORDERS))
def test_drawn_mirror_has_every_port_label(drawn, name):
    size = current_mirror.sizes()[name]
    cell, found = labels_of(drawn[name])
    assert cell == name
    assert found == set(size.ports)
    if name in NMOS_SIZES:
        assert size.ports == current_mirror.PORTS


@pytest.mark.parametrize("name, kind, net", [
    ("current_mirror_8", "substrate", "VSS"),
    ("current_mirror_p8", "well", "VDD"),
])
def test_drawn_mirror_declares_a_ring_of_its_type(drawn, name, kind, net):
    cell, rings = declaration.read(drawn[name])
    assert cell == name
    assert [(ring.kind, ring.net) for ring in rings] == [(kind, net)]
    lines, faults = ring_check.check(drawn[name])
    print("\n".join(lines))
    assert faults == []
    assert lines[-1] == "1 declared ring, 20 gates"


def test_pmos_mirror_lies_in_its_well(drawn):
    layout = db.Layout()
    layout.read(str(drawn["current_mirror_p8"]))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["diff"])))
    well = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["nwell"]))).merged()
    assert well.count() == 1
    assert (diff - well).is_empty()


@pytest.mark.parametrize("name", list(ORDERS))
def test_drawn_mirror_has_every_gate(drawn, name):
    size = current_mirror.sizes()[name]
    assert gate_count(drawn[name]) == 2 * (size.reference_units + size.output_units) + 2


# sizes and schematics

def test_sizes_follow_the_unit():
    table = current_mirror.sizes()
    assert list(table) == list(ORDERS)
    for name in NMOS_SIZES:
        assert (table[name].finger_w, table[name].length, table[name].device) == (
            UNIT.mirror_finger_w, UNIT.mirror_l, current_mirror.DEVICE)
    eight = table["current_mirror_8"]
    assert eight.ratio == UNIT.mirror_ratio
    assert current_mirror.input_ua(eight) * eight.ratio == pytest.approx(UNIT.replica_ua)
    assert [current_mirror.input_ua(table[name]) for name in NMOS_SIZES] == [20.0, 10.0, 10.0]


def test_pmos_size_is_the_bias_cell_mirror():
    size = current_mirror.sizes()["current_mirror_p8"]
    assert (size.finger_w, size.length, size.device) == (
        PMOS_MIRROR_FINGER_W, PMOS_MIRROR_L, current_mirror.PMOS_DEVICE)
    assert (size.ratio, size.reference_units, size.ports) == (8, 1, ("IN", "OUT", "VDD"))
    assert current_mirror.input_ua(size) == 10.0
    assert current_mirror.input_ua(size) * size.ratio == pytest.approx(80.0)


@pytest.mark.parametrize("name", list(ORDERS))
def test_schematic_holds_the_drawn_fingers(name):
    size = current_mirror.sizes()[name]
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    devices = re.findall(r"\{name=(M\w+)(?:\[(\d+):0\])? L=([\d.]+) W=([\d.]+) nf=1 mult=1 ", text)
    fingers = {device: (int(top) + 1 if top else 1, float(length), float(width))
               for device, top, length, width in devices}
    geometry = (size.length, size.finger_w)
    model = size.device.split("__")[1]
    assert set(re.findall(r" model=(\w+) ", text)) == {model}
    assert fingers == {
        "MA": (2 * size.reference_units, *geometry),
        "MB": (2 * size.output_units, *geometry),
        "MDL": (1, *geometry),
        "MDR": (1, *geometry),
    }


# bench

def test_bench_holds_out_at_the_corner_vcm():
    for corner, point in PAIR_OPERATING_POINT.items():
        assert bench.output_voltage(corner) == point["vcm_v"]
    with pytest.raises(bench.BenchError, match="no operating point"):
        bench.output_voltage("sf_hot")


def test_bench_holds_out_at_a_given_vcm():
    assert bench.output_voltage("ss_hot", "1.35") == 1.35
    assert bench.output_voltage("tt", "1e-3") == 0.001
    with pytest.raises(bench.BenchError, match="no operating point"):
        bench.output_voltage("sf_hot", "1.0")


@pytest.mark.parametrize("text, message", [
    ("0", "not a positive number"),
    ("-1e-3", "not a positive number"),
    ("nan", "not a positive number"),
    ("inf", "not a positive number"),
    ("", "not a number"),
    ("1.8V", "not a number"),
])
def test_bench_refuses_a_voltage_that_is_not_positive(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.volts("SIGNOFF_VDD", text)


def test_pmos_deck_sinks_the_input_from_vdd():
    size = current_mirror.sizes()["current_mirror_p8"]
    text = bench.deck(size, "header.spice", "cells.spice", 1.251, 1.8)
    print(text)
    for line in ("VDD vdd 0 1.8", "IIN in 0 10.0u", "VOUT out 0 1.251",
                 "X1 in out vdd current_mirror_p8", "let iout = i(vout)"):
        assert line in text.splitlines()
    assert "vss" not in text
    with pytest.raises(bench.BenchError, match="needs the supply"):
        bench.deck(size, "header.spice", "cells.spice", 1.251)


def test_nmos_deck_feeds_the_input_from_ground():
    size = current_mirror.sizes()["current_mirror_8"]
    text = bench.deck(size, "header.spice", "cells.spice", 1.053)
    for line in ("VSS vss 0 0", "IIN 0 in 10.0u", "X1 in out vss current_mirror_8", "let iout = -i(vout)"):
        assert line in text.splitlines()
    assert "vdd" not in text.lower()


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["current_mirror_8"]) == 1
    assert "not set" in capsys.readouterr().err
    assert bench.main(["current_mirror_3"]) == 2


def test_pmos_bench_without_the_supply_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["current_mirror_p8"]) == 1
    assert "SIGNOFF_VDD not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "0")
    assert bench.main(["current_mirror_p8"]) == 1
    assert "not a positive number" in capsys.readouterr().err


def test_bench_fails_on_an_unknown_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "fs_hot")
    assert bench.main(["current_mirror_8"]) == 1
    assert "no operating point" in capsys.readouterr().err


@pytest.mark.parametrize("name, figure", [("current_mirror_8", "error_8_pct"), ("current_mirror_p8", "error_p8_pct")])
def test_error_sign_follows_the_output_current(name, figure):
    size = current_mirror.sizes()[name]
    assert bench.figure_name(size) == figure
    assert bench.ratio_error_pct(size, {"iin": 1e-5, "iout": 8.08e-5}) == pytest.approx(1.0)
    assert bench.ratio_error_pct(size, {"iin": 1e-5, "iout": 7.92e-5}) == pytest.approx(-1.0)


def test_configuration_names_the_printed_figures():
    text = (ROOT / "signoff" / "primitives.toml").read_text()
    for name in ORDERS:
        size = current_mirror.sizes()[name]
        bench_name = name.replace("current_mirror", "mirror")
        assert f'command = "python3 -m benches.current_mirror {name}"' in text
        assert text.count(f'figure = "{bench_name}.{bench.figure_name(size)}"') == 2


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """Typical transistor models without mismatch, included file by file.

    The kit's combined library reads every section of its file, which takes about 7 s a run, so
    only the files that an nfet_01v8 needs are included.
    """
    path = tmp_path_factory.mktemp("header") / "tt.spice"
    combined = (common_mode.pdk_root() / common_mode.KIT_LIBRARY).parent
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "corners/tt.spice"):
        lines.append(f".include {combined / name}")
    path.write_text("\n".join(lines + [".temp 27", ""]))
    return path


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Netlist the three schematics with the kit's xschemrc, as the Makefile does."""
    folder = tmp_path_factory.mktemp("netlist")
    xschem = common_mode.require_tool("xschem")
    rcfile = common_mode.pdk_root() / common_mode.netlists.XSCHEMRC
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    paths = {}
    for name in ORDERS:
        print(f"netlisting {name}")
        subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                        "--tcl", "set lvs_netlist 1; set top_subckt 1",
                        "-o", str(folder), "-N", f"{name}.spice", str(ROOT / "xschem" / f"{name}.sch")],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
        paths[name] = folder / f"{name}.spice"
        assert paths[name].is_file(), f"xschem wrote no netlist for {name}"
    return paths


@pytest.mark.parametrize("name", list(ORDERS))
def test_netlist_ports_and_devices_match_the_layout(netlists, name):
    size = current_mirror.sizes()[name]
    text = netlists[name].read_text()
    subckt = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert subckt, f"no .subckt {name} line"
    assert tuple(subckt.group(1).split()) == size.ports
    devices = re.findall(rf"^X\S+ .* {size.device} ", text, re.MULTILINE)
    print(f"{name}: ports {subckt.group(1)}, {len(devices)} {size.device}")
    assert len(devices) == 2 * (size.reference_units + size.output_units) + 2
    bench_line = next(line for line in bench.deck(size, "h", "n", 1.0, 1.8).splitlines() if line.startswith("X1 "))
    assert tuple(bench_line.split()[1:-1]) == tuple(port.lower() for port in size.ports)


def test_bench_fails_on_a_missing_netlist(tmp_path, header):
    size = current_mirror.sizes()["current_mirror_8"]
    with pytest.raises(bench.BenchError, match="ngspice (exited|reported)"):
        bench.simulate(size, header, tmp_path / "missing.spice", 1.053, tmp_path / "run")


GOOD_LOG = "iin = 1.0e-05\niout = 8.01e-05\nvin = 9.7e-01\n"


@pytest.mark.parametrize("log, message", [
    ("iin = 1.0e-05\niout = 8.01e-05\n", "expected iin, iout and vin"),
    ("", "expected iin, iout and vin"),
    (GOOD_LOG.replace("8.01e-05", "8.0x1e-05"), "not a number"),
    (GOOD_LOG.replace("8.01e-05", "nan"), "cannot give a ratio"),
    (GOOD_LOG.replace("1.0e-05", "0"), "cannot give a ratio"),
    (GOOD_LOG + "iout = 8.02e-05\n", "twice"),
    ("Error: no such vector iout\n" + GOOD_LOG, "reported an error"),
])
def test_garbled_log_is_an_error(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_log(log, "run.log")


def test_good_log_is_read():
    assert bench.read_log(GOOD_LOG, "run.log") == {"iin": 1.0e-05, "iout": 8.01e-05, "vin": 0.97}


def test_pmos_log_is_read():
    log = "iin = 1.000000000000e-05\niout = 7.955000000000e-05\nvin = 3.990000000000e-01\n"
    values = bench.read_log(log, "run.log")
    assert values == {"iin": 1.0e-05, "iout": 7.955e-05, "vin": 0.399}
    size = current_mirror.sizes()["current_mirror_p8"]
    assert bench.ratio_error_pct(size, values) == pytest.approx(-0.5625)


def test_eight_times_the_input_on_the_schematic(tmp_path, header, netlists):
    size = current_mirror.sizes()["current_mirror_8"]
    values = bench.simulate(size, header, netlists["current_mirror_8"], bench.output_voltage("tt"), tmp_path)
    gain = values["iout"] / values["iin"]
    print(f"1:8 at tt: {values['iin'] * 1e6:.3f} uA in, {values['iout'] * 1e6:.3f} uA out, gain {gain:.4f}")
    assert values["iin"] == pytest.approx(10e-6)
    assert 7.6 < gain < 8.4


def test_pmos_mirror_pushes_eight_times_the_input(tmp_path, header, netlists):
    size = current_mirror.sizes()["current_mirror_p8"]
    values = bench.simulate(size, header, netlists["current_mirror_p8"], bench.output_voltage("tt"), tmp_path, 1.8)
    gain = values["iout"] / values["iin"]
    print(f"PMOS 1:8 at tt: {values['iin'] * 1e6:.3f} uA in, {values['iout'] * 1e6:.3f} uA out, gain {gain:.4f}, "
          f"IN at {values['vin']:.4f} V")
    assert values["iin"] == pytest.approx(10e-6)
    assert 7.6 < gain < 8.4
    assert 0.1 < values["vin"] < bench.output_voltage("tt")


@pytest.mark.parametrize("name", NMOS_SIZES)
def test_error_follows_the_output_conductance(tmp_path, header, netlists, name):
    """The bench's error at tt against the output conductance times the drain voltage difference.

    At equal drain voltages the schematic's fingers are identical, so the whole systematic error
    comes from OUT sitting away from IN. The conductance is taken from two more runs 20 mV either
    side of the operating voltage.
    """
    size = current_mirror.sizes()[name]
    vout = bench.output_voltage("tt")
    point = bench.simulate(size, header, netlists[name], vout, tmp_path / "point")
    figure = bench.ratio_error_pct(size, point)
    low = bench.simulate(size, header, netlists[name], vout - 0.02, tmp_path / "low")
    high = bench.simulate(size, header, netlists[name], vout + 0.02, tmp_path / "high")
    conductance = (high["iout"] - low["iout"]) / 0.04
    current = size.ratio * point["iin"]
    hand = 100 * conductance * (vout - point["vin"]) / current
    print(f"{name} at tt: bench {figure:+.4f} %, from the output conductance {hand:+.4f} % "
          f"(IN at {point['vin']:.4f} V, OUT at {vout} V)")
    assert hand > 0.02
    assert figure == pytest.approx(hand, rel=0.1)


def test_pmos_error_follows_the_output_conductance(tmp_path, header, netlists):
    """The PMOS bench's error at tt against the output conductance times the drain voltage difference.

    OUT sits about 0.65 V above IN, and the output conductance at OUT is about 1.4 times its value
    midway between the two. The conductance is therefore taken midway, from two runs 20 mV either
    side, and the test also shows that the conductance at OUT overstates the error.
    """
    size = current_mirror.sizes()["current_mirror_p8"]
    netlist = netlists[size.name]
    vout = bench.output_voltage("tt")
    point = bench.simulate(size, header, netlist, vout, tmp_path / "point", 1.8)
    figure = bench.ratio_error_pct(size, point)
    current = size.ratio * point["iin"]
    hands = {}
    for where, centre in (("OUT", vout), ("midway", draw.snap((vout + point["vin"]) / 2))):
        low = bench.simulate(size, header, netlist, centre - 0.02, tmp_path / f"{where}_low", 1.8)
        high = bench.simulate(size, header, netlist, centre + 0.02, tmp_path / f"{where}_high", 1.8)
        conductance = (high["iout"] - low["iout"]) / 0.04
        hands[where] = 100 * conductance * (vout - point["vin"]) / current
        print(f"conductance at {where} ({centre:.3f} V): {conductance * 1e6:.4f} uS, "
              f"error {hands[where]:+.4f} %")
    print(f"{size.name} at tt: bench {figure:+.4f} % (IN at {point['vin']:.4f} V, OUT at {vout} V)")
    assert figure < -0.1
    assert figure == pytest.approx(hands["midway"], rel=0.1)
    assert abs(hands["OUT"]) > abs(figure)
