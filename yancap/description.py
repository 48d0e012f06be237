import math
import os
import tomllib

from . import pdk
from .pdk import RULES, SHEET_OHMS
from .primitives.devices import HV_SD_GAP as HV_SD_GAP_UM
from .primitives.devices import hv_activ_width, mim_capacitance, resistor_ohms
from .primitives.switch_column import MIM_INSET as MIM_INSET_UM
from .primitives.switch_column import MIM_OVERHANG as MIM_OVERHANG_UM
from .primitives.switch_column import STRAP_GAP as STRAP_GAP_UM
from .primitives.switch_column import widest_edge_strap

# LIMITS
KIT = pdk.KIT
MIN_LENGTH_UM = RULES["hv.min_length"]
MIN_FINGER_UM = RULES["hv.min_finger_width"]
FINGER_GRID_UM = RULES["hv.finger_grid"]
MIN_MIM_SIDE_UM = RULES["mim.min_side"]
MIN_RESISTOR_WIDTH_UM = RULES["res.min_width"]
MIN_SEGMENT_UM = RULES["res.min_length"]
RESISTOR_KINDS = tuple(SHEET_OHMS)
ROLES = ("gate", "body", "source_drain", "ring")
LEAST_STRAP_SHARE = 0.25   # a strap over less of the strip holds too few Via1 to matter
LEAST_STRAP_UM = RULES["Via1.size"] + 2 * RULES["Via1.enclosure"]
LEAST_STRAP_RUN_UM = STRAP_GAP_UM / 2 + RULES["Via1.size"] + 2 * 0.06   # a partial strap over the finger holds a Via1
GRID_UM = RULES["grid"]
STRAP_GRID_UM = 2 * GRID_UM
TAP_COUNTS = (1, 2)
BENCH_DEVICES = 4        # the benches probe n0 to n4, wells 1 to 4 and four devices
TOLERANCE = 1e-9         # absorbs float error at a limit, far below the 5 nm layout grid

# SCHEMA
NUMBER = "number"
WHOLE = "whole"
TEXT = "text"
NUMBERS = "numbers"
RESISTOR = {"kind": TEXT, "kohm": NUMBER}
SCHEMA = {
    "design": {"name": TEXT, "kit": TEXT},
    "switch": {"devices": WHOLE, "width_um": NUMBER, "fingers": WHOLE, "length_um": NUMBER, "coupling_ff": NUMBERS,
               "strap_share": NUMBER, "strap_um": NUMBER, "body_taps": WHOLE},
    "resistors": {"width_um": NUMBER, **{role: RESISTOR for role in ROLES}},
    "bias": {"vddh": NUMBER, "vddl": NUMBER, "g_on": NUMBER, "g_off": NUMBER, "sd_on": NUMBER, "sd_off": NUMBER},
    "cell": {"weight": WHOLE, "unit_cap_ff": NUMBER},
}
TYPE_NAMES = {NUMBER: "a finite number", WHOLE: "a whole number", TEXT: "a string", NUMBERS: "a list of numbers"}
TYPE_FIXES = {
    NUMBER: "Write a decimal number such as 1.0",
    WHOLE: "Write a whole number without a decimal point",
    TEXT: "Write it in double quotes",
    NUMBERS: "Write a list in brackets such as [100.0, 60.0]",
}


class DescriptionError(ValueError):
    def __init__(self, message, field=None):
        super().__init__(message)
        self.field = field


def refuse(field, problem, fix):
    raise DescriptionError("%s: %s. %s." % (field, problem, fix), field)


def legal_figure(value, up):
    """value to four significant digits, rounded toward the legal side so that the advice is accepted."""
    scale = 10.0 ** (3 - math.floor(math.log10(abs(value))))
    return (math.ceil(value * scale - 1e-6) if up else math.floor(value * scale + 1e-6)) / scale


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def has_type(value, kind):
    if kind == NUMBER:
        return is_number(value)
    if kind == WHOLE:
        return is_whole(value)
    if kind == TEXT:
        return isinstance(value, str)
    return isinstance(value, list)


