import json
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from yancap import description, pdk
from yancap.cells.switch import dtc_switch
from yancap.cells.unit import dtc_cell
from yancap.cells.well import dtc_well
from yancap.description import DescriptionError, load
from yancap.pdk import LAYERS, RULES
from yancap.primitives import cap_pair, devices, switch_column
from yancap.primitives.resistor_strip import Chain
from yancap.primitives.switch_column import widest_edge_strap

REMOVE = object()


# WRITING VARIANTS
def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    return "{ " + ", ".join("%s = %s" % (key, value_text(item)) for key, item in value.items()) + " }"


def toml_text(data):
    lines = []
    for name, table in data.items():
        if not isinstance(table, dict):
            lines.insert(0, "%s = %s" % (name, value_text(table)))
            continue
        lines += ["", "[%s]" % name]
        lines += ["%s = %s" % (key, value_text(value)) for key, value in table.items()]
    return "\n".join(lines) + "\n"


def edit(data, field, value, new=False):
    """Set or remove one dotted field; an existing field is required unless new is set."""
    *parents, last = field.split(".")
    table = data
    for key in parents:
        table = table.setdefault(key, {}) if new else table[key]
    assert new or last in table, "%s is not in the real description" % field
    if value is REMOVE:
        del table[last]
    else:
        table[last] = value


def variant(root, folder, changes=(), new=()):
    with open(root / "designs" / "dtc8.toml", "rb") as handle:
        data = tomllib.load(handle)
    for field, value in dict(changes).items():
        edit(data, field, value)
    for field, value in dict(new).items():
        edit(data, field, value, new=True)
    path = folder / "variant.toml"
    path.write_text(toml_text(data))
    return path, data


def case(cases, name):
    path = cases / "description" / name
    assert path.is_file(), "test case %s is missing" % path
    return path


# COUPLING LIMITS OF THE DESCRIPTION
# Hand figures for the 192.3 um, 10-finger column at L = 0.45 um. The diffusion is 10 (0.45 + 0.38) + 0.30
# = 8.6 um wide and the MIM 0.6 um narrower, 8.0 um. With 1.5 fF/um2 and 0.08 fF/um of perimeter pair,
# the least C_C is 8.0 x 1.14 um (13.68 + 0.7312 fF) and the largest 8.0 x (19.23 + 0.30) um
# (234.36 + 2.2024 fF).
with open(ROOT / "designs" / "dtc8.toml", "rb") as handle:
    SWITCH = tomllib.load(handle)["switch"]
LEAST_FF, MOST_FF = 14.4112, 236.5624
EDGE_STEP_FF = 0.01

# Least resistors of 0.5 um width, one straight segment of the kit's least length, 0.96 um for rhigh and
# 0.5 um for rppd. For rhigh that is 0.96 um over 0.5 - 2 x 0.04 = 0.42 um of effective width, 2.285714
# squares of 1360 Ohm (3108.571 Ohm), plus two heads of 80 Ohm um / 0.5 um (320 Ohm), 3428.5714 Ohm, taken
# up to the next Ohm in the last digit so that it is legal. For rppd it is 0.5 um over 0.5 + 2 x 0.006 =
# 0.512 um, 0.9765625 squares of 260 Ohm (253.90625 Ohm), plus two heads of 35 Ohm um / 0.5 um (140 Ohm).
LEAST_RHIGH_KOHM = 3.428572
LEAST_RPPD_KOHM = 0.39390625

# rhigh segments of 0.99 and 1.01 x 0.96 um: 0.9504 / 0.42 x 1360 + 320 and 0.9696 / 0.42 x 1360 + 320 Ohm.
# A 0.6 um segment is legal for rppd, 0.6 / 0.512 x 260 + 140 = 444.6875 Ohm, and not for rhigh.
SHORT_RHIGH_KOHM = 3.397486
LONG_RHIGH_KOHM = 3.459658
RPPD_BETWEEN_KOHM = 0.4446875

# Least cap_cmim, 1.14 um square: 1.5 x 1.2996 + 0.08 x 2.28 fF
LEAST_UNIT_FF = 2.1318

# Straps at L = 0.45 um, where the finger pitch is 0.45 + 0.38 = 0.83 um. Where both nets' straps run side
# by side the pitch leaves room for 0.83 - 0.24 = 0.59 um, and where one net's straps are alone for
# 2 x 0.83 - 0.24 = 1.42 um. The first straps meet other Metal2 sooner. From the inner corner of the well the
# first top strip is centred at 1.60 + 0.83 + 0.07 + 0.08 = 2.58 um, 0.68 um from the gate pad edge at 1.90 um,
# and the first bottom strip at 1.60 + 0.07 + 0.08 = 1.75 um, 0.72 um from the body riser edge at
# 0.83 + 0.20 = 1.03 um. The pad leaves 2 x (0.68 - 0.24) = 0.88 um and the riser 2 x (0.72 - 0.24) = 0.96 um,
# so the widest strap is 0.88 um up to a share of 0.5 and 0.59 um above it. The narrowest holds a 0.19 um
# Via1 with 0.05 um of Metal2 either side, 0.29 um. Widths go by 0.01 um, so the cases next to a limit are
# one step either side of it.
NARROWEST_STRAP_UM = 0.29
BESIDE_STRAP_UM = 0.59
PAD_STRAP_UM = 0.88
ALONE_STRAP_UM = 1.42   # the pitch alone, no longer accepted
LEAST_SHARE = 0.25
ABOVE_HALF = 0.505     # 1.01 x 0.5, the straps of both nets already run side by side
BELOW_HALF = 0.495

# At L = 1 um the pitch is 1.38 um and leaves 1.38 - 0.24 = 1.14 um beside and 2.76 - 0.24 = 2.52 um alone.
# The first top strip is centred at 1.60 + 1.38 + 0.15 = 3.13 um, 1.23 um from the pad, which leaves
# 2 x (1.23 - 0.24) = 1.98 um. The riser does not move, so 0.96 um is the widest at every share.
LONG_LENGTH_UM = 1.0
# C_C that fits over a device of any length tried here: 24.26 fF is the least at L = 1 um
LONG_COUPLING_FF = [60.0] * 4
RISER_STRAP_UM = 0.96

# A partial strap covers share x finger of its strip less half the 0.30 um gap to the other net's straps,
# and that must hold a 0.19 um Via1 with 0.06 um of strap at each end: 0.15 + 0.19 + 2 x 0.06 = 0.46 um.
# On a 1.0 um finger the least share is 0.46. A finger of 1.0 um holds a C_C of 14.41 to 16.34 fF, so
# 15 fF is legal over every device.
SHORT_FINGER = {"switch.width_um": 10.0, "switch.fingers": 10, "switch.coupling_ff": [15.0] * 4}
SHORT_SHARE = 0.46

# At L = 0.455 um the pitch is 0.835 um. Side by side it leaves 0.595 um, floored to 0.59 um on the strap grid,
# and the first top strip moves 5 nm away from the pad, which leaves 2 x (0.685 - 0.24) = 0.89 um.
ON_GRID_LENGTH_UM = 0.455   # on the 5 nm grid, off the 10 nm one
ON_GRID_PAD_STRAP_UM = 0.89
STRAP_STEP_UM = 0.01


