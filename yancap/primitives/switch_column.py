import math
from typing import NamedTuple

from .. import pdk
from ..pdk import RULES, TOLERANCE, snap
from ..tiler import RISER, vertical, via_cuts, via_stack
from . import Circuit, Device
from .devices import HV_SD_GAP, HV_STRIP_OFFSET, Breach, hv_activ_width, legal_mim, mim_capacitance, mim_size

# PLACEMENT INSIDE ONE ISOLATED WELL (um, from the inner corner of the isolbox)
TAP_X = (0.65, 1.01)
GATE_PAD_X = (1.40, 1.90)
GATE_PAD_Y = 0.20        # Metal2 of the gate pad, above the diffusion
DEVICE_X = 1.60          # the gate pad's Metal2 clears the first top strap, the tap the kit's ThickGateOx
DEVICE_Y = 0.85
RING_RISER_X = -0.54
BODY_RISER_X = 0.83
GATE_RISER_X = 1.65
RIGHT_MARGIN = 0.65      # NWell to N+ Activ inside ThickGateOx is 0.62 (NW.d1)
TOP_MARGIN = 0.95
TGO_TOP = 0.65           # ThickGateOx above the diffusion, over the gate bar
WELL_GAP = 2.40          # NWell to NWell of two rings, sets NBL.c
BAR_GAP = 0.90           # diffusion edge to the source or drain bar
BAR_WIDTH = 2.00
MIM_INSET = 0.30         # diffusion edge to MIM edge on each side
MIM_OVERHANG = 0.30      # longest MIM is the finger width plus this
STRAP_GAP = 0.30         # between the ends of the two nets' straps where they meet along a finger
STRAP_VIA_MARGIN = (0.02, 0.06)   # Via1 under a strap, across and along the strip
TAP_GAP = 0.56           # diffusion to a tap beside it: the kit's ThickGateOx 0.27 beyond it, the tap 0.29 beyond that
TAP_WIDTH = 0.36


def widest_edge_strap(length):
    """Widest strap that keeps the Metal2 space to the gate pad (first top strip) and the body riser (first
    bottom strip)."""
    pitch = length + HV_SD_GAP
    to_pad = DEVICE_X + pitch + HV_STRIP_OFFSET + 0.08 - GATE_PAD_X[1]
    to_riser = DEVICE_X + HV_STRIP_OFFSET + 0.08 - (BODY_RISER_X + RISER.width / 2)
    return snap(2 * (min(to_pad, to_riser) - RULES["Metal2.space"]))


# LEGAL RANGE
class StrapLimits(NamedTuple):
    narrowest: float    # a Via1 with its Metal2 enclosure
    widest: float       # at the share asked
    least_run: float    # length of a partial strap over the finger that holds a Via1
    grid: float         # widths go by this, so that a centred strap's edges stay on the layout grid


def strap_limits(length, share):
    """Straps at a share of the strip. Where both nets' straps lie side by side along a finger, their pitch
    is the finger pitch, and where only one net's do, twice that. The first strips also keep the space to
    the gate pad and the body riser."""
    grid = 2 * RULES["grid"]
    pitch = length + HV_SD_GAP
    beside = pitch if share > 0.5 + TOLERANCE else 2 * pitch
    most = min(beside - RULES["Metal2.space"], widest_edge_strap(length))
    return StrapLimits(narrowest=RULES["Via1.size"] + 2 * RULES["Via1.enclosure"],
                       widest=math.floor(most / grid + 1e-6) * grid,
                       least_run=STRAP_GAP / 2 + RULES["Via1.size"] + 2 * STRAP_VIA_MARGIN[1],
                       grid=grid)


def legal_straps(length, finger, share, strap_um):
    """None where the column draws these straps, else the first limit that they break."""
    limits = strap_limits(length, share)
    if share < 1 - TOLERANCE and share * finger < limits.least_run - TOLERANCE:
        return Breach("run", limits.least_run)
    if strap_um < limits.narrowest - TOLERANCE:
        return Breach("narrowest", limits.narrowest)
    if abs(strap_um / limits.grid - round(strap_um / limits.grid)) > 1e-6:
        return Breach("grid", limits.grid)
    if strap_um > limits.widest + TOLERANCE:
        return Breach("widest", limits.widest)
    return None