def describe(value):
    if isinstance(value, bool):
        return "the boolean %s" % str(value).lower()
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "a list"
    return "%r" % (value,)


# STRUCTURE
def check_table(table, schema, prefix):
    where = "the [%s] table" % prefix if prefix else "the description"
    for key in table:
        if key not in schema:
            field = prefix + "." + key if prefix else key
            refuse(field, "unknown %s in %s" % ("key" if prefix else "table", where),
                   "Remove it or correct its spelling. %s takes %s" % (where.capitalize(), ", ".join(schema)))
    for key, kind in schema.items():
        field = prefix + "." + key if prefix else key
        if key not in table:
            what = "table" if isinstance(kind, dict) else "field"
            refuse(field, "missing %s" % what, "Add it to %s" % where)
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                refuse(field, "%s is not a table" % describe(value), "Write it as a table of %s" % ", ".join(kind))
            check_table(value, kind, field)
        elif not has_type(value, kind):
            refuse(field, "%s is not %s" % (describe(value), TYPE_NAMES[kind]), TYPE_FIXES[kind])


# KIT
def check_kit(design):
    kit = design["kit"]
    if kit != KIT:
        refuse("design.kit", "kit %r is not supported" % kit, "Set it to %r" % KIT)
    try:
        pdk.kit_root(kit)
    except pdk.KitError as error:
        fix = "Install the kit there or correct PDK_ROOT" if os.environ.get("PDK_ROOT") else "Export PDK_ROOT first"
        refuse("design.kit", str(error), fix)


# SWITCH
def check_switch(switch):
    if switch["devices"] != BENCH_DEVICES:
        refuse("switch.devices", "%d devices, but the benches and sign-off probe a stack of exactly %d (nodes n0 to "
               "n%d, wells 1 to %d)" % (switch["devices"], BENCH_DEVICES, BENCH_DEVICES, BENCH_DEVICES),
               "Use %d devices" % BENCH_DEVICES)
    if switch["fingers"] < 1:
        refuse("switch.fingers", "%d fingers" % switch["fingers"], "Use at least 1 finger")
    length = switch["length_um"]
    if length < MIN_LENGTH_UM - TOLERANCE:
        refuse("switch.length_um", "%g um is below the %g um minimum length of sg13_hv_nmos" % (length, MIN_LENGTH_UM),
               "Set it to %g or more" % MIN_LENGTH_UM)
    if abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
        refuse("switch.length_um", "%g um is off the %g um layout grid" % (length, GRID_UM),
               "Use a multiple of %g um, for example %g" % (GRID_UM, round(round(length / GRID_UM) * GRID_UM, 6)))

    # FINGER WIDTH
    width, fingers = switch["width_um"], switch["fingers"]
    finger = width / fingers
    if finger < MIN_FINGER_UM - TOLERANCE:
        most = max(1, math.floor(width / MIN_FINGER_UM + TOLERANCE))
        refuse("switch.width_um", "%g um over %d fingers leaves %g um per finger, below the %g um minimum of "
               "sg13_hv_nmos" % (width, fingers, finger, MIN_FINGER_UM),
               "Raise switch.width_um to %g or more, or use at most %d switch.fingers"
               % (fingers * MIN_FINGER_UM, most))
    steps = finger / FINGER_GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        below = math.floor(steps) * FINGER_GRID_UM * fingers
        above = math.ceil(steps) * FINGER_GRID_UM * fingers
        refuse("switch.width_um", "%g um over %d fingers gives %.6g um per finger, off the %g um grid"
               % (width, fingers, finger, FINGER_GRID_UM),
               "Make switch.width_um / switch.fingers a multiple of %g um, for example width %g or %g"
               % (FINGER_GRID_UM, round(below, 6), round(above, 6)))

    # STRAPS AND TAPS
    check_straps(switch)
    if switch["body_taps"] not in TAP_COUNTS:
        refuse("switch.body_taps", "%d body taps" % switch["body_taps"],
               "Use 1 (a tap left of each device) or 2 (a tap on each side)")

    # COUPLING CAPACITORS
    coupling = switch["coupling_ff"]
    if len(coupling) != switch["devices"]:
        entries = "1 entry" if len(coupling) == 1 else "%d entries" % len(coupling)
        refuse("switch.coupling_ff", "%s for %d devices" % (entries, switch["devices"]),
               "Give exactly one capacitance per device, %d in all" % switch["devices"])
    for index, value in enumerate(coupling):
        field = "switch.coupling_ff[%d]" % index
        device = "device M%d" % (index + 1)
        if not is_number(value):
            refuse(field, "entry for %s is %s, not a finite number" % (device, describe(value)),
                   "Write the capacitance in fF as a decimal number")
        if value <= 0:
            refuse(field, "%g fF for %s is not positive" % (value, device), "Give a capacitance above zero")
        least, most = coupling_range(switch)
        if value < least - TOLERANCE:
            refuse(field, "%g fF for %s is below %.4g fF, the cap_cmim of %g um side that the column draws over it"
                   % (value, device, least, MIN_MIM_SIDE_UM), "Use %.4g fF or more" % legal_figure(least, True))
        if value > most + TOLERANCE:
            refuse(field, "%g fF for %s is above %.4g fF, the largest cap_cmim that fits over the device"
                   % (value, device, most), "Use %.4g fF or less, or widen the device" % legal_figure(most, False))


