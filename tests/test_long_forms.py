"""The unit's short decks against their long forms at tt, on the extracted unit and bias cell

The unit's sign-off runs the conversion-gain, LO feedthrough and start-up decks with a largest
step of 20 ps, and the 20 mismatch samples of leak_zero_mc on the mismatch deck, which leaves out
the feedthrough deck's gated segment. benches/long/ keeps each changed deck as it was, with 5 ps,
and the feedthrough deck is the long form of the mismatch deck. These tests run both forms at tt
through signoff, with the configuration's own solver options, and hold every figure to the
tolerances of the repair that brought them in (Verification run time, Unit sign-off time).
"""

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from comseg import run_comparison as comparison

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mixer_unit.toml"
FOLDER = ROOT / "build" / "tests" / "long_forms"

# short form, its long form, and the figures compared
STEP_PAIRS = {
    "conversion_gain": ["fund_fs_ma", "idd_fs_ma", "compression_db", "fund_zero_ua"],
    "lo_feedthrough": ["fund_ref_ma", "idd_ref_ma", "idrv_ref_ma", "feedthrough_dbc", "idd_off_ua", "leak_zero_dbc",
                       "idd_zero_ma"],
    "startup": ["startup_ns"],
}
SAMPLE_FIGURES = ["fund_ref_ma", "idd_ref_ma", "leak_zero_dbc", "idd_zero_ma"]
SAMPLES = 3

# Figures that no row judges take the tolerance of the row that judges the same quantity in
# another bench, or else 1 dB (comseg.run_comparison).
SAME_AS_ROW = {"lo_feedthrough.fund_ref_ma": "fund_fs", "lo_feedthrough.idd_ref_ma": "idd_fs",
               "leak_zero.fund_ref_ma": "fund_fs", "leak_zero.idd_ref_ma": "idd_fs"}


UNITS = {"db": "dB", "dbc": "dBc", "ns": "ns", "ma": "mA", "ua": "uA"}


def rows_by_figure():
    """Row name and max of every row of the unit's configuration, by its figure."""
    config = tomllib.loads(CONFIG.read_text())
    return {row["figure"]: (row["name"], row.get("max")) for row in config["spec"]}


def compare(label, figure, short, long):
    """One figure of both forms, printed, and held to the tolerance of its row."""
    rows = rows_by_figure()
    if figure in rows:
        name, bar = rows[figure]
    elif figure in SAME_AS_ROW:
        name = SAME_AS_ROW[figure]
        bar = next(limit for row, limit in rows.values() if row == name)
    else:
        name, bar = None, None
    unit = UNITS.get(figure.rsplit("_", 1)[-1], "")
    rule = comparison.tolerance(name, unit)
    moved, tolerance = rule.moved(long, short), rule.allowed(long, short, bar)
    print(f"{label} {figure}: short {short:.6g}, long {long:.6g}, moved {moved:.4g} {rule.unit(unit)} of {tolerance:g}"
          f" (row {name})")
    return moved <= tolerance


def write_config():
    """A configuration with the unit's cells, limits and solver, its short benches and their long forms."""
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    lines = [f'include = "{config["include"]}"', "", "[spice]"]
    # JSON's strings and lists of strings are TOML's too
    lines += [f"{key} = {json.dumps(value)}" for key, value in config.get("spice", {}).items()]
    lines += ["", "[library]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in config["library"].items()]
    for name in [*STEP_PAIRS, "leak_zero"]:
        bench = benches[name]
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{bench["deck"]}"', f'post = "{bench["post"]}"']
        if "as_printed" in bench:
            lines.append(f"as_printed = {json.dumps(bench['as_printed'])}")
    for name in STEP_PAIRS:
        long = ROOT / "benches" / "long" / f"{name}.sp"
        if not long.is_file():
            pytest.fail(f"the long form {long.relative_to(ROOT)} is missing")
        bench = benches[name]
        lines += ["", "[[bench]]", f'name = "{name}_long"', f'deck = "{long.relative_to(ROOT)}"',
                  f'post = "{bench["post"]}"']
        if "as_printed" in bench:
            lines.append(f"as_printed = {json.dumps(bench['as_printed'])}")
    path = FOLDER / "long_forms.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(config, benches, *options):
    """signoff sim of some benches at tt; returns its output and the folder of its runs."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", "tt", *options]
    print("running " + " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    folder = re.search(r"runs in (\S+)$", result.stdout.strip(), re.MULTILINE)
    if result.returncode or not folder:
        pytest.fail(f"signoff sim failed:\n{result.stdout[-3000:]}\n{result.stderr[-2000:]}")
    return result.stdout, ROOT / folder.group(1)


def figures_of(post_log):
    """Every "name = number" line of one run's post script."""
    if not post_log.is_file():
        pytest.fail(f"no post-script output at {post_log}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post_log.read_text(), re.MULTILINE)}
    if not found:
        pytest.fail(f"{post_log} prints no figure")
    return found


@pytest.fixture(scope="module")
def config():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in ("mixer_unit", "mixer_bias"):
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"no layout of {cell}; run make layouts first")
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    FOLDER.mkdir(parents=True)
    return write_config()


@pytest.fixture(scope="module")
def step_runs(config):
    """Figures of each short deck and its long form at tt."""
    names = [name for pair in STEP_PAIRS for name in (pair, f"{pair}_long")]
    _, folder = simulate(config, names)
    return {name: figures_of(folder / name / "tt" / "post.log") for name in names}


@pytest.fixture(scope="module")
def sample_runs(config):
    """Figures of the mismatch deck and the feedthrough deck's long form for the first samples at tt."""
    _, folder = simulate(config, ["leak_zero", "lo_feedthrough_long"], "--samples", str(SAMPLES))
    runs = {}
    for name in ("leak_zero", "lo_feedthrough_long"):
        found = sorted((folder / name).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(found) != SAMPLES:
            pytest.fail(f"{name} ran {len(found)} samples, not {SAMPLES}: {[path.name for path in found]}")
        runs[name] = [figures_of(path / "post.log") for path in found]
    return runs


@pytest.mark.parametrize("bench", list(STEP_PAIRS))
def test_short_deck_keeps_every_figure_of_its_long_form(step_runs, bench):
    short, long = step_runs[bench], step_runs[f"{bench}_long"]
    missed = [name for name in STEP_PAIRS[bench] if not compare("tt", f"{bench}.{name}", short[name], long[name])]
    assert not missed


@pytest.mark.parametrize("sample", range(SAMPLES), ids=lambda index: f"sample_{index + 1}")
def test_mismatch_deck_draws_the_same_sample_as_the_feedthrough_deck(sample_runs, sample):
    short, long = sample_runs["leak_zero"][sample], sample_runs["lo_feedthrough_long"][sample]
    missed = [name for name in SAMPLE_FIGURES
              if not compare(f"tt sample {sample + 1}", f"leak_zero.{name}", short[name], long[name])]
    assert not missed
