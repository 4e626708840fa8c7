#-------------------------------------------------------------------------------
# test_lef.py         LEF abstract of cml_buf_x1
#-------------------------------------------------------------------------------

import re

import pytest

from ignis_cml import lef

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


def test_committed_view(root, text):
    committed = root / "views" / "lef" / "cml_buf_x1.lef"
    assert committed.is_file(), f"{committed.relative_to(root)} is absent"
    assert committed.read_text() == text, "views/lef/cml_buf_x1.lef differs from a fresh write"
