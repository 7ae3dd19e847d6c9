"""Unit zero-baseband leakage, from the mismatch deck"""

import math
import sys
from pathlib import Path

# Put the project root on the path, because signoff runs this file as a script from the root
# and the script's own folder is then the only one Python adds.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import lo_feedthrough as feedthrough
from comseg import bench
from comseg.sizing import UNIT

DATA_FILE = "leak_zero.txt"

# the deck's two segments, in LO periods: the reference of benches/lo_feedthrough.sp, then its
# zero-baseband segment straight after it, with no gated segment between
REFERENCE = feedthrough.REFERENCE
ZERO = feedthrough.Segment("zero baseband", 4, 8, 2, True, "zero")
SEGMENTS = (REFERENCE, ZERO)


class LeakageError(feedthrough.FeedthroughError):
    pass


def figures(time, columns, full_scale_v=None):
    """Zero-baseband leakage, with the full-scale reference it is taken against."""
    if full_scale_v is None:
        full_scale_v = UNIT.vbb_fs
    feedthrough.check_run(time, columns, SEGMENTS, full_scale_v)

    reference, reference_supply = feedthrough.measure(time, columns, REFERENCE)
    zero, zero_supply = feedthrough.measure(time, columns, ZERO)
    if not abs(reference) > 0:
        raise LeakageError("no fundamental in the reference window")

    result = {
        "fund_ref_ma": abs(reference),
        "idd_ref_ma": reference_supply["idd"],
        "leak_zero_dbc": feedthrough.relative(abs(zero), abs(reference), "zero-baseband"),
        "idd_zero_ma": zero_supply["idd"],
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise LeakageError(f"{name} is {value}")
    return result


def evaluate(path):
    time, columns = feedthrough.read(path)
    feedthrough.announce(path, SEGMENTS)
    return figures(time, columns)


def main(argv=None):
    return bench.run("leak_zero", DATA_FILE, evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
