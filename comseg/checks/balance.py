"""Balance of the power-mixer unit"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

COUPLING_BOUND_FF = 0.1
WIRING_BOUND_PCT = 5.0
INJECTION_BOUND_FF = 0.05

OUTPUTS = ("OUTP", "OUTN")
AGGRESSORS = ("LOP_B", "LON_B", "EN", "GP", "GN")
TAILS = ("X1", "X2")
DRAINS = ("AP", "AN")
WIRING_PAIRS = (("GP", "GN"), ("X1", "X2"))
# nets that swing in antiphase, and the two sides each pair must not inject into unequally
ANTIPHASE = (("LOP_B", "LON_B"), ("GP", "GN"), ("X1", "X2"))
SIDES = (OUTPUTS, DRAINS)
REQUIRED = AGGRESSORS + TAILS + DRAINS + OUTPUTS

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)(f?)", re.IGNORECASE)


class BalanceError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    femtofarads: float


@dataclass(frozen=True)
class Pair:
    """Two values held against each other: couplings in fF, wirings in fF with a difference in %,
    and injections, where each value is one net's coupling to P less its coupling to N, in fF."""
    kind: str
    first: str
    second: str
    first_value: float
    second_value: float
    difference: float

    def describe(self):
        if self.kind == "coupling":
            return (f"coupling {self.first} {self.first_value:.6f} fF against {self.second} "
                    f"{self.second_value:.6f} fF, difference {self.difference:.6f} fF")
        if self.kind == "injection":
            return (f"injection {self.first} {self.first_value:+.6f} fF against {self.second} "
                    f"{self.second_value:+.6f} fF, difference {self.difference:.6f} fF")
        return (f"wiring {self.first} {self.first_value:.6f} fF against {self.second} "
                f"{self.second_value:.6f} fF, difference {self.difference:.4f} %")


@dataclass(frozen=True)
class Figures:
    coupling_ff: float
    wiring_pct: float
    injection_ff: float
    worst_coupling: Pair
    worst_wiring: Pair
    worst_injection: Pair
    pairs: tuple
    left_out: dict


def net(node):
    """Net of a node, so that Magic's pieces (D__label1xt0) join their net (D)."""
    # compare in upper case: the extracted netlist keeps the ports as labelled (OUTP) but
    # writes the inner nets in lower case (gp, x1)
    return node.split("__", 1)[0].upper()


