import re
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import pya

from . import pdk
from .netlist import number

INSTANCE = "xdut"       # bench instance of the extracted cell
GROUND = "0"            # isolbox B, the substrate
LINE = re.compile(r"XW(\d+) %s\.(\S+) %s\.(\S+) %s isolbox l=(\d+(?:\.\d+)?)u w=(\d+(?:\.\d+)?)u"
                  % (INSTANCE, INSTANCE, GROUND))


class WellError(ValueError):
    pass


@dataclass(frozen=True)
class Well:
    body: str
    ring: str
    l: float            # x size of the NWell ring, um
    w: float            # y size
    x: float = 0.0      # lower left of the NWell ring, um
    y: float = 0.0

    def key(self):
        return (self.body, self.ring, round(self.l, 3), round(self.w, 3))


def place(x, y):
    return "well at (%.3f, %.3f) um" % (x, y)


# READING THE GDS
def read_cell(gds_path, cell):
    """(merged region of a layer name, Metal1 labels, database unit) of one cell of a GDS."""
    path = Path(gds_path)
    if not path.is_file():
        raise WellError("%s: no such GDS" % path)
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError("%s: not a readable GDS (%s)" % (path, str(error).split(" in Layout.read")[0])) from None
    top = layout.cell(cell)
    if top is None:
        raise WellError("%s holds no cell %s" % (path, cell))

    def region(name):
        index = layout.find_layer(*pdk.LAYERS[name])
        if index is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(index)).merged()

    index = layout.find_layer(*pdk.LAYERS["Metal1.text"])
    labels = pya.Texts() if index is None else pya.Texts(top.begin_shapes_rec(index))
    return region, labels, layout.dbu


def drawn_wells(gds_path, cell):
    """(well, inner p-well region) of every drawn well, ordered by place."""
    region, labels, dbu = read_cell(gds_path, cell)
    buried = region("nBuLay")
    nwell = region("NWell")
    activ = region("Activ")
    plus = region("pSD")
    metal1 = region("Metal1")
    ptap = activ & plus
    nplus = activ - plus

    found = []
    for polygon in buried.each():
        corner = polygon.bbox().p1
        where = place(corner.x * dbu, corner.y * dbu)
        rings = []
        for ring in nwell.interacting(pya.Region(polygon)).each():
            hull = pya.Region(pya.Polygon(list(ring.each_point_hull())))
            if ring.holes() and (pya.Region(polygon) - hull).is_empty():
                rings.append(ring)
        if len(rings) != 1:
            raise WellError("%s has %d NWell rings around its nBuLay" % (where, len(rings)))
        ring = rings[0]
        outer = ring.bbox()
        where = place(outer.left * dbu, outer.bottom * dbu)
        if ring.holes() != 1:
            raise WellError("%s has an NWell ring with %d holes" % (where, ring.holes()))

        # BODY LABEL ON THE P+ TAP, RING LABEL ON THE RING
        hole = pya.Region(pya.Polygon(list(ring.each_point_hole(0))))
        band = pya.Region(ring)
        tap_metal = (metal1 & hole).interacting(ptap & hole)
        ring_metal = (metal1 & band).interacting(nplus & band)
        body_labels = sorted(text.string for text in labels.interacting(tap_metal).each())
        ring_labels = sorted(text.string for text in labels.interacting(ring_metal).each())
        for role, names in (("body", body_labels), ("ring", ring_labels)):
            if len(names) != 1:
                raise WellError("%s has %d %s labels (%s), needs exactly one"
                                % (where, len(names), role, " ".join(names) or "none"))
        well = Well(body_labels[0], ring_labels[0], round(outer.width() * dbu, 3), round(outer.height() * dbu, 3),
                    round(outer.left * dbu, 3), round(outer.bottom * dbu, 3))
        found.append((well, hole))
    return sorted(found, key=lambda pair: (pair[0].x, pair[0].y)), region, dbu


def find_wells(gds_path, cell):
    found, _, _ = drawn_wells(gds_path, cell)
    return [well for well, _ in found]


@dataclass(frozen=True)
class Device:
    area: float         # n+ Activ of the switch device in the well, um2
    fingers: int        # gates drawn across it


