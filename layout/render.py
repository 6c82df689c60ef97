import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIDTH = 800

gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "pfd.gds"
png = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "plots" / "pfd.png"
colours = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(colours))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width()) + 40
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), WIDTH, height)
print(f"{png} {WIDTH} x {height} px")
