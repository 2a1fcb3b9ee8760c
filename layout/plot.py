import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["kw_bias", "kw_mixer", "kw_if1"]
GDS_DIR = Path("build/gds")
OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1000
SPACING = 15.0  # um between the cells

# layers shown, without implants and markers, so that the devices stay readable
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for name in CELLS:
        path = GDS_DIR / f"{name}.gds"
        if not path.exists():
            sys.exit(f"{path} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        outline = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - outline.left, -outline.bottom)))
        x += outline.width() + int(SPACING * 1000)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    wanted = {f"{number}/{datatype}" for number, datatype in SHOWN}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = node.source.split("@")[0].strip()
        node.visible = source in wanted
        layer.next()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    extent = top.dbbox()
    height = int(WIDTH * extent.height() / extent.width()) + 1
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(OUTPUT), WIDTH, height, 0, 0, 0, extent.enlarged(2, 2), False)
    print(f"wrote {OUTPUT}, {WIDTH} x {height} px, {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