def find_devices(gds_path, cell):
    """(well, device) of every drawn well, each well holding one n+ diffusion."""
    found, region, dbu = drawn_wells(gds_path, cell)
    nplus = region("Activ") - region("pSD")
    poly = region("GatPoly")
    pairs = []
    for well, hole in found:
        diffusions = list((nplus & hole).each())
        if len(diffusions) != 1:
            raise WellError("%s holds %d n+ diffusions, needs exactly one"
                            % (place(well.x, well.y), len(diffusions)))
        diffusion = pya.Region(diffusions[0])
        fingers = (poly & diffusion).count()
        if fingers == 0:
            raise WellError("%s has no gate across its n+ diffusion" % place(well.x, well.y))
        pairs.append((well, Device(diffusion.area() * dbu * dbu, fingers)))
    return pairs


# WELLS INCLUDE
def write_wells(wells, cell, gds_path, out_path):
    out_path = Path(out_path)
    lines = ["* %s wells, written by yancap from the GDS %s" % (cell, Path(gds_path).name)]
    for index, well in enumerate(sorted(wells, key=lambda well: (well.x, well.y)), 1):
        lines.append("XW%d %s.%s %s.%s %s isolbox l=%s w=%s" % (index, INSTANCE, well.body, INSTANCE, well.ring,
                                                                GROUND, number(well.l), number(well.w)))
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")


def read_wells(path):
    path = Path(path)
    if not path.is_file():
        raise WellError("%s: no wells file" % path)
    lines = path.read_text().splitlines()
    if not lines or not (lines[0].startswith("*") and "written by yancap from the GDS" in lines[0]):
        raise WellError("%s:1: not a wells file written by yancap" % path)
    wells = []
    names = set()
    for row, line in enumerate(lines[1:], 2):
        if line.startswith("*"):
            continue
        match = LINE.fullmatch(line)
        if match is None:
            raise WellError("%s:%d: cannot parse %r" % (path, row, line))
        if match.group(1) in names:
            raise WellError("%s:%d: XW%s given twice" % (path, row, match.group(1)))
        names.add(match.group(1))
        wells.append(Well(match.group(2), match.group(3), float(match.group(4)), float(match.group(5))))
    return wells


# COMPARISON WITH THE DESIGN
def expected_wells(circuit):
    return [Well(device.nets[0], device.nets[1], device.params["l"], device.params["w"])
            for device in circuit.flat().devices if device.kind == "isolbox"]


def check_wells(wells, expected):
    if len(wells) != len(expected):
        raise WellError("well count %d does not match the design's %d" % (len(wells), len(expected)))
    found = Counter(well.key() for well in wells)
    wanted = Counter(well.key() for well in expected)
    if found != wanted:
        extra = sorted((found - wanted).elements())
        missing = sorted((wanted - found).elements())
        raise WellError("wells differ from the design, not drawn %s, drawn instead %s" % (missing, extra))


# EXTRACTED NETLIST
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}
GLOBAL_NODES = {"0", "gnd"}
MOS = pdk.MODELS["nmos_hv"]


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    nodes: frozenset    # inner nets in lower case, as ngspice names them
    devices: tuple      # (instance, nets, model) of every X line


def statements(path):
    """(row, text) of every line that is not a comment, continuations joined."""
    joined = []
    for row, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise WellError("%s:%d: continuation line with nothing to continue" % (path, row))
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((row, text))
    return joined


def element_nets(words):
    """(nets, model) of one element line, or None when it cannot be read."""
    letter = words[0][0].lower()
    if letter == "x":
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 3:
            return None
        return positional[1:-1], positional[-1]
    count = NODE_COUNTS.get(letter)
    if count is None or len(words) < count + 2 or any("=" in word for word in words[1:count + 1]):
        return None
    return words[1:count + 1], None


