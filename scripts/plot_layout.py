# Oscillator core layout plot

import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pg_bias", "pg_comparator", "pg_trimcap", "pg_ramp"]
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
OUTPUT = os.path.join(ROOT, "doc", "pg_osc_core.png")

# place the drawn cells side by side in one layout
plot = pya.Layout()
plot.dbu = 0.001
top = plot.create_cell("pg_osc_core_cells")
x = 0.0
for name in CELLS:
    path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    print(f"reading {path}")
    source = pya.Layout()
    source.read(path)
    cell = plot.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + 10.0

# draw it with the kit's layer colours, text hidden
view = pya.LayoutView()
index = view.load_layout(os.path.join(ROOT, "build", "layout", "pg_bias.gds"), True)
view.cellview(index).layout().assign(plot)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.select_cell(view.cellview(index).layout().cell("pg_osc_core_cells").cell_index(), index)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
view.save_image(OUTPUT, 1200, 520)
print(f"wrote {OUTPUT}, a generated plot of build/layout (make layout-plot)")
