import os
import subprocess
import sys

import pytest

from sim import spice

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
SCRIPT = spice.ROOT / "layout" / "extblock.py"

try:
    import klayout.db as db
except ImportError:
    db = None

needs_klayout = pytest.mark.skipif(db is None, reason="the klayout module is not in this Python")


def resistor_gds(path):
    """One rppd-like cell (heads and body on poly, body marked PolyRes) under a top cell, and a cell without one."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, resistor, other = (layout.create_cell(name) for name in ("top", "resistor", "other"))
    poly, body = layout.layer(5, 0), layout.layer(128, 0)
    resistor.shapes(poly).insert(db.Box(-250, -5430, 250, 5430))
    resistor.shapes(body).insert(db.Box(-250, -5000, 250, 5000))
    other.shapes(poly).insert(db.Box(0, 0, 130, 2000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(10000, 0))))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Point(0, 0))))
    layout.write(str(path))


@needs_klayout
def test_block_covers_the_resistor_with_margin(tmp_path):
    path = tmp_path / "cell.gds"
    resistor_gds(path)
    subprocess.run([PYTHON, str(SCRIPT), str(path)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(path))
    block = layout.find_layer(111, 0)
    assert block is not None
    cells = {cell.name: db.Region(cell.shapes(block)) for cell in layout.each_cell()}
    assert cells["resistor"].bbox() == db.Box(-430, -5610, 430, 5610)
    assert cells["other"].is_empty() and cells["top"].is_empty()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([PYTHON, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True)
    assert done.returncode != 0
