import math
from dataclasses import dataclass

from .pdk import RULES, VIAS, snap

VIA_LAYERS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# ROUTE STYLES
@dataclass(frozen=True)
class Route:
    metal: str
    width: float


RISER = Route("Metal3", 0.40)       # vertical wires from the column to the channels and resistor rows
TRACK = Route("Metal2", 0.40)       # horizontal tracks of a channel
BIAS_LINE = Route("Metal2", 0.60)   # bias lines beside the resistor rows


def vertical(circuit, route, net, x, y0, y1):
    circuit.rect(route.metal, x - route.width / 2, y0, x + route.width / 2, y1, net)


def horizontal(circuit, route, net, x0, x1, y):
    circuit.rect(route.metal, x0, y - route.width / 2, x1, y + route.width / 2, net)


def fill_count(length, size, space, margin):
    return max(1, int(math.floor((length - 2 * margin + space) / (size + space) + 1e-9)))


# Cut space inside arrays of more than three (contacts four) rows and columns
ARRAY_SPACE = {"Cont": (0.20, 4), "Via1": (0.29, 3), "Via2": (0.29, 3), "Via3": (0.29, 3), "Via4": (0.29, 3)}


def cut_array(circuit, layer, x0, y0, x1, y1, size, space, margin, margin_y=None):
    """Centred array of square cuts inside a box, at least margin from its edges. A box too small for that
    takes one centred cut, as a resistor head does."""
    margin_y = margin if margin_y is None else margin_y
    columns = fill_count(x1 - x0, size, space, margin)
    rows = fill_count(y1 - y0, size, space, margin_y)
    if layer in ARRAY_SPACE and min(columns, rows) > ARRAY_SPACE[layer][1]:
        space = max(space, ARRAY_SPACE[layer][0])
        columns = fill_count(x1 - x0, size, space, margin)
        rows = fill_count(y1 - y0, size, space, margin_y)
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            cx = left + column * (size + space)
            cy = bottom + row * (size + space)
            circuit.rect(layer, cx, cy, snap(cx + size), snap(cy + size))


def cut_rules(layer):
    """Size, space and least enclosure of a cut layer. A TopVia1 takes the TopMetal1 enclosure, the wider."""
    if layer == "Cont":
        return RULES["cont.size"], RULES["cont.space"], RULES["cont.activ_enclosure"]
    enclosure = RULES["TopVia1.top_enclosure"] if layer == "TopVia1" else RULES[layer + ".enclosure"]
    return RULES[layer + ".size"], RULES[layer + ".space"], enclosure


def via_cuts(circuit, layer, x0, y0, x1, y1, margin=None, margin_y=None):
    """Centred array of cuts over a box, of the rule size and space, by default at the least enclosure."""
    size, space, enclosure = cut_rules(layer)
    cut_array(circuit, layer, x0, y0, x1, y1, size, space, enclosure if margin is None else margin, margin_y)


def via_stack(circuit, x0, y0, x1, y1, bottom, top, net=""):
    """Metal pads from bottom to top metal over one box, with a full via array between each pair."""
    first = STACK.index(bottom)
    last = STACK.index(top)
    for index in range(first, last + 1):
        circuit.rect(STACK[index], x0, y0, x1, y1, net)
    for index in range(first, last):
        via_cuts(circuit, VIAS[STACK[index]], x0, y0, x1, y1)


def channel(circuit, pins, y_top, pitch, width, layer=TRACK.metal, riser=RISER.metal):
    """Route each net between a pin above and a pin below the channel on a horizontal track of its own.

    pins holds (net, x_above, x_below). Every riser sits on an x of its own, at least one
    riser width and space from any other, so tracks need no ordering. Returns the channel bottom.
    """
    columns = sorted([(x, net) for net, x, _ in pins] + [(x, net) for net, _, x in pins])
    for (x_a, net_a), (x_b, net_b) in zip(columns, columns[1:]):
        if x_b - x_a < width + RULES[riser + ".space"] - 1e-9 and not (net_a == net_b and x_a == x_b):
            raise ValueError("channel risers of %s and %s are %.3f um apart" % (net_a, net_b, x_b - x_a))
    half = width / 2
    y_bottom = snap(y_top - len(pins) * pitch)
    for index, (net, x_above, x_below) in enumerate(pins):
        y = snap(y_top - (index + 0.5) * pitch)
        circuit.rect(layer, min(x_above, x_below) - half, y - half, max(x_above, x_below) + half, y + half, net)
        circuit.rect(riser, x_above - half, y - half, x_above + half, y_top, net)
        circuit.rect(riser, x_below - half, y_bottom, x_below + half, y + half, net)
        for x in sorted({x_above, x_below}):
            via_cuts(circuit, VIAS[layer], x - half, y - half, x + half, y + half)
    return y_bottom