def body(text, cell):
    """Fields of every element line of one .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BalanceError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    found = None
    inside = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            # a second .subckt before .ends means the cell was never closed
            if inside:
                raise BalanceError(f".subckt {cell} has no .ends")
            if len(fields) > 1 and fields[1] == cell:
                if found is not None:
                    raise BalanceError(f".subckt {cell} appears twice")
                found = []
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            found.append(fields)
    if found is None:
        raise BalanceError(f"the netlist has no .subckt {cell}")
    if inside:
        raise BalanceError(f".subckt {cell} has no .ends")
    return found


def farads(text):
    """A SPICE value in farads, taking the scale factors f, p, n, u and m and refusing any other."""
    match = VALUE.fullmatch(text)
    if not match or (match.group(3) and not match.group(2)):
        raise BalanceError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def parse(text, cell):
    """Every capacitor of one .subckt, in fF."""
    capacitors = []
    for fields in body(text, cell):
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise BalanceError(f"cannot read the capacitor line {' '.join(fields)!r}: "
                               "it needs exactly a name, two nodes and a value")
        capacitors.append(Capacitor(fields[0], fields[1], fields[2], farads(fields[3]) * 1e15))
    if not capacitors:
        raise BalanceError(f"{cell} holds no capacitor, so the netlist is no extracted one")
    return capacitors


def nets(text, cell):
    """Nets that any element of one .subckt touches; the port list alone does not count."""
    found = set()
    for fields in body(text, cell):
        found.update(net(field) for field in fields[1:] if "=" not in field)
    return found


def coupling(capacitors, first, second):
    """Capacitance in fF between every piece of one net and every piece of another."""
    total = 0.0
    for capacitor in capacitors:
        ends = {net(capacitor.first), net(capacitor.second)}
        if ends == {first, second} and first != second:
            total += capacitor.femtofarads
    return total


def wiring(capacitors, name):
    """Capacitance in fF of one net to every other net, ground included."""
    total = 0.0
    for capacitor in capacitors:
        if (net(capacitor.first) == name) != (net(capacitor.second) == name):
            total += capacitor.femtofarads
    return total


def internal(capacitors, name):
    """Capacitance in fF between two pieces of one net, which the wiring figure leaves out."""
    return sum(capacitor.femtofarads for capacitor in capacitors
               if net(capacitor.first) == name and net(capacitor.second) == name)


def pairs(capacitors):
    """Every coupling pair and wiring pair that the balance rules name."""
    found = []
    for aggressor in AGGRESSORS:
        positive, negative = (coupling(capacitors, aggressor, output) for output in OUTPUTS)
        found.append(Pair("coupling", f"{aggressor} to {OUTPUTS[0]}", f"{aggressor} to {OUTPUTS[1]}",
                          positive, negative, abs(positive - negative)))
    for drain in DRAINS:
        first, second = (coupling(capacitors, tail, drain) for tail in TAILS)
        found.append(Pair("coupling", f"{TAILS[0]} to {drain}", f"{TAILS[1]} to {drain}",
                          first, second, abs(first - second)))
    for first_net, second_net in WIRING_PAIRS:
        first, second = wiring(capacitors, first_net), wiring(capacitors, second_net)
        if min(first, second) <= 0:
            empty = first_net if first <= 0 else second_net
            raise BalanceError(f"{empty} has no wiring capacitance, so its balance against "
                               f"{second_net if empty == first_net else first_net} cannot be taken")
        found.append(Pair("wiring", first_net, second_net, first, second,
                          abs(first - second) / min(first, second) * 100))
    for first_net, second_net in ANTIPHASE:
        for positive, negative in SIDES:
            # what each net of the pair puts into P more than into N; the pair swings in antiphase,
            # so the difference of the two is what it injects differentially
            first, second = ((coupling(capacitors, name, positive) - coupling(capacitors, name, negative))
                             for name in (first_net, second_net))
            found.append(Pair("injection", f"{first_net} into {positive} less {negative}",
                              f"{second_net} into {positive} less {negative}", first, second, abs(first - second)))
    return found


def worst(found, kind):
    """The pair of one kind with the largest difference."""
    return max((pair for pair in found if pair.kind == kind), key=lambda pair: pair.difference)


def past_bounds(found):
    """Pairs whose difference is past COUPLING_BOUND_FF, WIRING_BOUND_PCT or INJECTION_BOUND_FF."""
    bounds = {"coupling": COUPLING_BOUND_FF, "wiring": WIRING_BOUND_PCT, "injection": INJECTION_BOUND_FF}
    return [pair for pair in found if pair.difference > bounds[pair.kind]]


def balance(text, cell="mixer_unit"):
    """The three figures of one extracted netlist, with the pairs behind them."""
    capacitors = parse(text, cell)
    missing = [name for name in REQUIRED if name not in nets(text, cell)]
    if missing:
        raise BalanceError(f"{cell} has no net {', '.join(missing)}")

    found = pairs(capacitors)
    left_out = {name: internal(capacitors, name) for pair in WIRING_PAIRS for name in pair}
    coupling_pair, wiring_pair, injection_pair = (worst(found, kind) for kind in ("coupling", "wiring", "injection"))
    return Figures(coupling_pair.difference, wiring_pair.difference, injection_pair.difference,
                   coupling_pair, wiring_pair, injection_pair, tuple(found), left_out)


def report(figures):
    """Lines to print, where only the three figures take the form name = number."""
    lines = [pair.describe() for pair in figures.pairs]
    lines.append("wiring leaves out the capacitors between two pieces of one net: "
                 + ", ".join(f"{name} {value:.6f} fF" for name, value in figures.left_out.items()))
    lines.append(f"coupling_ff = {figures.coupling_ff:.6f}")
    lines.append(f"wiring_pct = {figures.wiring_pct:.4f}")
    lines.append(f"injection_ff = {figures.injection_ff:.6f}")
    lines.append(f"worst coupling: {figures.worst_coupling.first} against {figures.worst_coupling.second}")
    lines.append(f"worst wiring: {figures.worst_wiring.first} against {figures.worst_wiring.second}")
    lines.append(f"worst injection: {figures.worst_injection.first} against {figures.worst_injection.second}")
    return lines


class Arguments(argparse.ArgumentParser):
    # report bad arguments through the check's own error line
    def error(self, message):
        raise BalanceError(message)


def main(argv=None):
    parser = Arguments(prog="python3 -m comseg.checks.balance",
                       description="Print the coupling, wiring and injection balance figures of the unit's extracted netlist.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="mixer_unit")
    try:
        arguments = parser.parse_args(argv)
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BalanceError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(netlist)
        if not path.is_file():
            raise BalanceError(f"{path}: no such netlist")
        print(f"reading {arguments.cell} from {path}")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BalanceError(f"{path}: {error}") from error
        figures = balance(text, arguments.cell)
    except BalanceError as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
