from ..pdk import RULES, snap
from ..primitives import Circuit
from ..primitives.guard_ring import guard_ring
from ..primitives.resistor_strip import SPACING, ResistorStrip
from ..primitives.switch_column import SwitchColumn, node_names
from ..tiler import BIAS_LINE, RISER, channel, horizontal, vertical, via_cuts

PORTS = ["T", "B", "G", "SD", "VSS", "VDDH"]
TRACK_PITCH = 0.70
LINE_PITCH = 1.20
CLEARANCE = 1.50
GUARD_MARGIN = 2.50
MOST_LEVELS = 16


def riser(circuit, net, x, y0, y1):
    vertical(circuit, RISER, net, x, min(y0, y1), max(y0, y1))


def place_row(strip, pins, x_left):
    """x of each chain, packed from x_left on, that keeps every near head off every column riser."""
    taken = [x for _, x, _ in pins]
    clearance = RISER.width + RULES[RISER.metal + ".space"]
    xs = []
    x = x_left
    for index, chain in enumerate(strip.chains):
        for step in range(400):
            x0 = snap(x + 0.05 * step)
            if all(abs(strip.near_x(x0, index) - t) >= clearance for t in taken):
                break
        else:
            raise ValueError("no position of resistor %s clears the column risers" % chain.name)
        xs.append(x0)
        x = snap(x0 + chain.width + SPACING)
    return xs


def folded_strip(rows, width, near_side, span):
    """Strip of the fewest chain levels that is no wider than span, or the narrowest tried."""
    strips = [ResistorStrip(rows, width, near_side, levels) for levels in range(1, MOST_LEVELS + 1)]
    return next((strip for strip in strips if strip.width <= span), min(strips, key=lambda strip: strip.width))


def bias_lines(circuit, strip, names, y_start, direction, x0, x1):
    """Horizontal bias lines beside a resistor row, each far head tied to its line by a riser."""
    ys = {}
    for index, net in enumerate(names):
        y = snap(y_start + direction * (index + 0.5) * LINE_PITCH)
        ys[net] = y
        horizontal(circuit, BIAS_LINE, net, x0, x1, y)
    for net, x, y in strip.far_pins:
        riser(circuit, net, x, y, ys[net] + direction * BIAS_LINE.width / 2)
        via_cuts(circuit, "Via2", x - RISER.width / 2, ys[net] - BIAS_LINE.width / 2, x + RISER.width / 2,
                 ys[net] + BIAS_LINE.width / 2)
    return ys


def column_cell(description, name):
    """The switch column of the description as a cell of its own.

    Every net of its devices and labels is a port, the rings too, which only the isolbox (left out of the
    netlist) and the parent's resistors join.
    """
    switch = description["switch"]
    column = SwitchColumn(switch["devices"], switch["width_um"], switch["fingers"], switch["length_um"],
                          switch["coupling_ff"], switch["strap_share"], switch["strap_um"], switch["body_taps"])
    drawn = column.build()
    ports = []
    for net in [net for device in drawn.devices for net in device.nets] + [label.net for label in drawn.labels]:
        ports += [] if net in ports else [net]
    groups = ("T", "B", "n", "g", "body", "ring", "VSS")
    ports.sort(key=lambda net: (groups.index(net.rstrip("0123456789")), int(net[len(net.rstrip("0123456789")):] or 0)))
    cell = Circuit(name, ports)
    cell.add(drawn)
    return column, cell


def dtc_switch(description, name="dtc_switch"):
    """Switch column with its bias resistors, lines and guard ring."""
    column, part = column_cell(description, name + "_column")
    cell = Circuit(name, list(PORTS))
    cell.place("COL", part, {net: net for net in part.ports})
    bias_periphery(cell, column, description, cell.bbox())
    mark_ports(cell)
    return cell


