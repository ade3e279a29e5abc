"""The layout rule figures on small drawn cases, one that breaks each rule and one that keeps it."""

import gdstk
import pytest

from layout import rules

ACTIV, PSD, METAL1, METAL3, METAL4, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (30, 0), (50, 0), (134, 0)


def draw(path, shapes):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def tie(x):
    return [(ACTIV, (x, 0, x + 0.78, 0.78)), (PSD, (x - 0.03, -0.03, x + 0.81, 0.81))]


@pytest.mark.parametrize("ties, keeps", [([0.0], False), ([0.0, 31.22], True)])
def test_tie_distance(tmp_path, ties, keeps):
    # a 30 um N+ strip is 30 um from a tie at one end and 15 um from ties at both
    shapes = [(ACTIV, (1.0, 0, 31.0, 0.78))]
    for x in ties:
        shapes += tie(x)
    value, limit = rules.figures(draw(tmp_path / "lu.gds", shapes))["LU.b"]
    assert rules.passes("LU.b", value, limit) is keeps
    assert value == pytest.approx(30.0 if not keeps else 15.0, abs=0.3)


CASES = [
    # rule, layer, wide line width and length, neighbour space that breaks, that keeps
    ("M1.e", METAL1, 0.4, 3.0, 0.20, 0.25),
    ("M3.e", METAL3, 0.5, 3.0, 0.22, 0.30),
    ("M4.f", METAL4, 12.0, 12.0, 0.50, 0.70),
    ("TM2.bR", TOPMETAL2, 6.0, 60.0, 4.0, 6.0),
]


@pytest.mark.parametrize("rule, layer, width, length, breaks, keeps", CASES)
def test_wide_metal_space(tmp_path, rule, layer, width, length, breaks, keeps):
    for space, ok in ((breaks, False), (keeps, True)):
        shapes = [(layer, (0, 0, length, width)), (layer, (0, width + space, length, width + space + 3.0))]
        value, limit = rules.figures(draw(tmp_path / f"{rule}_{space}.gds", shapes))[rule]
        assert value == pytest.approx(space, abs=1e-3)
        assert rules.passes(rule, value, limit) is ok


def test_narrow_lines_are_not_judged(tmp_path):
    # two 0.3 um Metal3 lines at 0.22 um keep the plain rule and are not wide
    shapes = [(METAL3, (0, 0, 5, 0.3)), (METAL3, (0, 0.52, 5, 0.82))]
    value, _ = rules.figures(draw(tmp_path / "narrow.gds", shapes))["M3.e"]
    assert value is None
