#-------------------------------------------------------------------------------
# test_bench.py       figures read from a bench log
#-------------------------------------------------------------------------------

import pytest

from bench import BenchError, figures


def test_figures_are_read():
    assert figures("x = 1.5\nnoise\ny = -2e-3\n") == {"x": 1.5, "y": -2e-3}


@pytest.mark.parametrize("text", ["nan", "NAN", "-NAN", "-nan", "inf", "INF", "-INF", "+inf"])
def test_non_finite_figure_fails(text):
    with pytest.raises(BenchError, match="not finite"):
        figures(f"x = 1\ny = {text}\n")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="no number"):
        figures("x = 1\ny = 1.2.3\n")
