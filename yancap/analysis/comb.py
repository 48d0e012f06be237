import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import pdk, registry
from ..description import LEAST_STRAP_SHARE, TOLERANCE, DescriptionError, load
from ..primitives.switch_column import SwitchColumn, node_names

LIMIT = 1.5              # extracted over hand, either way, beyond which the figure needs an explanation
MATCH_UM = 1e-9          # shapes that meet within this are taken to meet

# KIT FILES
# Metal1 RPSQ=0.110, Metal2 RPSQ=0.088 (Ohm/sq), Via1 RPV=9 and ContIntActiv RPV=17.0 (Ohm per cut) are read
# from the kit's ITF. The process spec gives the same targets (RSMET1 110 and RSMET2 88 mOhm/sq, RVIA1 9 and
# RCM1NSD 17 Ohm per cut, table 2.14). The p-well is read from Magic's extraction rules, 3000000 mOhm/sq in
# the default style, which quotes the layout rules (nmosi note 4, average sheet resistance of 3 kOhm).
ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
MAGIC_EXTRACT = Path("libs.tech/magic/ihp-sg13g2-extract.tech")
MAGIC_STYLE = "variants (),(lvs)"


class CombError(RuntimeError):
    pass


@dataclass
class Sheets:
    metal1: float        # Ohm/sq
    metal2: float
    contact: float       # Ohm per cut, Metal1 to salicided Activ
    via1: float
    pwell: float         # Ohm/sq


def itf_value(text, kind, name, key):
    block = re.search(r"^\s*%s\s+%s\s*\{([^}]*)\}" % (kind, re.escape(name)), text, re.M)
    if block is None:
        raise CombError("the ITF has no %s %s" % (kind, name))
    value = re.search(r"\b%s\s*=\s*([-+0-9.eE]+)" % key, block.group(1))
    if value is None:
        raise CombError("the ITF gives no %s for %s %s" % (key, kind, name))
    return positive(value.group(1), "%s of %s" % (key, name))


def magic_pwell(text):
    """P-well sheet resistance in Ohm/sq from the default style of Magic's extraction rules."""
    start = re.search(r"^\s*%s\s*$" % re.escape(MAGIC_STYLE), text, re.M)
    if start is None:
        raise CombError("Magic's extraction rules have no section '%s'" % MAGIC_STYLE)
    following = re.compile(r"^\s*variants\b", re.M).search(text, start.end())
    section = text[start.end():following.start() if following else len(text)]
    match = re.search(r"^\s*resist\s+\(pwell,digisub\)/well\s+(\S+)", section, re.M)
    if match is None:
        raise CombError("Magic's extraction rules give no p-well resistance in '%s'" % MAGIC_STYLE)
    return positive(match.group(1), "p-well resistance") / 1000.0


def positive(word, what):
    try:
        value = float(word)
    except ValueError:
        raise CombError("%s is '%s', not a number" % (what, word)) from None
    if not (math.isfinite(value) and value > 0):
        raise CombError("%s is %s, not a positive number" % (what, word))
    return value


