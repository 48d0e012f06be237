from typing import NamedTuple

from .. import pdk
from ..pdk import RESISTOR_KINDS, RULES, TOLERANCE, snap

# KIT PCELL GEOMETRY
# Figures of the SG13_dev PCells, checked against the drawn PCell in the layout writer.
HV_SD_PITCH = 0.83          # finger pitch of nmosHV at L = 0.45 um
HV_SD_GAP = 0.38            # finger pitch less the gate length
HV_SD_EDGE = 0.30           # activ beyond the outer gates
HV_STRIP_OFFSET = 0.07      # left edge of strip k is k * pitch + offset, width 0.16


class Breach(NamedTuple):
    rule: str        # the limit that is broken
    limit: object    # its value, in the unit of the figure checked, or the choices allowed


# SG13_HV_NMOS
def hv_activ_width(fingers, length=0.45):
    return snap(fingers * (length + HV_SD_GAP) + HV_SD_EDGE)


def hv_strip_x(index, length=0.45):
    return snap(index * (length + HV_SD_GAP) + HV_STRIP_OFFSET)


def legal_hv(width, length, fingers):
    """None where the kit draws this device, else the first limit that it breaks."""
    if fingers < 1:
        return Breach("fingers", 1)
    least = RULES["hv.min_length"]
    if length < least - TOLERANCE:
        return Breach("length", least)
    grid = RULES["grid"]
    if abs(length / grid - round(length / grid)) > 1e-6:
        return Breach("length_grid", grid)
    finger = width / fingers
    least = RULES["hv.min_finger_width"]
    if finger < least - TOLERANCE:
        return Breach("finger", least)
    grid = RULES["hv.finger_grid"]
    if abs(finger / grid - round(finger / grid)) > 1e-6:
        return Breach("finger_grid", grid)
    return None


# CAP_CMIM
def mim_size(capacitance_ff, width_um):
    """Length of a cap_cmim of the given width, from C = Ca w l + Cp 2 (w + l)."""
    figures = pdk.kit_figures()
    area, edge = figures.mim_ff_per_um2, figures.mim_ff_per_um
    length = (capacitance_ff - 2 * edge * width_um) / (area * width_um + 2 * edge)
    return snap(length)


def mim_capacitance(width_um, length_um):
    figures = pdk.kit_figures()
    return figures.mim_ff_per_um2 * width_um * length_um + 2 * figures.mim_ff_per_um * (width_um + length_um)


def legal_mim(width, length):
    """None where the kit draws this cap_cmim, else its least side."""
    least = RULES["mim.min_side"]
    if min(width, length) < least - TOLERANCE:
        return Breach("side", least)
    return None


# RPPD AND RHIGH
def segment_length(kind, ohms, width_um, bends, space_um=None):
    """Segment length l, off the grid, that gives the resistance at typical sheet resistance with both heads.

    The sheet term takes the width growth twice, as the simulated model does, where the PCell's own
    calculator takes it once.
    """
    figures = pdk.kit_figures()
    growth = figures.width_growth[kind]
    space_um = figures.bend_space[kind] if space_um is None else space_um
    weff = width_um + growth
    contacts = 2 * figures.contact_ohm_um[kind] / width_um
    squares = (ohms - contacts) / figures.sheet_ohms[kind]
    total = squares * (weff + growth)
    return (total - (2 / figures.kappa[kind] * weff + space_um) * bends) / (bends + 1)


def resistor_length(kind, ohms, width_um, bends, space_um=None):
    return snap(segment_length(kind, ohms, width_um, bends, space_um))


def resistor_ohms(kind, width_um, length_um, bends, space_um=None):
    figures = pdk.kit_figures()
    growth = figures.width_growth[kind]
    space_um = figures.bend_space[kind] if space_um is None else space_um
    weff = width_um + growth
    total = (bends + 1) * length_um + (2 / figures.kappa[kind] * weff + space_um) * bends
    return figures.sheet_ohms[kind] * total / (weff + growth) + 2 * figures.contact_ohm_um[kind] / width_um


def legal_resistor(kind, width, length):
    """None where the kit draws this straight segment, else the first limit that it breaks."""
    if kind not in RESISTOR_KINDS:
        return Breach("kind", RESISTOR_KINDS)
    least = RULES[kind + ".min_width"]
    if width < least - TOLERANCE:
        return Breach("width", least)
    least = RULES[kind + ".min_length"]
    if length < least - TOLERANCE:
        return Breach("length", least)
    return None
