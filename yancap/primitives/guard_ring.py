from ..pdk import snap
from ..tiler import via_cuts
from . import Circuit

WIDTH = 0.60
CONTACT_MARGIN = 0.22    # ring edge to the contact row


def guard_ring(x0, y0, x1, y1, net="VSS"):
    """Ring of substrate contacts whose inner edge is the given box."""
    circuit = Circuit("guard_ring", [])
    sides = [
        (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0),
        (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
        (x0 - WIDTH, y0, x0, y1),
        (x1, y0, x1 + WIDTH, y1),
    ]
    for index, (bx0, by0, bx1, by1) in enumerate(sides):
        bx0, by0, bx1, by1 = (snap(v) for v in (bx0, by0, bx1, by1))
        circuit.rect("Activ", bx0, by0, bx1, by1)
        if index < 2:
            circuit.rect("Metal1", bx0 + 0.05, by0 + 0.05, bx1 - 0.05, by1 - 0.05, net)
        else:
            circuit.rect("Metal1", bx0 + 0.05, by0 - WIDTH + 0.05, bx1 - 0.05, by1 + WIDTH - 0.05, net)
    for bx0, by0, bx1, by1 in sides[:2]:
        via_cuts(circuit, "Cont", bx0, by0, bx1, by1, CONTACT_MARGIN)
    for bx0, by0, bx1, by1 in sides[2:]:
        via_cuts(circuit, "Cont", bx0, by0 + 0.6, bx1, by1 - 0.6, CONTACT_MARGIN)
    circuit.rect("pSD", x0 - WIDTH - 0.03, y0 - WIDTH - 0.03, x1 + WIDTH + 0.03, y0 + 0.03)
    circuit.rect("pSD", x0 - WIDTH - 0.03, y1 - 0.03, x1 + WIDTH + 0.03, y1 + WIDTH + 0.03)
    circuit.rect("pSD", x0 - WIDTH - 0.03, y0 - 0.03, x0 + 0.03, y1 + 0.03)
    circuit.rect("pSD", x1 - 0.03, y0 - 0.03, x1 + WIDTH + 0.03, y1 + 0.03)
    circuit.label(net, "Metal1", snap(x0 - WIDTH / 2), snap((y0 + y1) / 2), port=True)
    return circuit
