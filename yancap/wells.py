import re
from collections import Counter
from dataclasses import dataclass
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
def find_wells(gds_path, cell):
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
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*pdk.LAYERS[name])
        if index is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(index)).merged()

    index = layout.find_layer(*pdk.LAYERS["Metal1.text"])
    labels = pya.Texts() if index is None else pya.Texts(top.begin_shapes_rec(index))
    buried = region("nBuLay")
    nwell = region("NWell")
    activ = region("Activ")
    plus = region("pSD")
    metal1 = region("Metal1")
    ptap = activ & plus
    nplus = activ - plus

    wells = []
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
        for role, found in (("body", body_labels), ("ring", ring_labels)):
            if len(found) != 1:
                raise WellError("%s has %d %s labels (%s), needs exactly one"
                                % (where, len(found), role, " ".join(found) or "none"))
        wells.append(Well(body_labels[0], ring_labels[0], round(outer.width() * dbu, 3),
                          round(outer.height() * dbu, 3), round(outer.left * dbu, 3), round(outer.bottom * dbu, 3)))
    return sorted(wells, key=lambda well: (well.x, well.y))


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
            for device in circuit.devices if device.kind == "isolbox"]


def check_wells(wells, expected):
    if len(wells) != len(expected):
        raise WellError("well count %d does not match the design's %d" % (len(wells), len(expected)))
    found = Counter(well.key() for well in wells)
    wanted = Counter(well.key() for well in expected)
    if found != wanted:
        extra = sorted((found - wanted).elements())
        missing = sorted((wanted - found).elements())
        raise WellError("wells differ from the design, not drawn %s, drawn instead %s" % (missing, extra))
