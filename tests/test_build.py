import re
import subprocess
import sys
from pathlib import Path

import pytest

from yancap.pdk import MIM_FF_PER_UM2, MODELS, RULES
from yancap.primitives.devices import mim_capacitance, resistor_ohms

CELLS = ["dtc_switch", "dtc_well"]
ROLES = {"G": "gate", "B": "body", "NW": "ring", "SD": "source_drain"}
RESISTOR_NAME = re.compile(r"R(G|B|NW|SD)\w+$")


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def micro(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def netlist_devices(path):
    """Instance name to (model, nets, parameters) for every X line of a netlist."""
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        *nets, model = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = (model, nets, params)
    return devices


# REPEATABILITY
def test_build_is_repeatable(root, built, tmp_path):
    again = tmp_path / "again"
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(root / "designs" / "dtc8.toml"),
                             "--out", str(again)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    expected = [Path("gds", cell + ".gds") for cell in CELLS] + [Path("netlist", cell + ".spice") for cell in CELLS]
    assert set(expected) <= set(files(built))
    assert files(again) == files(built)
    for name in files(built):
        first = (built / name).read_bytes()
        assert first, "%s is empty" % name
        assert first == (again / name).read_bytes(), "%s differs between two builds" % name


# SWITCH NETLIST
@pytest.fixture(scope="module")
def switch_devices(built):
    return netlist_devices(built / "netlist" / "dtc_switch.spice")


def test_switch_models(design, switch_devices):
    models = {model for model, _, _ in switch_devices.values()}
    resistors = {design["resistors"][role]["kind"] for role in ("gate", "body", "source_drain", "ring")}
    assert {"sg13_hv_nmos", "cap_cmim"} | resistors <= models


def test_switch_transistors(design, switch_devices):
    switch = design["switch"]
    transistors = {name: item for name, item in switch_devices.items() if item[0] == MODELS["nmos_hv"]}
    assert sorted(transistors) == ["M%d" % k for k in range(1, switch["devices"] + 1)]
    for name, (_, nets, params) in transistors.items():
        assert len(nets) == 4, name
        assert micro(params["w"]) == pytest.approx(switch["width_um"], abs=1e-6), name
        assert micro(params["l"]) == pytest.approx(switch["length_um"], abs=1e-6), name
        assert int(params["ng"]) == switch["fingers"], name


def test_switch_coupling_capacitors(design, switch_devices):
    coupling = design["switch"]["coupling_ff"]
    capacitors = {name: item for name, item in switch_devices.items() if item[0] == MODELS["cmim"]}
    assert sorted(capacitors) == ["CC%d" % k for k in range(1, len(coupling) + 1)]
    for name, (_, nets, params) in capacitors.items():
        width, length = micro(params["w"]), micro(params["l"])
        assert min(width, length) >= RULES["mim.min_side"], name

        # length is snapped to the layout grid, so allow half a grid step of it
        tolerance = (MIM_FF_PER_UM2 * width + 0.08) * RULES["grid"] / 2 + 1e-6
        assert mim_capacitance(width, length) == pytest.approx(coupling[int(name[2:]) - 1], abs=tolerance), name


def test_switch_resistors(design, switch_devices):
    resistors = design["resistors"]
    count = design["switch"]["devices"]
    found = {role: 0 for role in ROLES.values()}
    for name, (model, nets, params) in switch_devices.items():
        if not name.startswith("R"):
            continue
        match = RESISTOR_NAME.match(name)
        assert match, "%s has no known role" % name
        role = ROLES[match.group(1)]
        found[role] += 1
        kind = resistors[role]["kind"]
        assert model == MODELS[kind], name
        width, length = micro(params["w"]), micro(params["l"])
        assert width == pytest.approx(resistors["width_um"], abs=1e-6), name
        ohms = resistor_ohms(kind, width, length, int(params["b"]))
        assert ohms == pytest.approx(resistors[role]["kohm"] * 1e3, rel=1e-3), name
    assert found == {"gate": count, "body": count, "ring": count, "source_drain": count + 1}


# STACK COUNT
# The description takes four devices only, because the benches probe four. The compiler itself follows
# the count, so a column of three or five is drawn from the cell builder directly.
def stack(design, count):
    import copy
    changed = copy.deepcopy(design)
    coupling = design["switch"]["coupling_ff"]
    changed["switch"]["devices"] = count
    changed["switch"]["coupling_ff"] = (coupling * 2)[:count]
    return changed


@pytest.mark.parametrize("count", [3, 5])
def test_unit_cell_stack_follows_the_count(design, tmp_path, count):
    from yancap import netlist
    from yancap.cells.unit import dtc_cell
    path = tmp_path / "cell.spice"
    netlist.write(dtc_cell(stack(design, count)), path)
    devices = netlist_devices(path)
    nodes = ["n%d" % k for k in range(count + 1)]

    # M_k runs from n(k-1) to n(k)
    transistors = sorted(name for name, item in devices.items() if item[0] == MODELS["nmos_hv"])
    assert transistors == ["M%d" % k for k in range(1, count + 1)]
    for k in range(1, count + 1):
        drain, gate, source, body = devices["M%d" % k][1]
        assert (drain, source) == (nodes[k - 1], nodes[k])
        assert (gate, body) == ("g%d" % k, "body%d" % k)

    # C_U pair on the stack ends, one C_C and one R_SD on every node
    assert devices["CU1"][1] == ["A", "n0"]
    assert devices["CU2"][1] == ["B", nodes[-1]]
    assert sorted(tuple(sorted(devices["CC%d" % k][1])) for k in range(1, count + 1)) == \
        sorted(tuple(sorted(nodes[k - 1:k + 1])) for k in range(1, count + 1))
    stack_resistors = sorted(net for name, item in devices.items() if name.startswith("RSD")
                             for net in item[1][:2] if net != "SD")
    assert stack_resistors == sorted(nodes)
    inner = {net for _, nets, _ in devices.values() for net in nets if re.fullmatch(r"n\d+", net)}
    assert inner == set(nodes)


@pytest.mark.parametrize("count", [3, 5])
def test_description_refuses_other_counts(root, tmp_path, count):
    from yancap.description import DescriptionError, load
    text = (root / "designs" / "dtc8.toml").read_text()
    text = text.replace("devices = 4", "devices = %d" % count)
    text = re.sub(r"coupling_ff = \[[^\]]*\]", "coupling_ff = [%s]" % ", ".join(["60.0"] * count), text)
    path = tmp_path / "count.toml"
    path.write_text(text)
    with pytest.raises(DescriptionError, match="exactly 4") as caught:
        load(path)
    assert caught.value.field == "switch.devices"


# PROBE LABELS
# Under a layout fault only nets labelled in the top cell keep their names, so every net that a bench
# probes carries one label there.
def test_probed_nets_are_labelled_in_the_top_cell(built):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "dtc_cell_32.gds"))
    top = layout.cell("dtc_cell_32")
    texts = []
    for index in layout.layer_indexes():
        texts += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    probed = ["n%d" % k for k in range(5)]
    probed += ["%s%d" % (role, k) for role in ("g", "body", "ring") for k in range(1, 5)]
    assert {name: texts.count(name) for name in probed if texts.count(name) != 1} == {}
