#-------------------------------------------------------------------------------
# test_lef.py         LEF abstract of cml_buf_x1
#-------------------------------------------------------------------------------

import copy
import re

import pytest

from ignis_cml import compact, lef, stick

PORTS = ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"]


@pytest.fixture(scope="module")
def written(buf_cell, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "cml_buf_x1.lef"
    lef.write(buf_cell, path)
    return path


@pytest.fixture(scope="module")
def text(written):
    return written.read_text()


def pin_block(text, name):
    match = re.search(rf"^  PIN {name}\n(.*?)^  END {name}\n", text, re.M | re.S)
    assert match, f"no PIN {name}"
    return match[1]


def layer_rects(block, layer):
    rects = []
    current = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            rects.append(tuple(float(word) for word in words[1:5]))
    return rects


def test_macro(text, buf_cell):
    assert "  CLASS CORE ;" in text.splitlines()
    assert "  SITE CoreSite ;" in text.splitlines()
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert size, "no SIZE"
    assert float(size[1]) == pytest.approx(buf_cell.width / 1000)
    assert float(size[2]) == pytest.approx(3.78)


def test_pins(text):
    assert sorted(re.findall(r"^  PIN (\S+)$", text, re.M)) == sorted(PORTS)


@pytest.mark.parametrize("name, use", [("VDD", "POWER"), ("VSS", "GROUND")])
def test_supply_use(text, name, use):
    assert f"    USE {use} ;" in pin_block(text, name).splitlines()


def test_bias_on_metal2(text, buf_cell):
    width = buf_cell.width / 1000
    rects = layer_rects(pin_block(text, "VBN"), "Metal2")
    assert any(x0 <= 0 and x1 >= width and y0 <= 0.74 and y1 >= 0.94
               for x0, y0, x1, y1 in rects), rects


#=== Refused input =============================================================


def without(cell, net, layers=lef.METALS):
    bare = copy.deepcopy(cell)
    for layer in layers:
        bare.boxes[layer] = [b for b in bare.boxes[layer] if b[4] != net]
    return bare


@pytest.mark.parametrize("net", ["A", "Z_N", "VBN", "VDD", "VSS"])
def test_pin_without_metal(buf_cell, tmp_path, net):
    path = tmp_path / "bare.lef"
    with pytest.raises(lef.LefError, match=rf"pin {net} has no Metal1 or Metal2 shape"):
        lef.write(without(buf_cell, net), path)
    assert not path.exists()


def test_pin_on_metal2_only(buf_cell):
    cell = without(buf_cell, "A", ["Metal1", "Metal2"])
    cell.add("Metal2", (1000, 2000, 1400, 2400), "A")
    block = pin_block(lef.lef_text(cell), "A")
    assert layer_rects(block, "Metal2") == [(1.0, 2.0, 1.4, 2.4)]
    assert layer_rects(block, "Metal1") == []


@pytest.mark.parametrize("width, height", [(0, 3780), (-480, 3780), (480, 0)])
def test_size_not_positive(buf_cell, tmp_path, width, height):
    cell = copy.deepcopy(buf_cell)
    cell.width, cell.height = width, height
    with pytest.raises(lef.LefError, match="is not positive"):
        lef.write(cell, tmp_path / "flat.lef")


def test_one_slice_is_written(buf_cell):
    cell = copy.deepcopy(buf_cell)
    cell.width = 480
    assert "  SIZE 0.48 BY 3.78 ;" in lef.lef_text(cell).splitlines()


#=== Bias cell =================================================================


@pytest.fixture(scope="module")
def bias_text(root, rows):
    cell = compact.compact(stick.read(root / "cells" / "cml_bias_x1" / "cml_bias_x1.stick"), rows)
    return cell, lef.lef_text(cell)


def test_bias_obstructions(bias_text):
    _, text = bias_text
    obstruction = text.split("  OBS\n", 1)[1]
    assert layer_rects(obstruction, "Metal2"), "inner Metal2 wires are no obstruction"
