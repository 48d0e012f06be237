from ..primitives import Circuit
from ..primitives.guard_ring import guard_ring
from ..primitives.switch_column import SwitchColumn

PORTS = ["T", "B", "g1", "body1", "ring1", "VSS"]
MARGIN = 2.5


def dtc_well(description, name="dtc_well"):
    """One switch device in its isolated p-well, with the isolbox in its schematic."""
    switch = description["switch"]
    column = SwitchColumn(1, 10.0, 2, switch["length_um"], [None], switch["strap_share"], switch["strap_um"],
                          switch["body_taps"])
    cell = Circuit(name, list(PORTS))
    cell.add(column.build())
    for device in cell.devices:
        device.netlisted = True
    for label in cell.labels:
        label.port = True
    for net, x, y in column.up + column.down:
        if net.startswith(("g", "body", "ring")):
            cell.label(net, "Metal3", x, y + (-0.2 if net.startswith("g") else -0.3), port=False)
    x0, y0, x1, y1 = cell.bbox()
    cell.add(guard_ring(x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN))
    return cell
