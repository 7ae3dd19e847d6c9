"""Layout plot of a GDS cell"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from comseg import kit

BACKGROUND = "#000000"
TEXT_COLOR = "#ffffff"

# Draw labels in KLayout's sans stroke font, sized as a share of the image width. The default
# bitmap font keeps a fixed pixel size and is too small to read in a 1200 px plot.
TEXT_FONT = "2"
TEXT_SHARE = 1 / 64

# Hide the implants, npc, the boundaries and the area markers so that the conductors stay readable.
HIDDEN_LAYERS = {
    "nsdm": {(93, 44)},
    "psdm": {(94, 20)},
    "npc": {(95, 20)},
    "boundary": {(235, 4), (235, 0), (236, 0)},
    "lvtn": {(125, 44)},
    "hvtp": {(78, 44)},
}
MARKER_LAYER = 81

# The kit's met4 violet is too dark to find on black, so it is lightened.
BRIGHTER = {kit.LAYERS["met4"]: 96}


class PlotError(ValueError):
    pass


def layer_properties():
    path = Path(kit.pdk_root()) / "libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise PlotError(f"the kit's layer properties {path} are missing")
    return path


def parse_layer(text):
    """(layer, datatype) of a kit layer name or of a 'layer/datatype' pair."""
    if text in kit.LAYERS:
        return kit.LAYERS[text]
    number, slash, datatype = text.partition("/")
    if slash and number.isdigit() and datatype.isdigit():
        return int(number), int(datatype)
    raise PlotError(f"unknown layer {text!r} (give a name such as met1 or a pair such as 68/20)")


def hidden(key, shown=None):
    """True for a layer that the plot leaves out."""
    if shown is not None:
        return key not in shown
    if key[0] == MARKER_LAYER:
        return True
    return any(key in keys for keys in HIDDEN_LAYERS.values())


def view_of(gds, cell_name=None, shown=None):
    """A LayoutView of one cell with the kit's colours and the hidden layers switched off."""
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}")
    properties = layer_properties()

    # open the layout and pick the cell
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", TEXT_COLOR)
    view.set_config("text-font", TEXT_FONT)
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "true")
    view.set_config("cell-box-visible", "false")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PlotError(f"{gds} could not be read: {str(error).splitlines()[0]}") from None
    layout = view.cellview(index).layout()
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise PlotError(f"{gds} has {len(tops)} top cells ({names}); name one with --cell")
        cell_name = tops[0].name
    if not layout.has_cell(cell_name):
        raise PlotError(f"{gds} has no cell {cell_name}")
    view.cellview(index).cell_name = cell_name

    # apply the kit's colours, then hide layers
    view.load_layer_props(str(properties), True)
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer >= 0:
            key = (node.source_layer, node.source_datatype)
            node.visible = key in drawn and not hidden(key, shown)
            if key in BRIGHTER:
                node.frame_brightness = node.fill_brightness = BRIGHTER[key]

            # Show labels of the drawn cell only. The primitives' pin labels (G, D, S) repeat in
            # every instance and would cover the ports at a readable text size.
            if ".label - " in node.name:
                node.set_upper_hier_level(1, False, 0)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    return view, layout.cell(cell_name)


def plot(gds, png, cell_name=None, width=1200, shown=None):
    """Draw a cell into a PNG of the given width, its height following the cell's aspect."""
    png = Path(png)
    if png.suffix.lower() != ".png":
        raise PlotError(f"{png} is not a .png path")
    if width < 16:
        raise PlotError(f"width {width} is too small")
    view, cell = view_of(gds, cell_name, shown)

    # add a small margin around the cell
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PlotError(f"cell {cell.name} has no area to draw")
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    view.set_config("default-text-size", f"{TEXT_SHARE * box.width():.4f}")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    return cell.name, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_layout", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--layers", nargs="+", metavar="LAYER",
                        help="draw only these layers, by name (met1) or number (68/20)")
    args = parser.parse_args(argv)

    try:
        shown = None if args.layers is None else {parse_layer(text) for text in args.layers}
        name, width, height = plot(args.gds, args.png, args.cell, args.width, shown)
    except (PlotError, kit.KitError) as error:
        print(f"plot_layout: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}: {name} from {args.gds}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
