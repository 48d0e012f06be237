import os
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import ROOT
from yancap import pdk
from yancap.pdk import KitError, kit_number
from yancap.primitives.devices import resistor_ohms, segment_length

# FIGURES OF THE KIT
# Hand figures from sg13g2_tech.json of the kit on this machine, in our units.
SHEET_OHMS = {"rppd": 260.0, "rhigh": 1360.0}
CONTACT_OHM_UM = {"rppd": 35.0, "rhigh": 80.0}
WIDTH_GROWTH_UM = {"rppd": 0.006, "rhigh": -0.04}
LEAST_LENGTH_UM = {"rppd": 0.5, "rhigh": 0.96}


# UNIT PARSING
@pytest.mark.parametrize("text, value", [
    ("0.96u", "0.96e-6"), ("-0.04u", "-0.04e-6"), ("35e-6", "35e-6"), ("1.5m", "1.5e-3"), ("40p", "40e-12"),
    ("260.0", "260"), ("1.85", "1.85"), (1.14, "1.14"), (3, "3"), ("2e3", "2000"), (".5u", "0.5e-6"), ("1m", "0.001"),
])
def test_kit_number(text, value):
    assert kit_number(text, "figure") == Decimal(value)


@pytest.mark.parametrize("text", ["0.96u", "-0.04u", "35e-6", "1.5m", "40p", "0.18u", "1.2e3", "0.30m"])
def test_kit_number_agrees_with_the_kit(text):
    pdk.pcell_library()
    from cni.dlo import Numeric
    assert float(kit_number(text, "figure")) == pytest.approx(Numeric(text), rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "0.96um", "1x", "nan", "inf", "e5", "1 u", None, True, [1.0]])
def test_garbled_kit_number_fails(text):
    with pytest.raises(KitError, match="rhigh_minL"):
        kit_number(text, "rhigh_minL")


# TECH FILE
def test_kit_figures_match_hand_figures():
    figures = pdk.kit_figures()
    assert figures.sheet_ohms == SHEET_OHMS
    assert figures.contact_ohm_um == CONTACT_OHM_UM
    assert figures.width_growth == WIDTH_GROWTH_UM
    assert figures.kappa == {"rppd": 1.85, "rhigh": 1.85}
    assert figures.bend_space == {"rppd": 0.18, "rhigh": 0.18}
    assert (figures.mim_ff_per_um2, figures.mim_ff_per_um) == (1.5, 0.04)
    for kind, least in LEAST_LENGTH_UM.items():
        assert pdk.RULES[kind + ".min_length"] == least
        assert pdk.RULES[kind + ".min_width"] == 0.5
    expected = {"mim.min_side": 1.14, "mim.space": 0.6, "mim.metal5_enclosure": 0.6, "hv.min_length": 0.45,
                "hv.min_finger_width": 0.3, "res.min_width": 0.5, "cont.size": 0.16, "cont.space": 0.18,
                "Via1.size": 0.19, "Via1.space": 0.22, "TopVia1.size": 0.42, "TopVia1.top_enclosure": 0.42}
    assert {rule: pdk.RULES[rule] for rule in expected} == expected


def tech_params():
    return pdk.read_tech(pdk.kit_root() / pdk.TECH_FILE)


@pytest.mark.parametrize("name", ["rhigh_minL", "rppdG2_rspec", "rhigh_rzspec", "cmim_cpspec", "Mim_c", "Cnt_a"])
def test_missing_kit_figure_fails(name):
    params = tech_params()
    del params[name]
    with pytest.raises(KitError, match="holds no %s" % name):
        pdk.figures_of(params, "tech.json")


@pytest.mark.parametrize("name, value, problem", [
    ("rhigh_minL", "0.96 um", "not a number"),
    ("cmim_caspec", "", "not a number"),
    ("Mim_b", "0.6u", "not a number in um"),
    ("Cnt_a", "0.16", "not a number in um"),
])
def test_garbled_kit_figure_fails(name, value, problem):
    params = tech_params()
    params[name] = value
    with pytest.raises(KitError, match=problem):
        pdk.figures_of(params, "tech.json")


@pytest.mark.parametrize("name, problem", [
    ("absent.json", "cannot read"),
    ("garbled_tech.json", "not valid JSON"),
    ("no_tech_params.json", "holds no techParams"),
    ("tech_params_list.json", "holds no techParams"),
])
def test_unreadable_tech_file_fails(cases, name, problem):
    with pytest.raises(KitError, match=problem):
        pdk.read_tech(cases / "pdk" / name)


# RESISTANCE AGAINST THE KIT'S CALCULATOR
# The kit's CbResCalc takes the width delta once. Its simulated model adds it once more (xw of r3_cmc), and so
# do we, so our sheet term is the kit's times (w + dw) / (w + 2 dw) and the two heads are the same. For rhigh
# at w = 0.5 um that puts ours 0.46 / 0.42 = 9.5 % above the calculator's body, and for rppd 1.2 % below it.
POINTS = [(0.5, 0.96, 0, 0.18), (0.5, 10.0, 0, 0.18), (1.0, 3.0, 2, 0.18), (2.0, 0.5, 0, 0.18), (0.8, 5.0, 3, 0.3)]


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
@pytest.mark.parametrize("width, length, bends, space", POINTS)
def test_resistor_ohms_held_to_the_kit_calculator(kind, width, length, bends, space):
    pdk.pcell_library()
    from sg13g2_pycell_lib.ihp.utility_functions import CbResCalc
    kit = CbResCalc("R", 0, length * 1e-6, width * 1e-6, bends, space * 1e-6, kind)
    heads = 2 * CONTACT_OHM_UM[kind] / width
    growth = WIDTH_GROWTH_UM[kind]
    expected = (kit - heads) * (width + growth) / (width + 2 * growth) + heads
    assert resistor_ohms(kind, width, length, bends, space) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
@pytest.mark.parametrize("ohms, width, bends", [(10e3, 0.5, 0), (3.5e3, 0.5, 0), (50e3, 1.0, 2), (100e3, 0.8, 4)])
def test_segment_length_inverts_resistor_ohms(kind, ohms, width, bends):
    length = segment_length(kind, ohms, width, bends)
    assert resistor_ohms(kind, width, length, bends) == pytest.approx(ohms, rel=1e-12)


# WITHOUT THE KIT
def run_build(tmp_path, environment):
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(ROOT / "designs" / "dtc8.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, env=environment)
    return result, sorted(out.rglob("*"))


def test_build_without_pdk_root_refuses_the_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result, written = run_build(tmp_path, environment)
    assert (result.returncode, written) == (2, [])
    assert result.stderr.startswith("yancap: ") and "design.kit: PDK_ROOT is not set" in result.stderr


def test_build_with_garbled_tech_file_refuses_the_kit(tmp_path, cases):
    tech = tmp_path / "kits" / pdk.KIT / pdk.TECH_FILE
    tech.parent.mkdir(parents=True)
    tech.write_text((cases / "pdk" / "garbled_tech.json").read_text())
    result, written = run_build(tmp_path, dict(os.environ, PDK_ROOT=str(tmp_path / "kits")))
    assert (result.returncode, written) == (2, [])
    assert "design.kit: kit tech file" in result.stderr and "not valid JSON" in result.stderr


def test_kit_figure_without_pdk_root_fails():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    script = "from yancap import pdk\ntry:\n    pdk.kit_figures()\nexcept pdk.KitError as error:\n    print(error)\n"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("PDK_ROOT is not set")
