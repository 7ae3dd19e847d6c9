"""Layout against schematic for rings and strips"""

import klayout.db as db
import pytest

from comseg import draw
from comseg.checks import tap_lvs
from comseg.checks.tap_lvs import LvsError
from comseg.primitives import guard_ring, tap_strip

HEADER = "timestamp 0\nversion 8.3\ntech sky130A\nscale 1000 1 500000\n"
NODE = 'node "{name}" 4836 1808.95 -294 -294 nw 0 0 0 0\n'
SUBSTRATE = 'substrate "{name}" 0 0 -258 -258 ppd 0 0 0 0\n'


def netlist(tmp_path, cell, ports, devices=()):
    path = tmp_path / f"{cell}.spice"
    lines = [f"** {cell}", f".subckt {cell} {' '.join(ports)}", f"*.PININFO {' '.join(ports)}"]
    lines += list(devices)
    lines += [".ends", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


# reading the extraction

def test_labelled_well_net_and_unlabelled_substrate():
    text = HEADER + NODE.format(name="VDD") + SUBSTRATE.format(name="VSUBS")
    assert tap_lvs.parse_ext(text) == (["VDD"], [], [], [])


def test_labelled_substrate_is_a_net():
    text = HEADER + SUBSTRATE.format(name="VSS")
    assert tap_lvs.parse_ext(text)[0] == ["VSS"]


def test_unlabelled_piece_is_reported():
    text = HEADER + NODE.format(name="VDD") + NODE.format(name="a_n12_34#")
    labelled, unlabelled, _, _ = tap_lvs.parse_ext(text)
    assert (labelled, unlabelled) == (["VDD"], ["a_n12_34#"])
    faults = tap_lvs.compare("cell", ["VDD"], [], tap_lvs.parse_ext(text))
    assert faults == ["net a_n12_34# of the layout carries no port label"]


def test_unknown_line_fails():
    with pytest.raises(LvsError, match="cannot be read"):
        tap_lvs.parse_ext(HEADER + "frobnicate 1 2 3\n")


def test_node_without_a_name_fails():
    with pytest.raises(LvsError, match="names no net"):
        tap_lvs.parse_ext(HEADER + "node\n")


# comparing

@pytest.mark.parametrize("ports, nets, message", [
    (["VSS"], ["VDD"], "port VSS of the schematic is not a net"),
    (["VDD"], ["VDD", "VSS"], "net VSS of the layout is not a port"),
    (["VDD", "VSS"], ["VSS"], "port VDD of the schematic is not a net"),
])
def test_port_and_net_names_must_agree(ports, nets, message):
    faults = tap_lvs.compare("cell", ports, [], (nets, [], [], []))
    assert any(message in fault for fault in faults)


def test_shorted_labels_fail():
    text = HEADER + NODE.format(name="VDD") + 'equiv "VDD" "VSS"\n'
    faults = tap_lvs.compare("cell", ["VDD", "VSS"], [], tap_lvs.parse_ext(text))
    assert "nets VDD and VSS are one net in the layout" in faults


def test_device_on_either_side_fails():
    text = HEADER + NODE.format(name="VSS") + 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=100 w=800\n'
    faults = tap_lvs.compare("cell", ["VSS"], [], tap_lvs.parse_ext(text))
    assert any("devices that its schematic lacks" in fault for fault in faults)
    faults = tap_lvs.compare("cell", ["VSS"], ["XM1 a b c d nfet_01v8"], ([ "VSS"], [], [], []))
    assert any("this check serves cells without any" in fault for fault in faults)


# reading the schematic

def test_schematic_ports_and_devices(tmp_path):
    path = netlist(tmp_path, "strip", ["VDD"], ["XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1"])
    assert tap_lvs.schematic(path, "strip") == (["VDD"], ["XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1"])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(LvsError, match="does not exist"):
        tap_lvs.schematic(tmp_path / "absent.spice", "absent")


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt strip VDD\n* never ended\n",
                                  ".subckt other VDD\n.ends\n"])
def test_garbled_schematic_fails(tmp_path, text):
    path = tmp_path / "strip.spice"
    path.write_text(text)
    with pytest.raises(LvsError, match="no complete subcircuit"):
        tap_lvs.schematic(path, "strip")


# with Magic

def test_drawn_ring_matches(tmp_path, capsys):
    guard_ring.build("ring_match", "well", 4.0, 4.0, tmp_path)
    netlist(tmp_path, "ring_match", ["VDD"])
    code = tap_lvs.main(["--gds", str(tmp_path), "--netlist", str(tmp_path), "ring_match"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "nets VDD match ports VDD" in output


def test_misnamed_port_fails(tmp_path, capsys):
    tap_strip.build("strip_name", "p", 2.0, tmp_path)
    netlist(tmp_path, "strip_name", ["VDD"])
    code = tap_lvs.main(["--gds", str(tmp_path), "--netlist", str(tmp_path), "strip_name"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "port VDD of the schematic is not a net" in output


def test_strip_cut_in_two_fails(tmp_path, capsys):
    # an n+ strip in two pieces leaves one piece without the label
    layout = draw.new_layout()
    top = layout.create_cell("strip_split")
    tap_strip.draw_strip(top, "n", 2.0)
    piece = layout.create_cell("piece")
    tap_strip.draw_strip(piece, "n", 2.0)
    top.insert(db.CellInstArray(piece.cell_index(), db.Trans(db.Point(0, 3000))))
    draw.label(top, "met1_label", "VDD", 1.0, 0.0)
    draw.write(layout, tmp_path / "strip_split.gds")
    netlist(tmp_path, "strip_split", ["VDD"])
    code = tap_lvs.main(["--gds", str(tmp_path), "--netlist", str(tmp_path), "strip_split"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "carries no port label" in output


def test_missing_layout_fails(tmp_path, capsys):
    netlist(tmp_path, "absent", ["VDD"])
    code = tap_lvs.main(["--gds", str(tmp_path), "--netlist", str(tmp_path), "absent"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().out
