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


def rhigh_gds(path, gap_nm):
    """An rhigh-like cell of two segments gap_nm apart, each with pSD over it, beside an rppd-like cell with pSD."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, rhigh, rppd = (layout.create_cell(name) for name in ("top", "rhigh_0", "rppd_0"))
    poly, psd, body = layout.layer(5, 0), layout.layer(14, 0), layout.layer(128, 0)
    for x in (0, 500 + 2 * 180 + gap_nm):
        rhigh.shapes(poly).insert(db.Box(x, -3430, x + 500, 3430))
        rhigh.shapes(body).insert(db.Box(x, -3000, x + 500, 3000))
        rhigh.shapes(psd).insert(db.Box(x - 180, -3200, x + 680, 3200))
    rppd.shapes(poly).insert(db.Box(0, -3430, 500, 3430))
    rppd.shapes(body).insert(db.Box(0, -3000, 500, 3000))
    rppd.shapes(psd).insert(db.Box(-180, -3200, 680, 3200))
    for cell, x in ((rhigh, 0), (rppd, 20000)):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, 0))))
    layout.write(str(path))


@needs_klayout
@pytest.mark.parametrize("gap_nm, pieces", [(200, 1), (400, 2)])
def test_close_rhigh_segments_share_one_block(tmp_path, gap_nm, pieces):
    path = tmp_path / "rhigh.gds"
    rhigh_gds(path, gap_nm)
    subprocess.run([PYTHON, str(SCRIPT), str(path)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(path))
    cells = {cell.name: cell for cell in layout.each_cell()}
    block = db.Region(cells["rhigh_0"].shapes(layout.find_layer(111, 0))).merged()
    assert block.count() == pieces


@needs_klayout
def test_only_rhigh_gets_nsd(tmp_path):
    path = tmp_path / "rhigh.gds"
    rhigh_gds(path, 400)
    subprocess.run([PYTHON, str(SCRIPT), str(path)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(path))
    nsd = layout.find_layer(7, 0)
    cells = {cell.name: db.Region(cell.shapes(nsd)) for cell in layout.each_cell()}
    psd = {cell.name: db.Region(cell.shapes(layout.find_layer(14, 0))).merged() for cell in layout.each_cell()}
    assert not cells["rhigh_0"].is_empty() and (cells["rhigh_0"] ^ psd["rhigh_0"]).is_empty()
    assert cells["rppd_0"].is_empty()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([PYTHON, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True)
    assert done.returncode != 0
