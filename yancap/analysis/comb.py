import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import pdk
from ..description import DescriptionError, load
from ..primitives.switch_column import SwitchColumn, node_names

CELL = "dtc_cell_32"
LIMIT = 1.5              # extracted over hand, either way, beyond which the figure needs an explanation
MATCH_UM = 1e-9          # shapes that meet within this are taken to meet
BAR_UM = 1.0             # Metal2 narrower than this over a strip is the strip, wider is a bar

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


def read_extracted(path, cell=CELL):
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
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise CombError("%s: a subcircuit other than %s" % (where, cell))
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
    riser: float         # Metal2 from the finger end to the bar
    contacts: int        # per strip
    vias: int            # per strip
    pitch: float         # strip to strip along the bar
    bar_width: float
    lead: float          # label to the nearest strip along the bar


@dataclass
class Body:
    net: str
    distances: list      # um, tap edge to the channel centre of each finger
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
    column = SwitchColumn(count, switch["width_um"], switch["fingers"], switch["length_um"], switch["coupling_ff"])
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
        metal2 = [shape for shape in over if shape.layer == "Metal2" and shape.box[2] - shape.box[0] < BAR_UM]
        if len(metal1) != 1 or len(metal2) != 1 or metal2[0].net not in strips:
            raise CombError("strip at x %.3f of M%d is not one Metal1 and one Metal2 shape of its nets"
                            % (ax + sx0, device))
        vias = sum(1 for shape in circuit.shapes if shape.layer == "Via1" and inside(shape.box, metal1[0]))
        contacts = sum(1 for box in pcell["Cont"] if box[0] >= sx0 - MATCH_UM and box[2] <= sx1 + MATCH_UM)
        box = metal2[0].box
        strips[metal2[0].net].append({"x": ax + (sx0 + sx1) / 2, "metal1": metal1[0][2] - metal1[0][0],
                                      "metal2": box[2] - box[0], "riser": box[3] - box[1] - finger,
                                      "vias": vias, "contacts": contacts})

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
                          riser=alike([strip["riser"] for strip in group], "riser"),
                          contacts=alike([strip["contacts"] for strip in group], "contacts"),
                          vias=alike([strip["vias"] for strip in group], "vias"),
                          pitch=alike(steps, "pitch"), bar_width=bars[0][3] - bars[0][1],
                          lead=min(abs(label.x - x) for x in positions)))

    # BODY PATH
    well = next(one for one in circuit.devices if one.name == "W%d" % device)
    taps = [shape.box for shape in circuit.shapes if shape.layer == "Activ" and well.x <= shape.box[0] < ax]
    if not taps:
        raise CombError("no body tap found beside M%d" % device)
    tap_edge = max(box[2] for box in taps)
    distances = sorted(ax + (box[0] + box[2]) / 2 - tap_edge for box in pcell["GatPoly"])
    return sides[0], sides[1], Body(net=body, distances=distances, width=column.inner_height)


# HAND FIGURES
def strip_ohms(side, sheets):
    """Power-equivalent resistance of one strip when its fingers' current enters uniformly along the width.

    Every contact carries an equal share. Over the finger, Metal1 takes the current and the via array hands it to
    Metal2, so the two metals form coupled lines (via conductance per um g, decay k). A third of their parallel
    resistance, the hand-over near the finger end where Metal1 stops, and the vias make up the finger part,
    and Metal2 alone rises to the bar.
    """
    length = side.finger_width
    metal1, metal2 = sheets.metal1 / side.metal1_width, sheets.metal2 / side.metal2_width      # Ohm/um
    g = side.vias / (sheets.via1 * length)
    k = math.sqrt((metal1 + metal2) * g)
    parallel = metal1 * metal2 / (metal1 + metal2) * length / 3.0
    handover = metal2 ** 2 * (length / math.tanh(k * length) - 1.0 / k) / (k * length * (metal1 + metal2))
    return (sheets.contact / side.contacts + parallel + handover + sheets.via1 / side.vias
            + metal2 * side.riser)


def magic_strip_ohms(side, sheets):
    """One strip as Magic's extresist builds it, for comparison with the extraction.

    Each Cont cut stays its own contact from the terminal into Metal1, but the merged Via1 array becomes a single
    node at its centre. Each half of the Metal1 strip is a line fed through its contacts and open at the far end
    (R0 coth), the two halves meet at the via node, and Metal2 alone runs from mid-finger to the bar.
    """
    half = side.finger_width / 2.0
    line = sheets.metal1 * half / side.metal1_width
    contacts = sheets.contact / (side.contacts / 2.0)
    each_half = math.sqrt(line * contacts) / math.tanh(math.sqrt(line / contacts))
    return (each_half / 2.0 + sheets.via1 / side.vias
            + sheets.metal2 * (half + side.riser) / side.metal2_width)


def side_ohms(side, sheets, strip):
    """Label to the strips of one side: the bar to the nearest strip, the bar between strips with an equal share
    in each strip (segment k carries k/N of the current), and the N strips in parallel."""
    segment = sheets.metal2 * side.pitch / side.bar_width
    share = sum((k / side.strips) ** 2 for k in range(1, side.strips))
    return sheets.metal2 * side.lead / side.bar_width + segment * share + strip / side.strips


def body_ohms(body, sheets):
    """(tap to the nearest finger, tap to the farthest finger) through the p-well sheet."""
    return (sheets.pwell * min(body.distances) / body.width, sheets.pwell * max(body.distances) / body.width)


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


def report(rows, device, limit=LIMIT):
    lines = ["M%d of %s: extracted against hand figures, limit %.2f either way" % (device, CELL, limit),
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
        lines.append("%s: %d strips of %g um, Metal1 %g um, Metal2 %g um wide, riser %g um, %d contacts, %d vias, "
                     "pitch %g um, bar %g um wide, lead %g um; strip %.4g Ohm distributed, %.4g Ohm as Magic builds it"
                     % (side.net, side.strips, side.finger_width, side.metal1_width, side.metal2_width, side.riser,
                        side.contacts, side.vias, side.pitch, side.bar_width, side.lead, strip_ohms(side, sheets),
                        magic_strip_ohms(side, sheets)))
    lines.append("%s: tap edge to fingers %g to %g um, p-well %g um across"
                 % (body.net, min(body.distances), max(body.distances), body.width))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m yancap.analysis.comb",
        description="source, drain and body resistance of one switch device: extracted against hand figures")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/%s.spice" % CELL),
                        help="rc extraction of %s by signoff extract" % CELL)
    parser.add_argument("--description", type=Path, default=Path("designs/dtc8.toml"))
    parser.add_argument("--device", type=int, default=1, help="M1 is the device at A")
    parser.add_argument("--limit", type=float, default=LIMIT)
    arguments = parser.parse_args(argv)
    try:
        netlist = read_extracted(arguments.netlist)
        rows, (drain, source, body), sheets = compare(netlist, load(arguments.description), arguments.device)
        lines, beyond = report(rows, arguments.device, arguments.limit)
    except (CombError, DescriptionError, pdk.KitError) as error:
        print("comb: %s" % error, file=sys.stderr)
        return 2
    print("\n".join(geometry_lines((drain, source), body, sheets) + lines))
    if beyond:
        print("comb: %s beyond %.2f of the hand figure; explain before trusting" % (", ".join(beyond), arguments.limit))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
