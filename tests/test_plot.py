import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from andros import plot
from andros.plot import PlotError

X = np.linspace(1.0, 2.0, 11)


def test_two_panels_give_two_polylines_per_series():
    text = plot.svg(X, [("a", [("one", X**2)]), ("b", [("two", -X), ("three", X)])], "f", "title", shade=(1.2, 1.4))
    root = ElementTree.fromstring(text)
    lines = [element for element in root.iter() if element.tag.endswith("polyline")]
    assert len(lines) == 3
    assert len(lines[0].get("points").split()) == X.size


@pytest.mark.parametrize("x, panels, words", [
    (X, [("a", [("one", X * np.nan)])], "not finite"),
    (X, [("a", [("one", X[:-1])])], "length differs"),
    (X, [("a", [])], "no values"),
    ([1.0], [("a", [("one", [1.0])])], "two or more points"),
])
def test_garbled_series_fail(x, panels, words):
    with pytest.raises(PlotError, match=words):
        plot.svg(x, panels, "f", "title")


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (-3.2, 7.9), (5.0, 5.0)])
def test_ticks_cover_the_range(low, high):
    ticks = plot._ticks(low, high)
    assert ticks[0] <= low and ticks[-1] >= high
    assert len(ticks) >= 2
