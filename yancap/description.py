import math
import os
import tomllib

from . import pdk
from .pdk import RESISTOR_KINDS, RULES, TOLERANCE
from .primitives import cap_pair, devices, switch_column

# LIMITS
KIT = pdk.KIT
ROLES = ("gate", "body", "source_drain", "ring")
LEAST_STRAP_SHARE = 0.25   # a strap over less of the strip holds too few Via1 to matter
FINGER_GRID_UM = RULES["hv.finger_grid"]
TAP_COUNTS = (1, 2)
BENCH_DEVICES = 4        # the benches probe n0 to n4, wells 1 to 4 and four devices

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
        pdk.kit_figures(kit)
    except pdk.KitError as error:
        fix = "Install the kit there or correct PDK_ROOT" if os.environ.get("PDK_ROOT") else "Export PDK_ROOT first"
        refuse("design.kit", str(error), fix)


# SWITCH
def check_switch(switch):
    if switch["devices"] != BENCH_DEVICES:
        refuse("switch.devices", "%d devices, but the benches and sign-off probe a stack of exactly %d (nodes n0 to "
               "n%d, wells 1 to %d)" % (switch["devices"], BENCH_DEVICES, BENCH_DEVICES, BENCH_DEVICES),
               "Use %d devices" % BENCH_DEVICES)
    width, fingers, length = switch["width_um"], switch["fingers"], switch["length_um"]
    breach = devices.legal_hv(width, length, fingers)
    rule, limit = breach if breach else (None, None)
    if rule == "fingers":
        refuse("switch.fingers", "%d fingers" % fingers, "Use at least %d finger" % limit)
    if rule == "length":
        refuse("switch.length_um", "%g um is below the %g um minimum length of sg13_hv_nmos" % (length, limit),
               "Set it to %g or more" % limit)
    if rule == "length_grid":
        refuse("switch.length_um", "%g um is off the %g um layout grid" % (length, limit),
               "Use a multiple of %g um, for example %g" % (limit, round(round(length / limit) * limit, 6)))

    # FINGER WIDTH
    finger = width / fingers
    if rule == "finger":
        most = max(1, math.floor(width / limit + TOLERANCE))
        refuse("switch.width_um", "%g um over %d fingers leaves %g um per finger, below the %g um minimum of "
               "sg13_hv_nmos" % (width, fingers, finger, limit),
               "Raise switch.width_um to %g or more, or use at most %d switch.fingers" % (fingers * limit, most))
    if rule == "finger_grid":
        steps = finger / limit
        below = math.floor(steps) * limit * fingers
        above = math.ceil(steps) * limit * fingers
        refuse("switch.width_um", "%g um over %d fingers gives %.6g um per finger, off the %g um grid"
               % (width, fingers, finger, limit),
               "Make switch.width_um / switch.fingers a multiple of %g um, for example width %g or %g"
               % (limit, round(below, 6), round(above, 6)))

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
        breach = switch_column.legal_coupling(value, width, fingers, length)
        rule, limit = breach if breach else (None, None)
        if rule == "least":
            refuse(field, "%g fF for %s is below %.4g fF, the cap_cmim of %g um side that the column draws over it"
                   % (value, device, limit, RULES["mim.min_side"]), "Use %.4g fF or more" % legal_figure(limit, True))
        if rule == "most":
            refuse(field, "%g fF for %s is above %.4g fF, the largest cap_cmim that fits over the device"
                   % (value, device, limit), "Use %.4g fF or less, or widen the device" % legal_figure(limit, False))


def strap_range(switch, share=None):
    """Narrowest and widest Metal2 strap that the column draws at the share, or at that of the description."""
    share = switch["strap_share"] if share is None else share
    limits = switch_column.strap_limits(switch["length_um"], share)
    return limits.narrowest, limits.widest


