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
