"""Layout plot of a GDS cell"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from comseg import draw, kit, plot_layout

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def gds(tmp_path):
    """A small cell with diff and met1 boxes and a met1 label."""
    layout = draw.new_layout()
    cell = layout.create_cell("sample")
    draw.rect(cell, "diff", 0, 0, 4, 1)
    draw.rect(cell, "met1", 0.5, -1, 1, 2)
    draw.rect(cell, "met1", 3, -1, 3.5, 2)
    draw.rect(cell, "nsdm", -0.2, -0.2, 4.2, 1.2)
    cell.shapes(draw.layer(layout, "met1_label")).insert(db.Text("OUT", db.Trans(750, 500)))
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    return path


def run(*args, env=None):
    print("running plot_layout", " ".join(str(arg) for arg in args))
    result = subprocess.run([sys.executable, "-m", "comseg.plot_layout", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, env=env,
                            stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr, end="")
    return result


def refused(result, message):
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("plot_layout: error: ")
    assert message in lines[0]


def test_png_of_the_requested_width(gds, tmp_path):
    png = tmp_path / "sample.png"
    result = run(gds, png, "--width", 480)
    assert result.returncode == 0
    assert result.stdout.startswith(f"wrote {png}: sample from {gds}, 480 x ")

    # check the width and that more than the background was drawn
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 480
    assert result.stdout.strip().endswith(f" x {image.height()} pixels")
    colours = {image.pixel(x, y) for x in range(image.width()) for y in range(image.height())}
    print(f"{len(colours)} colours in the image")
    assert len(colours) > 2


def test_named_cell(gds, tmp_path):
    png = tmp_path / "named.png"
    assert run(gds, png, "--cell", "sample", "--width", 200).returncode == 0
    assert png.is_file()


def test_missing_gds(tmp_path):
    refused(run(tmp_path / "absent.gds", tmp_path / "absent.png"), "no GDS at")


def test_missing_cell(gds, tmp_path):
    refused(run(gds, tmp_path / "sample.png", "--cell", "absent"), "has no cell absent")


def test_missing_layer_properties(gds, tmp_path):
    (tmp_path / "kit" / kit.KIT).mkdir(parents=True)
    env = os.environ | {"PDK_ROOT": str(tmp_path / "kit")}
    refused(run(gds, tmp_path / "sample.png", env=env), "layer properties")


def test_output_not_png(gds, tmp_path):
    refused(run(gds, tmp_path / "sample.jpg"), "is not a .png path")
    assert not (tmp_path / "sample.jpg").exists()


def test_default_hidden_layers():
    for name in ("psdm", "nsdm", "npc", "boundary"):
        print(f"{name} {kit.LAYERS[name]} hidden")
        assert plot_layout.hidden(kit.LAYERS[name])
    assert plot_layout.hidden((81, 4))
    for name in ("diff", "poly", "li", "met1", "via1", "met4", "met4_label"):
        assert not plot_layout.hidden(kit.LAYERS[name])
    assert not plot_layout.hidden(kit.LAYERS["met1"], shown={kit.LAYERS["met1"]})
    assert plot_layout.hidden(kit.LAYERS["met2"], shown={kit.LAYERS["met1"]})
