# ----------------------------------------------------------------------------
# test_drawing.py: grid checks, pins and safe writes of a Drawing
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from daptile.primitives.drawing import Drawing
from daptile.tech.sky130 import LAYERS, PIN_PURPOSE


def shapes(drawing, spec):
    return list(drawing.cell.shapes(drawing.layer(spec)).each())


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


# ----------------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------------

def test_box_on_grid():
    drawing = Drawing("cell")
    drawing.box("met1", 145, 0, 0, 5)
    [shape] = shapes(drawing, "met1")
    assert shape.box == kdb.Box(0, 0, 145, 5)


@pytest.mark.parametrize("edges", [
    (0, 0, 143, 200), (0, 0, 140, 202), (3, 0, 140, 200), (0, -1, 140, 200),
])
def test_box_off_grid(edges):
    drawing = Drawing("cell")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        drawing.box("met1", *edges)
    assert shapes(drawing, "met1") == []


@pytest.mark.parametrize("edges", [(0, 0, 0, 200), (0, 100, 140, 100), (5, 5, 5, 5)])
def test_empty_box(edges):
    drawing = Drawing("cell")
    with pytest.raises(ValueError, match="empty met1 box"):
        drawing.box("met1", *edges)
    assert shapes(drawing, "met1") == []


def test_unknown_layer():
    with pytest.raises(KeyError):
        Drawing("cell").box("met9", 0, 0, 100, 100)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pin_shape_and_text():
    drawing = Drawing("cell")
    drawing.pin("met2", "r1top", 0, 0, 320, 500)
    pin = (LAYERS["met2"][0], PIN_PURPOSE)
    assert pin == (69, 16)

    found = shapes(drawing, pin)
    boxes = [shape.box for shape in found if shape.is_box()]
    texts = [shape.text for shape in found if shape.is_text()]
    assert boxes == [kdb.Box(0, 0, 320, 500)]
    assert [text.string for text in texts] == ["r1top"]
    assert (texts[0].x, texts[0].y) == (160, 250)
    assert [shape.box for shape in shapes(drawing, "met2")] == boxes


def test_pin_off_grid_writes_nothing():
    drawing = Drawing("cell")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        drawing.pin("met2", "r1top", 0, 0, 322, 500)
    assert shapes(drawing, (69, PIN_PURPOSE)) == []


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def test_write_leaves_only_the_file(tmp_path):
    drawing = Drawing("cell")
    drawing.box("met1", 0, 0, 140, 140)
    path = tmp_path / "gds" / "cell.gds"
    drawing.write(str(path))
    assert [item.name for item in path.parent.iterdir()] == ["cell.gds"]

    layout = read(path)
    assert layout.top_cell().name == "cell"
    assert layout.dbu == pytest.approx(0.001)
    index = layout.find_layer(*LAYERS["met1"])
    assert [shape.box for shape in layout.top_cell().shapes(index).each()] == [
        kdb.Box(0, 0, 140, 140)]


def test_failed_write_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"older gds")
    drawing = Drawing("cell")
    drawing.box("met1", 0, 0, 140, 140)

    def fail(name):
        with open(name, "wb") as stream:
            stream.write(b"half")
        raise OSError("disk full")

    monkeypatch.setattr(drawing.layout, "write", fail)
    with pytest.raises(OSError, match="disk full"):
        drawing.write(str(path))
    assert path.read_bytes() == b"older gds"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.gds"]
