import pytest

from yancap.pdk import RULES
from yancap.primitives import Circuit
from yancap.tiler import BIAS_LINE, RISER, TRACK, cut_rules, horizontal, vertical, via_cuts


def cuts(circuit, layer):
    return sorted(tuple(round(value, 6) for value in shape.box) for shape in circuit.shapes if shape.layer == layer)


# CUT RULES
# Size, space and least enclosure, from the kit's Cnt, V1 and TV1 rules and our own Via enclosures
@pytest.mark.parametrize("layer, rules", [
    ("Cont", (0.16, 0.18, 0.07)), ("Via1", (0.19, 0.22, 0.05)), ("Via2", (0.19, 0.22, 0.05)),
    ("Via4", (0.19, 0.22, 0.05)), ("TopVia1", (0.42, 0.42, 0.42)),
])
def test_cut_rules(layer, rules):
    assert cut_rules(layer) == rules


@pytest.mark.parametrize("layer", ["Via9", "Metal2", ""])
def test_unknown_cut_layer_fails(layer):
    with pytest.raises(KeyError):
        via_cuts(Circuit("test", []), layer, 0.0, 0.0, 1.0, 1.0)


# CUT ARRAYS
# A 1.0 x 0.4 um box at 0.05 um holds (1.0 - 0.1 + 0.22) / 0.41 = 2 Via2 across and one along, a row
# 2 x 0.19 + 0.22 = 0.60 um wide centred at x 0.2 to 0.8 and y 0.105 to 0.295.
def test_via_cuts_at_the_least_enclosure():
    circuit = Circuit("test", [])
    via_cuts(circuit, "Via2", 0.0, 0.0, 1.0, 0.4)
    assert cuts(circuit, "Via2") == [(0.2, 0.105, 0.39, 0.295), (0.61, 0.105, 0.8, 0.295)]


# A 2.0 um square holds one TopVia1 at the 0.42 um TopMetal1 enclosure, (2.0 - 0.84 + 0.42) / 0.84 = 1.88,
# and two at 0.1 um, (2.0 - 0.2 + 0.42) / 0.84 = 2.64.
@pytest.mark.parametrize("margin, count", [(None, 1), (0.1, 2)])
def test_via_cuts_margin(margin, count):
    circuit = Circuit("test", [])
    via_cuts(circuit, "TopVia1", 0.0, 0.0, 2.0, 2.0, margin)
    assert len(cuts(circuit, "TopVia1")) == count * count


# A 0.36 um wide diffusion holds one contact across at 0.07 um, and a 0.7 um high one two along at 0.07 um,
# (0.7 - 0.14 + 0.18) / 0.34 = 2.18, and one at 0.2 um, (0.7 - 0.4 + 0.18) / 0.34 = 1.41.
@pytest.mark.parametrize("margin_y, rows", [(None, 2), (0.2, 1)])
def test_via_cuts_margin_along(margin_y, rows):
    circuit = Circuit("test", [])
    via_cuts(circuit, "Cont", 0.0, 0.0, 0.36, 0.7, 0.07, margin_y)
    assert len(cuts(circuit, "Cont")) == rows


@pytest.mark.parametrize("layer", ["Cont", "Via1", "Via2", "Via3", "TopVia1"])
@pytest.mark.parametrize("width, height", [(1.3, 1.3), (3.17, 2.2), (1.5, 12.05)])
def test_cuts_keep_the_enclosure_and_space(layer, width, height):
    size, space, enclosure = cut_rules(layer)
    circuit = Circuit("test", [])
    via_cuts(circuit, layer, 0.0, 0.0, width, height)
    found = cuts(circuit, layer)
    assert found
    for x0, y0, x1, y1 in found:
        assert (x1 - x0, y1 - y0) == pytest.approx((size, size), abs=1e-9)
        assert min(x0, y0, width - x1, height - y1) >= enclosure - 1e-9
    for first, second in zip(found, found[1:]):
        gap = max(second[0] - first[2], second[1] - first[3], first[1] - second[3])
        assert gap >= space - 1e-9


# ROUTE STYLES
def test_vertical_and_horizontal_routes():
    circuit = Circuit("test", [])
    vertical(circuit, RISER, "g1", 1.0, 5.0, 2.0)
    horizontal(circuit, BIAS_LINE, "G", -3.0, 4.0, 10.0)
    assert [(shape.layer, shape.net, tuple(round(value, 6) for value in shape.box)) for shape in circuit.shapes] == [
        ("Metal3", "g1", (0.8, 2.0, 1.2, 5.0)), ("Metal2", "G", (-3.0, 9.7, 4.0, 10.3))]


# Every route is at least its metal's width and holds a Via2 with its enclosure across it.
@pytest.mark.parametrize("route", [RISER, TRACK, BIAS_LINE], ids=["riser", "track", "bias line"])
def test_route_holds_a_via(route):
    size, _, enclosure = cut_rules("Via2")
    assert route.width >= RULES[route.metal + ".width"]
    assert route.width >= size + 2 * enclosure



# A resistor head of 0.46 x 0.26 um is too low for a Via1 at 0.05 um and takes one centred cut, 0.035 um
# from its long edges.
def test_small_box_takes_one_centred_cut():
    circuit = Circuit("test", [])
    via_cuts(circuit, "Via1", 0.0, 0.0, 0.46, 0.26)
    assert cuts(circuit, "Via1") == [(0.135, 0.035, 0.325, 0.225)]