def nudged(width, steps):
    return round(width + steps * STRAP_STEP_UM, 6)


def test_coupling_range_matches_hand_figures():
    least, most = description.coupling_range(SWITCH)
    assert least == pytest.approx(LEAST_FF, abs=1e-4)
    assert most == pytest.approx(MOST_FF, abs=1e-4)


# The pad limits at L = 0.45 um and the riser at L = 1 um. The pitch limits at share 1 and L = 0.45 um, the
# first strips everywhere else.
@pytest.mark.parametrize("length, widest", [(0.45, PAD_STRAP_UM), (ON_GRID_LENGTH_UM, ON_GRID_PAD_STRAP_UM),
                                            (LONG_LENGTH_UM, RISER_STRAP_UM)])
def test_widest_edge_strap_matches_hand_figures(length, widest):
    assert widest_edge_strap(length) == pytest.approx(widest, abs=1e-9)


@pytest.mark.parametrize("share, length, widest", [
    (0.5, 0.45, PAD_STRAP_UM), (BELOW_HALF, 0.45, PAD_STRAP_UM), (LEAST_SHARE, 0.45, PAD_STRAP_UM),
    (ABOVE_HALF, 0.45, BESIDE_STRAP_UM), (1.0, 0.45, BESIDE_STRAP_UM),
    (1.0, LONG_LENGTH_UM, RISER_STRAP_UM), (0.5, LONG_LENGTH_UM, RISER_STRAP_UM),
    (1.0, ON_GRID_LENGTH_UM, BESIDE_STRAP_UM), (0.5, ON_GRID_LENGTH_UM, ON_GRID_PAD_STRAP_UM),
])
def test_strap_range_matches_hand_figures(share, length, widest):
    least, most = description.strap_range(dict(SWITCH, strap_share=share, length_um=length))
    assert least == pytest.approx(NARROWEST_STRAP_UM, abs=1e-9)
    assert most == pytest.approx(widest, abs=1e-9)


# ACCEPTED
ACCEPTED = [
    pytest.param({}, id="real description"),
    pytest.param({"switch.length_um": 0.45}, id="length at the minimum"),
    pytest.param({"switch.length_um": 1, "switch.coupling_ff": LONG_COUPLING_FF}, id="length as a whole number"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM}, id="length of 0.455 um on the 5 nm grid"),
    pytest.param({"switch.width_um": 250.1, "switch.fingers": 10}, id="finger of 25.01 um on grid"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [LEAST_FF + EDGE_STEP_FF] * 4},
                 id="coupling just above smallest cap"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [MOST_FF - EDGE_STEP_FF] * 4},
                 id="coupling just below largest cap"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100, 60, 40, 25]}, id="coupling as whole numbers"),
    pytest.param({"resistors.width_um": 0.5}, id="resistor width at the minimum"),
    pytest.param({"resistors.ring.kind": "rhigh"}, id="rhigh resistor"),
    pytest.param({"resistors.gate.kind": "rppd", "resistors.gate.kohm": 1.01 * LEAST_RPPD_KOHM},
                 id="rppd just above its shortest segment"),
    pytest.param({"resistors.ring.kind": "rhigh", "resistors.ring.kohm": 1.01 * LEAST_RHIGH_KOHM},
                 id="rhigh just above its shortest segment"),
    pytest.param({"resistors.ring.kind": "rhigh", "resistors.ring.kohm": LONG_RHIGH_KOHM},
                 id="rhigh segment 1.01 x its least length"),
    pytest.param({"resistors.gate.kind": "rppd", "resistors.gate.kohm": RPPD_BETWEEN_KOHM},
                 id="rppd segment between the two least lengths"),
    pytest.param({"resistors.body.kohm": 10.0}, id="rhigh of one whole segment"),
    pytest.param({"resistors.body.kohm": 10.01}, id="rhigh just over one segment"),
    pytest.param({"cell.weight": 1, "cell.unit_cap_ff": LEAST_UNIT_FF + EDGE_STEP_FF},
                 id="weight 1 with the least cap_cmim"),
    pytest.param({"bias.sd_on": 0}, id="bias at 0 V"),
    pytest.param({"bias.vddh": 3.3, "bias.g_on": 3.3}, id="bias at vddh"),

    # straps and taps
    pytest.param({"switch.strap_share": LEAST_SHARE}, id="least strap share"),
    pytest.param({"switch.strap_share": 1.01 * LEAST_SHARE}, id="strap share just above the least"),
    pytest.param({"switch.strap_share": 0.99, "switch.strap_um": 0.5}, id="strap share just below 1"),
    pytest.param({"switch.strap_share": 1, "switch.strap_um": 0.5}, id="strap share 1 as a whole number"),
    pytest.param({"switch.strap_um": NARROWEST_STRAP_UM}, id="narrowest strap"),
    pytest.param({"switch.strap_um": nudged(NARROWEST_STRAP_UM, 1)}, id="strap just above the narrowest"),
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": PAD_STRAP_UM}, id="widest strap at share 0.5"),
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": nudged(PAD_STRAP_UM, -1)},
                 id="strap just below the widest at share 0.5"),
    pytest.param({"switch.strap_share": BELOW_HALF, "switch.strap_um": PAD_STRAP_UM},
                 id="widest strap just below share 0.5"),
    pytest.param({"switch.strap_share": LEAST_SHARE, "switch.strap_um": PAD_STRAP_UM},
                 id="widest strap at the least share"),
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": nudged(BESIDE_STRAP_UM, 1)},
                 id="strap past the side by side widest at share 0.5"),
    pytest.param({"switch.strap_share": ABOVE_HALF, "switch.strap_um": BESIDE_STRAP_UM},
                 id="widest strap just above share 0.5"),
    pytest.param({"switch.strap_share": ABOVE_HALF, "switch.strap_um": nudged(BESIDE_STRAP_UM, -1)},
                 id="strap just below the widest just above share 0.5"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM}, id="widest strap at share 1"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": nudged(BESIDE_STRAP_UM, -1)},
                 id="strap just below the widest at share 1"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0, "switch.strap_um": RISER_STRAP_UM},
                 id="widest strap at share 1 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0,
                  "switch.strap_um": nudged(RISER_STRAP_UM, -1)},
                 id="strap just below the widest at share 1 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 0.5, "switch.strap_um": RISER_STRAP_UM},
                 id="widest strap at share 0.5 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 0.5,
                  "switch.strap_um": nudged(RISER_STRAP_UM, -1)},
                 id="strap just below the widest at share 0.5 and L = 1 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM},
                 id="widest strap at share 1 and L = 0.455 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 0.5,
                  "switch.strap_um": ON_GRID_PAD_STRAP_UM}, id="widest strap at share 0.5 and L = 0.455 um"),
    pytest.param({"switch.strap_um": 0.71}, id="strap one grid step above that of dtc8"),
    pytest.param({"switch.strap_um": 0.69}, id="strap one grid step below that of dtc8"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": SHORT_SHARE}), id="least share on a short finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": 1.01 * SHORT_SHARE}),
                 id="share just above the least on a short finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM}),
                 id="share 1 on a short finger"),
    pytest.param({"switch.body_taps": 1}, id="one body tap"),
    pytest.param({"switch.body_taps": 2}, id="two body taps"),
]


