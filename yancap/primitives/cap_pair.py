from ..pdk import RULES, TOLERANCE, snap
from ..tiler import via_stack
from . import Circuit, Device
from .devices import Breach, mim_capacitance, mim_size

PLATE = 0.60             # Metal5 beyond the MIM edge (MIM.c)
TAB = 3.00               # Metal5 tab that carries the via stack to the bar
FEED = 3.00              # width of the TopMetal1 feed to the terminal
REACH = 4.00             # TopMetal1 feed beyond the MIM edge


def unit_capacitor(name, capacitance_ff, inner_net, outer_net, bar_x, bar, centre_y, side):
    """One C_U beside the switch column: Metal5 plate to the stack end, TopMetal1 plate to the terminal.

    side is -1 for the capacitor left of the column and +1 for the one on its right. Both are drawn
    from this one routine, mirrored, so the pair matches in plates and wiring.
    """
    if legal_unit(capacitance_ff) is not None:
        raise ValueError("C_U of %g fF is below the smallest cap_cmim" % capacitance_ff)
    circuit = Circuit(name, [])
    edge = square_side(capacitance_ff)
    near_x = snap(bar_x + side * (PLATE + TAB))
    far_x = snap(near_x + side * edge)
    x0, x1 = min(near_x, far_x), max(near_x, far_x)
    y0 = snap(centre_y - edge / 2)
    circuit.devices.append(Device(name, "cmim", (outer_net, inner_net), {"w": edge, "l": edge}, x0, y0))

    # PLATE TAB AND VIA STACK TO THE BAR
    tab_x0, tab_x1 = sorted((bar_x, near_x))
    circuit.rect("Metal5", tab_x0, min(y0 - PLATE, bar[0]), tab_x1, max(y0 + edge + PLATE, bar[1]), inner_net)
    via_stack(circuit, tab_x0 + 0.3, bar[0], tab_x1 - 0.3, bar[1], "Metal2", "Metal5", inner_net)
    circuit.rect("Metal2", tab_x0 - 0.1, bar[0], tab_x1 + 0.1, bar[1], inner_net)

    # TOPMETAL1 FEED TO THE TERMINAL
    feed_end = snap(far_x + side * (PLATE + REACH))
    fx0, fx1 = sorted((snap((x0 + x1) / 2), feed_end))
    circuit.rect("TopMetal1", fx0, snap(centre_y - FEED / 2), fx1, snap(centre_y + FEED / 2), outer_net)
    circuit.label(outer_net, "TopMetal1", snap(feed_end - side * REACH / 2), snap(centre_y), port=True)
    return circuit


def square_side(capacitance_ff):
    """Side of a square cap_cmim of the given capacitance."""
    low, high = RULES["mim.min_side"], 100.0
    for _ in range(60):
        middle = (low + high) / 2
        if mim_size(capacitance_ff, middle) > middle:
            low = middle
        else:
            high = middle
    return snap(high)


def legal_unit(capacitance_ff):
    """None where a square cap_cmim gives the capacitance, else the least that one does."""
    side = RULES["mim.min_side"]
    least = mim_capacitance(side, side)
    if capacitance_ff < least - TOLERANCE:
        return Breach("least", least)
    return None
