#-------------------------------------------------------------------------------
# conftest.py         shared row template and compacted cml_buf_x1
#-------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ignis_cml import compact, stick, template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def rows():
    return template.default()


@pytest.fixture(scope="session")
def buf_cell(rows):
    source = stick.read(ROOT / "cells" / "cml_buf_x1" / "cml_buf_x1.stick")
    return compact.compact(source, rows)
