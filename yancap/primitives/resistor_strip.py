import math

from .. import pdk
from ..pdk import snap
from ..tiler import via_cuts
from . import Circuit, Device
from .devices import legal_resistor, resistor_length

# At 2 GHz a long poly resistor is an RC line, and the kit model lumps its body capacitance at the two
# ends. Each bias resistor is therefore drawn as straight segments of at most this value, each its own
# device, so the netlist and the extraction both hold the line.
MOST_SEGMENT_OHMS = 10e3
SEGMENT_PITCH = 0.80     # poly 0.30 apart, so implants, EXTBlock and SalBlock merge
LEVEL_GAP = 0.30         # head poly to head poly between two levels of a chain
SPACING = 1.20           # chain to chain, pSD edge to pSD edge is this less 0.36


def segment_count(ohms):
    # Each segment adds two contact heads (160 Ohm each at 0.5 um, with their capacitance) that do nothing
    # for the line, so a chain takes the fewest segments that keep every one at or under the limit.
    return max(1, math.ceil(ohms / MOST_SEGMENT_OHMS - 1e-9))


def level_counts(count, levels):
    """Segments on each level of a chain folded into about `levels` levels, every level odd.

    A level of odd count ends on its outer side, where the next level begins, so the chain leaves
    from the near edge and ends on the far one. The level count takes the parity of the segment count.
    """
    used = levels if (count - levels) % 2 == 0 else levels - 1
    if used < 1:
        used = 2
    used = min(used, count)
    extra = (count - used) // 2
    return [1 + 2 * (extra // used + (1 if index < extra % used else 0)) for index in range(used)]


class Chain:
    """One bias resistor as straight segments in series, from a cell net to a bias line.

    Level 0 lies on the near edge and the levels run away from it. Level 0 runs to the right from
    column 0, the next back to the left from the column where the last one ended, and so on.
    """

    def __init__(self, name, near_net, far_net, kind, ohms, width, levels):
        self.name = name
        self.near_net = near_net
        self.far_net = far_net
        self.kind = kind
        self.count = segment_count(ohms)
        self.params = {"w": width, "l": resistor_length(kind, ohms / self.count, width, 0), "b": 0}
        breach = legal_resistor(kind, width, self.params["l"])
        if breach is not None:
            raise ValueError("resistor %s: segment %s %s is past the %s limit %s"
                             % (name, kind, self.params, breach.rule, breach.limit))
        self.places = []
        column = 0
        for level, count in enumerate(level_counts(self.count, levels)):
            step = 1 if level % 2 == 0 else -1
            for index in range(count):
                self.places.append((column + step * index, level, index))
            column += step * (count - 1)
        self.columns = max(place[0] for place in self.places) + 1
        self.levels = max(place[1] for place in self.places) + 1
        geometry = pdk.pcell_geometry(kind, self.params)
        self.low, self.high = sorted(geometry["Metal1"], key=lambda box: box[1])
        poly = [box[1] for box in geometry["GatPoly"]] + [box[3] for box in geometry["GatPoly"]]
        self.level_pitch = snap(max(poly) - min(poly) + LEVEL_GAP)
        self.width = snap((self.columns - 1) * SEGMENT_PITCH + width)

    def nets(self):
        inner = ["%s_%d_%d" % (self.name, k, k + 1) for k in range(1, self.count)]
        return [self.near_net] + inner + [self.far_net]

    def height(self):
        return snap((self.levels - 1) * self.level_pitch + self.high[3] - self.low[1])


class ResistorStrip:
    """One row of folded resistor chains, each from a cell net to a bias line.

    rows holds (name, near_net, far_net, kind, ohms). With near_side "top" the near heads are the
    upper edge (the row hangs below its channel) and the levels run down; with "bottom" they run up.
    """

    def __init__(self, rows, width, near_side, levels=1):
        self.near_side = near_side
        self.chains = [Chain(*row, width, levels) for row in rows]
        self.width = snap(sum(chain.width for chain in self.chains) + (len(self.chains) - 1) * SPACING)

    def height(self):
        return max(chain.height() for chain in self.chains)

    def inner_head(self, chain):
        return chain.high if self.near_side == "top" else chain.low

    def outer_head(self, chain):
        return chain.low if self.near_side == "top" else chain.high

    def near_x(self, x, index):
        head = self.inner_head(self.chains[index])
        return snap(x + (head[0] + head[2]) / 2)

    def origin(self, chain, x, y_top, place):
        """PCell origin of the segment at (column, level, index on the level)."""
        column, level, _ = place
        if self.near_side == "top":
            y = y_top - chain.high[3] - level * chain.level_pitch
        else:
            y = y_top - chain.low[1] + level * chain.level_pitch
        return snap(x + column * SEGMENT_PITCH), snap(y)

    def build(self, xs, y_top):
        """Place chain k at xs[k], with the near heads' outer edge at y_top (near side top) or their lower edge."""
        circuit = Circuit("resistor_strip", [])
        self.near_pins = []
        self.far_pins = []
        for chain, x in zip(self.chains, xs):
            inner, outer = self.inner_head(chain), self.outer_head(chain)
            nets = chain.nets()

            # SEGMENTS
            # Every level is entered on the inner head of its first segment, and its segments alternate.
            heads = []
            for k, place in enumerate(chain.places):
                px, py = self.origin(chain, x, y_top, place)
                entry, leave = (inner, outer) if place[2] % 2 == 0 else (outer, inner)
                ends = (nets[k], nets[k + 1]) if entry is chain.low else (nets[k + 1], nets[k])
                circuit.devices.append(Device("%s_%d" % (chain.name, k + 1), chain.kind, ends + ("VSS",),
                                              dict(chain.params), px, py))
                heads.append(((px + entry[0], py + entry[1], px + entry[2], py + entry[3]),
                              (px + leave[0], py + leave[1], px + leave[2], py + leave[3])))

            # JOINS
            for k in range(1, chain.count):
                a, b = heads[k - 1][1], heads[k][0]
                circuit.rect("Metal1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]), nets[k])

            # NEAR AND FAR PADS
            for head, net, pins, near in ((heads[0][0], nets[0], self.near_pins, True),
                                          (heads[-1][1], nets[-1], self.far_pins, False)):
                hx0, hy0, hx1, hy1 = head
                circuit.rect("Metal2", hx0 - 0.02, hy0 - 0.04, hx1 + 0.02, hy1 + 0.04, net)
                via_cuts(circuit, "Via1", hx0, hy0, hx1, hy1)
                via_cuts(circuit, "Via2", hx0, hy0, hx1, hy1)

                # the riser leaves toward the channel from the near head and away from it at the far one
                rising = near == (self.near_side == "top")
                pins.append((net, snap((hx0 + hx1) / 2), snap(hy0 if rising else hy1)))
        return circuit
