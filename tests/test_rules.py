"""The layout rule figures on small drawn cases, one that breaks each rule and one that keeps it."""

import gdstk
import pytest

from layout import rules

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


# latch-up ties

def tie(x):
    return [(ACTIV, (x, 0, x + 0.78, 0.78)), (PSD, (x - 0.03, -0.03, x + 0.81, 0.81))]


STRIP = [(ACTIV, (1.0, 0, 31.0, 0.78))]


def far_tie(cover=None):
    # a second p+ tie at the strip's right end, inside an NWell or on nBuLay where cover says
    shapes = tie(31.22)
    if cover:
        shapes.append((cover, (30.5, -1.0, 33.0, 1.8)))
    return shapes


# a 30 um N+ strip is 30 um from a tie at its left end and 15 um from ties at both ends; a p+
# strip inside an NWell or on nBuLay (the isolbox's inner tie) ties no substrate
@pytest.mark.parametrize("far, distance, keeps", [
    (None, 30.0, False),
    (far_tie(), 15.0, True),
    (far_tie(NWELL), 30.0, False),
    (far_tie(NBULAY), 30.0, False),
], ids=["one tie", "both ends", "far tie in nwell", "far tie on nbulay"])
def test_tie_distance(tmp_path, far, distance, keeps):
    shapes = STRIP + tie(0.0) + (far or [])
    value, limit = rules.figures(draw(tmp_path / "lu.gds", shapes))["LU.b"]
    assert value == pytest.approx(distance, abs=0.3)
    assert rules.passes("LU.b", value, limit) is keeps


# wide-metal spacing

# rule, layer, wide line (width, length), neighbour run that counts and one just short of the
# rule's run, space that breaks and space that keeps
WIDE = [("M1.e", METALS["M1"], (0.35, 4.0), 2.0, 0.95, 0.20, 0.22)]
WIDE += [(f"{name}.e", layer, (0.45, 4.0), 2.0, 0.95, 0.22, 0.24) for name, layer in METALS.items() if name != "M1"]
WIDE += [(f"{name}.f", layer, (10.5, 30.0), 12.0, 9.9, 0.50, 0.60) for name, layer in METALS.items()]
WIDE += [("TM2.bR", TOPMETAL2, (5.5, 120.0), 60.0, 49.5, 4.5, 5.0)]


def pair(layer, wide, run, space):
    width, length = wide
    start = (length - run) / 2
    return [(layer, (0, 0, length, width)), (layer, (start, width + space, start + run, width + space + 0.3))]


@pytest.mark.parametrize("rule, layer, wide, run, short, breaks, keeps", WIDE, ids=[case[0] for case in WIDE])
def test_wide_metal_space(tmp_path, rule, layer, wide, run, short, breaks, keeps):
    for space, ok in ((breaks, False), (keeps, True)):
        value, limit = rules.figures(draw(tmp_path / f"{rule}_{space}.gds", pair(layer, wide, run, space)))[rule]
        assert value == pytest.approx(space, abs=1e-3)
        assert rules.passes(rule, value, limit) is ok


@pytest.mark.parametrize("rule, layer, wide, run, short, breaks, keeps", WIDE, ids=[case[0] for case in WIDE])
def test_short_run_is_not_judged(tmp_path, rule, layer, wide, run, short, breaks, keeps):
    # the breaking space over a run just under the rule's
    value, limit = rules.figures(draw(tmp_path / f"{rule}_short.gds", pair(layer, wide, short, breaks)))[rule]
    assert value is None
    assert rules.passes(rule, value, limit)


def test_narrow_lines_are_not_judged(tmp_path):
    # two 0.3 um Metal3 lines at 0.22 um keep the plain rule and are not wide
    shapes = [(METALS["M3"], (0, 0, 5, 0.3)), (METALS["M3"], (0, 0.52, 5, 0.82))]
    value, _ = rules.figures(draw(tmp_path / "narrow.gds", shapes))["M3.e"]
    assert value is None
