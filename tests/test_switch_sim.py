import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from yancap.analysis import ngspice, switch_sim
from yancap.analysis.ngspice import SimulationError
from yancap.analysis.wrdata import read_columns

CASE_FOLDER = CASES / "switch_sim"

# HAND CALCULATION
RON_W_KOHM_UM = 1.38  # sg13_hv_nmos at tt, ng = 10, from the plan's budget table
LOW, HIGH = 0.75, 1.33

# SECOND SIMULATION
# A 1 mV sine keeps every device linear, and at 500 steps a period the trapezoidal rule is off by about
# 1e-5, so the transient must give the AC figures to 1%. A factor of 2, or Re and Im swapped, is far outside.
SINE_HZ = 2e9
SINE_TOLERANCE = 0.01
SETTLED_S = 2e-9


def sine_admittance(deck, netlist, wells, folder, parameters=None):
    """Admittance at the driven port, from a fit of the last periods of the deck's sine.txt."""
    bench = folder / "deck" / deck.name
    bench.parent.mkdir(parents=True)
    shutil.copyfile(switch_sim.BENCH.parent / ".spiceinit", bench.parent / ".spiceinit")
    shutil.copyfile(deck, bench)
    ngspice.run_deck(netlist, wells, folder / "run", bench, (), (), parameters=parameters)
    table = read_columns(folder / "run" / "sine.txt", ("time", "voltage", "current"), SimulationError, exact=True)

    settled = table["time"] >= SETTLED_S
    time = table["time"][settled]
    phase = 2 * math.pi * SINE_HZ * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time])
    phasors = []
    for name in ("voltage", "current"):
        (in_phase, quadrature, _, _), *_ = np.linalg.lstsq(basis, table[name][settled], rcond=None)
        phasors.append(complex(in_phase, quadrature))
    return phasors[1] / phasors[0]


def write_wells(path, misspelt=None, wells=4):
    lines = ["XW%d xdut.body%d xdut.ring%d 0 isolbox l=14.55u w=29.15u" % (k, k, k) for k in range(1, wells + 1)]
    text = "\n".join(lines) + "\n"
    if misspelt:
        text = text.replace(*misspelt)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def switch_run(built, design, tmp_path_factory):
    run = tmp_path_factory.mktemp("switch") / "run"
    figures = switch_sim.run(built / "netlist" / "dtc_switch.spice", built / "pex" / "dtc_switch.wells.spice", run,
                             derive=switch_sim.per_width(design))
    return figures, run


# SIMULATION
def test_ron_matches_hand_calculation(switch_run, design):
    # four devices in series, each 1.38 kOhm um over its width: 28.7 Ohm at 192.3 um
    width, devices = design["switch"]["width_um"], design["switch"]["devices"]
    ron_ohm = devices * RON_W_KOHM_UM * 1000 / width
    figures, _ = switch_run
    assert LOW * RON_W_KOHM_UM <= figures["ron_w_kohm_um"] <= HIGH * RON_W_KOHM_UM, figures
    assert LOW * ron_ohm <= figures["ron_ohm"] <= HIGH * ron_ohm, figures


def test_ron_per_width_uses_the_description():
    derive = switch_sim.per_width({"switch": {"width_um": 100.0, "devices": 4}})
    assert derive({"ron_ohm": 55.2})["ron_w_kohm_um"] == pytest.approx(1.38)


def test_off_capacitance_below_on(switch_run):
    figures, _ = switch_run
    assert 0 < figures["coff_ff"] < figures["con_ff"], figures


