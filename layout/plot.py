import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["kw_bias", "kw_mixer", "kw_if1"]
GDS_DIR = Path("build/gds")
OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1400
SPACING = 15.0  # um between a cell's pin column and the next cell

# layers shown, without implants and markers, so that the devices stay readable
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]
PIN_TEXT = [(68, 5), (69, 5), (70, 5), (71, 5)]

# annotation, drawn as polygons so that its size follows the layout's scale
NOTE = (255, 0)
NAME_HEIGHT = 9.0
PIN_HEIGHT = 3.2
PIN_PITCH = 5.0
PIN_COLUMN = 6.0  # um from a cell's right edge to its pin names
LEADER = 0.4
SCALE_UM = 20.0


def text_region(generator, text, x, y, height):
    # the generator's glyphs are 0.7 of the requested height above the baseline
    region = generator.text(text, 0.001, height / 0.7)
    return region.moved(int(x * 1000), int(y * 1000))


def leader(x1, y1, x2, y2):
    path = db.DPath([db.DPoint(x1, y1), db.DPoint(x2, y1), db.DPoint(x2, y2)], LEADER)
    return db.Region(path.to_itype(0.001))


def pins(cell, layout):
    found = []
    for number, datatype in PIN_TEXT:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.x / 1000, shape.text.y / 1000))
    return found


def annotate(region, generator, name, left, bottom, right, top, pin_list):
    region.insert(text_region(generator, name, left, bottom - 1.5 * NAME_HEIGHT, NAME_HEIGHT))

    # pin names in a column right of the cell, each joined to its label by a leader
    ordered = sorted(pin_list, key=lambda pin: -pin[2])
    column = right + PIN_COLUMN
    middle = sum(y for _, _, y in ordered) / len(ordered)
    first = min(top - PIN_HEIGHT, middle + PIN_PITCH * (len(ordered) - 1) / 2)
    for k, (text, x, y) in enumerate(ordered):
        row = first - PIN_PITCH * k
        region.insert(text_region(generator, text, column + 2.0, row - PIN_HEIGHT / 2, PIN_HEIGHT))
        region.insert(leader(column + 1.2, row, x, y))
        region.insert(db.Region(db.DBox(x - 0.8, y - 0.8, x + 0.8, y + 0.8).to_itype(0.001)))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    notes = db.Region()
    generator = db.TextGenerator.default_generator()
    x = 0
    for name in CELLS:
        path = GDS_DIR / f"{name}.gds"
        if not path.exists():
            sys.exit(f"{path} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        source_cell = source.cell(name)
        pin_list = pins(source_cell, source)
        if not pin_list:
            sys.exit(f"{name} has no pin labels in {path}")
        cell = layout.create_cell(name)
        cell.copy_tree(source_cell)
        outline = cell.bbox()
        dx, dy = x - outline.left / 1000, -outline.bottom / 1000
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(dx * 1000), int(dy * 1000))))
        right = x + outline.width() / 1000
        placed = [(text, px + dx, py + dy) for text, px, py in pin_list]
        annotate(notes, generator, name, x, 0, right, outline.height() / 1000, placed)
        widest = max(len(text) for text, _, _ in pin_list)
        x = right + PIN_COLUMN + 2.0 + widest * PIN_HEIGHT * 0.9 + SPACING

    # scale bar
    bar_y = -2.5 * NAME_HEIGHT - 6.0
    notes.insert(db.Region(db.DBox(0, bar_y, SCALE_UM, bar_y + 1.2).to_itype(0.001)))
    notes.insert(text_region(generator, f"{SCALE_UM:g} um", SCALE_UM + 3.0, bar_y - 0.8, PIN_HEIGHT))
    top.shapes(layout.layer(*NOTE)).insert(notes)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    wanted = {f"{number}/{datatype}" for number, datatype in SHOWN}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = node.source.split("@")[0].strip()
        node.visible = source in wanted
        layer.next()
    note = lay.LayerPropertiesNode()
    note.source = f"{NOTE[0]}/{NOTE[1]}@{index + 1}"
    note.fill_color = note.frame_color = 0x000000
    note.dither_pattern = 0
    note.visible = True
    view.insert_layer(view.end_layers(), note)
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    extent = top.dbbox().enlarged(3, 3)
    view.zoom_box(extent)
    height = int(WIDTH * extent.height() / extent.width()) + 1
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(OUTPUT), WIDTH, height, 0, 0, 0, extent, False)
    print(f"wrote {OUTPUT}, {WIDTH} x {height} px, {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