@pytest.mark.parametrize("changes", ACCEPTED)
def test_accepted(root, tmp_path, changes):
    path, data = variant(root, tmp_path, changes)
    assert load(path) == data


@pytest.mark.parametrize("changes", [
    pytest.param({"switch.width_um": 3.0, "switch.fingers": 10, "switch.strap_share": 1.0,
                  "switch.strap_um": NARROWEST_STRAP_UM}, id="finger of 0.30 um"),
    pytest.param({"switch.width_um": SWITCH["width_um"], "switch.fingers": 1}, id="one finger"),
])
def test_legal_finger_passes_the_finger_check(root, tmp_path, changes):
    # These fingers are legal, and M1 is given a C_C just past the largest that fits over so narrow
    # a device, so C_C is what is refused. The 0.30 um finger is strapped over its whole length because
    # a partial strap there would be refused first.
    narrow = dict(SWITCH, width_um=changes["switch.width_um"], fingers=changes["switch.fingers"])
    least, most = description.coupling_range(narrow)
    coupling = [max(least, most) + EDGE_STEP_FF] + SWITCH["coupling_ff"][1:]
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.coupling_ff": coupling}))
    with pytest.raises(DescriptionError, match="largest cap_cmim that fits") as error:
        load(path)
    assert error.value.field == "switch.coupling_ff[0]"


