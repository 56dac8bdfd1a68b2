# ------------------------------------------------------------------------------------------------
# test_latchup.py: known answers of layout/latchup.py
# ------------------------------------------------------------------------------------------------
import os
import sys

import pytest

db = pytest.importorskip("klayout.db")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import latchup  # noqa: E402


def paint(layout, cell, name, x1, y1, x2, y2):
    layer = layout.layer(*latchup.LAYERS[name])
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


# Tap at x_tap, contacted up to a met2 track labelled net (no label when net is None)
def write(path, x_tap, net="VSS", implant="psdm", well=False):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("lu")
    paint(layout, cell, "diff", 0, 0, 1, 1)
    paint(layout, cell, "nsdm", -0.2, -0.2, 1.2, 1.2)
    paint(layout, cell, "tap", x_tap, 0, x_tap + 1, 1)
    paint(layout, cell, implant, x_tap - 0.2, -0.2, x_tap + 1.2, 1.2)
    if well:
        paint(layout, cell, "nwell", x_tap - 1, -1, x_tap + 2, 2)
    for name in ("licon", "mcon", "via1"):
        paint(layout, cell, name, x_tap + 0.4, 0.4, x_tap + 0.6, 0.6)
    for name in ("li", "met1"):
        paint(layout, cell, name, x_tap + 0.2, 0.2, x_tap + 0.8, 0.8)
    paint(layout, cell, "met2", x_tap, 0.2, x_tap + 3, 0.8)
    if net:
        text = db.DText(net, db.DTrans(x_tap + 2, 0.5))
        cell.shapes(layout.layer(*latchup.LABEL)).insert(text)
        paint(layout, cell, "met2", x_tap + 1.9, 0.4, x_tap + 2.1, 0.6)
        cell.shapes(layout.layer(*latchup.PIN)).insert(db.DBox(x_tap + 1.9, 0.4, x_tap + 2.1, 0.6))
    layout.write(str(path))
    return str(path)


# The far corner of the diffusion sits x_tap from the tap's near edge
@pytest.mark.parametrize("x_tap", [5.0, 14.0, 21.0])
def test_distance(tmp_path, x_tap):
    _, worst, _ = latchup.measure(write(tmp_path / "lu.gds", x_tap))
    assert worst == pytest.approx(x_tap, abs=0.02)


def test_limit(tmp_path):
    assert latchup.main([write(tmp_path / "near.gds", 14.0)])
    assert not latchup.main([write(tmp_path / "far.gds", 16.0)])


def test_unwired_tap(tmp_path):
    with pytest.raises(latchup.Undecided):
        latchup.measure(write(tmp_path / "lu.gds", 5.0, net=None))


def test_wrong_rail(tmp_path):
    with pytest.raises(latchup.Undecided):
        latchup.measure(write(tmp_path / "lu.gds", 5.0, net="VDD"))


def test_wrong_kind(tmp_path):
    # An n-tap in its own well does not serve n-diffusion in the substrate
    with pytest.raises(latchup.Undecided):
        latchup.measure(write(tmp_path / "lu.gds", 5.0, net="VDD", implant="nsdm", well=True))


def test_ring_in_device_cell(tmp_path):
    # A ring inside a device cell, wired to nothing, is found as a net of its own
    path = write(tmp_path / "lu.gds", 5.0)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    device = layout.create_cell("device")
    paint(layout, device, "tap", 0, 3, 1, 4)
    paint(layout, device, "psdm", -0.2, 2.8, 1.2, 4.2)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0)))
    layout.write(path)
    with pytest.raises(latchup.Undecided):
        latchup.measure(path)