@pytest.fixture(scope="module")
def switch_sine(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_sine")
    inputs = built / "netlist" / "dtc_switch.spice", built / "pex" / "dtc_switch.wells.spice"
    return {state: sine_admittance(CASE_FOLDER / "switch_sine.sp", *inputs, folder / state, {"on": on})
            for state, on in (("ON", 1), ("OFF", 0))}


def test_on_capacitance_matches_sine_run(switch_run, switch_sine):
    figures, _ = switch_run
    capacitance_ff = switch_sine["ON"].imag / (2 * math.pi * SINE_HZ) * 1e15
    assert figures["con_ff"] == pytest.approx(capacitance_ff, rel=SINE_TOLERANCE), (figures, capacitance_ff)


def test_off_capacitance_matches_sine_run(switch_run, switch_sine):
    figures, _ = switch_run
    capacitance_ff = switch_sine["OFF"].imag / (2 * math.pi * SINE_HZ) * 1e15
    assert figures["coff_ff"] == pytest.approx(capacitance_ff, rel=SINE_TOLERANCE), (figures, capacitance_ff)


def test_wrc_on_matches_sine_run(switch_run, switch_sine):
    figures, _ = switch_run
    admittance = switch_sine["ON"]
    assert figures["wrc_on"] == pytest.approx(admittance.imag / admittance.real, rel=SINE_TOLERANCE), figures
    # hand calculation from the 1 kHz R_on, as Re(Y) at 2 GHz is 1/R_on within 1%
    omega_rc = 2 * math.pi * SINE_HZ * figures["ron_ohm"] * figures["con_ff"] * 1e-15
    assert figures["wrc_on"] == pytest.approx(omega_rc, rel=0.01), figures


def test_report_holds_version_and_figures(switch_run):
    _, run = switch_run
    report = (run / "report.txt").read_text()
    assert "ngspice = ngspice-" in report
    for name in switch_sim.FIGURES:
        assert "\n%s = " % name in report


def test_misspelt_body_net_fails_run(built, tmp_path):
    wells = write_wells(tmp_path / "wells.spice", misspelt=("xdut.body1 ", "xdut.bodyl "))
    assert "xdut.bodyl" in wells.read_text()
    with pytest.raises(SimulationError, match="wells check failed: ON, body of well 1"):
        switch_sim.run(built / "netlist" / "dtc_switch.spice", wells, tmp_path / "run")
    assert not (tmp_path / "run" / "report.txt").exists()


def test_misspelt_ring_net_fails_run(built, tmp_path):
    # With well 3 on a floating node, gmin stepping (noopiter in benches/.spiceinit) leaves ring 2 at 9.8 V,
    # and the check stops at the first ring off its level.
    wells = write_wells(tmp_path / "wells.spice", misspelt=("xdut.ring3 ", "xdut.rign3 "))
    with pytest.raises(SimulationError, match=r"wells check failed: ON, ring of well [23] at"):
        switch_sim.run(built / "netlist" / "dtc_switch.spice", wells, tmp_path / "run")


def test_missing_well_fails_run(built, tmp_path):
    wells = write_wells(tmp_path / "wells.spice", wells=3)
    with pytest.raises(SimulationError, match="xw4"):
        switch_sim.run(built / "netlist" / "dtc_switch.spice", wells, tmp_path / "run")


def test_command_exits_nonzero_on_misspelt_net(built, tmp_path):
    wells = write_wells(tmp_path / "wells.spice", misspelt=("xdut.body1 ", "xdut.bodyl "))
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.switch_sim",
                             "--netlist", str(built / "netlist" / "dtc_switch.spice"),
                             "--wells", str(wells), "--run", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wells check failed" in result.stderr


# RUNNER
def test_missing_spiceinit_stops_before_ngspice(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copyfile(switch_sim.BENCH, benches / "switch.sp")
    wells = write_wells(tmp_path / "wells.spice")
    run = tmp_path / "run"
    with pytest.raises(SimulationError, match=r"\.spiceinit is missing"):
        switch_sim.run(tmp_path / "dtc_switch.spice", wells, run, bench=benches / "switch.sp")
    assert not run.exists()


# PARSER
def test_parser_reads_good_output():
    figures = ngspice.parse((CASE_FOLDER / "good.log").read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)
    assert set(switch_sim.FIGURES) <= set(figures)
    assert figures["ron_ohm"] == pytest.approx(22.12333)


@pytest.mark.parametrize("case", ["garbled_complex", "garbled_name", "garbled_truncated"])
def test_parser_fails_on_garbled_figure(case):
    with pytest.raises(SimulationError, match="unparsed figure line"):
        ngspice.parse((CASE_FOLDER / (case + ".log")).read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)


def test_parser_fails_on_nan():
    with pytest.raises(SimulationError, match="wrc_on is not a finite number"):
        ngspice.parse((CASE_FOLDER / "garbled_nan.log").read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)


def test_parser_fails_on_missing_figure():
    with pytest.raises(SimulationError, match="missing from the ngspice output: wrc_on"):
        ngspice.parse((CASE_FOLDER / "missing_wrc_on.log").read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)


def test_parser_fails_on_ngspice_error():
    with pytest.raises(SimulationError, match="no such vector"):
        ngspice.parse((CASE_FOLDER / "ngspice_error.log").read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)


def test_parser_fails_without_wells_confirmation():
    with pytest.raises(SimulationError, match="wells check did not report: wells check passed: OFF"):
        ngspice.parse((CASE_FOLDER / "wells_unconfirmed.log").read_text(), switch_sim.FIGURES, switch_sim.WELLS_PASSED)

