# ============================================================================
# test_extblock.py   known-answer tests of the EXTBlock marker
# ============================================================================
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import extblock  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(int(round(x1 / DBU)), int(round(y1 / DBU)),
                  int(round(x2 / DBU)), int(round(y2 / DBU)))


def resistor_layout(path, salblock=True):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    resistor = layout.create_cell("resistor")
    poly = layout.layer(*extblock.POLY)
    resistor.shapes(poly).insert(box(-2.0, 1.75, 2.0, 2.18))
    resistor.shapes(poly).insert(box(-2.0, -2.18, 2.0, -1.75))
    if salblock:
        resistor.shapes(layout.layer(*extblock.SALBLOCK)).insert(box(-2.2, -1.75, 2.2, 1.75))
    # a gate elsewhere, away from any SalBlock
    top.shapes(poly).insert(box(10.0, 0.0, 10.13, 4.0))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(0, 30000))))
    layout.write(str(path))


def markers(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for cell in layout.each_cell():
        shapes = cell.shapes(layout.layer(*extblock.EXTBLOCK))
        found[cell.name] = [shape.bbox().to_dtype(layout.dbu) for shape in shapes.each()]
    return found


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_marker_covers_body_and_heads_in_resistor_cell(tmp_path):
    path = tmp_path / "res.gds"
    resistor_layout(path)
    assert extblock.add_extblock(str(path)) == 1
    found = markers(path)
    assert found["top"] == []
    (marker,) = found["resistor"]
    assert marker.left == pytest.approx(-2.2)
    assert marker.right == pytest.approx(2.2)
    assert marker.bottom == pytest.approx(-2.36)
    assert marker.top == pytest.approx(2.36)


def test_second_run_adds_nothing_new(tmp_path):
    path = tmp_path / "res.gds"
    resistor_layout(path)
    extblock.add_extblock(str(path))
    extblock.add_extblock(str(path))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("resistor")
    merged = db.Region(cell.shapes(layout.layer(*extblock.EXTBLOCK))).merged()
    assert merged.count() == 1


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_layout_without_resistor_fails(tmp_path):
    path = tmp_path / "nores.gds"
    resistor_layout(path, salblock=False)
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(path))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(os.path.join(CASES, "garbled_layout.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "absent.gds"))