# REFUSED
REFUSED = [
    # switch limits
    pytest.param({"switch.length_um": 0.44}, "switch.length_um", id="length 0.44 um"),
    pytest.param({"switch.length_um": 0.451}, "switch.length_um", id="length 1 nm above the grid"),
    pytest.param({"switch.length_um": 0.4549}, "switch.length_um", id="length 0.1 nm below the grid"),
    pytest.param({"switch.length_um": 0.456, "switch.strap_share": 0.75, "switch.strap_um": 0.596}, "switch.length_um",
                 id="length off the grid with the widest strap of its pitch"),
    pytest.param({"switch.width_um": 2.9, "switch.fingers": 10}, "switch.width_um", id="finger of 0.29 um"),
    pytest.param({"switch.width_um": 250.0, "switch.fingers": 1000}, "switch.width_um", id="too many fingers"),
    pytest.param({"switch.width_um": 250.05, "switch.fingers": 10}, "switch.width_um", id="finger 5 nm off grid"),
    pytest.param({"switch.width_um": 2.5, "switch.fingers": 3}, "switch.width_um", id="finger width uneven"),
    pytest.param({"switch.fingers": 0}, "switch.fingers", id="no fingers"),
    pytest.param({"switch.fingers": -2}, "switch.fingers", id="negative fingers"),
    pytest.param({"switch.devices": 0, "switch.coupling_ff": []}, "switch.devices", id="no devices"),
    pytest.param({"switch.devices": 1, "switch.coupling_ff": [100.0]}, "switch.devices", id="one device"),
    pytest.param({"switch.devices": 5, "switch.coupling_ff": [100.0] * 5}, "switch.devices", id="five devices"),

    # coupling capacitors
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0] * 3}, "switch.coupling_ff", id="coupling short"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0] * 5}, "switch.coupling_ff", id="coupling long"),
    pytest.param({"switch.coupling_ff": 100.0}, "switch.coupling_ff", id="coupling not a list"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0, 0.0, 40.0, 25.0]}, "switch.coupling_ff[1]",
                 id="coupling zero"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0, 60.0, -40.0, 25.0]}, "switch.coupling_ff[2]",
                 id="coupling negative"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0, 60.0, 40.0, LEAST_FF - EDGE_STEP_FF]},
                 "switch.coupling_ff[3]", id="coupling just below smallest cap"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [MOST_FF + EDGE_STEP_FF, 60.0, 40.0, 25.0]},
                 "switch.coupling_ff[0]", id="coupling just above largest cap"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [True, 60.0, 40.0, 25.0]}, "switch.coupling_ff[0]",
                 id="coupling entry bool"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0, "60", 40.0, 25.0]}, "switch.coupling_ff[1]",
                 id="coupling entry string"),

    # resistors
    pytest.param({"resistors.gate.kind": "rsil"}, "resistors.gate.kind", id="resistor kind rsil"),
    pytest.param({"resistors.body.kohm": 0.0}, "resistors.body.kohm", id="resistance zero"),
    pytest.param({"resistors.ring.kohm": -1.0}, "resistors.ring.kohm", id="resistance negative"),
    pytest.param({"resistors.width_um": 0.49}, "resistors.width_um", id="resistor width 0.49 um"),
    pytest.param({"cell.weight": 0}, "cell.weight", id="cell weight 0"),
    pytest.param({"cell.weight": 1, "cell.unit_cap_ff": LEAST_UNIT_FF - EDGE_STEP_FF}, "cell.unit_cap_ff",
                 id="unit capacitor just below the smallest cap_cmim"),
    pytest.param({"resistors.gate.kind": "rppd", "resistors.gate.kohm": 0.99 * LEAST_RPPD_KOHM},
                 "resistors.gate.kohm", id="rppd just below its shortest segment"),
    pytest.param({"resistors.ring.kind": "rhigh", "resistors.ring.kohm": 0.99 * LEAST_RHIGH_KOHM},
                 "resistors.ring.kohm", id="rhigh just below its shortest segment"),
    pytest.param({"resistors.ring.kind": "rhigh", "resistors.ring.kohm": SHORT_RHIGH_KOHM},
                 "resistors.ring.kohm", id="rhigh segment 0.99 x its least length"),
    pytest.param({"resistors.body.kind": "rhigh", "resistors.body.kohm": RPPD_BETWEEN_KOHM},
                 "resistors.body.kohm", id="rhigh segment of the rppd length between the two least lengths"),

    # straps and taps
    pytest.param({"switch.strap_share": 0.99 * LEAST_SHARE}, "switch.strap_share",
                 id="strap share just below the least"),
    pytest.param({"switch.strap_share": 1.01, "switch.strap_um": 0.5}, "switch.strap_share",
                 id="strap share just above 1"),
    pytest.param({"switch.strap_share": 0.0}, "switch.strap_share", id="strap share zero"),
    pytest.param({"switch.strap_share": -0.5}, "switch.strap_share", id="strap share negative"),
    pytest.param({"switch.strap_um": nudged(NARROWEST_STRAP_UM, -1)}, "switch.strap_um",
                 id="strap just below the narrowest"),
    pytest.param({"switch.strap_um": 0.0}, "switch.strap_um", id="strap zero"),
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": nudged(PAD_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 0.5"),
    pytest.param({"switch.strap_share": BELOW_HALF, "switch.strap_um": nudged(PAD_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest just below share 0.5"),
    pytest.param({"switch.strap_share": LEAST_SHARE, "switch.strap_um": nudged(PAD_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at the least share"),
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": ALONE_STRAP_UM}, "switch.strap_um",
                 id="strap as wide as the pitch allows at share 0.5"),
    pytest.param({"switch.strap_share": ABOVE_HALF, "switch.strap_um": nudged(BESIDE_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest just above share 0.5"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": nudged(BESIDE_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 1"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0,
                  "switch.strap_um": nudged(RISER_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 1 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 0.5,
                  "switch.strap_um": nudged(RISER_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 0.5 and L = 1 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0,
                  "switch.strap_um": nudged(BESIDE_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 1 and L = 0.455 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 0.5,
                  "switch.strap_um": nudged(ON_GRID_PAD_STRAP_UM, 1)}, "switch.strap_um",
                 id="strap just above the widest at share 0.5 and L = 0.455 um"),
    pytest.param({"switch.strap_um": 0.705}, "switch.strap_um", id="strap 5 nm off the strap grid"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": 0.99 * SHORT_SHARE}), "switch.strap_share",
                 id="share just below the least on a short finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": LEAST_SHARE}), "switch.strap_share",
                 id="least strap share on a short finger"),
    pytest.param({"switch.strap_share": ABOVE_HALF}, "switch.strap_um", id="strap of dtc8 just above share 0.5"),
    pytest.param({"switch.body_taps": 0}, "switch.body_taps", id="no body taps"),
    pytest.param({"switch.body_taps": 3}, "switch.body_taps", id="three body taps"),
    pytest.param({"switch.body_taps": -1}, "switch.body_taps", id="negative body taps"),

    # bias
    pytest.param({"bias.vddh": 3.3, "bias.g_on": 3.4}, "bias.g_on", id="bias above vddh"),
    pytest.param({"bias.sd_on": -0.1}, "bias.sd_on", id="bias below 0 V"),
    pytest.param({"bias.vddh": -1.0}, "bias.vddh", id="vddh below 0 V"),

    # kit
    pytest.param({"design.kit": "nokit"}, "design.kit", id="kit nokit"),

    # missing fields
    pytest.param({"switch.length_um": REMOVE}, "switch.length_um", id="missing field"),
    pytest.param({"resistors.ring.kohm": REMOVE}, "resistors.ring.kohm", id="missing nested field"),
    pytest.param({"cell": REMOVE}, "cell", id="missing table"),
    pytest.param({"switch.strap_share": REMOVE}, "switch.strap_share", id="missing strap share"),
    pytest.param({"switch.strap_um": REMOVE}, "switch.strap_um", id="missing strap width"),
    pytest.param({"switch.body_taps": REMOVE}, "switch.body_taps", id="missing body taps"),

    # wrong types
    pytest.param({"switch.devices": "4"}, "switch.devices", id="count as string"),
    pytest.param({"switch.fingers": 10.0}, "switch.fingers", id="count as float"),
    pytest.param({"bias.vddh": "3.3"}, "bias.vddh", id="level as string"),
    pytest.param({"design.name": 8}, "design.name", id="name as number"),
    pytest.param({"resistors.gate": "rppd"}, "resistors.gate", id="table as string"),
    pytest.param({"switch": 4}, "switch", id="table as number"),
    pytest.param({"switch.devices": True}, "switch.devices", id="bool as count"),
    pytest.param({"switch.length_um": True}, "switch.length_um", id="bool as length"),
    pytest.param({"resistors.gate.kohm": False}, "resistors.gate.kohm", id="bool as resistance"),
    pytest.param({"switch.length_um": float("nan")}, "switch.length_um", id="length nan"),
    pytest.param({"switch.width_um": float("inf")}, "switch.width_um", id="width inf"),
    pytest.param({"switch.devices": 4, "switch.coupling_ff": [100.0, float("inf"), 40.0, 25.0]},
                 "switch.coupling_ff[1]", id="coupling inf"),
    pytest.param({"bias.g_off": float("nan")}, "bias.g_off", id="bias nan"),
    pytest.param({"switch.strap_share": "0.5"}, "switch.strap_share", id="strap share as string"),
    pytest.param({"switch.strap_share": True}, "switch.strap_share", id="bool as strap share"),
    pytest.param({"switch.strap_share": float("nan")}, "switch.strap_share", id="strap share nan"),
    pytest.param({"switch.strap_um": "0.7"}, "switch.strap_um", id="strap width as string"),
    pytest.param({"switch.strap_um": False}, "switch.strap_um", id="bool as strap width"),
    pytest.param({"switch.strap_um": float("inf")}, "switch.strap_um", id="strap width inf"),
    pytest.param({"switch.body_taps": "1"}, "switch.body_taps", id="taps as string"),
    pytest.param({"switch.body_taps": True}, "switch.body_taps", id="bool as taps"),
    pytest.param({"switch.body_taps": 2.0}, "switch.body_taps", id="taps as float"),
]


@pytest.mark.parametrize("changes, field", REFUSED)
def test_refused(root, tmp_path, changes, field):
    path, _ = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == field
    assert field in str(caught.value)
    assert str(path) in str(caught.value)


UNKNOWN = [
    pytest.param({"switch.widht_um": 250.0}, "switch.widht_um", id="unknown key"),
    pytest.param({"resistors.gate.tolerance": 0.1}, "resistors.gate.tolerance", id="unknown nested key"),
    pytest.param({"extra.value": 1.0}, "extra", id="unknown table"),
]


@pytest.mark.parametrize("new, field", UNKNOWN)
def test_unknown_key(root, tmp_path, new, field):
    path, _ = variant(root, tmp_path, new=new)
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == field
    assert "unknown" in str(caught.value)


# ADVICE OF A REFUSAL
# The value that a refusal advises must itself be accepted.
ADVISED = [
    pytest.param({"switch.coupling_ff": [100.0, 60.0, 40.0, 14.0]}, "switch.coupling_ff", 3, 14.42, id="least C_C"),
    pytest.param({"switch.coupling_ff": [240.0, 60.0, 40.0, 25.0]}, "switch.coupling_ff", 0, 236.5, id="largest C_C"),
    pytest.param({"resistors.ring.kohm": 1.5}, "resistors.ring.kohm", None, 3.429, id="least rhigh"),
    pytest.param({"resistors.gate.kind": "rppd", "resistors.gate.kohm": 0.3}, "resistors.gate.kohm", None, 0.394,
                 id="least rppd"),
    pytest.param({"cell.weight": 1, "cell.unit_cap_ff": 2.0}, "cell.unit_cap_ff", None, 2.132, id="least C_U"),
    pytest.param({"switch.strap_um": 0.2}, "switch.strap_um", None, NARROWEST_STRAP_UM, id="narrowest strap"),
    pytest.param({"switch.strap_um": 1.5}, "switch.strap_um", None, PAD_STRAP_UM, id="widest strap at share 0.5"),
    pytest.param({"switch.strap_share": 1.0}, "switch.strap_um", None, BESIDE_STRAP_UM, id="widest strap at share 1"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_um": 1.5}, "switch.strap_um", None,
                 RISER_STRAP_UM, id="widest strap at L = 1 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0}, "switch.strap_um", None,
                 BESIDE_STRAP_UM, id="widest strap at share 1 and L = 0.455 um"),
]


@pytest.mark.parametrize("changes, field, index, advised", ADVISED)
def test_advised_value_is_accepted(root, tmp_path, changes, field, index, advised):
    path, data = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert "Use %g " % advised in str(caught.value)
    value = advised
    if index is not None:
        value = list(dict(changes)[field])
        value[index] = advised
    path, _ = variant(root, tmp_path, dict(changes, **{field: value}))
    load(path)


@pytest.mark.parametrize("kind, least", [("rhigh", LEAST_RHIGH_KOHM), ("rppd", LEAST_RPPD_KOHM)])
def test_least_resistor_matches_hand_figure(root, tmp_path, kind, least):
    path, _ = variant(root, tmp_path, {"resistors.body.kind": kind, "resistors.body.kohm": 0.9 * least})
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert "below %.4g kohm" % least in str(caught.value)


def test_rhigh_refusal_names_its_own_least_segment(root, tmp_path):
    path, _ = variant(root, tmp_path, {"resistors.ring.kohm": SHORT_RHIGH_KOHM})
    with pytest.raises(DescriptionError, match="one straight rhigh segment 0.96 um long"):
        load(path)


def test_strap_advice_offers_a_half_share_above_half(root, tmp_path):
    path, _ = variant(root, tmp_path, {"switch.strap_share": 1.0})
    with pytest.raises(DescriptionError, match="or a share of 0.5 or less"):
        load(path)
    path, _ = variant(root, tmp_path, {"switch.strap_share": 0.5})
    load(path)
    path, _ = variant(root, tmp_path, {"switch.strap_share": 0.5, "switch.strap_um": 1.5})
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert "share" in str(caught.value) and "or a share" not in str(caught.value)


# A strap from 0.59 to 0.88 um at share 1 is legal at share 0.5 (0.89 um at L = 0.455 um), a wider one is not,
# and at L = 1 um the riser holds every share to 0.96 um. A 0.9 um finger holds a C_C of 14.41 to 15.14 fF
# and needs a share of 0.46 / 0.9 = 0.5111, so no share up to 0.5 is legal on it.
NEAR_FINGER = {"switch.width_um": 9.0, "switch.fingers": 10, "switch.coupling_ff": [14.5] * 4}


@pytest.mark.parametrize("changes, offered", [
    pytest.param({"switch.strap_share": 1.0}, True, id="0.7 um strap at share 1"),
    pytest.param({"switch.strap_share": ABOVE_HALF}, True, id="0.7 um strap just above share 0.5"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": PAD_STRAP_UM}, True, id="0.88 um strap at share 1"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": nudged(PAD_STRAP_UM, 1)}, False,
                 id="0.89 um strap at share 1"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": 1.0}, False, id="1.0 um strap at share 1"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0,
                  "switch.strap_um": ON_GRID_PAD_STRAP_UM}, True, id="0.89 um strap at share 1 and L = 0.455 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0,
                  "switch.strap_um": nudged(ON_GRID_PAD_STRAP_UM, 1)}, False,
                 id="0.90 um strap at share 1 and L = 0.455 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0,
                  "switch.strap_um": nudged(RISER_STRAP_UM, 1)}, False, id="0.97 um strap at share 1 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0, "switch.strap_um": 1.0}, False,
                 id="1.0 um strap at share 1 and L = 1 um"),
    # Share 0.5 covers 0.45 um of a 0.9 um finger, below the 0.46 um run of a Via1, so it is not offered.
    pytest.param(dict(NEAR_FINGER, **{"switch.strap_share": 1.0}), False, id="0.7 um strap on a 0.9 um finger"),
])
def test_offered_half_share_is_accepted(root, tmp_path, changes, offered):
    path, _ = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == "switch.strap_um"
    assert ("or a share of 0.5 or less" in str(caught.value)) == offered
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_share": 0.5}))
    if offered:
        load(path)
    else:
        with pytest.raises(DescriptionError) as caught:
            load(path)
        assert caught.value.field in ("switch.strap_um", "switch.strap_share")


def test_whole_number_strap_is_read_as_a_width(root, tmp_path):
    # No whole number is a legal strap width, so 1 must be refused for its width and not for its type.
    path, _ = variant(root, tmp_path, {"switch.strap_um": 1})
    with pytest.raises(DescriptionError, match="1 um leaves less than the 0.24 um Metal2 space to the next strap, "
                                               "the gate pad or the body riser at a share of 0.5") as caught:
        load(path)
    assert caught.value.field == "switch.strap_um"


# A width off the 0.01 um grid is refused for the grid even where it is too wide as well. Its neighbours on
# the grid are accepted where they are legal.
@pytest.mark.parametrize("changes, neighbours", [
    pytest.param({"switch.strap_um": 0.705}, (0.70, 0.71), id="0.705 um at share 0.5"),
    pytest.param({"switch.strap_um": 0.295}, (NARROWEST_STRAP_UM, 0.30), id="0.295 um at share 0.5"),
    pytest.param({"switch.strap_um": 0.885}, (PAD_STRAP_UM,), id="0.885 um at share 0.5"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": 0.585}, (0.58, BESIDE_STRAP_UM),
                 id="0.585 um at share 1"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0, "switch.strap_um": 0.595},
                 (BESIDE_STRAP_UM,), id="0.595 um at share 1 and L = 0.455 um"),
    pytest.param({"switch.strap_um": 0.71 + 1e-4}, (0.71,), id="0.1 nm above 0.71 um"),
])
def test_off_grid_strap_is_refused(root, tmp_path, changes, neighbours):
    path, _ = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError, match="off the 0.01 um grid of strap widths") as caught:
        load(path)
    assert caught.value.field == "switch.strap_um"
    for width in neighbours:
        path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_um": width}))
        load(path)


# The share limit of 0.25 binds on the 19.23 um finger of dtc8 and the Via1 run on a 1.0 um finger.
@pytest.mark.parametrize("changes, problem", [
    pytest.param({"switch.strap_share": 0.99 * LEAST_SHARE}, "outside 0.25 to 1", id="dtc8 finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": 0.99 * SHORT_SHARE}), "too little for a Via1",
                 id="short finger"),
])
def test_share_refusal_names_the_binding_limit(root, tmp_path, changes, problem):
    path, _ = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError, match=problem) as caught:
        load(path)
    assert caught.value.field == "switch.strap_share"


