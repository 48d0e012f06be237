import dataclasses
import shutil
import subprocess
import sys

import pytest

from conftest import altered, cell_inputs, CASES, ROOT
from yancap.analysis import cell_sim
from yancap.analysis.ngspice import SimulationError, parse, read_report
from test_switch_sim import SINE_TOLERANCE, sine_admittance

CASE_FOLDER = CASES / "cell_sim"
CELL = "dtc_cell_32"


def inputs(built):
    return cell_inputs(built, CELL)


@pytest.fixture(scope="module")
def cv_run(built, tmp_path_factory):
    run = tmp_path_factory.mktemp("cell_cv") / "run"
    return cell_sim.run("cv", run, *inputs(built)), run


# CV BENCH
def test_cv_figures(design, cv_run):
    figures, _ = cv_run
    # C_U in series with the stack and C_U: shunts on the stack lift C_on towards one C_U, never past it
    assert 0 < figures["c_off_ff"] < figures["c_on_ff"] < design["cell"]["unit_cap_ff"], figures
    assert figures["ratio"] == pytest.approx(figures["c_on_ff"] / figures["c_off_ff"], rel=1e-5)
    assert figures["q_on"] > 0 and figures["q_off"] > 0


def test_q_off_matches_sine_run(built, cv_run, tmp_path):
    # second simulation, a transient with a 1 mV sine on A at the OFF levels, fitted at 2 GHz
    figures, _ = cv_run
    admittance = sine_admittance(CASE_FOLDER / "cell_sine.sp", *inputs(built), tmp_path)
    assert figures["q_off"] == pytest.approx(admittance.imag / admittance.real, rel=SINE_TOLERANCE), figures


def test_cv_report_holds_every_figure(cv_run):
    _, run = cv_run
    report = read_report(run / "report.txt", cell_sim.BENCHES["cv"].names)
    assert set(report) == set(cell_sim.BENCHES["cv"].names)
    assert "\nwells = " in (run / "report.txt").read_text()


def test_cv_misspelt_body_fails(built, tmp_path):
    netlist, wells = inputs(built)
    wells = altered(wells, tmp_path / "wells.spice", "xdut.body1 ", "xdut.bodyl ")
    with pytest.raises(SimulationError, match="wells check failed: off, body of well 1"):
        cell_sim.run("cv", tmp_path / "run", netlist, wells)
    assert not (tmp_path / "run" / "report.txt").exists()


def test_cv_misspelt_ring_fails(built, tmp_path):
    netlist, wells = inputs(built)
    wells = altered(wells, tmp_path / "wells.spice", "xdut.ring3 ", "xdut.rign3 ")
    with pytest.raises(SimulationError, match="wells check failed: off, ring of well 3"):
        cell_sim.run("cv", tmp_path / "run", netlist, wells)


def test_cv_stack_node_off_its_line_fails(built, tmp_path):
    # n2 fed from G instead of SD sits at the G level in the OFF state, where no device ties it to n1 or n3.
    netlist, wells = inputs(built)
    netlist = altered(netlist, tmp_path / "cell.spice", "XRSDN2_10 RSDN2_9_10 SD VSS", "XRSDN2_10 RSDN2_9_10 G VSS")
    with pytest.raises(SimulationError, match="levels check failed: off, n2 at 1.2 V, expected 2.4 V"):
        cell_sim.run("cv", tmp_path / "run", netlist, wells)


def test_cv_floating_gate_fails(built, tmp_path):
    # The 1 TOhm shunt of benches/.spiceinit keeps ngspice from warning of a singular matrix at a
    # floating node, so a gate cut off from G must be caught by the levels check instead.
    netlist, wells = inputs(built)
    netlist = altered(netlist, tmp_path / "cell.spice", "XRG1_10 RG1_9_10 G VSS", "XRG1_10 RG1_9_10 GX VSS")
    with pytest.raises(SimulationError, match=r"levels check failed: off, g1 at -?[0-9.]+(E-[0-9]+)? V, expected 1.2 V") \
            as caught:
        cell_sim.run("cv", tmp_path / "run", netlist, wells)
    level = float(str(caught.value).split("g1 at ")[1].split(" V")[0])
    assert abs(level) < 0.1


def test_cv_stack_node_held_at_ground_fails_off(built, tmp_path):
    # n2 fed from VSS instead of SD would pass in the ON state, where SD is 0 V too, so OFF runs first.
    netlist, wells = inputs(built)
    netlist = altered(netlist, tmp_path / "cell.spice", "XRSDN2_10 RSDN2_9_10 SD VSS", "XRSDN2_10 RSDN2_9_10 VSS VSS")
    with pytest.raises(SimulationError, match="levels check failed: off"):
        cell_sim.run("cv", tmp_path / "run", netlist, wells)
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "wells check passed: off" in log and "levels check passed: on" not in log


def test_cell_bench_needs_the_cell(tmp_path):
    with pytest.raises(SimulationError, match="needs the netlist and the wells include"):
        cell_sim.run("cv", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="no bench"):
        cell_sim.run("stress", tmp_path / "run")


