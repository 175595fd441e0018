import klayout.db as db
import pytest

from juris.area import array_area, drawn_area


def square(path, width_um, height_um):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))
    return path


def test_drawn_area_is_the_bounding_box(tmp_path):
    assert drawn_area(square(tmp_path / "a.gds", 10, 4)) == pytest.approx(40)
    assert drawn_area(square(tmp_path / "b.gds", 4, 10)) == pytest.approx(40)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn_area(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        drawn_area(path)


def test_array_estimate():
    # two blocks of 34 x 34 units at 2.1 um with 30% routing, and 22 bit cells of 50 um2
    assert array_area() == pytest.approx(2 * (34 * 2.1) ** 2 * 1.3 + 22 * 50)
