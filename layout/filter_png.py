"""Picture of the five drawn filter sections side by side, in signal order:
python3 layout/filter_png.py build/layout doc/filter_layout.png (KLayout's Python module)."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from png import render  # noqa: E402

CELLS = ["galtone_bp1", "galtone_bp2", "galtone_lp", "galtone_notch1", "galtone_notch2"]
GAP = 20.0      # um between sections in the picture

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
render(str(path), out, 1600, 300)
path.unlink()