# A 1.3 um finger needs a share of 0.46 / 1.3 = 0.3538, advised as 0.3539, and a 0.9 um finger 0.5111, advised
# as 0.5112. Share 1 is offered only for a strap of 0.59 um or less.
@pytest.mark.parametrize("finger, strap, least, whole", [
    pytest.param(SHORT_FINGER, 0.7, SHORT_SHARE, False, id="0.7 um strap on a 1.0 um finger"),
    pytest.param(SHORT_FINGER, BESIDE_STRAP_UM, SHORT_SHARE, True, id="0.59 um strap on a 1.0 um finger"),
    pytest.param(SHORT_FINGER, nudged(BESIDE_STRAP_UM, 1), SHORT_SHARE, False, id="0.60 um strap on a 1.0 um finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.width_um": 13.0}), 0.7, 0.3539, False,
                 id="0.7 um strap on a 1.3 um finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.width_um": 13.0}), BESIDE_STRAP_UM, 0.3539, True,
                 id="0.59 um strap on a 1.3 um finger"),
    pytest.param(NEAR_FINGER, BESIDE_STRAP_UM, 0.5112, True, id="0.59 um strap on a 0.9 um finger"),
])
def test_advised_share_is_accepted(root, tmp_path, finger, strap, least, whole):
    changes = dict(finger, **{"switch.strap_um": strap})
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_share": 0.3}))
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == "switch.strap_share"
    assert "Give a share of %g or more%s." % (least, ", or 1" if whole else "") in str(caught.value)
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_share": least}))
    load(path)
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_share": 1.0}))
    if whole:
        load(path)
    else:
        with pytest.raises(DescriptionError) as caught:
            load(path)
        assert caught.value.field == "switch.strap_um"


