"""Balance check of the unit"""

import os
import random
import re
import shutil
import subprocess
import sys
import time

import pytest

from comseg.checks import balance
from comseg.checks.balance import AGGRESSORS, ANTIPHASE, DRAINS, SIDES, TAILS, BalanceError, Capacitor

import posts

HAND = posts.ROOT / "tests" / "cases" / "balance" / "unit_rc.spice"
COUPLING_PAIRS = ([((aggressor, "OUTP"), (aggressor, "OUTN")) for aggressor in AGGRESSORS]
                  + [((TAILS[0], drain), (TAILS[1], drain)) for drain in DRAINS])
WIRING_GROUND = {"GP": ("GP", "VSS"), "GN": ("GN", "VSS"), "X1": ("X1", "VSS"), "X2": ("X2", "VSS")}
INJECTIONS = [(pair, side) for pair in ANTIPHASE for side in SIDES]


def balanced():
    """Capacitances in fF of a unit with every pair equal and GP, GN at 1 fF, X1, X2 at 2 fF of wiring."""
    values = {}
    for aggressor in AGGRESSORS:
        values[(aggressor, "OUTP")] = values[(aggressor, "OUTN")] = 0.02
    for tail in TAILS:
        values[(tail, "AP")] = 0.3
        values[(tail, "AN")] = 0.2
        values[(tail, "VSS")] = 1.5
    values[("GP", "VSS")] = values[("GN", "VSS")] = 0.96
    return values


