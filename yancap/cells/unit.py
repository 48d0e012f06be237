from ..pdk import snap
from ..primitives import Circuit, Device
from ..primitives.cap_pair import unit_capacitor
from .switch import bias_periphery, column_cell, mark_ports

PORTS = ["A", "B", "G", "SD", "VSS", "VDDH"]
CAP_PORTS = ["TOP", "BOTTOM"]


def cell_name(weight):
    return "dtc_cell_%d" % weight


def unit_capacitance(description, weight):
    cell_table = description["cell"]
    return cell_table["unit_cap_ff"] * weight / cell_table["weight"]


def dtc_cell(description, weight=None):
    """Unit cell: A, top C_U, switch column, bottom C_U, B, assembled from the column and two capacitor cells.

    The stack ends are n0 and nN for N devices, because SPICE names ignore case and b would be the port B.
    Both C_U are one capacitor cell placed twice; their plate tabs, via stacks and feeds are the unit
    cell's own wiring, since the top and bottom bars that they reach differ.
    """
    weight = description["cell"]["weight"] if weight is None else weight
    name = cell_name(weight)
    column, part = column_cell(description, name + "_column")
    cell = Circuit(name, list(PORTS))
    cell.place("COL", part, {net: net for net in part.ports})
    column_box = cell.bbox()
    top, bottom = column.top_y(), column.bottom_y()
    centre = snap((top + bottom) / 2)
    capacitor = None
    for instance, inner, outer, side in (("CU1", "T", "A", -1), ("CU2", "B", "B_out", 1)):
        bar_x, bar = column.terminals[inner]
        drawn = unit_capacitor(instance, unit_capacitance(description, weight), inner, outer, bar_x, bar, centre, side)
        device = drawn.devices.pop()
        if capacitor is None:
            capacitor = Circuit(name + "_cu", list(CAP_PORTS),
                                [Device("C1", device.kind, tuple(CAP_PORTS), dict(device.params))])
        cell.add(drawn)
        cell.place(instance, capacitor, dict(zip(CAP_PORTS, device.nets)), device.x, device.y)
    bias_periphery(cell, column, description, column_box)
    cell.rename({"T": "n0", "B": "n%d" % description["switch"]["devices"], "B_out": "B"})
    mark_ports(cell)
    return cell