# SETTLE BENCH
def test_settle_run_reports_the_slowest_device(built, tmp_path):
    figures = cell_sim.run("settle", tmp_path / "run", *inputs(built))
    taus = [figures["tau_m%d_ns" % index] for index in range(1, 5)]
    assert figures["tau_ns"] == max(taus)
    assert 0 < figures["tau_ns"] < figures["settle_ns"]
    assert "tau_ns = " in (tmp_path / "run" / "report.txt").read_text()


def test_settle_misspelt_body_fails(built, tmp_path):
    netlist, wells = inputs(built)
    wells = altered(wells, tmp_path / "wells.spice", "xdut.body2 ", "xdut.bodi2 ")
    with pytest.raises(SimulationError, match="wells check failed: OFF, body of well 2"):
        cell_sim.run("settle", tmp_path / "run", netlist, wells)


def test_settle_case_parses():
    bench = cell_sim.BENCHES["settle"]
    figures = parse((CASE_FOLDER / "settle_good.txt").read_text(), bench.names, bench.confirmations)
    derived = cell_sim.settle_figures(figures)
    assert derived["tau_ns"] == pytest.approx(240.512)
    assert derived["tau_device"] == 3
    assert derived["settle_ns"] == pytest.approx(1216.966)


def test_settle_case_with_failed_measures_fails():
    bench = cell_sim.BENCHES["settle"]
    with pytest.raises(SimulationError, match="out of interval"):
        parse((CASE_FOLDER / "settle_measure_failed.txt").read_text(), bench.names, bench.confirmations)


@pytest.mark.parametrize("values, device", [((100.0, 250.0, 240.0, 90.0), 2), ((250.0, 100.0, 90.0, 240.0), 1),
                                            ((90.0, 100.0, 240.0, 250.0), 4)])
def test_slowest_takes_the_largest_in_any_order(values, device):
    figures = {"tau_m%d_ns" % index: value for index, value in enumerate(values, 1)}
    assert cell_sim.slowest(figures, "tau_m", "_ns") == (device, 250.0)


def test_slowest_fails_on_a_missing_device():
    figures = {"tau_m1_ns": 100.0, "tau_m2_ns": None, "tau_m3_ns": 90.0, "tau_m4_ns": 80.0}
    with pytest.raises(SimulationError, match="tau_m2_ns is missing"):
        cell_sim.slowest(figures, "tau_m", "_ns")
    del figures["tau_m2_ns"]
    with pytest.raises(SimulationError, match="tau_m2_ns is missing"):
        cell_sim.slowest(figures, "tau_m", "_ns")


# DEVICE BENCH
def test_device_bench_runs_without_a_cell(design, tmp_path):
    figures = cell_sim.run("device", tmp_path / "run", netlist=ROOT / "no_such.spice", wells=None, design=design)
    assert figures["width_um"] == pytest.approx(design["switch"]["width_um"], rel=1e-9)
    assert figures["fingers"] == design["switch"]["fingers"]
    assert figures["gate_path_ff"] == pytest.approx(figures["gate_ff"], rel=0.05)
    assert 0 < figures["body_path_ohm"] and 0 < figures["gate_path_ohm"]
    assert not (tmp_path / "run" / "cell.spice").exists()


def test_device_bench_without_a_description_fails(tmp_path):
    with pytest.raises(SimulationError, match="needs the description"):
        cell_sim.run("device", tmp_path / "run")
    assert not (tmp_path / "run" / "report.txt").exists()


def test_device_deck_with_its_own_width_fails(design, tmp_path, monkeypatch):
    # A deck that draws a fixed width instead of the description's must not pass as the design's device.
    bench = cell_sim.BENCHES["device"]
    deck = tmp_path / "deck" / bench.deck.name
    deck.parent.mkdir()
    shutil.copyfile(bench.deck.parent / ".spiceinit", deck.parent / ".spiceinit")
    altered(bench.deck, deck, "w={switch_width}", "w=%gu" % (design["switch"]["width_um"] * 1.3))
    monkeypatch.setitem(cell_sim.BENCHES, "device", dataclasses.replace(bench, deck=deck))
    with pytest.raises(SimulationError, match="width_um"):
        cell_sim.run("device", tmp_path / "run", design=design)


@pytest.mark.parametrize("name", ["width_um", "fingers"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_switch_echo_tolerance(design, name, sign, scale, passes):
    wanted = design["switch"][name]
    figures = {"width_um": design["switch"]["width_um"], "fingers": design["switch"]["fingers"]}
    figures[name] = wanted * (1 + sign * scale * cell_sim.ECHO_TOLERANCE)
    if passes:
        assert cell_sim.check_switch_echo(figures, design) == {}
    else:
        with pytest.raises(SimulationError, match="ran with %s" % name):
            cell_sim.check_switch_echo(figures, design)


# COMMAND
def test_command_exits_nonzero_on_misspelt_net(built, tmp_path):
    netlist, wells = inputs(built)
    wells = altered(wells, tmp_path / "wells.spice", "xdut.body1 ", "xdut.bodyl ")
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.cell_sim", "cv", "--netlist", str(netlist),
                             "--wells", str(wells), "--run", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wells check failed" in result.stderr