def test_short_finger_advice_names_the_strap_too(root, tmp_path):
    # Every share from 0.5112 on holds the strap to 0.59 um, so the advice gives both, and they are accepted.
    changes = dict(NEAR_FINGER, **{"switch.strap_um": 0.7, "switch.strap_share": 0.3})
    path, _ = variant(root, tmp_path, changes)
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == "switch.strap_share"
    assert "Give a share of 0.5112 or more with a strap of 0.59 um or less." in str(caught.value)
    path, _ = variant(root, tmp_path, dict(changes, **{"switch.strap_share": 0.5112, "switch.strap_um": 0.59}))
    load(path)


@pytest.mark.parametrize("length, advised", [(0.451, 0.45), (0.4549, ON_GRID_LENGTH_UM), (0.9974, 0.995)])
def test_advised_length_is_accepted(root, tmp_path, length, advised):
    coupling = {"switch.coupling_ff": LONG_COUPLING_FF}
    path, _ = variant(root, tmp_path, dict(coupling, **{"switch.length_um": length}))
    with pytest.raises(DescriptionError, match="off the 0.005 um layout grid") as caught:
        load(path)
    assert "for example %g." % advised in str(caught.value)
    path, _ = variant(root, tmp_path, dict(coupling, **{"switch.length_um": advised}))
    load(path)


def test_finger_message_names_both_fields(root, tmp_path):
    path, _ = variant(root, tmp_path, {"switch.width_um": 250.0, "switch.fingers": 1000})
    with pytest.raises(DescriptionError, match="switch.fingers") as caught:
        load(path)
    assert "switch.width_um" in str(caught.value)


# KIT ROOT
def test_pdk_root_unset(root, tmp_path, monkeypatch):
    path, _ = variant(root, tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DescriptionError, match="PDK_ROOT") as caught:
        load(path)
    assert caught.value.field == "design.kit"


def test_kit_absent_under_pdk_root(root, tmp_path, monkeypatch):
    path, _ = variant(root, tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(DescriptionError, match="not found") as caught:
        load(path)
    assert caught.value.field == "design.kit"


# UNREADABLE INPUT
def test_missing_file(tmp_path):
    with pytest.raises(DescriptionError, match="cannot read") as caught:
        load(tmp_path / "absent.toml")
    assert "absent.toml" in str(caught.value)


def test_folder_instead_of_file(tmp_path):
    with pytest.raises(DescriptionError, match="cannot read"):
        load(tmp_path)


@pytest.mark.parametrize("name", ["garbled.toml", "duplicate_table.toml"])
def test_garbled_toml(cases, name):
    with pytest.raises(DescriptionError, match="not valid TOML"):
        load(case(cases, name))


def test_not_utf8(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes('[design]\nname = "d\xe9cor"\n'.encode("latin-1"))
    with pytest.raises(DescriptionError, match="UTF-8"):
        load(path)


# BUILD ON A BAD DESCRIPTION
def bad_length(root, tmp_path, cases):
    return variant(root, tmp_path, {"switch.length_um": 0.44})[0]


def bad_kit(root, tmp_path, cases):
    return variant(root, tmp_path, {"design.kit": "nokit"})[0]


def garbled(root, tmp_path, cases):
    return case(cases, "garbled.toml")


def absent(root, tmp_path, cases):
    return tmp_path / "absent.toml"


def oversized_coupling(root, tmp_path, cases):
    path, data = variant(root, tmp_path)
    data["switch"]["coupling_ff"][0] = 10000.0
    path.write_text(toml_text(data))
    return path


@pytest.mark.parametrize("make", [bad_length, bad_kit, garbled, absent, oversized_coupling],
                         ids=lambda make: make.__name__)
def test_build_writes_nothing(root, tmp_path, cases, make):
    path = make(root, tmp_path, cases)
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(path), "--out", str(out)],
                            cwd=root, capture_output=True, text=True)
    assert sorted(out.rglob("*")) == []
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("yancap: ")


# ACCEPTED EDGES BUILD LEGAL DEVICES
# Each edge is the least or largest legal value, so the validator must accept it and the kit must
# be able to draw every device it gives.
def smallest_coupling(data):
    data["switch"]["coupling_ff"] = [LEAST_FF] * data["switch"]["devices"]


def largest_coupling(data):
    data["switch"]["coupling_ff"] = [MOST_FF] * data["switch"]["devices"]


def smallest_rhigh(data):
    for role in description.ROLES:
        data["resistors"][role] = {"kind": "rhigh", "kohm": LEAST_RHIGH_KOHM}


def smallest_rppd(data):
    for role in description.ROLES:
        data["resistors"][role] = {"kind": "rppd", "kohm": LEAST_RPPD_KOHM}


def smallest_unit(data):
    data["cell"].update(weight=1, unit_cap_ff=LEAST_UNIT_FF)


def legal_cap(device):
    return min(device.params["w"], device.params["l"]) >= RULES["mim.min_side"]


def legal_resistor(device):
    return device.params["l"] >= RULES[device.kind + ".min_length"] and device.params["b"] == 0


EDGES = [
    pytest.param(smallest_coupling, ("cmim",), legal_cap, id="smallest coupling"),
    pytest.param(largest_coupling, ("cmim",), legal_cap, id="largest coupling"),
    pytest.param(smallest_rhigh, description.RESISTOR_KINDS, legal_resistor, id="smallest rhigh"),
    pytest.param(smallest_rppd, description.RESISTOR_KINDS, legal_resistor, id="smallest rppd"),
    pytest.param(smallest_unit, ("cmim",), legal_cap, id="smallest unit capacitor"),
]


@pytest.mark.parametrize("change, kinds, legal", EDGES)
def test_accepted_edge_builds_legal_devices(root, tmp_path, change, kinds, legal):
    path, data = variant(root, tmp_path)
    change(data)
    path.write_text(toml_text(data))
    accepted = load(path)
    devices = [device for device in dtc_cell(accepted).flat().devices if device.kind in kinds]
    assert devices
    illegal = ["%s %s" % (device.name, device.params) for device in devices if not legal(device)]
    assert illegal == []


# ACCEPTED STRAP EDGES BUILD SPACED STRAPS
# The cells are drawn again from the accepted description for their nets. Shapes of two nets closer than
# the Metal2 space, or overlapping, are reported in pairs. The built GDS is checked on its own, net blind.
def gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def inside(box, outer):
    return all(outer[index] <= box[index] + 1e-9 for index in (0, 1)) and \
        all(box[index] <= outer[index] + 1e-9 for index in (2, 3))


def crowded_metal2(cell):
    shapes = sorted((shape for shape in cell.shapes if shape.layer == "Metal2"), key=lambda shape: shape.box[0])
    space = RULES["Metal2.space"]
    crowded = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if second.box[0] >= first.box[2] + space:
                break
            distance = gap(first.box, second.box)
            if first.net != second.net and distance < space - 1e-6:
                crowded.append("%s %s and %s %s, %.3f um" % (first.net, first.box, second.net, second.box, distance))
    return crowded


