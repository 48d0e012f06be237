import json
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from yancap import description
from yancap.cells.unit import dtc_cell
from yancap.description import DescriptionError, load
from yancap.pdk import RULES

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

# Least resistors of 0.5 um width, one straight segment 0.5 um long. For rhigh that is 0.5 um over
# 0.5 - 2 x 0.04 = 0.42 um of effective width, 1.190476 squares of 1360 Ohm (1619.048 Ohm), plus two
# heads of 80 Ohm um / 0.5 um (320 Ohm). For rppd it is 0.5 um over 0.5 + 2 x 0.006 = 0.512 um,
# 0.9765625 squares of 260 Ohm (253.90625 Ohm), plus two heads of 35 Ohm um / 0.5 um (140 Ohm).
LEAST_RHIGH_KOHM = 1.939048
LEAST_RPPD_KOHM = 0.39390625

# Least cap_cmim, 1.14 um square: 1.5 x 1.2996 + 0.08 x 2.28 fF
LEAST_UNIT_FF = 2.1318


def test_coupling_range_matches_hand_figures():
    least, most = description.coupling_range(SWITCH)
    assert least == pytest.approx(LEAST_FF, abs=1e-4)
    assert most == pytest.approx(MOST_FF, abs=1e-4)


# ACCEPTED
ACCEPTED = [
    pytest.param({}, id="real description"),
    pytest.param({"switch.length_um": 0.45}, id="length at the minimum"),
    pytest.param({"switch.length_um": 1}, id="length as a whole number"),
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
    pytest.param({"resistors.body.kohm": 10.0}, id="rhigh of one whole segment"),
    pytest.param({"resistors.body.kohm": 10.01}, id="rhigh just over one segment"),
    pytest.param({"cell.weight": 1, "cell.unit_cap_ff": LEAST_UNIT_FF + EDGE_STEP_FF},
                 id="weight 1 with the least cap_cmim"),
    pytest.param({"bias.sd_on": 0}, id="bias at 0 V"),
    pytest.param({"bias.vddh": 3.3, "bias.g_on": 3.3}, id="bias at vddh"),
]


@pytest.mark.parametrize("changes", ACCEPTED)
def test_accepted(root, tmp_path, changes):
    path, data = variant(root, tmp_path, changes)
    assert load(path) == data


@pytest.mark.parametrize("changes", [
    pytest.param({"switch.width_um": 3.0, "switch.fingers": 10}, id="finger of 0.30 um"),
    pytest.param({"switch.width_um": SWITCH["width_um"], "switch.fingers": 1}, id="one finger"),
])
def test_legal_finger_passes_the_finger_check(root, tmp_path, changes):
    # These fingers are legal, and M1 is given a C_C just past the largest that fits over so narrow
    # a device, so C_C is what is refused.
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
    pytest.param({"resistors.ring.kohm": 1.5}, "resistors.ring.kohm", None, 1.94, id="least rhigh"),
    pytest.param({"resistors.gate.kind": "rppd", "resistors.gate.kohm": 0.3}, "resistors.gate.kohm", None, 0.394,
                 id="least rppd"),
    pytest.param({"cell.weight": 1, "cell.unit_cap_ff": 2.0}, "cell.unit_cap_ff", None, 2.132, id="least C_U"),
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
    return device.params["l"] >= RULES["res.min_length"] and device.params["b"] == 0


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
    devices = [device for device in dtc_cell(accepted).devices if device.kind in kinds]
    assert devices
    illegal = ["%s %s" % (device.name, device.params) for device in devices if not legal(device)]
    assert illegal == []
