# klayout -zz -r layout/render.py: writes doc/juris_core.png from the three drawn cells.
import os

import pya

CELLS = ["juris_phase", "juris_frontend", "juris_comparator"]
GAP_UM = 10.0

core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("juris_core")
x = 0.0
for name in CELLS:
    part = pya.Layout()
    part.read(f"build/gds/{name}.gds")
    source = part.top_cell()
    box = source.dbbox()
    target = core.create_cell(name)
    target.copy_tree(source)
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM
core.write("build/gds/juris_core.gds")

view = pya.LayoutView()
view.load_layout("build/gds/juris_core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/juris_core.png", 1200, 560)
