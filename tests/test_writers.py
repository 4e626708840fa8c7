#-------------------------------------------------------------------------------
# test_writers.py     klayout.db and gdstk writers agree
#-------------------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from ignis_cml import writers


def read_back(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layers = {}
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        layers[(info.layer, info.datatype)] = db.Region(shapes)
        for shape in shapes.each(db.Shapes.STexts):
            text = shape.text
            labels.append((info.layer, info.datatype, text.string, text.x, text.y))
    return layout, top, layers, sorted(labels)


@pytest.fixture(scope="module")
def written(buf_cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("writers")
    return {name: read_back(writers.write(buf_cell, folder / f"{name}.gds", name))
            for name in ("klayout", "gdstk")}


def test_same_cell(written, buf_cell):
    for layout, top, _, _ in written.values():
        assert layout.dbu == pytest.approx(0.001)
        assert top.name == buf_cell.name
        assert layout.cells() == 1


def test_same_shapes(written, buf_cell):
    _, _, klayout_layers, _ = written["klayout"]
    _, _, gdstk_layers, _ = written["gdstk"]
    assert sorted(klayout_layers) == sorted(gdstk_layers)
    assert klayout_layers, "no layers written"
    for number, shapes in klayout_layers.items():
        other = gdstk_layers[number]
        assert shapes.count() == other.count(), number
        assert (shapes ^ other).is_empty(), f"layer {number[0]}/{number[1]} differs"

    boxes = sum(len(boxes) for boxes in buf_cell.boxes.values())
    assert sum(shapes.count() for shapes in klayout_layers.values()) == boxes


def test_same_labels(written, buf_cell):
    assert written["klayout"][3] == written["gdstk"][3]
    assert len(written["klayout"][3]) == len(buf_cell.labels)


@pytest.mark.parametrize("writer", sorted(writers.WRITERS))
def test_unknown_layer(buf_cell, tmp_path, writer):
    cell = copy.deepcopy(buf_cell)
    cell.add("Metal9", (0, 0, 200, 200), "VSS")
    with pytest.raises(KeyError, match="Metal9"):
        writers.write(cell, tmp_path / "unknown.gds", writer)


def test_unknown_writer(buf_cell, tmp_path):
    with pytest.raises(ValueError):
        writers.write(buf_cell, tmp_path / "unknown.gds", "nowriter")