def coupling_range(width, fingers, length):
    """Smallest and largest C_C over one device: the MIM is as wide as the diffusion less twice the inset."""
    mim_width = hv_activ_width(fingers, length) - 2 * MIM_INSET
    longest = width / fingers + MIM_OVERHANG
    return mim_capacitance(mim_width, RULES["mim.min_side"]), mim_capacitance(mim_width, longest)


def legal_coupling(capacitance_ff, width, fingers, length):
    """None where a C_C fits over the device, else the least or the largest that does."""
    least, most = coupling_range(width, fingers, length)
    if capacitance_ff < least - TOLERANCE:
        return Breach("least", least)
    if capacitance_ff > most + TOLERANCE:
        return Breach("most", most)
    return None


def node_names(devices):
    return ["T"] + ["n%d" % k for k in range(1, devices)] + ["B"]


class SwitchColumn:
    """Stack of sg13_hv_nmos, each in its own isolated p-well, with a cap_cmim across each device.

    The resistor strip and guard ring are separate primitives. This one reports the riser x of
    every net that leaves the column upward (gates, T, inner nodes on top bars, B) and downward.
    """

    def __init__(self, count, width, fingers, length, coupling_ff, strap_share=1.0, strap_um=0.29, body_taps=1):
        self.count = count
        self.strap_share = strap_share    # share of each strip's length, from its own bar, under a Metal2 strap
        self.strap_um = strap_um          # width of that strap
        self.body_taps = body_taps        # 1: a tap left of the device, 2: one on each side
        self.width = width
        self.fingers = fingers
        self.length = length
        self.coupling_ff = list(coupling_ff)
        self.finger_width = snap(width / fingers)
        device = pdk.pcell_geometry("nmos_hv", self.device_params())
        self.activ = device["Activ"][0]
        self.strips = device["Metal1"]
        activ_width = self.activ[2] - self.activ[0]
        right = TAP_GAP + TAP_WIDTH + TAP_X[0] if body_taps == 2 else RIGHT_MARGIN
        self.inner_width = snap(DEVICE_X + activ_width + right)
        self.inner_height = snap(DEVICE_Y + self.finger_width + TOP_MARGIN)
        self.pitch = snap(self.inner_width + 2 * 1.05 + WELL_GAP)
        self.up = []      # (net, x) risers leaving the top
        self.down = []    # (net, x) risers leaving the bottom

    def device_params(self):
        return {"w": self.width, "l": self.length, "ng": self.fingers}

    def top_y(self):
        return snap(DEVICE_Y + self.finger_width + BAR_GAP + BAR_WIDTH)

    def bottom_y(self):
        return snap(DEVICE_Y - BAR_GAP - BAR_WIDTH)

    def build(self):
        circuit = Circuit("switch_column", [])
        nodes = node_names(self.count)
        activ_width = self.activ[2] - self.activ[0]
        fw = self.finger_width
        top_bar = (snap(DEVICE_Y + fw + BAR_GAP), self.top_y())
        bottom_bar = (self.bottom_y(), snap(DEVICE_Y - BAR_GAP))
        for k in range(1, self.count + 1):
            ox = snap((k - 1) * self.pitch)
            drain, source = nodes[k - 1], nodes[k]
            flipped = k % 2 == 0
            top_net, bottom_net = (source, drain) if flipped else (drain, source)
            gate, body, ring = "g%d" % k, "body%d" % k, "ring%d" % k
            ax = snap(ox + DEVICE_X)

            # WELL, DEVICE AND BODY TAP
            circuit.devices.append(Device("W%d" % k, "isolbox", (body, ring, "VSS"),
                                          {"l": snap(self.inner_width + 2.1), "w": snap(self.inner_height + 2.1)},
                                          ox, 0.0, netlisted=False))
            circuit.devices.append(Device("M%d" % k, "nmos_hv", (drain, gate, source, body),
                                          self.device_params(), ax, DEVICE_Y))
            tx0, tx1 = ox + TAP_X[0], ox + TAP_X[1]
            circuit.rect("Activ", tx0, DEVICE_Y, tx1, DEVICE_Y + fw)
            circuit.rect("pSD", tx0 - 0.03, DEVICE_Y - 0.03, tx1 + 0.03, DEVICE_Y + fw + 0.03)
            via_cuts(circuit, "Cont", tx0, DEVICE_Y, tx1, DEVICE_Y + fw)
            circuit.rect("Metal1", tx0 + 0.03, DEVICE_Y + 0.02, tx1 - 0.03, DEVICE_Y + fw - 0.02, body)
            circuit.label(body, "Metal1", snap((tx0 + tx1) / 2), snap(DEVICE_Y + fw / 2))
            circuit.label(ring, "Metal1", ox - 0.54, snap(DEVICE_Y + fw / 2))
            if self.body_taps == 2:
                rx0 = snap(ax + activ_width + TAP_GAP)
                rx1 = snap(rx0 + TAP_WIDTH)
                circuit.rect("Activ", rx0, DEVICE_Y, rx1, DEVICE_Y + fw)
                circuit.rect("pSD", rx0 - 0.03, DEVICE_Y - 0.03, rx1 + 0.03, DEVICE_Y + fw + 0.03)
                via_cuts(circuit, "Cont", rx0, DEVICE_Y, rx1, DEVICE_Y + fw)
                circuit.rect("Metal1", rx0 + 0.03, DEVICE_Y + 0.02, rx1 - 0.03, DEVICE_Y + fw - 0.02, body)
                # Metal1 below the diffusion joins the two taps
                ly0, ly1 = snap(DEVICE_Y - 0.75), snap(DEVICE_Y - 0.45)
                circuit.rect("Metal1", tx0 + 0.03, ly0, tx1 - 0.03, DEVICE_Y + 0.1, body)
                circuit.rect("Metal1", tx0 + 0.03, ly0, rx1 - 0.03, ly1, body)
                circuit.rect("Metal1", rx0 + 0.03, ly0, rx1 - 0.03, DEVICE_Y + 0.1, body)

            # THICK OXIDE OVER THE GATE BAR
            circuit.rect("ThickGateOx", ox + TAP_X[1] + 0.29, DEVICE_Y - 0.52, ax + activ_width + 0.27, DEVICE_Y + fw + TGO_TOP)

            # GATE BAR
            first_gate = ax + 0.34
            last_gate = ax + activ_width - 0.34
            circuit.rect("GatPoly", ox + GATE_PAD_X[0], DEVICE_Y + fw + 0.10, last_gate, DEVICE_Y + fw + 0.54, gate)
            via_cuts(circuit, "Cont", ox + GATE_PAD_X[0], DEVICE_Y + fw + 0.30, last_gate, DEVICE_Y + fw + 0.46,
                     RULES["cont.poly_enclosure"], 0.0)
            circuit.rect("Metal1", ox + GATE_PAD_X[0], DEVICE_Y + fw + 0.25, last_gate, DEVICE_Y + fw + 0.51, gate)
            circuit.label(gate, "Metal1", snap((first_gate + last_gate) / 2), snap(DEVICE_Y + fw + 0.38))
            gx0, gx1 = ox + GATE_PAD_X[0], ox + GATE_PAD_X[1]
            circuit.rect("Metal2", gx0, DEVICE_Y + fw + GATE_PAD_Y, gx1, DEVICE_Y + fw + 0.56, gate)
            via_cuts(circuit, "Via1", gx0, DEVICE_Y + fw + 0.25, gx1, DEVICE_Y + fw + 0.51, 0.03)
            via_cuts(circuit, "Via2", gx0, DEVICE_Y + fw + 0.20, gx1, DEVICE_Y + fw + 0.56)
            vertical(circuit, RISER, gate, ox + GATE_RISER_X, DEVICE_Y + fw + 0.20, DEVICE_Y + fw + 0.56)
            self.up.append((gate, snap(ox + GATE_RISER_X), snap(DEVICE_Y + fw + 0.20)))

            # BODY AND RING RISERS
            half = RISER.width / 2
            for net, x in ((body, ox + BODY_RISER_X), (ring, ox + RING_RISER_X)):
                circuit.rect("Metal2", x - half, DEVICE_Y + 0.20, x + half, DEVICE_Y + 0.80, net)
                via_cuts(circuit, "Via1", x - 0.15, DEVICE_Y + 0.20, x + 0.15, DEVICE_Y + 0.80)
                via_cuts(circuit, "Via2", x - half, DEVICE_Y + 0.20, x + half, DEVICE_Y + 0.80)
                vertical(circuit, RISER, net, x, DEVICE_Y + 0.20, DEVICE_Y + 0.80)
                self.down.append((net, snap(x), snap(DEVICE_Y + 0.80)))

            # SOURCE AND DRAIN COMB
            for index, (sx0, _, sx1, _) in enumerate(self.strips):
                sx0, sx1 = ax + sx0, ax + sx1
                circuit.rect("Metal1", sx0 - 0.035, DEVICE_Y, sx1 + 0.035, DEVICE_Y + fw)
                to_top = index % 2 == 1
                net = top_net if to_top else bottom_net
                y0, y1 = (DEVICE_Y, top_bar[0]) if to_top else (bottom_bar[1], DEVICE_Y + fw)
                # A strap over part of the strip leaves the other net's straps beside the rest of it.
                if self.strap_share < 1:
                    if to_top:
                        y0 = snap(DEVICE_Y + fw * (1 - self.strap_share) + STRAP_GAP / 2)
                    else:
                        y1 = snap(DEVICE_Y + fw * self.strap_share - STRAP_GAP / 2)
                if not to_top:
                    y1 = min(y1, snap(DEVICE_Y + fw + GATE_PAD_Y - RULES["Metal2.space"]))   # below the gate pad
                mid = (sx0 + sx1) / 2
                circuit.rect("Metal2", snap(mid - self.strap_um / 2), y0, snap(mid + self.strap_um / 2), y1, net)
                via_cuts(circuit, "Via1", sx0 - 0.035, max(y0, DEVICE_Y), sx1 + 0.035, min(y1, DEVICE_Y + fw),
                         *STRAP_VIA_MARGIN)
            for net, (y0, y1) in ((top_net, top_bar), (bottom_net, bottom_bar)):
                circuit.rect("Metal2", ax - 0.10, y0, ax + activ_width + 0.10, y1, net)

            if self.coupling_ff[k - 1] is None:
                continue

            # COUPLING CAPACITOR, BOTTOM PLATE TO THE BOTTOM BAR
            mim_width = snap(activ_width - 2 * MIM_INSET)
            mim_length = mim_size(self.coupling_ff[k - 1], mim_width)
            if mim_length > fw + MIM_OVERHANG or legal_mim(mim_width, mim_length) is not None:
                raise ValueError("C_C of %g fF does not fit over device M%d" % (self.coupling_ff[k - 1], k))
            mx0 = snap(ax + MIM_INSET)
            my0 = snap(DEVICE_Y - 0.6)
            circuit.devices.append(Device("CC%d" % k, "cmim", (top_net, bottom_net),
                                          {"w": mim_width, "l": mim_length}, mx0, my0))
            circuit.rect("Metal5", mx0 - 0.6, bottom_bar[0], mx0 + mim_width + 0.6, my0, bottom_net)
            via_stack(circuit, ax, bottom_bar[0] + 0.1, ax + activ_width, bottom_bar[1] - 0.1, "Metal2", "Metal5",
                      bottom_net)
            stack_x = self._stack_start(ax, k - 1, True)   # clear of the gate riser
            via_stack(circuit, stack_x, top_bar[0], ax + activ_width, top_bar[1], "Metal2", "Metal5", top_net)
            circuit.rect("TopMetal1", mx0 + 0.22, my0 + mim_length / 2, mx0 + mim_width - 0.22, top_bar[1], top_net)
            via_cuts(circuit, "TopVia1", mx0 + 0.22, top_bar[0], mx0 + mim_width - 0.22, top_bar[1])

        # BARS BETWEEN WELLS AND NODE RISERS
        activ_width = self.activ[2] - self.activ[0]
        for k in range(1, self.count):
            ox = k * self.pitch
            gap_x = snap(ox - 1.05 - WELL_GAP / 2)
            left_ax = (k - 1) * self.pitch + DEVICE_X
            right_ax = ox + DEVICE_X
            node = nodes[k]
            bar = bottom_bar if k % 2 == 1 else top_bar
            circuit.rect("Metal2", left_ax + activ_width, bar[0], right_ax, bar[1], node)
            if self.coupling_ff[k - 1] is not None and self.coupling_ff[k] is not None:   # both bars carry stacks
                self._strap_bar(circuit, node, left_ax + activ_width, self._stack_start(right_ax, k, bar is top_bar),
                                bar, bar is top_bar)
            circuit.label(node, "Metal2", gap_x, snap((bar[0] + bar[1]) / 2))
            self._node_riser(circuit, node, gap_x, bar, up=(bar is top_bar))
        first_x = snap(-1.05 - WELL_GAP / 2)
        last_x = snap((self.count - 1) * self.pitch + self.inner_width + 1.05 + WELL_GAP / 2)
        last_ax = (self.count - 1) * self.pitch + DEVICE_X
        circuit.rect("Metal2", first_x - 0.5, top_bar[0], DEVICE_X, top_bar[1], "T")
        last_bar = top_bar if self.count % 2 == 0 else bottom_bar   # an unflipped last device ends on its bottom bar
        circuit.rect("Metal2", last_ax + activ_width, last_bar[0], last_x + 0.5, last_bar[1], "B")
        if self.coupling_ff[0] is not None:
            self._strap_bar(circuit, "T", first_x - 0.5, self._stack_start(DEVICE_X, 0, True), top_bar, True)
        if self.coupling_ff[-1] is not None:
            self._strap_bar(circuit, "B", last_ax + activ_width, last_x + 0.5, last_bar, last_bar is top_bar)
        self._node_riser(circuit, "T", first_x, top_bar, up=True)
        self._node_riser(circuit, "B", last_x, last_bar, up=last_bar is top_bar)
        circuit.label("T", "Metal2", first_x, snap((top_bar[0] + top_bar[1]) / 2), port=True)
        circuit.label("B", "Metal2", last_x, snap((last_bar[0] + last_bar[1]) / 2), port=True)
        self.terminals = {"T": (snap(first_x - 0.5), top_bar), "B": (snap(last_x + 0.5), last_bar)}
        return circuit

    def _stack_start(self, ax, k, top):
        """Left end of the via stack over the top or bottom bar of the device that starts at ax in well k."""
        return snap(max(ax, k * self.pitch + GATE_RISER_X + RISER.width / 2 + 0.25)) if top else ax

    def _strap_bar(self, circuit, net, x0, x1, bar, top):
        """Metal4 and Metal5 over a Metal2 bar between two via stacks, clear of the Metal3 risers below."""
        y0, y1 = (bar[0], bar[1]) if top else (bar[0] + 0.1, bar[1] - 0.1)
        for layer in ("Metal4", "Metal5"):
            circuit.rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net)

    def _node_riser(self, circuit, net, x, bar, up):
        vertical(circuit, RISER, net, x, bar[0], bar[1])
        via_cuts(circuit, "Via2", x - RISER.width / 2, bar[0], x + RISER.width / 2, bar[1])
        (self.up if up else self.down).append((net, snap(x), bar[1] if up else bar[0]))