def switches(cell):
    devices = [device for device in cell.flat().devices if device.kind == "nmos_hv"]
    assert devices, "%s draws no switch device" % cell.name
    return devices


def diffusion_box(device):
    assert not device.mirror_y, device.name
    x0, y0, x1, y1 = pdk.pcell_geometry("nmos_hv", device.params)["Activ"][0]
    return (device.x + x0, device.y + y0, device.x + x1, device.y + y1)


def diffusions(cell):
    return [diffusion_box(device) for device in switches(cell)]


def well_inner(well):
    x0, y0, x1, y1 = pdk.pcell_geometry("isolbox", well.params)["nBuLay"][0]
    return (well.x + x0, well.y + y0, well.x + x1, well.y + y1)


def loose_vias(cell):
    """Via1 cuts over a switch diffusion that are not inside both a Metal1 and a Metal2 shape."""
    metal = {layer: [shape.box for shape in cell.shapes if shape.layer == layer] for layer in ("Metal1", "Metal2")}
    loose = []
    for box in diffusions(cell):
        for shape in cell.shapes:
            if shape.layer == "Via1" and gap(shape.box, box) == 0 and \
                    not all(any(inside(shape.box, outer) for outer in metal[layer]) for layer in metal):
                loose.append(shape.box)
    return loose


def bare_strips(cell):
    """Source and drain strips of a switch that hold no Via1, so that no strap reaches them."""
    vias = [shape.box for shape in cell.shapes if shape.layer == "Via1"]
    bare = []
    for device in switches(cell):
        strips = [shape.box for shape in cell.shapes
                  if shape.layer == "Metal1" and inside(shape.box, diffusion_box(device))]
        assert len(strips) == device.params["ng"] + 1, "%s %s: %d strips" % (cell.name, device.name, len(strips))
        bare += [strip for strip in strips if not any(inside(via, strip) for via in vias)]
    return bare


def pad_and_riser_gaps(cell):
    """Least Metal2 gap, over every well, from the gate pad and from the body riser to another net."""
    metal2 = [shape for shape in cell.shapes if shape.layer == "Metal2"]
    inners = [well_inner(device) for device in cell.flat().devices if device.kind == "isolbox"]
    pads, risers = [], []
    for device in switches(cell):
        inner = [box for box in inners if inside(diffusion_box(device), box)]
        assert len(inner) == 1, "%s %s lies in %d wells" % (cell.name, device.name, len(inner))
        for gaps, net in ((pads, device.nets[1]), (risers, device.nets[3])):
            own = [shape for shape in metal2 if shape.net == net and inside(shape.box, inner[0])]
            assert len(own) == 1, "%s %s: %d Metal2 shapes of %s in its well" % (cell.name, device.name, len(own), net)
            gaps.append(min(gap(own[0].box, shape.box) for shape in metal2 if shape.net != net))
    return min(pads), min(risers)


def gds_metal2_gaps(gds, name):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    assert top is not None, "%s holds no cell %s" % (gds, name)
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    assert not region.is_empty(), "%s draws no Metal2" % name
    space = int(round(RULES["Metal2.space"] / layout.dbu))
    return [pair.first.bbox().to_s() for pair in region.space_check(space, False, kdb.Metrics.Euclidian).each()]


def built_cells(root, tmp_path, changes):
    path, _ = variant(root, tmp_path, changes)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(path), "--out", str(out)],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    accepted = load(path)
    # the cells with every placed cell copied in, whose shapes the checks below read
    return [(cell.flat(), out / "gds" / (cell.name + ".gds")) for cell in (dtc_switch(accepted), dtc_cell(accepted),
                                                                           dtc_well(accepted))]


# Least gaps to the gate pad and body riser, hand figures. At L = 0.45 um and share 0.5 the first top strap
# keeps 0.68 - 0.88 / 2 = 0.24 um to the pad, and the first bottom strap 0.72 - 0.44 = 0.28 um to the riser.
# At share 1 the first bottom strap ends 0.24 um below the pad, and keeps 0.72 - 0.59 / 2 = 0.425 um to the
# riser. Between the two the straps pass the pad at 0.68 - 0.295 = 0.385 um and the top bar, 0.90 - 0.56 =
# 0.34 um above the pad, is nearest. At L = 1 um a 0.96 um strap keeps 0.72 - 0.48 = 0.24 um to the riser, and
# the pad keeps 0.24 um at share 1 and 0.34 um at share 0.5. At L = 0.455 um the first top strip lies 0.685 um
# from the pad, so a 0.89 um strap at share 0.5 keeps 0.24 um to the pad and 0.72 - 0.445 = 0.275 um to the riser,
# and a 0.59 um strap at share 1 keeps 0.24 um and 0.425 um, as at L = 0.45 um.
STRAP_EDGES = [
    pytest.param({"switch.strap_share": 0.5, "switch.strap_um": PAD_STRAP_UM}, 0.24, 0.28,
                 id="widest strap at share 0.5"),
    pytest.param({"switch.strap_share": ABOVE_HALF, "switch.strap_um": BESIDE_STRAP_UM}, 0.34, 0.425,
                 id="widest strap just above share 0.5"),
    pytest.param({"switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM}, 0.24, 0.425,
                 id="widest strap at share 1"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 1.0, "switch.strap_um": RISER_STRAP_UM},
                 0.24, 0.24, id="widest strap at share 1 and L = 1 um"),
    pytest.param({"switch.length_um": LONG_LENGTH_UM, "switch.coupling_ff": LONG_COUPLING_FF, "switch.strap_share": 0.5, "switch.strap_um": RISER_STRAP_UM},
                 0.34, 0.24, id="widest strap at share 0.5 and L = 1 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM},
                 0.24, 0.425, id="widest strap at share 1 and L = 0.455 um"),
    pytest.param({"switch.length_um": ON_GRID_LENGTH_UM, "switch.strap_share": 0.5,
                  "switch.strap_um": ON_GRID_PAD_STRAP_UM}, 0.24, 0.275,
                 id="widest strap at share 0.5 and L = 0.455 um"),
    pytest.param({"switch.strap_share": LEAST_SHARE}, None, None, id="least strap share"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": SHORT_SHARE}), None, None,
                 id="least share on a short finger"),
    pytest.param(dict(SHORT_FINGER, **{"switch.strap_share": 1.0, "switch.strap_um": BESIDE_STRAP_UM}), 0.24, 0.425,
                 id="share 1 on a short finger"),
    pytest.param({"switch.body_taps": 2}, None, None, id="two body taps"),
]


@pytest.mark.parametrize("changes, pad_gap, riser_gap", STRAP_EDGES)
def test_accepted_strap_edge_builds_spaced_straps(root, tmp_path, changes, pad_gap, riser_gap):
    for cell, gds in built_cells(root, tmp_path, changes):
        assert crowded_metal2(cell) == [], cell.name
        assert loose_vias(cell) == [], cell.name
        assert bare_strips(cell) == [], cell.name
        assert gds_metal2_gaps(gds, cell.name) == [], cell.name
        pad, riser = pad_and_riser_gaps(cell)
        assert min(pad, riser) >= RULES["Metal2.space"] - 1e-6, cell.name
        if pad_gap is not None:
            assert (pad, riser) == pytest.approx((pad_gap, riser_gap), abs=1e-6), cell.name