def bias_periphery(cell, column, description, column_box):
    """Resistor rows, channels, bias lines and guard ring around a placed column and what sits beside it.

    column_box is the box of the column alone, which the resistor rows span; the channels, lines and ring
    clear everything that the cell holds so far.
    """
    switch = description["switch"]
    resistors = description["resistors"]
    width = resistors["width_um"]
    count = switch["devices"]
    nodes = node_names(count)

    def role(key):
        return resistors[key]["kind"], resistors[key]["kohm"] * 1e3

    # RESISTOR ROWS
    top_rows = [("RG%d" % k, "g%d" % k, "G") + role("gate") for k in range(1, count + 1)]
    top_rows += [("RSD%s" % node.upper(), node, "SD") + role("source_drain") for node in nodes[0::2]]
    bottom_rows = [("RB%d" % k, "body%d" % k, "VSS") + role("body") for k in range(1, count + 1)]
    bottom_rows += [("RNW%d" % k, "ring%d" % k, "VDDH") + role("ring") for k in range(1, count + 1)]
    bottom_rows += [("RSD%s" % node.upper(), node, "SD") + role("source_drain") for node in nodes[1::2]]
    up = sorted(column.up, key=lambda pin: pin[1])
    down = sorted(column.down, key=lambda pin: pin[1])
    top_rows.sort(key=lambda row: [pin[0] for pin in up].index(row[1]))
    bottom_rows.sort(key=lambda row: [pin[0] for pin in down].index(row[1]))
    span = column_box[2] - column_box[0]
    top_strip = folded_strip(top_rows, width, "bottom", span)
    bottom_strip = folded_strip(bottom_rows, width, "top", span)
    x_left = column_box[0]

    # TOP CHANNEL AND ROW
    column_top = cell.bbox()[3]
    channel_bottom = snap(column_top + CLEARANCE)
    channel_top = snap(channel_bottom + len(top_rows) * TRACK_PITCH)
    top_xs = place_row(top_strip, up, x_left)
    row_bottom = snap(channel_top + CLEARANCE)
    cell.add(top_strip.build(top_xs, row_bottom))
    near = {row[1]: top_strip.near_x(top_xs[index], index) for index, row in enumerate(top_rows)}
    pins = [(net, near[net], x) for net, x, _ in up]
    channel(cell, pins, channel_top, TRACK_PITCH, RISER.width)
    for net, x, y in top_strip.near_pins:
        riser(cell, net, x, channel_top, y)
    for net, x, y in up:
        riser(cell, net, x, y, channel_bottom)

    # BOTTOM CHANNEL AND ROW
    column_bottom = cell.bbox()[1]
    channel_top_b = snap(column_bottom - CLEARANCE)
    bottom_xs = place_row(bottom_strip, down, x_left)
    near = {row[1]: bottom_strip.near_x(bottom_xs[index], index) for index, row in enumerate(bottom_rows)}
    pins = [(net, x, near[net]) for net, x, _ in down]
    channel_bottom_b = channel(cell, pins, channel_top_b, TRACK_PITCH, RISER.width)
    row_top = snap(channel_bottom_b - CLEARANCE)
    cell.add(bottom_strip.build(bottom_xs, row_top))
    for net, x, y in bottom_strip.near_pins:
        riser(cell, net, x, channel_bottom_b, y)
    for net, x, y in down:
        riser(cell, net, x, y, channel_top_b)

    # BIAS LINES, SD STRAP AND GUARD RING
    box = cell.bbox()
    left = box[0] - 1.0
    right = box[2] + 1.0
    strap_x = snap(right + 0.5)
    top_row_top = row_bottom + top_strip.height()
    top_lines = bias_lines(cell, top_strip, ["SD", "G"], snap(top_row_top + CLEARANCE), 1, left, strap_x + 0.5)
    bottom_row_bottom = row_top - bottom_strip.height()
    bottom_lines = bias_lines(cell, bottom_strip, ["SD", "VDDH", "VSS"], snap(bottom_row_bottom - CLEARANCE), -1,
                              left, strap_x + 0.5)
    riser(cell, "SD", strap_x, bottom_lines["SD"] - BIAS_LINE.width / 2, top_lines["SD"] + BIAS_LINE.width / 2)
    for y in (bottom_lines["SD"], top_lines["SD"]):
        via_cuts(cell, "Via2", strap_x - RISER.width / 2, y - BIAS_LINE.width / 2, strap_x + RISER.width / 2,
                 y + BIAS_LINE.width / 2)
    for net, lines in (("G", top_lines), ("SD", top_lines), ("VDDH", bottom_lines)):
        cell.label(net, "Metal2", snap(left + 1.0), lines[net], port=True)
    x0, y0, x1, y1 = cell.bbox()
    ring_box = (snap(x0 - GUARD_MARGIN), snap(y0 - GUARD_MARGIN), snap(x1 + GUARD_MARGIN), snap(y1 + GUARD_MARGIN))
    cell.add(guard_ring(*ring_box))
    vss_y = bottom_lines["VSS"]
    horizontal(cell, BIAS_LINE, "VSS", ring_box[0] - 0.55, left, vss_y)
    via_cuts(cell, "Via1", ring_box[0] - 0.55, vss_y - BIAS_LINE.width / 2, ring_box[0] - 0.05,
             vss_y + BIAS_LINE.width / 2)


def mark_ports(cell):
    for label in cell.labels:
        label.port = label.net in cell.ports
