#-------------------------------------------------------------------------------
# test_layerscan.py   forbidden layer scan of written GDS files
#-------------------------------------------------------------------------------

import klayout.db as db
import pytest

from ignis_cml import layerscan, writers


def gds_with_box(path, layer, datatype):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(layer, datatype)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.fixture
def clean_gds(buf_cell, tmp_path):
    return writers.write(buf_cell, tmp_path / "cml_buf_x1.gds")


def test_written_cell_clean(clean_gds):
    assert layerscan.scan(clean_gds) == []


@pytest.mark.parametrize("name, layer, datatype", [("NoDRC", 62, 0), ("BiWind", 3, 0)])
def test_forbidden_found(tmp_path, name, layer, datatype):
    path = gds_with_box(tmp_path / f"{name}.gds", layer, datatype)
    assert layerscan.scan(path) == [("probe", name, 1)]


def test_main_forbidden(tmp_path):
    assert layerscan.main([str(gds_with_box(tmp_path / "nodrc.gds", 62, 0))]) == 1


def test_main_missing(tmp_path):
    assert layerscan.main([str(tmp_path / "absent.gds")]) == 2


def test_main_garbled(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no GDS stream\n" * 20)
    assert layerscan.main([str(garbled)]) == 2


def test_main_clean(clean_gds):
    assert layerscan.main([str(clean_gds)]) == 0


def test_main_no_arguments():
    assert layerscan.main([]) == 2
