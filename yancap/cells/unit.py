from ..pdk import snap
from ..primitives.cap_pair import unit_capacitor
from .switch import dtc_switch

PORTS = ["A", "B", "G", "SD", "VSS", "VDDH"]


def dtc_cell(description, weight=None):
    """Unit cell: A, top C_U, switch column, bottom C_U, B.

    The stack ends are n0 and nN for N devices, because SPICE names ignore case and b would be the port B.
    """
    cell_table = description["cell"]
    weight = cell_table["weight"] if weight is None else weight
    capacitance = cell_table["unit_cap_ff"] * weight / cell_table["weight"]

    def around(cell, column):
        top, bottom = column.top_y(), column.bottom_y()
        centre = snap((top + bottom) / 2)
        for name, inner, outer, side in (("CU1", "T", "A", -1), ("CU2", "B", "B_out", 1)):
            bar_x, bar = column.terminals[inner]
            cell.add(unit_capacitor(name, capacitance, inner, outer, bar_x, bar, centre, side))

    bottom = "n%d" % description["switch"]["devices"]
    return dtc_switch(description, "dtc_cell_%d" % weight, PORTS, {"T": "n0", "B": bottom, "B_out": "B"}, around)
