"""Import layers of the library"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "comseg"

# The library is built bottom up: the kit, drawing helpers and sizes, then the primitives and
# the checks, then the blocks drawn from the primitives, then the studies. A module may import
# its own layer and the layers below, never one above.
LAYERS = {"": 0, "primitives": 1, "checks": 1, "blocks": 2, "studies": 3}


class LayerError(ValueError):
    pass


def layer_of(module):
    """Layer of a dotted comseg module name."""
    parts = module.split(".")
    if parts[0] != "comseg":
        raise LayerError(f"{module} is not a comseg module")
    if len(parts) == 1:
        return LAYERS[""]
    if parts[1] in LAYERS:
        return LAYERS[parts[1]]

    # a module that is no package of its own, such as comseg.kit, sits in the bottom layer
    if (PACKAGE / f"{parts[1]}.py").is_file() or len(parts) == 2:
        return LAYERS[""]
    raise LayerError(f"{module} lies in no known layer of comseg")


def module_name(path, package=PACKAGE):
    """Dotted name of a source file under the comseg package."""
    path = Path(path).resolve()
    try:
        relative = path.relative_to(package.resolve().parent)
    except ValueError:
        raise LayerError(f"{path} is not under {package}") from None
    parts = list(relative.with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported_modules(source, module, is_package=False):
    """Every comseg module that the source imports, at any depth, with its line."""
    tree = ast.parse(source)
    package = module if is_package else module.rpartition(".")[0]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                if node.level - 1 > len(base) - 1:
                    raise LayerError(f"{module}:{node.lineno}: relative import climbs out of comseg")
                base = base[:len(base) - (node.level - 1)]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module
            found.append((target, node.lineno))

            # from comseg import blocks names the layer in the alias
            if target == "comseg":
                found += [(f"comseg.{alias.name}", node.lineno) for alias in node.names]
        elif isinstance(node, ast.Call):
            name = getattr(node.func, "attr", None) or getattr(node.func, "id", None)
            if name in ("import_module", "__import__") and node.args and isinstance(node.args[0], ast.Constant):
                found.append((str(node.args[0].value), node.lineno))
    return [(name, line) for name, line in found if name == "comseg" or name.startswith("comseg.")]


def upward_imports(path, package=PACKAGE):
    """(line, imported module) of every import of a layer above the file's own."""
    path = Path(path)
    module = module_name(path, package)
    own = layer_of(module)
    source = path.read_text()
    offenders = []
    for name, line in imported_modules(source, module, path.name == "__init__.py"):
        if name != "comseg" and layer_of(name) > own:
            offenders.append((line, name))
    return offenders


def test_no_module_imports_a_layer_above_its_own():
    files = sorted(PACKAGE.rglob("*.py"))
    print(f"reading the imports of {len(files)} modules")
    offenders = [f"{path.relative_to(PACKAGE.parent)}:{line} imports {name}"
                 for path in files for line, name in upward_imports(path)]
    assert not offenders, "\n".join(offenders)


def test_primitives_and_checks_import_neither_blocks_nor_studies():
    for folder in ("primitives", "checks"):
        for path in sorted((PACKAGE / folder).glob("*.py")):
            module = module_name(path)
            names = [name for name, _ in imported_modules(path.read_text(), module, path.name == "__init__.py")]
            assert not [name for name in names if name.startswith(("comseg.blocks", "comseg.studies"))], path


def plant(tmp_path, relative, source):
    """A copy of the package layout holding one module of the given source."""
    package = tmp_path / "comseg"
    for folder in ("primitives", "checks", "blocks", "studies"):
        (package / folder).mkdir(parents=True, exist_ok=True)
        (package / folder / "__init__.py").write_text("")
    (package / "__init__.py").write_text("")
    path = package / relative
    path.write_text(source)
    return path, package


@pytest.mark.parametrize("source", [
    "def sizes():\n    from comseg.blocks.sizing import UNIT\n    return UNIT\n",
    "import comseg.studies.common_mode\n",
    "from comseg import blocks\n",
    "from ..blocks import mixer_unit\n",
    "from .. import studies\n",
    "import importlib\nmodule = importlib.import_module('comseg.blocks.mixer_unit')\n",
])
def test_an_upward_import_in_a_primitive_is_found(tmp_path, source):
    path, package = plant(tmp_path, "primitives/planted.py", source)
    assert upward_imports(path, package), source


@pytest.mark.parametrize("source", [
    "from comseg import draw, kit\nfrom comseg.sizing import UNIT\n",
    "from comseg.primitives import generator\n",
    "from . import generator\n",
    "import comseg.checks.guard_ring\n",
])
def test_an_import_of_its_own_layer_or_below_passes(tmp_path, source):
    path, package = plant(tmp_path, "primitives/planted.py", source)
    assert upward_imports(path, package) == [], source


def test_a_block_may_import_a_primitive_and_a_study_may_import_a_block(tmp_path):
    path, package = plant(tmp_path, "blocks/planted.py", "from comseg.primitives import generator\n")
    assert upward_imports(path, package) == []
    path, package = plant(tmp_path, "studies/planted.py", "from comseg.blocks import mixer_unit\n")
    assert upward_imports(path, package) == []


def test_a_bottom_module_may_not_import_a_primitive(tmp_path):
    path, package = plant(tmp_path, "helpers.py", "from comseg.primitives import generator\n")
    assert upward_imports(path, package) == [(1, "comseg.primitives")]


def test_a_garbled_module_fails(tmp_path):
    path, package = plant(tmp_path, "primitives/planted.py", "from comseg.blocks import (\n")
    with pytest.raises(SyntaxError):
        upward_imports(path, package)


def test_a_missing_module_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        upward_imports(tmp_path / "comseg" / "primitives" / "absent.py", tmp_path / "comseg")


def test_a_file_outside_the_package_fails(tmp_path):
    path = tmp_path / "elsewhere.py"
    path.write_text("")
    with pytest.raises(LayerError):
        upward_imports(path, tmp_path / "comseg")


def test_an_unknown_subpackage_fails(tmp_path):
    path, package = plant(tmp_path, "primitives/planted.py", "from comseg.nowhere.inner import thing\n")
    with pytest.raises(LayerError):
        upward_imports(path, package)
