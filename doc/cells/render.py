# ============================================================================
# render.py                     PNG picture of a cell from its GDS
# ============================================================================

# Run as: $PYTHON_EXE doc/cells/render.py GDS PNG [CELL]

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MARGIN = 0.05

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Shown layers, as GDS layer and datatype
DRAWN = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
}
# Texts, on the label and pin purposes of each layer and of pwell
# Implant and npc outlines, so that psdm notches and npc around high and
# low gate contacts show
OUTLINED = {"psdm": (94, 20), "npc": (95, 20)}
LABELS = {(64, 5), (64, 59), (65, 6), (66, 5), (67, 5), (68, 5)}
PINS = {(64, 16), (122, 16), (65, 16), (66, 16), (67, 16), (68, 16)}
SHOWN = set(DRAWN.values()) | set(OUTLINED.values()) | LABELS | PINS
HOLLOW = 1


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def read_layout(path):
    if not os.path.isfile(path):
        fail(f"no GDS file {path}")
    if not os.access(path, os.R_OK):
        fail(f"cannot read {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        fail(f"{path} holds no cell")
    return layout


def pick_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, so the cell must be named")
    return tops[0]


def main(arguments):
    if len(arguments) not in (2, 3):
        fail("usage: render.py GDS PNG [CELL]")
    gds, png = arguments[0], arguments[1]
    name = arguments[2] if len(arguments) == 3 else None

    layout = read_layout(gds)
    cell = pick_cell(layout, gds, name)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} in {gds} is empty")
    if not os.path.isfile(LAYER_PROPERTIES):
        fail(f"no layer properties file {LAYER_PROPERTIES}")

    # View of the one cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "0.1")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Layer visibility
    found = set()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        if source in PINS or source in OUTLINED.values():
            layer.dither_pattern = HOLLOW
        if source in DRAWN.values() or source in OUTLINED.values():
            found.add(source)
    missing = [name for name, source in {**DRAWN, **OUTLINED}.items() if source not in found]
    if missing:
        fail(f"the layer properties name no {', '.join(missing)}")

    # Image
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = round(WIDTH * frame.height() / frame.width())
    if os.path.exists(png):
        os.remove(png)
    try:
        view.save_image_with_options(png, WIDTH, height, 0, 2, 0, frame, False)
    except RuntimeError as error:
        fail(f"cannot write {png}: {error}")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no image written to {png}")
    print(f"render: {cell.name} from {gds} to {png}, {WIDTH} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
