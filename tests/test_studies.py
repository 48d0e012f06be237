import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "benches" / "studies"
FIGURE = re.compile(r"^(case\d_[a-z0-9_]+) = (\S+)$")

FREQUENCY = 2e9
BIAS_RESISTANCE = 200e3
LENGTH = {"rppd": 393.6e-6, "rhigh": 61.67e-6}
TOLERANCE = 0.015


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise ValueError("unparsed line: %r" % line)
        name, value = match.groups()
        if name in figures:
            raise ValueError("figure %s printed twice" % name)
        number = float(value)
        if not math.isfinite(number):
            raise ValueError("figure %s is %s" % (name, value))
        figures[name] = number
    return figures


def within(measured, expected, tolerance):
    return abs(measured / expected - 1.0) <= tolerance


def rc_line_admittance(r, c, length, frequency):
    """Y = sqrt(jwc/r) coth(sqrt(jwcr) L) of a uniform line with its far end grounded."""
    jw = 2j * np.pi * frequency
    return np.sqrt(jw * c / r) / np.tanh(np.sqrt(jw * c * r) * length)


def run_studies(folder, studies=STUDIES):
    return subprocess.run(["bash", str(studies / "run.sh"), str(folder)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    result = run_studies(tmp_path_factory.mktemp("studies"))
    assert result.returncode == 0, result.stderr
    return parse_figures(result.stdout)


# CASE 1, RC LINE

@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_sections_carry_kit_body_capacitance(figures, kind):
    kit = figures["case1_%s_kit_cbody_ff" % kind]
    sections = figures["case1_%s_sections_cbody_ff" % kind]
    assert within(sections, kit, 1e-3)
    assert within(figures["case1_%s_kit_rdc_kohm" % kind], 200.0, 1e-3)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_forty_sections_match_closed_form(figures, kind):
    length = LENGTH[kind]
    capacitance = figures["case1_%s_kit_cbody_ff" % kind] * 1e-15
    admittance = rc_line_admittance(BIAS_RESISTANCE / length, capacitance / length, length, FREQUENCY)
    expected_rp = 1e-3 / admittance.real
    expected_cin = 1e15 * admittance.imag / (2 * np.pi * FREQUENCY)
    assert within(figures["case1_%s_sec40_rp_kohm" % kind], expected_rp, TOLERANCE)
    assert within(figures["case1_%s_sec40_cin_ff" % kind], expected_cin, TOLERANCE)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_ten_kohm_sections_stay_within_four_percent(figures, kind):
    length = LENGTH[kind]
    capacitance = figures["case1_%s_kit_cbody_ff" % kind] * 1e-15
    admittance = rc_line_admittance(BIAS_RESISTANCE / length, capacitance / length, length, FREQUENCY)
    assert within(figures["case1_%s_sec20_rp_kohm" % kind], 1e-3 / admittance.real, 0.04)


def test_closed_form_against_hand_limits():
    # long line: Re(Y) = sqrt(wC / 2R), 200 kOhm and 37.5 fF give 29.135 kOhm
    long_line = rc_line_admittance(200e3, 37.5e-15, 1.0, FREQUENCY)
    assert within(1.0 / long_line.real, 29.135e3, 1e-3)

    # short line: plain resistor
    short_line = rc_line_admittance(10e3, 1e-20, 1.0, FREQUENCY)
    assert within(1.0 / short_line.real, 10e3, 1e-3)


def test_tolerance_edges():
    assert within(1.014, 1.0, TOLERANCE)
    assert within(0.986, 1.0, TOLERANCE)
    assert not within(1.016, 1.0, TOLERANCE)
    assert not within(0.984, 1.0, TOLERANCE)
    assert not within(1.0, 1.016, TOLERANCE)


# The cell's own rhigh: the chain of ten that it draws now loads its node like 70 kOhm, and the
# serpentine that it drew before like 99.4 kOhm. The budget's models of both are a second computation.
def test_cell_chain_against_the_budget_model(figures):
    from yancap.analysis.budget import Chain, poly_resistor
    omega = 2 * np.pi * FREQUENCY
    chain = Chain(poly_resistor("rhigh", 0.5, 2.99, 0), 10)
    single = poly_resistor("rhigh", 0.5, 3.815, 6)
    assert figures["case1_cell_chain_rdc_kohm"] == pytest.approx(chain.dc_ohms / 1e3, rel=1e-3)
    assert figures["case1_cell_chain_rp_kohm"] == pytest.approx(1e-3 / chain.admittance(omega).real, rel=0.01)
    assert figures["case1_cell_single_rp_kohm"] == pytest.approx(1e-3 / single.admittance(omega).real, rel=0.01)
    assert figures["case1_cell_chain_rp_kohm"] < 0.75 * figures["case1_cell_single_rp_kohm"]


# CASE 2, SD_OFF REFERENCE

def test_reference_shifts_add_up(figures):
    base = figures["case2_sd_off_27c_v"]
    assert math.isclose(figures["case2_shift_m40c_v"], figures["case2_sd_off_m40c_v"] - base, abs_tol=1e-6)
    assert math.isclose(figures["case2_shift_85c_v"], figures["case2_sd_off_85c_v"] - base, abs_tol=1e-6)


@pytest.mark.parametrize("temperature", ["m40c", "27c", "85c"])
def test_reference_current_matches_feed_resistor(figures, temperature):
    # rppd tc1 170 ppm/K and tc2 0.4 ppm/K2 from the kit model
    delta = {"m40c": -67.0, "27c": 0.0, "85c": 58.0}[temperature]
    resistance = 450e3 * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    expected = 1e6 * (3.3 - figures["case2_sd_off_%s_v" % temperature]) / resistance
    assert within(figures["case2_supply_%s_ua" % temperature], expected, 5e-3)


# CASE 3, SD CHARGING

def test_charging_matches_closed_form(figures):
    feed_tau = 450e3 * 4.5e-12
    divider_tau = (450e3 * 1.2e6 / 1.65e6) * 4.5e-12
    assert within(figures["case3_feed_v_1us"], 3.3 * (1 - math.exp(-1e-6 / feed_tau)), 5e-3)
    assert within(figures["case3_feed_t_2v376_ns"], 1e9 * feed_tau * math.log(3.3 / (3.3 - 2.376)), 5e-3)
    assert within(figures["case3_divider_v_1us"], 2.4 * (1 - math.exp(-1e-6 / divider_tau)), 5e-3)
    assert within(figures["case3_divider_t_2v376_ns"], 1e9 * divider_tau * math.log(100), 5e-3)


# BAD INPUT

def test_parse_rejects_garbled_lines():
    with pytest.raises(ValueError):
        parse_figures("case1_rppd_kit_rp_kohm = abc")
    with pytest.raises(ValueError):
        parse_figures("case1_rppd_kit_rp_kohm = nan")
    with pytest.raises(ValueError):
        parse_figures("case3_feed_v_1us = 1.2\nstray output")
    with pytest.raises(ValueError):
        parse_figures("case3_feed_v_1us = 1.2\ncase3_feed_v_1us = 1.3")


def test_run_fails_on_missing_figure(tmp_path):
    studies = tmp_path / "studies"
    shutil.copytree(STUDIES, studies)
    deck = studies / "case3_sd_charging.sp"
    deck.write_text(deck.read_text().replace("print case3_divider_v_1us\n", ""))
    result = run_studies(tmp_path / "out", studies)
    assert result.returncode != 0
    assert "case3_divider_v_1us" in result.stderr


def test_run_fails_without_kit_init(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = run_studies(tmp_path / "out")
    assert result.returncode != 0
