import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vref_core.gds"
PNG = ROOT / "doc" / "vref_core.png"
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (19, 0), (29, 0)}

view = pya.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LYP))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image_with_options(str(PNG), width, round(width * box.height() / box.width()), 0, 0, 0, pya.DBox(), False)
print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