def kit_sheets(itf_path=None, magic_path=None):
    if itf_path is None or magic_path is None:
        root = pdk.kit_root()
        itf_path = itf_path or root / ITF
        magic_path = magic_path or root / MAGIC_EXTRACT
    try:
        itf, magic = Path(itf_path).read_text(), Path(magic_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CombError("cannot read the kit's resistances: %s" % error) from None
    return Sheets(metal1=itf_value(itf, "CONDUCTOR", "Metal1", "RPSQ"),
                  metal2=itf_value(itf, "CONDUCTOR", "Metal2", "RPSQ"),
                  contact=itf_value(itf, "VIA", "ContIntActiv", "RPV"),
                  via1=itf_value(itf, "VIA", "Via1", "RPV"),
                  pwell=magic_pwell(magic))


# NODAL ANALYSIS
def node_voltages(resistors, currents, ground):
    """Voltages of the nodes joined to ground, with currents (A) injected at nodes and every ground node at 0 V."""
    ground = set(ground)
    neighbours = {}
    for a, b, ohms in resistors:
        if not (math.isfinite(ohms) and ohms > 0):
            raise CombError("resistor %s-%s has %g Ohm" % (a, b, ohms))
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached = set(node for node in ground if node in neighbours)
    if not reached:
        raise CombError("no resistor touches the tied nodes")
    frontier = list(reached)
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node, amps in currents.items():
        if amps and node not in reached:
            raise CombError("node %s has no resistive path to the tied nodes" % node)
    free = sorted(reached - ground)
    index = {node: position for position, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for a, b, ohms in resistors:
        if a not in reached or a == b:
            continue
        siemens = 1.0 / ohms
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += siemens
                if other in index:
                    matrix[index[one], index[other]] -= siemens
    vector = np.zeros(len(free))
    for node, amps in currents.items():
        if node in index:
            vector[index[node]] += amps
    try:
        solution = np.linalg.solve(matrix, vector) if free else vector
    except np.linalg.LinAlgError:
        raise CombError("the resistor network is singular") from None
    voltages = {node: 0.0 for node in ground}
    voltages.update(zip(free, solution))
    return voltages


def resistance(resistors, source, sinks):
    """Resistance from node source to the nodes of sinks tied together."""
    sinks = set(sinks)
    if not sinks:
        raise CombError("no nodes to tie")
    if source in sinks:
        raise CombError("%s is among the tied nodes, so the net has no wire resistance" % source)
    return node_voltages(resistors, {source: 1.0}, sinks)[source]


# EXTRACTED NETLIST
@dataclass
class Netlist:
    resistors: list      # (node, node, Ohm)
    devices: list        # (name, nodes, model)


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", word.lower())
    if match is None:
        raise ValueError(word)
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_extracted(path, cell=None):
    """Resistors and devices of the one subcircuit of an extraction, which must be the cell named if one is."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CombError("cannot read the extracted netlist %s: %s" % (path, error)) from None
    resistors, devices, inside, ended = [], [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = "%s line %d" % (path, number)
        if head == ".subckt":
            if inside:
                raise CombError("%s: a second subcircuit, where an extraction holds one" % where)
            if len(words) < 2 or (cell is not None and words[1].lower() != cell.lower()):
                raise CombError("%s: a subcircuit other than %s" % (where, cell))
            cell = words[1]
            inside = True
        elif head == ".ends":
            ended = inside
        elif head == ".global":
            continue
        elif not inside or ended:
            raise CombError("%s: '%s' lies outside .subckt %s" % (where, line.strip()[:60], cell))
        elif head[0] == "r":
            if len(words) != 4:
                raise CombError("%s: resistor line '%s' is not 'R a b value'" % (where, line.strip()[:60]))
            try:
                ohms = spice_number(words[3])
            except ValueError:
                raise CombError("%s: resistor value '%s' is no number" % (where, words[3])) from None
            if not (math.isfinite(ohms) and ohms > 0):
                raise CombError("%s: resistor value %s is not positive" % (where, words[3]))
            resistors.append((words[1], words[2], ohms))
        elif head[0] == "x":
            split = next((position for position, word in enumerate(words) if "=" in word), len(words))
            if split < 4:
                raise CombError("%s: device line '%s' has fewer than two nodes" % (where, line.strip()[:60]))
            devices.append((words[0], words[1:split - 1], words[split - 1]))
        elif head[0] == "c":
            continue
        else:
            raise CombError("%s: unparsed line '%s'" % (where, line.strip()[:60]))
    if not ended:
        raise CombError("%s holds no complete .subckt %s" % (path, cell))
    return Netlist(resistors, devices)


def net_of(node):
    return node.split("__")[0]


def net_resistors(netlist, net):
    return [(a, b, ohms) for a, b, ohms in netlist.resistors if net_of(a) == net and net_of(b) == net]


def fingers(netlist, gate):
    found = [nodes for _, nodes, model in netlist.devices if model == "sg13_hv_nmos" and net_of(nodes[1]) == gate]
    if not found:
        raise CombError("no sg13_hv_nmos finger has its gate on %s" % gate)
    return found


def terminal_pieces(netlist, gate, net, positions):
    pieces = {nodes[position] for nodes in fingers(netlist, gate) for position in positions
              if position < len(nodes) and net_of(nodes[position]) == net}
    if not pieces:
        raise CombError("no finger with its gate on %s has a terminal on %s" % (gate, net))
    return pieces


def comb_extracted(netlist, gate, net):
    """Label node of net to the source or drain pieces of the fingers of one device, tied."""
    return resistance(net_resistors(netlist, net), net, terminal_pieces(netlist, gate, net, (0, 2)))


def body_extracted(netlist, gate, body):
    """(label to the bulk pieces tied, label to the farthest bulk piece alone) of one device."""
    resistors = net_resistors(netlist, body)
    pieces = terminal_pieces(netlist, gate, body, (3,))
    farthest = max(resistance(resistors, body, {piece}) for piece in pieces)
    return resistance(resistors, body, pieces), farthest


# DRAWN GEOMETRY
@dataclass
class Side:
    net: str
    strips: int
    finger_width: float  # um, strip length over the finger
    metal1_width: float
    metal2_width: float
    strap: float         # um, Metal2 over the finger from its bar end, finger_width for a full strap
    riser: float         # Metal2 from the finger end to the bar
    contacts: int        # per strip
    vias: int            # per strip
    pitch: float         # strip to strip along the bar
    bar_width: float
    lead: float          # label to the nearest strip along the bar


@dataclass
class Body:
    net: str
    paths: list          # per finger, um from each tap edge to its channel centre
    width: float         # p-well extent across the current


def alike(values, what):
    if max(values) - min(values) > MATCH_UM:
        raise CombError("the strips differ in %s (%s), which the hand figure does not cover"
                        % (what, ", ".join("%g" % value for value in values)))
    return values[0]


def inside(box, outer):
    return (box[0] >= outer[0] - MATCH_UM and box[1] >= outer[1] - MATCH_UM
            and box[2] <= outer[2] + MATCH_UM and box[3] <= outer[3] + MATCH_UM)


def drawn(description, device=1):
    """(drain side, source side, body path) of one device of the switch column, from its drawn shapes."""
    switch = description["switch"]
    count = switch["devices"]
    if not 1 <= device <= count:
        raise CombError("device %d is not in the column of %d" % (device, count))
    share = switch["strap_share"]
    if not LEAST_STRAP_SHARE - TOLERANCE <= share <= 1.0 + TOLERANCE:
        raise CombError("a strap over %g of the strip is outside %g to 1, which the hand figure covers"
                        % (share, LEAST_STRAP_SHARE))
    column = SwitchColumn(count, switch["width_um"], switch["fingers"], switch["length_um"], switch["coupling_ff"],
                          switch["strap_share"], switch["strap_um"], switch["body_taps"])
    circuit = column.build()
    transistor = next(one for one in circuit.devices if one.name == "M%d" % device)
    drain, _, source, body = transistor.nets
    cell_names = {node: "n%d" % position for position, node in enumerate(node_names(count))}
    pcell = pdk.pcell_geometry("nmos_hv", column.device_params())
    ax, ay, finger = transistor.x, transistor.y, column.finger_width

    # STRIPS
    strips = {drain: [], source: []}
    for sx0, _, sx1, _ in column.strips:
        over = [shape for shape in circuit.shapes
                if shape.box[0] <= ax + sx0 + MATCH_UM and shape.box[2] >= ax + sx1 - MATCH_UM]
        metal1 = [shape.box for shape in over if shape.layer == "Metal1" and abs(shape.box[1] - ay) < MATCH_UM
                  and abs(shape.box[3] - ay - finger) < MATCH_UM]
        # bars and the gate pad lie clear of the finger, so only the strap overlaps it
        metal2 = [shape for shape in over if shape.layer == "Metal2"
                  and shape.box[1] < ay + finger - MATCH_UM and shape.box[3] > ay + MATCH_UM]
        if len(metal1) != 1 or len(metal2) != 1 or metal2[0].net not in strips:
            raise CombError("strip at x %.3f of M%d is not one Metal1 and one Metal2 shape of its nets"
                            % (ax + sx0, device))
        box = metal2[0].box
        below, above = ay - box[1], box[3] - ay - finger
        if (below > MATCH_UM) == (above > MATCH_UM):
            raise CombError("the Metal2 of the strip at x %.3f of M%d runs past %s end of the finger"
                            % (ax + sx0, device, "neither" if below <= MATCH_UM else "each"))
        vias = [shape.box for shape in circuit.shapes if shape.layer == "Via1" and inside(shape.box, metal1[0])]
        if not vias or not all(inside(via, box) for via in vias):
            raise CombError("the strip at x %.3f of M%d has %d Via1, not all under its Metal2"
                            % (ax + sx0, device, len(vias)))
        contacts = sum(1 for one in pcell["Cont"] if one[0] >= sx0 - MATCH_UM and one[2] <= sx1 + MATCH_UM)
        strips[metal2[0].net].append({"x": ax + (sx0 + sx1) / 2, "metal1": metal1[0][2] - metal1[0][0],
                                      "metal2": box[2] - box[0], "riser": max(below, above),
                                      "strap": min(box[3], ay + finger) - max(box[1], ay),
                                      "vias": len(vias), "contacts": contacts})

    # SIDES
    sides = []
    for net in (drain, source):
        group = strips[net]
        labels = [label for label in circuit.labels if label.net == net and label.layer == "Metal2"]
        if not group or len(labels) != 1:
            raise CombError("%s of M%d has %d strips and %d Metal2 labels" % (net, device, len(group), len(labels)))
        label = labels[0]
        bars = [shape.box for shape in circuit.shapes if shape.layer == "Metal2" and shape.net == net
                and shape.box[0] <= label.x <= shape.box[2] and shape.box[1] <= label.y <= shape.box[3]]
        if len(bars) != 1:
            raise CombError("the label of %s lies on %d Metal2 bars" % (net, len(bars)))
        positions = sorted(strip["x"] for strip in group)
        steps = [b - a for a, b in zip(positions, positions[1:])] or [0.0]
        sides.append(Side(net=cell_names[net], strips=len(group), finger_width=finger,
                          metal1_width=alike([strip["metal1"] for strip in group], "Metal1 width"),
                          metal2_width=alike([strip["metal2"] for strip in group], "Metal2 width"),
                          strap=alike([strip["strap"] for strip in group], "strap length"),
                          riser=alike([strip["riser"] for strip in group], "riser"),
                          contacts=alike([strip["contacts"] for strip in group], "contacts"),
                          vias=alike([strip["vias"] for strip in group], "vias"),
                          pitch=alike(steps, "pitch"), bar_width=bars[0][3] - bars[0][1],
                          lead=min(abs(label.x - x) for x in positions)))

    # BODY PATH
    well = next(one for one in circuit.devices if one.name == "W%d" % device)
    activ = [shape.box for shape in circuit.shapes if shape.layer == "Activ"]
    right_edge = ax + column.activ[2] - column.activ[0]
    left = [box for box in activ if well.x <= box[0] and box[2] <= ax]
    right = [box for box in activ if right_edge <= box[0] and box[2] <= well.x + column.inner_width]
    if len(left) != 1 or len(left) + len(right) != switch["body_taps"]:
        raise CombError("M%d has %d body taps left and %d right of it, the description asks for %d"
                        % (device, len(left), len(right), switch["body_taps"]))
    centres = sorted(ax + (box[0] + box[2]) / 2 for box in pcell["GatPoly"])
    paths = [tuple([x - left[0][2]] + [box[0] - x for box in right]) for x in centres]
    return sides[0], sides[1], Body(net=body, paths=paths, width=column.inner_height)


# HAND FIGURES
def coupled_lines(side, sheets):
    """(Metal1, Metal2 Ohm/um, Via1 S/um, decay 1/um) of the strap part of a strip, vias spread along it."""
    metal1, metal2 = sheets.metal1 / side.metal1_width, sheets.metal2 / side.metal2_width
    g = side.vias / (sheets.via1 * side.strap)
    return metal1, metal2, g, math.sqrt((metal1 + metal2) * g)


def strip_ohms(side, sheets):
    """Power-equivalent resistance of one strip when its fingers' current enters uniformly along the width.

    Every contact carries an equal share. Over the strap part (length a from the bar end) Metal1 takes the
    current and the via array hands it to Metal2, so the two metals form coupled lines (via conductance per um g,
    decay k). Uniform injection there alone gives a third of their parallel resistance, the hand-over near the
    finger end where Metal1 stops, and the vias. Over the rest (length b) Metal1 alone carries the current to the
    strap end, where it enters the coupled lines as one current, so the figure also takes the strap end's mean
    transfer and input resistance, weighed by the shares a/L and b/L. Metal2 alone rises to the bar.
    """
    length, a = side.finger_width, side.strap
    b = length - a
    metal1, metal2, g, k = coupled_lines(side, sheets)
    both = metal1 + metal2
    own = (metal1 * metal2 / both * a / 3.0
           + metal2 ** 2 * (a / math.tanh(k * a) - 1.0 / k) / (k * a * both)
           + 1.0 / (g * a))
    transfer = (metal1 * metal2 / both * a / 2.0 + metal1 / (g * both * a)
                + metal2 * (metal1 + metal2 * math.cosh(k * a)) / (both * k * math.sinh(k * a)))
    entry = (metal1 * metal2 / both * a
             + ((metal1 ** 2 + metal2 ** 2) * math.cosh(k * a) + 2 * metal1 * metal2) / (both * k * math.sinh(k * a)))
    near, far = a / length, b / length
    return (sheets.contact / side.contacts + near ** 2 * own + 2 * near * far * transfer
            + far ** 2 * (entry + metal1 * b / 3.0) + metal2 * side.riser)


def contact_line(sheets, side, length):
    """Metal1 of the given length fed through its share of the contacts and open at the far end (R0 coth)."""
    line = sheets.metal1 * length / side.metal1_width
    contacts = sheets.contact / (side.contacts * length / side.finger_width)
    return math.sqrt(line * contacts) / math.tanh(math.sqrt(line / contacts))


def magic_strip_ohms(side, sheets):
    """One strip as Magic's extresist builds it, for comparison with the extraction.

    Each Cont cut stays its own contact from the terminal into Metal1, but the merged Via1 array becomes a single
    node at its centre, half the strap part from the finger end. The Metal1 on either side of that node is a line
    fed through its contacts and open at the far end, the two meet at the via node, and Metal2 alone runs from
    the via node to the bar.
    """
    centre = side.strap / 2.0
    near, far = contact_line(sheets, side, centre), contact_line(sheets, side, side.finger_width - centre)
    return (near * far / (near + far) + sheets.via1 / side.vias
            + sheets.metal2 * (centre + side.riser) / side.metal2_width)


def side_ohms(side, sheets, strip):
    """Label to the strips of one side: the bar to the nearest strip, the bar between strips with an equal share
    in each strip (segment k carries k/N of the current), and the N strips in parallel."""
    segment = sheets.metal2 * side.pitch / side.bar_width
    share = sum((k / side.strips) ** 2 for k in range(1, side.strips))
    return sheets.metal2 * side.lead / side.bar_width + segment * share + strip / side.strips


def body_ohms(body, sheets):
    """(taps to the fingers tied, taps to the farthest finger alone) through the p-well sheet.

    With the fingers tied, each tap feeds the finger nearest to it and the taps work in parallel. A finger alone
    is fed from every tap in parallel, so with a tap on each side the farthest finger is the middle one.
    """
    taps = {len(path) for path in body.paths}
    if len(taps) != 1 or 0 in taps:
        raise CombError("the fingers of %s see %s taps" % (body.net, " or ".join(map(str, sorted(taps))) or "no"))
    if not all(distance > 0 for path in body.paths for distance in path):
        raise CombError("a finger of %s lies on or beyond its tap" % body.net)
    per_um = sheets.pwell / body.width
    nearest = [min(path[tap] for path in body.paths) for tap in range(taps.pop())]
    tied = per_um / sum(1.0 / distance for distance in nearest)
    farthest = per_um * max(1.0 / sum(1.0 / distance for distance in path) for path in body.paths)
    return tied, farthest


# COMPARISON
def ratio(extracted, hand):
    for value, what in ((extracted, "extracted"), (hand, "hand")):
        if not (math.isfinite(value) and value > 0):
            raise CombError("the %s figure is %g, not a positive resistance" % (what, value))
    return extracted / hand


def within(extracted, hand, limit=LIMIT):
    value = ratio(extracted, hand)
    return 1.0 / limit <= value <= limit


def compare(netlist, description, device=1, sheets=None):
    """Rows of (figure, net, extracted Ohm, hand Ohm, hand Ohm of Magic's picture or None) for one device."""
    sheets = sheets or kit_sheets()
    drain, source, body = drawn(description, device)
    gate = "g%d" % device
    rows = []
    for name, side in (("drain comb", drain), ("source comb", source)):
        rows.append((name, side.net, comb_extracted(netlist, gate, side.net),
                     side_ohms(side, sheets, strip_ohms(side, sheets)),
                     side_ohms(side, sheets, magic_strip_ohms(side, sheets))))
    tied, farthest = body_extracted(netlist, gate, body.net)
    nearest_hand, farthest_hand = body_ohms(body, sheets)
    rows.append(("body, nearest finger", body.net, tied, nearest_hand, None))
    rows.append(("body, farthest finger", body.net, farthest, farthest_hand, None))
    return rows, (drain, source, body), sheets


def report(rows, device, limit=LIMIT, cell="the unit cell"):
    lines = ["M%d of %s: extracted against hand figures, limit %.2f either way" % (device, cell, limit),
             "%-22s %-6s %13s %9s %7s  %-7s %9s %7s" % ("figure", "net", "extracted_ohm", "hand_ohm", "ratio",
                                                      "verdict", "magic_ohm", "ratio")]
    beyond = []
    for name, net, extracted, hand, magic in rows:
        verdict = "within" if within(extracted, hand, limit) else "BEYOND"
        if verdict == "BEYOND":
            beyond.append(name)
        magic_text = "%9.4g %7.3f" % (magic, ratio(extracted, magic)) if magic is not None else "%9s %7s" % ("-", "-")
        lines.append("%-22s %-6s %13.4g %9.4g %7.3f  %-7s %s"
                     % (name, net, extracted, hand, ratio(extracted, hand), verdict, magic_text))
    return lines, beyond


def geometry_lines(sides, body, sheets):
    lines = ["kit: Metal1 %g, Metal2 %g Ohm/sq, contact %g, Via1 %g Ohm per cut, p-well %g Ohm/sq"
             % (sheets.metal1, sheets.metal2, sheets.contact, sheets.via1, sheets.pwell)]
    for side in sides:
        lines.append("%s: %d strips of %g um, Metal1 %g um, Metal2 %g um wide over %g um of it, riser %g um, "
                     "%d contacts, %d vias, pitch %g um, bar %g um wide, lead %g um; strip %.4g Ohm distributed, "
                     "%.4g Ohm as Magic builds it"
                     % (side.net, side.strips, side.finger_width, side.metal1_width, side.metal2_width, side.strap,
                        side.riser, side.contacts, side.vias, side.pitch, side.bar_width, side.lead,
                        strip_ohms(side, sheets), magic_strip_ohms(side, sheets)))
    nearest = [min(path) for path in body.paths]
    taps = len(body.paths[0])
    lines.append("%s: %d tap%s, fingers %g to %g um from the nearest tap, p-well %g um across"
                 % (body.net, taps, "s" if taps > 1 else "", min(nearest), max(nearest), body.width))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m yancap.analysis.comb",
        description="source, drain and body resistance of one switch device: extracted against hand figures")
    parser.add_argument("--netlist", type=Path,
                        help="rc extraction by signoff extract (default: the build's saved one of the unit cell)")
    parser.add_argument("--description", type=Path, default=Path("designs/dtc8.toml"))
    parser.add_argument("--device", type=int, default=1, help="M1 is the device at A")
    parser.add_argument("--limit", type=float, default=LIMIT)
    arguments = parser.parse_args(argv)
    try:
        # The limit holds the ratio within 1/limit to limit, so a limit under 1 would flag every figure.
        if not (math.isfinite(arguments.limit) and arguments.limit >= 1):
            raise CombError("--limit %g is not a ratio of 1 or more" % arguments.limit)
        path = arguments.netlist or Path("build/pex/extracted") / ("%s.spice" % registry.built_name("unit"))
        netlist = read_extracted(path)
        rows, (drain, source, body), sheets = compare(netlist, load(arguments.description), arguments.device)
        lines, beyond = report(rows, arguments.device, arguments.limit, path.stem)
    except (CombError, DescriptionError, pdk.KitError, registry.RegistryError) as error:
        print("comb: %s" % error, file=sys.stderr)
        return 2
    print("\n".join(geometry_lines((drain, source), body, sheets) + lines))
    if beyond:
        print("comb: %s beyond %.2f of the hand figure; explain before trusting" % (", ".join(beyond), arguments.limit))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