@pytest.mark.parametrize("taps", [1, 2])
def test_body_taps_drawn_in_every_well(root, tmp_path, taps):
    for cell, _ in built_cells(root, tmp_path, {"switch.body_taps": taps}):
        wells = [device for device in cell.flat().devices if device.kind == "isolbox"]
        assert len(wells) == len(diffusions(cell)), cell.name
        for well, diffusion in zip(wells, diffusions(cell)):
            inner = well_inner(well)
            boxes = [shape.box for shape in cell.shapes if shape.layer == "Activ" and inside(shape.box, inner)]
            assert len(boxes) == taps, "%s %s" % (cell.name, well.name)
            sides = sorted("left" if box[2] <= diffusion[0] else "right" if box[0] >= diffusion[2] else "over"
                           for box in boxes)
            assert sides == ["left", "right"][:taps], "%s %s" % (cell.name, well.name)
            body = well.nets[0]
            for box in boxes:
                assert any(shape.layer == "Metal1" and shape.net == body and gap(shape.box, box) == 0
                           for shape in cell.shapes), "%s %s tap %s" % (cell.name, well.name, box)


# LIMITS OF THE PRIMITIVES
# The description asks these for its limits. Each case lies at about 0.99 or 1.01 of a limit, on the 5 nm grid
# where the length must be, and the kit figures are those of the hand figures above.
@pytest.mark.parametrize("width, length, fingers, breach", [
    pytest.param(192.3, 0.4455, 10, ("length", 0.45), id="length 0.99 x 0.45 um"),
    pytest.param(192.3, 0.4545, 10, ("length_grid", 0.005), id="length 1.01 x 0.45 um, off the grid"),
    pytest.param(192.3, 0.455, 10, None, id="length 0.455 um"),
    pytest.param(2.97, 0.45, 10, ("finger", 0.3), id="finger 0.99 x 0.30 um"),
    pytest.param(3.03, 0.45, 10, ("finger_grid", 0.01), id="finger 1.01 x 0.30 um, off the grid"),
    pytest.param(3.1, 0.45, 10, None, id="finger 0.31 um"),
    pytest.param(192.3, 0.45, 0, ("fingers", 1), id="no fingers"),
])
def test_legal_hv(width, length, fingers, breach):
    assert devices.legal_hv(width, length, fingers) == breach


@pytest.mark.parametrize("width, length, breach", [
    pytest.param(1.1286, 5.0, ("side", 1.14), id="narrow side 0.99 x 1.14 um"),
    pytest.param(5.0, 1.1286, ("side", 1.14), id="short side 0.99 x 1.14 um"),
    pytest.param(1.1514, 5.0, None, id="narrow side 1.01 x 1.14 um"),
    pytest.param(5.0, 1.1514, None, id="short side 1.01 x 1.14 um"),
])
def test_legal_mim(width, length, breach):
    assert devices.legal_mim(width, length) == breach


@pytest.mark.parametrize("kind, width, length, breach", [
    pytest.param("rhigh", 0.5, 0.9504, ("length", 0.96), id="rhigh 0.99 x 0.96 um"),
    pytest.param("rhigh", 0.5, 0.9696, None, id="rhigh 1.01 x 0.96 um"),
    pytest.param("rppd", 0.5, 0.495, ("length", 0.5), id="rppd 0.99 x 0.5 um"),
    pytest.param("rppd", 0.5, 0.505, None, id="rppd 1.01 x 0.5 um"),
    pytest.param("rppd", 0.5, 0.9504, None, id="rppd at the rhigh length"),
    pytest.param("rhigh", 0.495, 10.0, ("width", 0.5), id="rhigh width 0.99 x 0.5 um"),
    pytest.param("rppd", 0.495, 10.0, ("width", 0.5), id="rppd width 0.99 x 0.5 um"),
    pytest.param("rhigh", 0.505, 10.0, None, id="rhigh width 1.01 x 0.5 um"),
    pytest.param("rsil", 0.5, 10.0, ("kind", ("rppd", "rhigh")), id="rsil"),
])
def test_legal_resistor(kind, width, length, breach):
    assert devices.legal_resistor(kind, width, length) == breach


@pytest.mark.parametrize("finger, share, strap, breach", [
    pytest.param(19.23, 0.5, nudged(PAD_STRAP_UM, -1), None, id="0.87 um at share 0.5"),
    pytest.param(19.23, 0.5, nudged(PAD_STRAP_UM, 1), ("widest", PAD_STRAP_UM), id="0.89 um at share 0.5"),
    pytest.param(19.23, 1.0, nudged(BESIDE_STRAP_UM, 1), ("widest", BESIDE_STRAP_UM), id="0.60 um at share 1"),
    pytest.param(19.23, 0.5, nudged(NARROWEST_STRAP_UM, -1), ("narrowest", NARROWEST_STRAP_UM), id="0.28 um"),
    pytest.param(19.23, 0.5, 0.705, ("grid", 0.01), id="0.705 um"),
    pytest.param(1.0, 0.99 * SHORT_SHARE, 0.7, ("run", SHORT_SHARE), id="share 0.99 x 0.46 on a 1.0 um finger"),
    pytest.param(1.0, 1.01 * SHORT_SHARE, 0.7, None, id="share 1.01 x 0.46 on a 1.0 um finger"),
])
def test_legal_straps(finger, share, strap, breach):
    found = switch_column.legal_straps(0.45, finger, share, strap)
    if breach is None:
        assert found is None
    else:
        assert found.rule == breach[0] and found.limit == pytest.approx(breach[1], abs=1e-9)


def breach_of(found):
    return None if found is None else (found.rule, round(found.limit, 4))


@pytest.mark.parametrize("scale, breach", [(0.99, ("least", LEAST_FF)), (1.01, None)])
def test_legal_coupling_least(scale, breach):
    found = switch_column.legal_coupling(scale * LEAST_FF, SWITCH["width_um"], SWITCH["fingers"], SWITCH["length_um"])
    assert breach_of(found) == breach


@pytest.mark.parametrize("scale, breach", [(0.99, None), (1.01, ("most", MOST_FF))])
def test_legal_coupling_most(scale, breach):
    found = switch_column.legal_coupling(scale * MOST_FF, SWITCH["width_um"], SWITCH["fingers"], SWITCH["length_um"])
    assert breach_of(found) == breach


@pytest.mark.parametrize("scale, breach", [(0.99, ("least", LEAST_UNIT_FF)), (1.01, None)])
def test_legal_unit(scale, breach):
    assert breach_of(cap_pair.legal_unit(scale * LEAST_UNIT_FF)) == breach


def test_chain_refuses_a_short_segment():
    with pytest.raises(ValueError, match="length limit 0.96"):
        Chain("RX", "a", "b", "rhigh", SHORT_RHIGH_KOHM * 1e3, 0.5, 1)
    assert Chain("RX", "a", "b", "rhigh", LONG_RHIGH_KOHM * 1e3, 0.5, 1).params["l"] == pytest.approx(0.97)


def test_unit_capacitor_refuses_below_the_least():
    with pytest.raises(ValueError, match="smallest cap_cmim"):
        cap_pair.unit_capacitor("CU", 0.99 * LEAST_UNIT_FF, "a", "b", 0.0, (0.0, 1.0), 0.0, 1)
