from ..pdk import MIM_FF_PER_UM2, SHEET_OHMS, snap

# KIT PCELL GEOMETRY
# Figures of the SG13_dev PCells, checked against the drawn PCell in the layout writer.
HV_SD_PITCH = 0.83          # finger pitch of nmosHV at L = 0.45 um
HV_SD_GAP = 0.38            # finger pitch less the gate length
HV_SD_EDGE = 0.30           # activ beyond the outer gates
HV_STRIP_OFFSET = 0.07      # left edge of strip k is k * pitch + offset, width 0.16
RES_KAPPA = 1.85            # bend correction of the rppd and rhigh models
RES_CONTACT_OHM_UM = {"rppd": 35.0, "rhigh": 80.0}   # rzspec / w per end, in ohm um
# Width added by the kit's resistor subcircuit, and added once more by its r3_cmc model (xw)
RES_WIDTH_GROWTH = {"rppd": 0.006, "rhigh": -0.04}


def hv_activ_width(fingers, length=0.45):
    return snap(fingers * (length + HV_SD_GAP) + HV_SD_EDGE)


def hv_strip_x(index, length=0.45):
    return snap(index * (length + HV_SD_GAP) + HV_STRIP_OFFSET)


def mim_size(capacitance_ff, width_um):
    """Length of a cap_cmim of the given width, from C = Ca w l + Cp 2 (w + l)."""
    perimeter_ff = 0.04
    length = (capacitance_ff - 2 * perimeter_ff * width_um) / (MIM_FF_PER_UM2 * width_um + 2 * perimeter_ff)
    return snap(length)


def mim_capacitance(width_um, length_um):
    return MIM_FF_PER_UM2 * width_um * length_um + 0.08 * (width_um + length_um)


def resistor_length(kind, ohms, width_um, bends, space_um=0.18):
    """Segment length l that gives the resistance at typical sheet resistance, with both contacts."""
    weff = width_um + RES_WIDTH_GROWTH[kind]
    contacts = 2 * RES_CONTACT_OHM_UM[kind] / width_um
    squares = (ohms - contacts) / SHEET_OHMS[kind]
    total = squares * (weff + RES_WIDTH_GROWTH[kind])
    return snap((total - (2 / RES_KAPPA * weff + space_um) * bends) / (bends + 1))


def resistor_ohms(kind, width_um, length_um, bends, space_um=0.18):
    weff = width_um + RES_WIDTH_GROWTH[kind]
    total = (bends + 1) * length_um + (2 / RES_KAPPA * weff + space_um) * bends
    return SHEET_OHMS[kind] * total / (weff + RES_WIDTH_GROWTH[kind]) + 2 * RES_CONTACT_OHM_UM[kind] / width_um

