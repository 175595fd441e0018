import os
import sys

import pya

# Magic writes rppd without EXTBlock and rhigh without EXTBlock or nSD, so they are added here:
# EXTBlock over the rppd bodies, and over a rhigh both layers where the cell has its pSD, as the
# kit's PCell draws them.
if "mode" in globals() and mode == "extblock":
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bodies = pya.Region()
    shapes = top.begin_shapes_rec(layout.layer(128, 0))
    while not shapes.at_end():
        if layout.cell(shapes.cell_index()).name.startswith("rppd"):
            bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    block = bodies.sized(200, 610).sized(160).sized(-160)
    top.shapes(layout.layer(111, 0)).insert(block)
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            implant = pya.Region(cell.shapes(layout.layer(14, 0)))
            cell.shapes(layout.layer(7, 0)).insert(implant)
            cell.shapes(layout.layer(111, 0)).insert(implant)
    layout.write(gds)
    sys.exit(0)

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("juris_trim_unit")
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("cmim")
variant = layout.add_pcell_variant(library, declaration.id(), {"w": size, "l": size})
top.insert(pya.CellInstArray(variant, pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(output)
