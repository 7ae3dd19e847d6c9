"""The project's Python environment: the pinned list, make's set-up of .venv, and a fresh clone"""

import ast
import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest
from packaging.requirements import Requirement

ROOT = Path(__file__).resolve().parent.parent
PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==(\S+)$")
# what a venv holds before anything is installed into it
BARE = {"pip", "setuptools"}
# the project's own top-level modules, and the tests' shared helpers
OWN = {"comseg", "benches", "posts", "spice", "drawing", "conftest"}
MAKE_ERROR = re.compile(r"^make(\[\d+\])?: \*\*\* ")


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def pins(path=ROOT / "requirements.txt"):
    """Package name to version, from a requirements file of exact pins and comments only."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PIN.match(line)
        assert match, f"{path.name} line {number} is not an exact pin: {line!r}"
        name = canonical(match.group(1))
        assert name not in found, f"{path.name} pins {name} twice"
        found[name] = match.group(2)
    assert found, f"{path.name} pins nothing"
    return found


def imported_modules():
    """Top-level names of every module that the project's Python files import, outside its own."""
    names = set()
    for folder in ("comseg", "benches", "tests"):
        for path in sorted((ROOT / folder).rglob("*.py")):
            for node in ast.walk(ast.parse(path.read_text(), str(path))):
                if isinstance(node, ast.Import):
                    names.update(alias.name.split(".")[0] for alias in node.names)
                elif isinstance(node, ast.ImportFrom) and node.level == 0:
                    names.add(node.module.split(".")[0])
    return names - set(sys.stdlib_module_names) - OWN


def needed(names):
    """The distributions named and all that they require on this machine, without their extras."""
    found, todo = set(), [canonical(name) for name in names]
    while todo:
        name = todo.pop()
        if name in found:
            continue
        found.add(name)
        for line in importlib.metadata.distribution(name).requires or []:
            requirement = Requirement(line)
            if requirement.marker is None or requirement.marker.evaluate({"extra": ""}):
                todo.append(canonical(requirement.name))
    return found


def test_the_pinned_list_is_what_the_imports_need():
    pinned = pins()
    providers = importlib.metadata.packages_distributions()
    imported = imported_modules()
    assert {"numpy", "matplotlib", "klayout", "pytest"} <= imported
    direct = set()
    for module in sorted(imported):
        assert module in providers, f"no installed distribution gives the module {module}"
        names = {canonical(name) for name in providers[module]}
        assert names & set(pinned), f"{module} comes from {sorted(names)}, which requirements.txt does not pin"
        direct |= names & set(pinned)
    closure = needed(direct)
    assert not closure - set(pinned), f"requirements.txt misses {sorted(closure - set(pinned))}"
    assert not set(pinned) - closure, f"requirements.txt pins what nothing imports: {sorted(set(pinned) - closure)}"


def test_the_environment_holds_exactly_the_pinned_list():
    pinned = pins()
    installed = {canonical(dist.metadata["Name"]): dist.version for dist in importlib.metadata.distributions()}
    assert Path(sys.prefix).resolve() != Path(sys.base_prefix).resolve(), \
        f"pytest runs in {sys.prefix}, which is no virtual environment; run it with make test"
    for name, version in pinned.items():
        assert installed.get(name) == version, f"{name}: pinned {version}, installed {installed.get(name)}"
    extra = set(installed) - set(pinned) - BARE
    assert not extra, f"the environment holds packages that requirements.txt does not pin: {sorted(extra)}"


@pytest.mark.parametrize("text, message", [
    ("# fine\nnumpy==2.4.6\nscipy>=1.0\n", "line 3 is not an exact pin"),
    ("Pillow==13.0.0\npillow==12.0.0\n", "pins pillow twice"),
    ("# nothing\n", "pins nothing"),
], ids=["loose", "twice", "empty"])
def test_pins_refuses_a_broken_list(tmp_path, text, message):
    path = tmp_path / "requirements.txt"
    path.write_text(text)
    with pytest.raises(AssertionError, match=message):
        pins(path)


def test_pins_fails_on_a_missing_list(tmp_path):
    with pytest.raises(FileNotFoundError):
        pins(tmp_path / "requirements.txt")


def outside_environment(path_front=()):
    """This process's environment without make's or the project environment's variables."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV", "MAKEFLAGS", "MFLAGS",
                                  "MAKELEVEL", "MAKEOVERRIDES")}
    kept = [entry for entry in environment.get("PATH", "").split(os.pathsep)
            if entry and not Path(entry).resolve().is_relative_to(ROOT)]
    environment["PATH"] = os.pathsep.join([str(entry) for entry in path_front] + kept)
    return environment


def make_venv(venv, environment):
    """Run make's venv target for a project environment at venv; return its exit code and message lines."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "venv", f"VENV={venv}"],
                            env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [line for line in result.stderr.splitlines() if not MAKE_ERROR.match(line)]
    return result.returncode, lines, result.stdout


