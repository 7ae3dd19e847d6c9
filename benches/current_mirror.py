"""Current mirror ratio bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from comseg.primitives import current_mirror
from comseg.sizing import PAIR_OPERATING_POINT

FIGURE = re.compile(r"^(iin|iout|vin) = (\S+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def output_voltage(corner, override=None):
    """OUT is held at the replica's gate voltage (VCM) of the corner, or at override (V) when given."""
    if corner not in PAIR_OPERATING_POINT:
        raise BenchError(f"no operating point for corner {corner!r}; known: {', '.join(PAIR_OPERATING_POINT)}")
    if override is not None:
        return volts("SIGNOFF_VCM", override)
    return PAIR_OPERATING_POINT[corner]["vcm_v"]


def figure_name(size):
    """Name of the printed figure: error_8_pct for an NMOS mirror, error_p8_pct for a PMOS one."""
    form = "p" if size.rail == "VDD" else ""
    return f"error_{form}{size.ratio}_pct"


def volts(name, text):
    """A voltage given in the environment variable name, which must be a positive number."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number of volts") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} is {text!r}, not a positive number of volts")
    return value


def deck(size, header, netlist, vout, vdd=None):
    """The design current flows into IN of an NMOS mirror, and out of IN to ground for a PMOS mirror."""
    iin = current_mirror.input_ua(size)
    if size.rail == "VDD":
        if vdd is None:
            raise BenchError(f"{size.name} needs the supply voltage")
        supply = f"VDD vdd 0 {vdd}\nIIN in 0 {iin}u"
        output = "i(vout)"
    else:
        supply = f"VSS vss 0 0\nIIN 0 in {iin}u"
        output = "-i(vout)"
    return f"""Current mirror ratio error of {size.name}
.include {header}
.include {netlist}
.option reltol=1e-6 abstol=1e-15

{supply}
VOUT out 0 {vout}
X1 in out {size.rail.lower()} {size.name}

.control
set num_threads=1
set numdgt=12
op
let iin = {iin}e-6
let iout = {output}
let vin = v(in)
print iin
print iout
print vin
.endc
.end
"""


def read_log(log, where):
    """Input and output currents (A) and input voltage (V) from an ngspice log; any fault raises."""
    if re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error; see {where}")
    values = {}
    for name, text in FIGURE.findall(log):
        if name in values:
            raise BenchError(f"ngspice printed {name} twice; see {where}")
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {text}, not a number; see {where}") from None
    if set(values) != {"iin", "iout", "vin"}:
        raise BenchError(f"ngspice printed {sorted(values)}, expected iin, iout and vin; see {where}")
    if not all(math.isfinite(value) for value in values.values()) or not values["iin"] > 0:
        raise BenchError(f"ngspice printed {values}, which cannot give a ratio; see {where}")
    return values


def simulate(size, header, netlist, vout, folder, vdd=None):
    """Run the deck in folder and return what read_log reads from its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{size.name}.sp"
    path.write_text(deck(size, Path(header).resolve(), Path(netlist).resolve(), vout, vdd))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    log = result.stdout + result.stderr
    log_path = folder / f"{size.name}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log_path}")
    return read_log(log, log_path)


def ratio_error_pct(size, values):
    """Signed ratio error: positive when OUT carries more than ratio times the input."""
    return 100 * (values["iout"] / (size.ratio * values["iin"]) - 1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    table = current_mirror.sizes()
    if len(argv) != 1 or argv[0] not in table:
        print(f"usage: python3 -m benches.current_mirror CELL, CELL one of {', '.join(table)}", file=sys.stderr)
        return 2
    size = table[argv[0]]
    try:
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
        if size.rail == "VDD":
            names.append("SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        corner = os.environ["SIGNOFF_CORNER"]
        vout = output_voltage(corner, os.environ.get("SIGNOFF_VCM"))
        vdd = volts("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"]) if size.rail == "VDD" else None
        supply = f", VDD at {vdd} V" if vdd is not None else ""
        print(f"{size.name} at {corner}: {current_mirror.input_ua(size):g} uA in, OUT at {vout} V{supply}",
              flush=True)
        values = simulate(size, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vout,
                          os.environ["SIGNOFF_DIR"], vdd)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"current_mirror bench: {error}", file=sys.stderr)
        return 1
    print(f"{figure_name(size)} = {ratio_error_pct(size, values):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