def strap_range(switch, share=None):
    """Narrowest and widest Metal2 strap: where both nets' straps lie side by side along a finger, their
    pitch is the finger pitch, and where only one net's do, twice that. The first strips also keep the
    space to the gate pad and the body riser. Widths go by 0.01 um, so that a centred strap's edges
    stay on the layout grid."""
    share = switch["strap_share"] if share is None else share
    pitch = switch["length_um"] + HV_SD_GAP_UM
    beside = pitch if share > 0.5 + TOLERANCE else 2 * pitch
    most = min(beside - RULES["Metal2.space"], widest_edge_strap(switch["length_um"]))
    return LEAST_STRAP_UM, math.floor(most / STRAP_GRID_UM + 1e-6) * STRAP_GRID_UM


def check_straps(switch):
    share = switch["strap_share"]
    width = switch["strap_um"]
    if not LEAST_STRAP_SHARE - TOLERANCE <= share <= 1 + TOLERANCE:
        refuse("switch.strap_share", "%g of the strip's length is outside %g to 1" % (share, LEAST_STRAP_SHARE),
               "Give a share from %g (a quarter of the strip) to 1 (the whole strip)" % LEAST_STRAP_SHARE)
    finger = switch["width_um"] / switch["fingers"]
    least_share = legal_figure(LEAST_STRAP_RUN_UM / finger, True)

    def holds(other):
        """True where the strap fits at another share, and a partial strap there still holds a Via1."""
        fits = width <= strap_range(switch, other)[1] + TOLERANCE
        return fits and (other >= 1 - TOLERANCE or other * finger >= LEAST_STRAP_RUN_UM - TOLERANCE)

    if share < 1 - TOLERANCE and share * finger < LEAST_STRAP_RUN_UM - TOLERANCE:
        options = [text for other, text in ((least_share, "a share of %.4g or more" % least_share), (1.0, "1"))
                   if other <= 1 + TOLERANCE and holds(other)]
        if not options:
            options = ["a share of %.4g or more with a strap of %.4g um or less"
                       % (least_share, strap_range(switch, least_share)[1])]
        refuse("switch.strap_share", "a share of %g covers %.4g um of each %g um finger, too little for a Via1 under "
               "the strap" % (share, share * finger, finger), "Give %s" % ", or ".join(options))
    least, most = strap_range(switch)
    if width < least - TOLERANCE:
        refuse("switch.strap_um", "%g um is below %g um, a Via1 with its Metal2 enclosure" % (width, least),
               "Use %g um or more" % least)
    if abs(width / STRAP_GRID_UM - round(width / STRAP_GRID_UM)) > 1e-6:
        refuse("switch.strap_um", "%.6g um is off the %g um grid of strap widths" % (width, STRAP_GRID_UM),
               "Use a multiple of %g um, for example %g" % (STRAP_GRID_UM,
                                                            round(round(width / STRAP_GRID_UM) * STRAP_GRID_UM, 6)))
    if width > most + TOLERANCE:
        half = share > 0.5 + TOLERANCE and holds(0.5)
        refuse("switch.strap_um", "%g um leaves less than the %g um Metal2 space to the next strap, the gate pad or "
               "the body riser at a share of %g" % (width, RULES["Metal2.space"], share),
               "Use %.4g um or less%s" % (most, ", or a share of 0.5 or less" if half else ""))


