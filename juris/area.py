import sys
from pathlib import Path

import klayout.db as db

DRAWN = ["juris_phase", "juris_frontend", "juris_comparator"]

# ARRAY ESTIMATE
# juris_dac is not drawn. Each side is 1024 units of 1.5 um cap_cmim in a 32 x 32 block with a
# ring of dummy units, at a pitch of the plate and the 0.6 um MIM space (MIM.b). Bottom-plate
# wiring and the Metal5 enclosure at bit boundaries take a further share of the block, and
# each side has eleven bit cells.
UNIT_PITCH_UM = 1.5 + 0.6
UNITS_A_ROW = 32 + 2
ROUTING_SHARE = 0.3
BIT_CELL_UM2 = 50.0
SIDES = 2


def drawn_area(path):
    """Area of the top cell's bounding box in a GDS, in um2."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing; build it with make layout")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    if box.empty() or box.area() <= 0:
        raise ValueError(f"{path}: the top cell is empty")
    return box.width() * box.height()


def array_area():
    block = (UNITS_A_ROW * UNIT_PITCH_UM) ** 2 * (1 + ROUTING_SHARE)
    return SIDES * (block + 11 * BIT_CELL_UM2)


def main():
    total = 0.0
    for cell in DRAWN:
        area = drawn_area(Path("build/gds") / f"{cell}.gds")
        print(f"{cell}: {area:.1f} um2, drawn")
        total += area
    array = array_area()
    print(f"juris_dac, both sides: {array:.1f} um2, estimated ({UNITS_A_ROW} x {UNITS_A_ROW} units at "
          f"{UNIT_PITCH_UM:g} um, {ROUTING_SHARE:.0%} routing, 11 bit cells of {BIT_CELL_UM2:g} um2 a side)")
    print(f"area_um2 = {total + array:.1f}")


if __name__ == "__main__":
    sys.exit(main())
