# Layout picture of a drawn block
import os
import sys
import klayout.lay as lay

CELL = sys.argv[1]
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# draw every level with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# write a small picture for the documentation, 500 pixels wide
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, 500, int(500 * box.height() / box.width()))
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