def check_straps(switch):
    share = switch["strap_share"]
    width = switch["strap_um"]
    if not LEAST_STRAP_SHARE - TOLERANCE <= share <= 1 + TOLERANCE:
        refuse("switch.strap_share", "%g of the strip's length is outside %g to 1" % (share, LEAST_STRAP_SHARE),
               "Give a share from %g (a quarter of the strip) to 1 (the whole strip)" % LEAST_STRAP_SHARE)
    length = switch["length_um"]
    finger = switch["width_um"] / switch["fingers"]
    least_share = legal_figure(switch_column.strap_limits(length, share).least_run / finger, True)

    def holds(other):
        """True where the strap fits at another share, and a partial strap there still holds a Via1."""
        fits = width <= strap_range(switch, other)[1] + TOLERANCE
        breach = switch_column.legal_straps(length, finger, other, width)
        return fits and not (breach and breach.rule == "run")

    breach = switch_column.legal_straps(length, finger, share, width)
    rule, limit = breach if breach else (None, None)
    if rule == "run":
        options = [text for other, text in ((least_share, "a share of %.4g or more" % least_share), (1.0, "1"))
                   if other <= 1 + TOLERANCE and holds(other)]
        if not options:
            options = ["a share of %.4g or more with a strap of %.4g um or less"
                       % (least_share, strap_range(switch, least_share)[1])]
        refuse("switch.strap_share", "a share of %g covers %.4g um of each %g um finger, too little for a Via1 under "
               "the strap" % (share, share * finger, finger), "Give %s" % ", or ".join(options))
    if rule == "narrowest":
        refuse("switch.strap_um", "%g um is below %g um, a Via1 with its Metal2 enclosure" % (width, limit),
               "Use %g um or more" % limit)
    if rule == "grid":
        refuse("switch.strap_um", "%.6g um is off the %g um grid of strap widths" % (width, limit),
               "Use a multiple of %g um, for example %g" % (limit, round(round(width / limit) * limit, 6)))
    if rule == "widest":
        half = share > 0.5 + TOLERANCE and holds(0.5)
        refuse("switch.strap_um", "%g um leaves less than the %g um Metal2 space to the next strap, the gate pad or "
               "the body riser at a share of %g" % (width, RULES["Metal2.space"], share),
               "Use %.4g um or less%s" % (limit, ", or a share of 0.5 or less" if half else ""))


def coupling_range(switch):
    """Smallest and largest C_C that the column draws over one device."""
    return switch_column.coupling_range(switch["width_um"], switch["fingers"], switch["length_um"])


# UNIT CELL
def check_cell(cell):
    if cell["weight"] < 1:
        refuse("cell.weight", "weight %d is below 1 LSB" % cell["weight"], "Give a weight of 1 or more")
    unit = cell["unit_cap_ff"]
    breach = cap_pair.legal_unit(unit)
    if breach:
        refuse("cell.unit_cap_ff", "%g fF is below %.4g fF, the smallest cap_cmim" % (unit, breach.limit),
               "Use %.4g fF or more" % legal_figure(breach.limit, True))


# RESISTORS
def check_resistors(resistors):
    # Every role may take either kind, so the width must suit both.
    width = resistors["width_um"]
    widths = [breach.limit for breach in (devices.legal_resistor(kind, width, math.inf) for kind in RESISTOR_KINDS)
              if breach]
    if widths:
        refuse("resistors.width_um", "%g um is below the %g um minimum width of %s"
               % (width, max(widths), " and ".join(RESISTOR_KINDS)), "Set it to %g or more" % max(widths))
    for role in ROLES:
        table = resistors[role]
        kind = table["kind"]
        breach = devices.legal_resistor(kind, width, math.inf)
        if breach:
            refuse("resistors.%s.kind" % role, "kind %r is not a kit resistor" % kind,
                   "Use one of %s" % ", ".join(breach.limit))
        if table["kohm"] <= 0:
            refuse("resistors.%s.kohm" % role, "%g kohm is not positive" % table["kohm"],
                   "Give a resistance above zero")

        # the whole resistance as one straight segment
        breach = devices.legal_resistor(kind, width, devices.segment_length(kind, table["kohm"] * 1e3, width, 0))
        if breach:
            least = devices.resistor_ohms(kind, width, breach.limit, 0) / 1e3
            refuse("resistors.%s.kohm" % role, "%g kohm is below %.4g kohm, one straight %s segment %g um long"
                   % (table["kohm"], least, kind, breach.limit), "Use %.4g kohm or more" % legal_figure(least, True))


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