def coupling_range(switch):
    """Smallest and largest C_C over one device: the MIM is as wide as the diffusion less 0.6 um."""
    width = hv_activ_width(switch["fingers"], switch["length_um"]) - 2 * MIM_INSET_UM
    longest = switch["width_um"] / switch["fingers"] + MIM_OVERHANG_UM
    return mim_capacitance(width, MIN_MIM_SIDE_UM), mim_capacitance(width, longest)


# UNIT CELL
def check_cell(cell):
    if cell["weight"] < 1:
        refuse("cell.weight", "weight %d is below 1 LSB" % cell["weight"], "Give a weight of 1 or more")
    least = mim_capacitance(MIN_MIM_SIDE_UM, MIN_MIM_SIDE_UM)
    if cell["unit_cap_ff"] < least - TOLERANCE:
        refuse("cell.unit_cap_ff", "%g fF is below %.4g fF, the smallest cap_cmim" % (cell["unit_cap_ff"], least),
               "Use %.4g fF or more" % legal_figure(least, True))


# RESISTORS
def check_resistors(resistors):
    width = resistors["width_um"]
    if width < MIN_RESISTOR_WIDTH_UM - TOLERANCE:
        refuse("resistors.width_um", "%g um is below the %g um minimum width of rppd and rhigh"
               % (width, MIN_RESISTOR_WIDTH_UM), "Set it to %g or more" % MIN_RESISTOR_WIDTH_UM)
    for role in ROLES:
        table = resistors[role]
        if table["kind"] not in RESISTOR_KINDS:
            refuse("resistors.%s.kind" % role, "kind %r is not a kit resistor" % table["kind"],
                   "Use one of %s" % ", ".join(RESISTOR_KINDS))
        if table["kohm"] <= 0:
            refuse("resistors.%s.kohm" % role, "%g kohm is not positive" % table["kohm"],
                   "Give a resistance above zero")
        least = resistor_ohms(table["kind"], width, MIN_SEGMENT_UM, 0) / 1e3
        if table["kohm"] < least - TOLERANCE:
            refuse("resistors.%s.kohm" % role, "%g kohm is below %.4g kohm, one straight %s segment %g um long"
                   % (table["kohm"], least, table["kind"], MIN_SEGMENT_UM),
                   "Use %.4g kohm or more" % legal_figure(least, True))


# BIAS
def check_bias(bias):
    top = bias["vddh"]
    if top < 0:
        refuse("bias.vddh", "%g V is below 0 V" % top, "Set it to 0 V or more")
    for name, level in bias.items():
        if level < 0:
            refuse("bias." + name, "%g V is below 0 V" % level, "Set it between 0 V and bias.vddh (%g V)" % top)
        if level > top:
            refuse("bias." + name, "%g V is above bias.vddh (%g V)" % (level, top),
                   "Set it between 0 V and bias.vddh, or raise bias.vddh")


def read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DescriptionError("%s: cannot read the description (%s). Check the path." % (path, error.strerror))
    except UnicodeDecodeError:
        raise DescriptionError("%s: the description is not UTF-8 text. Save it as UTF-8 TOML." % path)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError("%s: the description is not valid TOML (%s). Correct the syntax." % (path, error))


def load(path):
    description = read(path)
    try:
        check_table(description, SCHEMA, "")
        check_kit(description["design"])
        check_switch(description["switch"])
        check_cell(description["cell"])
        check_resistors(description["resistors"])
        check_bias(description["bias"])
    except DescriptionError as error:
        raise DescriptionError("%s: %s" % (path, error), error.field)
    return description