def unit(values, order="forward", cell="mixer_unit"):
    """Netlist text of one capacitor for each entry, with every other one on a piece of its first net."""
    items = list(values.items())
    if order == "reversed":
        items.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(items)
    lines = ["* written by test_balance", f".subckt {cell} VDD VSS LOP_B LON_B EN BBP BBN OUTP OUTN"]
    for index, ((first, second), value) in enumerate(items):
        node = f"{first}__label{index}xt0" if index % 2 == 0 else first
        lines.append(f"Cw{index} {node} {second} {value!r}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def labels(pair):
    return tuple(f"{net} to {other}" for net, other in pair)


def check_main(tmp_path, capsys, text, message):
    path = tmp_path / "unit.spice"
    path.write_text(text)
    code = balance.main([str(path)])
    captured = capsys.readouterr()
    print(captured.err, end="")
    assert code == 1
    assert captured.err.startswith("balance: error:") and captured.err.count("\n") == 1
    assert message in captured.err
    assert posts.FIGURE.findall(captured.out) == []


# written-out sums

def test_committed_netlist_gives_the_written_out_sums():
    figures = balance.balance(HAND.read_text())
    for pair in figures.pairs:
        print(pair.describe())

    # Cw0 and Cw1 against Cw2, then Cw3 against Cw4, and so on down the file
    couplings = {
        ("LOP_B to OUTP", "LOP_B to OUTN"): (0.031 + 0.012, 0.020),
        ("LON_B to OUTP", "LON_B to OUTN"): (0.015, 0.050),
        ("EN to OUTP", "EN to OUTN"): (0.0, 0.004),
        ("GP to OUTP", "GP to OUTN"): (0.060, 0.011),
        ("GN to OUTP", "GN to OUTN"): (0.010, 0.070),
        ("X1 to AP", "X2 to AP"): (0.30, 0.22),
        ("X1 to AN", "X2 to AN"): (0.18, 0.25),
    }

    # each net into P less into N, from the same lines; no LO net or gate reaches AP or AN, and
    # neither X net reaches OUTP or OUTN
    injections = {
        ("LOP_B into OUTP less OUTN", "LON_B into OUTP less OUTN"): (0.031 + 0.012 - 0.020, 0.015 - 0.050),
        ("LOP_B into AP less AN", "LON_B into AP less AN"): (0.0, 0.0),
        ("GP into OUTP less OUTN", "GN into OUTP less OUTN"): (0.060 - 0.011, 0.010 - 0.070),
        ("GP into AP less AN", "GN into AP less AN"): (0.0, 0.0),
        ("X1 into OUTP less OUTN", "X2 into OUTP less OUTN"): (0.0, 0.0),
        ("X1 into AP less AN", "X2 into AP less AN"): (0.30 - 0.18, 0.22 - 0.25),
    }

    # GP leaves out Cw10 and X2 leaves out Cw21
    gp = 0.060 + 0.011 + 0.25 + 0.1 + 0.002
    gn = 0.002 + 0.010 + 0.070 + 0.27
    x1 = 0.30 + 0.18 + 0.9
    x2 = 0.22 + 0.25 + 0.93
    wirings = {("GP", "GN"): (gp, gn), ("X1", "X2"): (x1, x2)}

    found = {(pair.first, pair.second): pair for pair in figures.pairs}
    assert set(found) == set(couplings) | set(wirings) | set(injections)
    for names, (first, second) in list(couplings.items()) + list(injections.items()):
        assert found[names].first_value == pytest.approx(first, abs=1e-6)
        assert found[names].second_value == pytest.approx(second, abs=1e-6)
        assert found[names].difference == pytest.approx(abs(first - second), abs=1e-6)
    for names, (first, second) in wirings.items():
        assert found[names].first_value == pytest.approx(first, abs=1e-6)
        assert found[names].second_value == pytest.approx(second, abs=1e-6)

    assert figures.coupling_ff == pytest.approx(0.30 - 0.22, abs=1e-6)
    assert figures.wiring_pct == pytest.approx((gp - gn) / gn * 100, abs=1e-6)
    # X1 puts 0.12 fF more into AP than into AN and X2 0.03 fF less, so the pair injects 0.15 fF
    assert figures.injection_ff == pytest.approx(0.15, abs=1e-6)
    assert (figures.worst_coupling.first, figures.worst_coupling.second) == ("X1 to AP", "X2 to AP")
    assert (figures.worst_wiring.first, figures.worst_wiring.second) == ("GP", "GN")
    assert (figures.worst_injection.first, figures.worst_injection.second) == \
        ("X1 into AP less AN", "X2 into AP less AN")
    assert figures.left_out == pytest.approx({"GP": 0.5, "GN": 0.0, "X1": 0.0, "X2": 0.04}, abs=1e-6)


def test_pieces_join_their_net_and_pieces_of_one_net_are_left_out():
    capacitors = [Capacitor("Cw0", "N", "N__label0xt0", 1.0), Capacitor("Cw1", "N__label0xt1", "VSS", 0.5),
                  Capacitor("Cw2", "N", "M__label1xt0", 0.25), Capacitor("Cw3", "M", "0", 2.0)]
    assert balance.wiring(capacitors, "N") == pytest.approx(0.5 + 0.25)
    assert balance.internal(capacitors, "N") == pytest.approx(1.0)
    assert balance.coupling(capacitors, "N", "M") == balance.coupling(capacitors, "M", "N") == pytest.approx(0.25)
    assert balance.wiring(capacitors, "M") == pytest.approx(0.25 + 2.0)
    assert balance.coupling(capacitors, "N", "N") == 0


@pytest.mark.parametrize("text, farads", [
    ("3.835e-17", 3.835e-17), ("38.35f", 3.835e-17), ("38.35fF", 3.835e-17), ("0.03835P", 3.835e-17),
    ("2n", 2e-9), ("2u", 2e-6), ("2m", 2e-3), (".5", 0.5), ("1E-15", 1e-15),
])
def test_values_take_spice_scale_factors(text, farads):
    assert balance.farads(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1meg", "2k", "abc", "1.2x", "", "1e", "1e-15F2"])
def test_unreadable_values_are_refused(text):
    with pytest.raises(BalanceError, match="cannot read the capacitance"):
        balance.farads(text)


# bounds

@pytest.mark.parametrize("key", [("LOP_B", "OUTP"), ("X2", "AN")])
@pytest.mark.parametrize("step, past", [(0.1001, True), (0.0999, False)])
def test_coupling_just_past_and_just_inside_the_bound(key, step, past):
    values = balanced()
    values[key] += step
    figures = balance.balance(unit(values))
    print(f"{key} raised by {step} fF: coupling_ff {figures.coupling_ff:.6f}")
    assert figures.coupling_ff == pytest.approx(step, abs=1e-9)
    # raising X2 to AN also moves X2's wiring by 5 %, which is judged in its own test
    found = [pair for pair in balance.past_bounds(figures.pairs) if pair.kind == "coupling"]
    assert found == ([figures.worst_coupling] if past else [])


@pytest.mark.parametrize("net, smaller", [("GN", 1.0), ("X1", 2.0)])
@pytest.mark.parametrize("percent, past", [(5.01, True), (4.99, False)])
def test_wiring_just_past_and_just_inside_the_bound(net, smaller, percent, past):
    values = balanced()
    values[WIRING_GROUND[net]] += smaller * percent / 100
    figures = balance.balance(unit(values))
    print(f"{net} wiring raised by {percent} %: wiring_pct {figures.wiring_pct:.4f}")
    assert figures.wiring_pct == pytest.approx(percent, abs=1e-9)
    assert balance.past_bounds(figures.pairs) == ([figures.worst_wiring] if past else [])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, past", [(0.0501, True), (0.0499, False)])
@pytest.mark.parametrize("target", range(len(INJECTIONS)))
def test_injection_just_past_and_just_inside_the_bound_in_each_sign(target, sign, step, past):
    (first, _), (positive, negative) = INJECTIONS[target]
    values = balanced()
    # into P raises the first net's share, into N lowers it
    key = (first, positive if sign == 1 else negative)
    values[key] = values.get(key, 0.0) + step
    figures = balance.balance(unit(values))
    worst = figures.worst_injection
    print(f"{key} raised by {step} fF: {worst.describe()}")
    assert figures.injection_ff == pytest.approx(step, abs=1e-9)
    assert worst.first_value - worst.second_value == pytest.approx(sign * step, abs=1e-9)
    assert worst.first.startswith(f"{first} into {positive} less {negative}")
    found = [pair for pair in balance.past_bounds(figures.pairs) if pair.kind == "injection"]
    assert found == ([worst] if past else [])


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("member", [0, 1])
@pytest.mark.parametrize("target", range(len(INJECTIONS)))
def test_injection_takes_either_net_of_the_pair(target, member, swapped):
    (first, second), (positive, negative) = INJECTIONS[target]
    name = (first, second)[member]
    values = balanced()
    # swapped writes the capacitor with the side's net as its first node
    key = (positive, name) if swapped else (name, positive)
    values[key] = values.get(key, 0.0) + 0.03
    figures = balance.balance(unit(values))
    worst = figures.worst_injection
    print(f"{key} raised by 0.03 fF: {worst.describe()}")
    assert (worst.first, worst.second) == (f"{first} into {positive} less {negative}",
                                           f"{second} into {positive} less {negative}")
    assert figures.injection_ff == pytest.approx(0.03, abs=1e-9)
    # the same coupling on the other net of the pair injects in the other sense
    assert worst.first_value - worst.second_value == pytest.approx(0.03 if member == 0 else -0.03, abs=1e-9)


@pytest.mark.parametrize("order", ["forward", "reversed", "shuffled"])
@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("target", range(len(INJECTIONS)))
def test_worst_injection_in_either_order(target, larger, order):
    # two injections of unequal size, on two different pairs of nets; larger picks which is worst
    chosen = [INJECTIONS[target], INJECTIONS[(target + 3) % len(INJECTIONS)]]
    values = balanced()
    for index, ((first, _), (positive, _)) in enumerate(chosen):
        values[(first, positive)] = values.get((first, positive), 0.0) + (0.04 if index == larger else 0.02)
    figures = balance.balance(unit(values, order))
    worst = figures.worst_injection
    print(f"{worst.describe()} ({order} file)")
    (first, second), (positive, negative) = chosen[larger]
    assert (worst.first, worst.second) == (f"{first} into {positive} less {negative}",
                                           f"{second} into {positive} less {negative}")
    assert figures.injection_ff == pytest.approx(0.04, abs=1e-9)
    assert sorted(pair.difference for pair in figures.pairs if pair.kind == "injection") == \
        pytest.approx([0.0, 0.0, 0.0, 0.0, 0.02, 0.04])


# worst pair and order

@pytest.mark.parametrize("order", ["forward", "reversed", "shuffled"])
@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("target", range(len(COUPLING_PAIRS)))
def test_worst_coupling_in_either_order(target, larger, order):
    values = balanced()
    for index, pair in enumerate(COUPLING_PAIRS):
        if index != target:
            values[pair[index % 2]] += 0.005 * (index + 1)
    values[COUPLING_PAIRS[target][larger]] += 0.09
    figures = balance.balance(unit(values, order))
    worst = figures.worst_coupling
    print(f"{worst.describe()} ({order} file)")
    assert (worst.first, worst.second) == labels(COUPLING_PAIRS[target])
    assert figures.coupling_ff == pytest.approx(0.09, abs=1e-9)
    assert (worst.first_value > worst.second_value) == (larger == 0)


@pytest.mark.parametrize("order", ["forward", "reversed", "shuffled"])
@pytest.mark.parametrize("net", ["GP", "GN", "X1", "X2"])
def test_worst_wiring_in_either_order(net, order):
    values = balanced()
    size = {"GP": 1.0, "GN": 1.0, "X1": 2.0, "X2": 2.0}
    other = {"GP": "X2", "GN": "X1", "X1": "GP", "X2": "GN"}[net]
    values[WIRING_GROUND[net]] += size[net] * 0.03
    values[WIRING_GROUND[other]] += size[other] * 0.01
    figures = balance.balance(unit(values, order))
    worst = figures.worst_wiring
    print(f"{worst.describe()} ({order} file)")
    assert net in (worst.first, worst.second)
    assert figures.wiring_pct == pytest.approx(3.0, abs=1e-9)
    assert (worst.first_value > worst.second_value) == (net == worst.first)
    assert sorted(pair.difference for pair in figures.pairs if pair.kind == "wiring") == pytest.approx([1.0, 3.0])


def test_net_without_coupling_to_an_output_gives_zero():
    values = balanced()
    del values[("EN", "OUTP")]
    figures = balance.balance(unit(values))
    pair = next(pair for pair in figures.pairs if pair.first == "EN to OUTP")
    assert (pair.first_value, pair.second_value) == (0.0, pytest.approx(0.02))


# failures

GARBLED = [
    ("Cw99 GP OUTP 1.2x", "cannot read the capacitance '1.2x'"),
    ("Cw99 GP OUTP abc", "cannot read the capacitance 'abc'"),
    ("Cw99 GP OUTP 1meg", "cannot read the capacitance '1meg'"),
    ("Cw99 GP 1e-17", "cannot read the capacitor line"),
    ("Cw99 GP OUTP 1f m=2", "cannot read the capacitor line"),
]


@pytest.mark.parametrize("line, message", GARBLED)
def test_garbled_capacitor_fails(tmp_path, capsys, line, message):
    text = unit(balanced()).replace(".ends", f"{line}\n.ends")
    with pytest.raises(BalanceError, match=message.replace("(", "\\(")):
        balance.balance(text)
    check_main(tmp_path, capsys, text, message)


@pytest.mark.parametrize("net", balance.REQUIRED)
def test_missing_net_fails(tmp_path, capsys, net):
    values = {key: value for key, value in balanced().items() if net not in key}
    values[("BBP", "VSS")] = 0.1
    text = unit(values)
    with pytest.raises(BalanceError, match=f"has no net {net}$"):
        balance.balance(text)
    check_main(tmp_path, capsys, text, f"has no net {net}")


def test_net_without_wiring_capacitance_fails(tmp_path, capsys):
    values = {key: value for key, value in balanced().items() if "GN" not in key}
    text = unit(values).replace(".ends", "X0 GN LON_B EN VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15\n.ends")
    with pytest.raises(BalanceError, match="GN has no wiring capacitance"):
        balance.balance(text)
    check_main(tmp_path, capsys, text, "GN has no wiring capacitance")


SCHEMATIC = """* mixer_unit as xschem writes it
.subckt mixer_unit VDD VSS LOP_B LON_B EN BBP BBN OUTP OUTN
XS1 X1 GP VSS VSS switch_column_n1
XS2 X2 GN VSS VSS switch_column_n1
.ends
"""

BROKEN = [
    (unit(balanced(), cell="mixer_bias"), "the netlist has no .subckt mixer_unit"),
    (unit(balanced()).replace(".ends mixer_unit\n", ""), ".subckt mixer_unit has no .ends"),
    (unit(balanced()).replace(".ends mixer_unit\n", "") + ".subckt mixer_bias A\n.ends\n",
     ".subckt mixer_unit has no .ends"),
    (unit(balanced()) + unit(balanced()), ".subckt mixer_unit appears twice"),
    (SCHEMATIC, "mixer_unit holds no capacitor"),
    ("", "the netlist has no .subckt mixer_unit"),
]


@pytest.mark.parametrize("text, message", BROKEN)
def test_broken_netlist_fails(tmp_path, capsys, text, message):
    with pytest.raises(BalanceError, match=message.replace(".", "\\.")):
        balance.balance(text)
    check_main(tmp_path, capsys, text, message)


def test_missing_file_or_no_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    for argv, message in (([str(tmp_path / "absent.spice")], "no such netlist"),
                          ([], "SIGNOFF_NETLIST is not set"),
                          (["--cell"], "expected one argument")):
        assert balance.main(argv) == 1
        error = capsys.readouterr().err
        print(error, end="")
        assert error.startswith("balance: error:") and message in error


# as signoff runs it

def run(netlist):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["SIGNOFF_NETLIST"] = str(netlist)
    print(f"running python3 -m comseg.checks.balance with SIGNOFF_NETLIST={netlist}")
    result = subprocess.run([sys.executable, "-m", "comseg.checks.balance"], cwd=posts.ROOT, env=environment,
                            capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    return result


def test_command_prints_exactly_the_three_figures():
    result = run(HAND)
    assert result.returncode == 0 and result.stderr == ""
    figures = posts.FIGURE.findall(result.stdout)
    assert [name for name, _ in figures] == ["coupling_ff", "wiring_pct", "injection_ff"]
    assert [line for line in result.stdout.splitlines() if "=" in line] == \
        [f"{name} = {value}" for name, value in figures]
    assert float(figures[0][1]) == pytest.approx(0.08, abs=1e-6)
    gp, gn = 0.060 + 0.011 + 0.25 + 0.1 + 0.002, 0.002 + 0.010 + 0.070 + 0.27
    assert float(figures[1][1]) == pytest.approx((gp - gn) / gn * 100, abs=1e-4)
    assert float(figures[2][1]) == pytest.approx(0.15, abs=1e-6)
    assert "wiring leaves out the capacitors between two pieces of one net" in result.stdout
    assert result.stdout.splitlines()[-3:] == ["worst coupling: X1 to AP against X2 to AP",
                                               "worst wiring: GP against GN",
                                               "worst injection: X1 into AP less AN against X2 into AP less AN"]


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert result.stderr.startswith("balance: error:") and result.stderr.count("\n") == 1
    assert posts.FIGURE.findall(result.stdout) == []


# the extracted unit

EXTRACTED = posts.ROOT / "build" / "extracted" / "mixer_unit.spice"
WIRE_CAPACITOR = re.compile(r"^(Cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def test_extracted_unit_gives_an_independent_sum_of_x1_to_ap(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the unit cannot be extracted")
    inputs = [posts.ROOT / "build" / "gds" / "mixer_unit.gds",
              posts.ROOT / "build" / "netlist" / "mixer_unit.spice"]
    missing = [str(path.relative_to(posts.ROOT)) for path in inputs if not path.is_file()]
    if missing:
        pytest.fail(f"no {' or '.join(missing)}; run make all first")

    # extract from the project's root, as signoff's own runs do. signoff empties its log folder
    # first, so the logs go to the test's folder and a sign-off report in build/signoff stays.
    print("running signoff extract signoff/mixer_unit.toml mixer_unit")
    started = time.time()
    command = ["signoff", "extract", "signoff/mixer_unit.toml", "mixer_unit", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=posts.ROOT, capture_output=True, text=True, timeout=600,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"signoff extract failed: {result.stderr.strip()}"
    assert EXTRACTED.is_file() and EXTRACTED.stat().st_mtime >= started - 1, f"signoff wrote no new {EXTRACTED}"
    text = EXTRACTED.read_text()

    # sum the wire capacitors between a piece of X1 and a piece of AP
    summed = []
    for name, first, second, value in WIRE_CAPACITOR.findall(text):
        if {first.split("__", 1)[0].lower(), second.split("__", 1)[0].lower()} == {"x1", "ap"}:
            summed.append((f"{name} {first} {second} {value}", float(value) * 1e15))
    for line, _ in summed:
        print(line)
    total = sum(value for _, value in summed)
    print(f"{len(summed)} capacitors, X1 to AP {total:.9f} fF")
    assert summed
    assert total == pytest.approx(balance.coupling(balance.parse(text, "mixer_unit"), "X1", "AP"), abs=1e-9)

    # the injection of GP against GN into AP and AN, written out from the four sums of wire capacitors
    sums = {}
    for name, first, second, value in WIRE_CAPACITOR.findall(text):
        ends = frozenset((first.split("__", 1)[0].lower(), second.split("__", 1)[0].lower()))
        sums[ends] = sums.get(ends, 0.0) + float(value) * 1e15
    gp_ap, gp_an, gn_ap, gn_an = (sums.get(frozenset(ends), 0.0)
                                  for ends in (("gp", "ap"), ("gp", "an"), ("gn", "ap"), ("gn", "an")))
    written = (gp_ap - gp_an) - (gn_ap - gn_an)
    print(f"GP to AP {gp_ap:.6f}, GP to AN {gp_an:.6f}, GN to AP {gn_ap:.6f}, GN to AN {gn_an:.6f} fF: "
          f"injection {written:+.6f} fF")
    assert min(gp_ap, gn_an) > 0
    figures = balance.balance(text)
    pair = next(pair for pair in figures.pairs if pair.first == "GP into AP less AN")
    assert pair.first_value - pair.second_value == pytest.approx(written, abs=1e-9)
