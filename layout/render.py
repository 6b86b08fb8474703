# Integrator layout picture

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# view with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# hide marker layers that would only cover the picture
for layer in view.each_layer():
    if layer.source_layer in (44, 63, 51, 52, 40, 189) or layer.source_datatype in (2, 25):
        layer.visible = False
view.zoom_fit()

# picture at the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
print(f"rendering {source} to {target}, {width} x {height} pixels")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, width, height)
print(f"wrote {target}, {os.path.getsize(target) // 1024} kB")