def read_subcircuit(path, cell):
    """The nets and devices of subcircuit `cell` of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise WellError("%s: no such netlist" % path)
    ports, nets, devices, ended, found = None, set(), [], False, 0
    for row, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            found += 1
            ports = tuple(words[2:])
            continue
        if ports is None or ended:
            continue
        if keyword == ".ends":
            ended = True
            continue
        read = element_nets(words)
        if read is None:
            raise WellError("%s:%d: cannot parse %r" % (path, row, text))
        nodes, model = read
        nets.update(nodes)
        if model is not None:
            devices.append((words[0], tuple(nodes), model))
    if found != 1:
        raise WellError("%s holds %d subcircuits %s, needs exactly one" % (path, found, cell))
    if not ended:
        raise WellError("%s: subcircuit %s has no .ends" % (path, cell))
    outside = {port.lower() for port in ports} | GLOBAL_NODES
    inner = frozenset(net.lower() for net in nets) - outside
    return Subcircuit(cell, ports, inner, tuple(devices))


# SPREAD WELLS
# An rc extraction gives every finger its own piece of the body net, joined to the labelled tap through
# the lateral p-well resistance. The p-well to NBL half of each isolbox (dpwdnw) is shared out over those
# pieces by the kit's mf, and the NBL to substrate half (ddnwpsub) stays whole on the ring label. Each
# finger owns an equal strip of its device's n+ Activ, and the tap owns the rest of the kit's inner area aw.
# dincaparea takes pj = mf * pws - 3 with a fixed 3 um that a split well would lose at every extra piece,
# so a piece of share s gets pw = pw0 - 3u + 3u / s. Its sidewall capacitance is then s times the whole
# well's, and the two leakage diodes that read pws see 3 um more perimeter for each extra piece.
EXTRACTED = Path("pex") / "extracted"   # saved extractions in a build
RING_INSET_UM = 2.1         # aw = (w - 2.1u) * (l - 2.1u)
CORNERS_UM = 8 * 1.05       # pw = (w + l) * 2 - 8 * 1.05u
SIDEWALL_OFFSET_UM = 3.0    # dincaparea pj = mf * pws - 3
SHARE_STEP = Decimal("1e-9")


def lumped_name(cell):
    return cell + ".wells.spice"


def spread_name(cell):
    return cell + ".rc_wells.spice"


def inner_area(well):
    return (well.w - RING_INSET_UM) * (well.l - RING_INSET_UM)


def inner_perimeter(well):
    return (well.w + well.l) * 2 - CORNERS_UM


def piece_perimeter(well, share):
    """pw of a dpwdnw that carries `share` of the well, in um."""
    return inner_perimeter(well) - SIDEWALL_OFFSET_UM + SIDEWALL_OFFSET_UM / float(share)


@dataclass(frozen=True)
class Spread:
    well: Well
    tap: Decimal        # share of the body label node
    fingers: tuple      # (bulk piece, share) of every finger


def piece_of(net, body):
    return net.lower() == body.lower() or net.lower().startswith(body.lower() + "__")


def finger_pieces(subcircuit, body):
    """Bulk net of every switch finger whose body is a piece of `body`."""
    fingers = []
    for instance, nets, model in subcircuit.devices:
        if model.lower() != MOS:
            continue
        if len(nets) != 4:
            raise WellError("%s: %s has %d nets, a %s has 4" % (subcircuit.name, instance, len(nets), MOS))
        if piece_of(nets[3], body):
            fingers.append(nets[3])
    return fingers


def spread_wells(pairs, subcircuit):
    """Spread of every drawn (well, device) over the body pieces of the extracted subcircuit."""
    spreads = []
    for well, device in pairs:
        where = place(well.x, well.y)
        for role, net in (("body label", well.body), ("ring label", well.ring)):
            if net.lower() not in subcircuit.nodes:
                raise WellError("%s: the %s net %s is not an inner net of %s" % (where, role, net, subcircuit.name))
        fingers = finger_pieces(subcircuit, well.body)
        if not fingers:
            raise WellError("%s: no %s of %s has its body on %s" % (where, MOS, subcircuit.name, well.body))
        if len(fingers) != device.fingers:
            raise WellError("%s: %s holds %d fingers on %s, the drawn device has %d"
                            % (where, subcircuit.name, len(fingers), well.body, device.fingers))
        area = inner_area(well)
        if not 0 < device.area < area:
            raise WellError("%s: the n+ diffusion of %.4g um2 does not fit the inner area of %.4g um2"
                            % (where, device.area, area))
        share = Decimal(device.area / device.fingers / area).quantize(SHARE_STEP)
        spreads.append(Spread(well, 1 - share * len(fingers), tuple((net, share) for net in fingers)))
    return spreads


def junction_line(name, node, well, share):
    line = "%s %s ring dpwdnw l=%s w=%s" % (name, node, number(well.l), number(well.w))
    if share != 1:
        line += " mf=%s pw=%.9gu" % (share, piece_perimeter(well, share))
    return line


def write_spread(spreads, cell, gds_path, netlist_path, out_path):
    out_path = Path(out_path)
    lines = ["* %s wells over the extracted body pieces, written by yancap from the GDS %s and the netlist %s"
             % (cell, Path(gds_path).name, Path(netlist_path).name),
             "* The p-well junction of each well is shared out by mf, the NBL junction stays on the ring."]
    for index, spread in enumerate(spreads, 1):
        well = spread.well
        name = "%s_well%d" % (cell, index)
        pieces = ["finger%d" % finger for finger in range(1, len(spread.fingers) + 1)]
        lines.append(".subckt %s body ring sub %s" % (name, " ".join(pieces)))
        if spread.tap > 0:
            lines.append(junction_line("xdpwdnw", "body", well, spread.tap))
        for finger, (piece, (_, share)) in enumerate(zip(pieces, spread.fingers), 1):
            if share > 0:
                lines.append(junction_line("xdpwdnw%d" % finger, piece, well, share))
        lines.append("xdnwpsub ring sub ddnwpsub l=%s w=%s" % (number(well.l), number(well.w)))
        lines.append(".ends %s" % name)
        nets = [well.body, well.ring] + [net for net, _ in spread.fingers]
        lines.append("XW%d %s %s %s %s" % (index, " ".join("%s.%s" % (INSTANCE, net) for net in nets[:2]), GROUND,
                                           " ".join("%s.%s" % (INSTANCE, net) for net in nets[2:]), name))
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")


def spread_cell(gds_path, netlist_path, cell, out_path):
    spreads = spread_wells(find_devices(gds_path, cell), read_subcircuit(netlist_path, cell))
    write_spread(spreads, cell, gds_path, netlist_path, out_path)
    return spreads


# NAMES CHECK
# ngspice makes a new floating node of a hierarchical name that the cell does not hold, and a DC check
# cannot see a misspelt piece, so every name of an include is held to the simulated subcircuit. Magic
# names the pieces afresh on every run, so the finger pieces of a spread well must also be exactly the
# bulk pieces of that subcircuit's fingers.
def inner_name(word):
    prefix = INSTANCE + "."
    return word[len(prefix):] if word.lower().startswith(prefix) else None


def check_names(include_path, subcircuit):
    include_path = Path(include_path)
    if not include_path.is_file():
        raise WellError("%s: no wells file" % include_path)
    names, spreads = set(), []
    for row, text in statements(include_path):
        words = text.split()
        names.update(name for name in map(inner_name, words) if name is not None)
        read = element_nets(words)
        if words[0].upper().startswith("XW") and read is not None and len(read[0]) > 3:
            spreads.append((row, words[0], read[0]))
    if not names:
        raise WellError("%s names no net of %s" % (include_path, INSTANCE))
    missing = sorted(name for name in names if name.lower() not in subcircuit.nodes)
    if missing:
        raise WellError("%s names %s, which %s does not hold as inner nets"
                        % (include_path, " ".join("%s.%s" % (INSTANCE, name) for name in missing), subcircuit.name))

    # FINGER PIECES
    for row, instance, nets in spreads:
        body = inner_name(nets[0])
        pieces = [inner_name(net) for net in nets[3:]]
        if body is None or None in pieces:
            raise WellError("%s:%d: %s names a net outside %s" % (include_path, row, instance, INSTANCE))
        fingers = finger_pieces(subcircuit, body)
        if Counter(piece.lower() for piece in pieces) != Counter(net.lower() for net in fingers):
            raise WellError("%s:%d: %s spreads %s over %s, but the fingers of %s sit on %s"
                            % (include_path, row, instance, body, " ".join(pieces), subcircuit.name,
                               " ".join(fingers) or "no piece of it"))
