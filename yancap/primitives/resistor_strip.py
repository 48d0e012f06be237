from .. import pdk
from ..pdk import snap
from ..tiler import cut_array
from . import Circuit, Device
from .devices import resistor_footprint, resistor_length

SPACING = 1.20           # pSD edge to pSD edge is this less 0.36


class ResistorStrip:
    """One row of serpentine poly resistors, each from a cell net to a bias line.

    rows holds (name, near_net, far_net, kind, ohms). With near_side "top" the near head is the
    upper one (the row hangs below its channel); with "bottom" the lower one.
    """

    def __init__(self, rows, width, bends, near_side):
        self.rows = rows
        self.width = width
        self.bends = bends
        self.near_side = near_side
        self.params = []
        for _, _, _, kind, ohms in rows:
            self.params.append({"w": width, "l": resistor_length(kind, ohms, width, bends), "b": bends})
        self.footprint = [resistor_footprint(width, p["l"], bends) for p in self.params]
        self.pitch = snap(max(f[0] for f in self.footprint) + SPACING)

    def heads(self, index):
        geometry = pdk.pcell_geometry(self.rows[index][3], self.params[index])
        low, high = sorted(geometry["Metal1"], key=lambda box: box[1])
        return (high, low) if self.near_side == "top" else (low, high)

    def height(self):
        geometry = pdk.pcell_geometry(self.rows[0][3], self.params[0])
        low, high = sorted(geometry["Metal1"], key=lambda box: box[1])
        return snap(high[3] - low[1])

    def near_x(self, x0, index):
        near, _ = self.heads(index)
        return snap(x0 + index * self.pitch + (near[0] + near[2]) / 2)

    def far_x(self, x0, index):
        _, far = self.heads(index)
        return snap(x0 + index * self.pitch + (far[0] + far[2]) / 2)

    def build(self, x0, y_top):
        """Place the row with its heads' outer edge at y_top (near side top) or its lowest head at y_top."""
        circuit = Circuit("resistor_strip", [])
        self.near_pins = []
        self.far_pins = []
        for index, (name, near_net, far_net, kind, _) in enumerate(self.rows):
            geometry = pdk.pcell_geometry(kind, self.params[index])
            low, high = sorted(geometry["Metal1"], key=lambda box: box[1])
            x = snap(x0 + index * self.pitch)
            y = snap(y_top - high[3]) if self.near_side == "top" else snap(y_top - low[1])
            near, far = (high, low) if self.near_side == "top" else (low, high)
            nets = (near_net, far_net) if near is low else (far_net, near_net)
            circuit.devices.append(Device(name, kind, nets + ("VSS",), self.params[index], x, y))
            for head, net, pins in ((near, near_net, self.near_pins), (far, far_net, self.far_pins)):
                hx0, hy0, hx1, hy1 = x + head[0], y + head[1], x + head[2], y + head[3]
                circuit.rect("Metal2", hx0 - 0.02, hy0 - 0.04, hx1 + 0.02, hy1 + 0.04, net)
                cut_array(circuit, "Via1", hx0, hy0, hx1, hy1, 0.19, 0.22, 0.05, 0.05)
                cut_array(circuit, "Via2", hx0, hy0, hx1, hy1, 0.19, 0.22, 0.05, 0.05)
                pins.append((net, snap((hx0 + hx1) / 2), snap(hy0 if head is high else hy1)))
        return circuit
