"""Picture of the five drawn filter sections side by side, in signal order:
python3 layout/filter_png.py build/layout doc/filter_layout.png (KLayout's Python module)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["galtone_bp1", "galtone_bp2", "galtone_lp", "galtone_notch1", "galtone_notch2"]
GAP = 20.0      # um between sections in the picture
# layers shown, back to front, as layout/png.py
SHOWN = [
    (64, 20, 0x9f9f00), (65, 20, 0x00cc66), (65, 44, 0x006633), (66, 20, 0xff0000),
    (67, 20, 0xcc99ff), (68, 20, 0x3366ff), (69, 20, 0xff66cc), (70, 20, 0x33cccc),
    (89, 44, 0xff9900), (71, 20, 0x996633),
]

folder, out = Path(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("galtone_filter_sections")
x = 0.0
for name in CELLS:
    path = folder / f"{name}.gds"
    if not path.exists():
        sys.exit(f"{path} is missing; run make layout")
    part = db.Layout()
    part.read(str(path))
    cell = part.cell(name)
    if cell is None:
        sys.exit(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP
path = Path(out).with_suffix(".gds")
layout.write(str(path))
view = lay.LayoutView()
view.load_layout(str(path))
view.clear_layers()
for layer, datatype, colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 300)
path.unlink()