def assert_one_line_stop(venv, environment, expected):
    code, lines, stdout = make_venv(venv, environment)
    assert code != 0, f"make venv passed where it should stop:\n{stdout}"
    assert len(lines) == 1, f"make venv should stop with one line, not:\n" + "\n".join(lines)
    assert re.search(expected, lines[0]), lines[0]
    assert not (venv / "comseg-requirements.txt").exists(), "a half-made environment was left ready"
    return lines[0]


@pytest.mark.parametrize("module", ["venv", "ensurepip"])
def test_a_python_without_the_venv_module_stops_make_with_one_line(tmp_path, module):
    shadow = tmp_path / "shadow"
    shadow.mkdir()
    (shadow / f"{module}.py").write_text(f'raise ModuleNotFoundError("No module named {module!r}", name={module!r})\n')
    environment = outside_environment()
    environment["PYTHONPATH"] = str(shadow)
    venv = tmp_path / ".venv"
    assert_one_line_stop(venv, environment, r"has no venv module with ensurepip, so .*\.venv can't be made")
    assert not venv.exists()


def test_no_python_on_path_stops_make_with_one_line(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = outside_environment()
    environment["PATH"] = str(empty)
    assert_one_line_stop(tmp_path / ".venv", environment, r"^make: no python3 on PATH")


def test_a_python_older_than_3_11_stops_make_with_one_line(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "python3"
    # stands in for a Python 3.10, which fails the version check and nothing else is asked of it
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} -c 'import sys; sys.exit((3, 10, 0) < (3, 11))'\n")
    fake.chmod(0o755)
    assert_one_line_stop(tmp_path / ".venv", outside_environment([folder]), r"is older than Python 3\.11")


def test_a_refused_package_stops_make_with_one_line_and_removes_the_environment(tmp_path):
    index = tmp_path / "index"
    index.mkdir()
    environment = outside_environment()
    environment.update(PIP_INDEX_URL=index.as_uri(), PIP_EXTRA_INDEX_URL="", PIP_FIND_LINKS="")
    venv = tmp_path / ".venv"
    first = next(iter(pins()))
    line = assert_one_line_stop(venv, environment, rf"the registry did not serve {first}=={pins()[first]}, ")
    assert line.endswith("was removed"), line
    assert not venv.exists(), "the refused environment was not removed"


def stream(command, cwd, environment):
    """Run a command, printing each line of its output as it comes; return its exit code and output."""
    lines = []
    with subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL) as process:
        for line in process.stdout:
            lines.append(line.rstrip("\n"))
            print(f"fresh clone: {lines[-1]}", flush=True)
    return process.returncode, lines


def test_a_fresh_clone_builds_its_layouts_from_an_empty_environment(tmp_path, capsys):
    """Clones the repository's HEAD, so it tries what is committed, not the work tree."""
    clone, fresh = tmp_path / "clone", tmp_path / "fresh"
    git = shutil.which("git")
    assert git, "git is not on PATH"
    with capsys.disabled():
        print(f"\nfresh clone: cloning {ROOT} into {clone}", flush=True)
        subprocess.run([git, "clone", "--quiet", str(ROOT), str(clone)], check=True, stdin=subprocess.DEVNULL)
        print(f"fresh clone: making an empty virtual environment at {fresh}", flush=True)
        subprocess.run([sys.executable, "-m", "venv", str(fresh)], check=True, stdin=subprocess.DEVNULL)
        environment = outside_environment([fresh / "bin"])
        environment["VIRTUAL_ENV"] = str(fresh)
        print("fresh clone: running make layouts with that environment first on PATH", flush=True)
        code, lines = stream([shutil.which("make"), "--no-print-directory", "layouts"], clone, environment)
    assert code == 0, "make layouts failed in the fresh clone:\n" + "\n".join(lines[-30:])
    assert (clone / ".venv" / "comseg-requirements.txt").read_text() == (ROOT / "requirements.txt").read_text()
    layout = clone / "build" / "gds" / "diff_pair_u.gds"
    assert layout.is_file() and layout.stat().st_size > 0, f"{layout} was not written"
    read = klayout.db.Layout()
    read.read(str(layout))
    assert read.cell("diff_pair_u") is not None, "the layout has no cell diff_pair_u"
    listed = subprocess.run([str(fresh / "bin" / "python"), "-m", "pip", "list", "--format=freeze",
                             "--disable-pip-version-check"], capture_output=True, text=True, check=True)
    installed = {canonical(line.split("==")[0]) for line in listed.stdout.split()}
    assert installed <= BARE, f"make installed into the environment on PATH: {sorted(installed - BARE)}"
    # the two environments take about 1 GB; the clone's sources are kept with pytest's other folders
    shutil.rmtree(clone / ".venv")
    shutil.rmtree(fresh)
