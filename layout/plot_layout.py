# generates doc/plots/dac_core_layout.png from build/gds/dac_core.gds
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/dac_core.gds"
PNG = ROOT / "doc/plots/dac_core_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# device, wiring and cap layers; markers and implants only clutter the picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or (layer.source_layer, layer.source_datatype) == (10, 25)
view.max_hier()
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
box = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), 640, round(640 * box.height() / box.width()))
print(f"wrote {PNG.relative_to(ROOT)}")
