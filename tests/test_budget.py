import dataclasses
import math
import subprocess

import numpy as np
import pytest

from yancap import description as design_description
from yancap.analysis import budget, cell_sim
from yancap.analysis.budget import (DEVICE_FIGURES, LOSSES, Q_TOLERANCE, TAU_TOLERANCE, BudgetError, Chain, OnCell,
                                    Resistor, SettleCell, check_agreement, design_cells, isolbox_capacitance,
                                    on_solution, q_on, poly_resistor, settle_tau, slower_pole)
from yancap import drawn, registry
from yancap.cells.unit import dtc_cell

OMEGA = 2 * math.pi * 2e9
UNIT = 280e-15
OPEN = Resistor(ohms=1e15, contact_ohms=0.0, end_farads=0.0)


def unit_values(design):
    """Drawn values of the unit cell of the description, as the build writes them."""
    return drawn.values(dtc_cell(design), registry.one(registry.entries(design), "unit"), design, "designs/dtc8.toml")


def bare_stack(**changes):
    """A cell whose only loss is R_on: no resistor loads its nodes and no path leaves its channel."""
    cell = OnCell(devices=4, unit_farads=UNIT, on_ohms=22.08,
                  gate_path_ohms=0.0, gate_path_farads=0.0, body_path_ohms=0.0, body_path_farads=0.0,
                  well_farads=0.0, substrate_farads=0.0,
                  gate_resistor=OPEN, body_resistor=OPEN, stack_resistor=OPEN, ring_resistor=OPEN)
    return dataclasses.replace(cell, **changes)


@pytest.fixture(scope="module")
def runs(design, built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    netlist = built / "netlist" / "dtc_cell_32.spice"
    wells = built / "pex" / "dtc_cell_32.wells.spice"
    return {"device": cell_sim.run("device", folder / "device", design=design),
            "cv": cell_sim.run("cv", folder / "cv", netlist, wells),
            "settle": cell_sim.run("settle", folder / "settle", netlist, wells)}


@pytest.fixture(scope="module")
def extracted_runs(extracted, spread, tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget_rc")
    _, wells = spread
    return {"cv": cell_sim.run("cv", folder / "cv", extracted, wells)}


@pytest.fixture(scope="module")
def cells(design, runs):
    return design_cells(unit_values(design), runs["device"], design["bias"]["vddh"])


# HAND CALCULATIONS, Q
def test_q_of_a_bare_stack():
    # Y = 1 / (R + 2 / jwC), so Q = 2 / (w C R) = 2 / (1.25664e10 * 280e-15 * 22.08) = 25.74
    assert q_on(bare_stack()) == pytest.approx(25.743, rel=1e-4)
    assert q_on(bare_stack()) == pytest.approx(2 / (OMEGA * UNIT * 22.08), rel=1e-9)


def test_q_of_thirteen_resistors_on_the_stack():
    # R_on = 0, and 13 resistors of 200 kOhm on the stack: the 5 of SD, and the 4 of G and of VSS
    # behind paths large enough that gates and bodies follow the stack.
    # With g = 13/R and b = w C_U, Y = jb (g + jb) / (g + 2jb), so Re Y = b^2 g / (g^2 + 4 b^2),
    # which is g/4 = 13/(4R) for g << b, and Q = (g^2 + 2 b^2) / (b g).
    ideal = Resistor(ohms=200e3, contact_ohms=0.0, end_farads=0.0)
    cell = bare_stack(on_ohms=0.0, gate_path_farads=1.0, body_path_farads=1.0,
                      gate_resistor=ideal, body_resistor=ideal, stack_resistor=ideal)
    g, b = 13 / 200e3, OMEGA * UNIT
    admittance, losses = on_solution(cell)
    assert admittance.real == pytest.approx(b * b * g / (g * g + 4 * b * b), rel=1e-6)
    assert admittance.real == pytest.approx(13 / (4 * 200e3), rel=1e-3)
    assert q_on(cell) == pytest.approx((g * g + 2 * b * b) / (b * g), rel=1e-6)
    assert q_on(cell) == pytest.approx(108.28, rel=1e-4)
    assert losses["stack_resistors"] / admittance.real == pytest.approx(5 / 13, rel=1e-6)
    assert losses["on_resistance"] == 0


def test_losses_add_up_to_the_conductance(cells):
    admittance, losses = on_solution(cells[0])
    assert set(losses) == set(LOSSES)
    assert sum(losses.values()) == pytest.approx(admittance.real, rel=1e-9)


def test_rppd_of_the_cell_by_hand():
    # leff = 7 * 54.94 + (2 / 1.85 * 0.506 + 0.18) * 6 = 388.942 um, and r3_cmc takes 0.512 um of width
    # R = 260 * 388.942 / 0.512 + 2 * 70 = 197,650 Ohm
    # end C = 90 aF * 0.5 * (388.942 + 0.86) * 0.5 + 25 aF * (388.942 + 0.86 + 0.5) = 18.528 fF
    resistor = poly_resistor("rppd", 0.5, 54.94, 6)
    assert resistor.dc_ohms == pytest.approx(197650, rel=1e-4)
    assert resistor.end_farads == pytest.approx(18.528e-15, rel=1e-4)
    # Re Y is about 1/R + (w C)^2 R_contact, as the second review found for the straight resistor.
    by_hand = 1 / resistor.ohms + (OMEGA * resistor.end_farads) ** 2 * 70
    assert resistor.admittance(OMEGA).real == pytest.approx(by_hand, rel=0.01)


def test_rhigh_by_hand():
    # weff = 0.5 - 0.04 = 0.46 um, leff = 7 * 3.815 + (2 / 1.85 * 0.46 + 0.18) * 6 = 30.769 um,
    # and r3_cmc takes 0.04 um more off the width: R = 1360 * 30.769 / 0.42 + 2 * 160 = 99,953 Ohm,
    # which ngspice gives as 99,952 Ohm for the same rhigh at tt
    # end C = 90 aF * 0.5 * (30.769 + 0.86) * 0.5 + 25 aF * (30.769 + 0.86 + 0.5) = 1.515 fF
    resistor = poly_resistor("rhigh", 0.5, 3.815, 6)
    assert resistor.dc_ohms == pytest.approx(99953, rel=1e-4)
    assert resistor.end_farads == pytest.approx(1.515e-15, rel=2e-3)


def test_isolbox_capacitance_by_hand():
    # p-well: 967.2 aF * 27.05 * 12.47 / (1 + 3.3 / 0.7312)^0.3436
    #         + 436 aF * (2 * 43.72 - 8.4 - 3) / (1 + 3.3 / 0.7036)^0.3234 = 181.4 + 18.9 fF
    well, substrate = isolbox_capacitance(14.57, 29.15, 3.3)
    assert well == pytest.approx(200.36e-15, rel=1e-3)
    assert substrate == pytest.approx(39.44e-15, rel=1e-3)


# HAND CALCULATIONS, SETTLING
def test_gate_time_constant_of_the_plan():
    # 475 um with 0.73 pF of C_gg behind 100 kOhm, nothing in the SD path: 73 ns
    cell = SettleCell(devices=4, gate_farads=0.73e-12, gate_node_farads=0.0, stack_farads=0.0,
                      gate_resistor_ohms=100e3, stack_resistor_ohms=0.0)
    assert settle_tau(cell) == pytest.approx(73e-9, rel=1e-9)


def test_shared_charge_by_hand():
    # a = 200k / 4 = 50k, C1 = 4 * 0.5 pF = 2 pF, b = 200k / 5 = 40k, C2 = 1 pF
    # sum = a C1 + b (C1 + C2) = 100 + 120 = 220 ns, product = a b C1 C2 = 100 * 40 = 4000 ns^2
    # tau = (220 + sqrt(220^2 - 4 * 4000)) / 2 = (220 + 180) / 2 = 200 ns
    cell = SettleCell(devices=4, gate_farads=0.5e-12, gate_node_farads=0.0, stack_farads=1e-12,
                      gate_resistor_ohms=200e3, stack_resistor_ohms=200e3)
    assert settle_tau(cell) == pytest.approx((220 + math.sqrt(220 ** 2 - 16000)) / 2 * 1e-9, rel=1e-9)
    assert settle_tau(cell) == pytest.approx(200e-9, rel=1e-9)


@pytest.mark.parametrize("gate_ohms, stack_ohms, alone", [(1e6, 1e3, 1e6 * 1e-12), (1e3, 1e6, 1e6 / 2 * 11e-12)])
def test_slower_pole_is_taken_in_both_orders(gate_ohms, stack_ohms, alone):
    # One device, 1 pF of gate and 10 pF on the stack: the slow side sets tau whichever it is.
    cell = SettleCell(devices=1, gate_farads=1e-12, gate_node_farads=0.0, stack_farads=10e-12,
                      gate_resistor_ohms=gate_ohms, stack_resistor_ohms=stack_ohms)
    assert settle_tau(cell) == pytest.approx(alone, rel=0.02)


def test_slower_pole_of_given_roots():
    assert slower_pole(110.0, 1000.0) == pytest.approx(100.0)
    assert slower_pole(110.0, 0.0) == pytest.approx(110.0)
    with pytest.raises(BudgetError, match="discriminant"):
        slower_pole(10.0, 100.0)


# AGAINST THE SIMULATED CELL
def test_q_budget_matches_cell_cv(cells, runs):
    budget = q_on(cells[0])
    assert check_agreement("q_on", budget, runs["cv"]["q_on"], Q_TOLERANCE) == pytest.approx(0, abs=Q_TOLERANCE)
    admittance, _ = on_solution(cells[0])
    assert admittance.imag / OMEGA * 1e15 == pytest.approx(runs["cv"]["c_on_ff"], rel=0.02)


def test_tau_budget_matches_cell_settle(cells, runs):
    budget = settle_tau(cells[1]) * 1e9
    assert check_agreement("tau", budget, runs["settle"]["tau_ns"], TAU_TOLERANCE) == pytest.approx(0, abs=TAU_TOLERANCE)


# The budget takes the comb of the same extraction, so that both hold the same metal. The settle run of
# the extracted cell takes about 3 minutes, so make sim holds tau to it and pytest does not.
def test_comb_of_the_extraction_against_the_hand_figure(design, extracted):
    # With half straps the extraction and the hand figure agree: 4.978 and 5.024 Ohm over the stack, and 4.624 Ohm
    # extracted once Metal4 and Metal5 strap the bars between wells, which the hand figure leaves out (doc/losses.md).
    # Whole straps read 8.56 and 5.67 Ohm.
    extracted_comb, hand_comb = budget.stack_combs(extracted, design)
    assert 4.5 < hand_comb < 5.5
    assert extracted_comb / hand_comb == pytest.approx(0.92, abs=0.05)


# With the resistor bodies restored the budget gives 14.41 against 15.46 extracted at tt (-6.8%).
def test_q_budget_matches_the_extracted_cell(design, runs, extracted, extracted_runs):
    extracted_comb, _ = budget.stack_combs(extracted, design)
    on, _ = design_cells(unit_values(design), runs["device"], design["bias"]["vddh"], comb_ohms=extracted_comb)
    simulated = extracted_runs["cv"]["q_on"]
    difference = (q_on(on) - simulated) / simulated
    assert abs(difference) <= Q_TOLERANCE, "budget %.4g against %.4g extracted" % (q_on(on), simulated)


# TOLERANCES
@pytest.mark.parametrize("tolerance", [Q_TOLERANCE, TAU_TOLERANCE])
def test_agreement_just_inside_passes(tolerance):
    assert check_agreement("figure", 100 * (1 + tolerance) * 0.99999, 100, tolerance) > 0
    assert check_agreement("figure", 100 * (1 - tolerance) * 1.00001, 100, tolerance) < 0


@pytest.mark.parametrize("tolerance", [Q_TOLERANCE, TAU_TOLERANCE])
def test_agreement_just_past_is_refused(tolerance):
    with pytest.raises(BudgetError, match="differ by"):
        check_agreement("figure", 100 * (1 + tolerance) * 1.00001, 100, tolerance)
    with pytest.raises(BudgetError, match="differ by"):
        check_agreement("figure", 100 * (1 - tolerance) * 0.99999, 100, tolerance)


def test_simulated_values_just_past_are_refused(runs):
    q = runs["cv"]["q_on"]
    with pytest.raises(BudgetError, match="q_on"):
        check_agreement("q_on", q * (1 + Q_TOLERANCE) * 1.0001, q, Q_TOLERANCE)
    tau = runs["settle"]["tau_ns"]
    with pytest.raises(BudgetError, match="tau"):
        check_agreement("tau", tau * (1 - TAU_TOLERANCE) * 0.9999, tau, TAU_TOLERANCE)


# MISSING INPUTS
def test_none_in_the_on_cell_fails():
    with pytest.raises(BudgetError, match="on_ohms is missing"):
        bare_stack(on_ohms=None)
    with pytest.raises(BudgetError, match="ring_resistor is missing"):
        bare_stack(ring_resistor=None)


def test_none_in_the_settle_cell_fails():
    with pytest.raises(BudgetError, match="stack_farads is missing"):
        SettleCell(devices=4, gate_farads=0.5e-12, gate_node_farads=0.0, stack_farads=None,
                   gate_resistor_ohms=200e3, stack_resistor_ohms=200e3)


def test_missing_simulated_value_fails():
    with pytest.raises(BudgetError, match="simulated is missing"):
        check_agreement("q_on", 25.0, None, Q_TOLERANCE)


@pytest.mark.parametrize("name", DEVICE_FIGURES)
def test_absent_device_figure_fails(design, runs, name):
    figures = {key: value for key, value in runs["device"].items() if key != name}
    with pytest.raises(BudgetError, match="%s is missing" % name):
        design_cells(unit_values(design), figures, design["bias"]["vddh"])


def test_device_figures_of_another_width_fail(design, runs):
    figures = dict(runs["device"], width_um=120.0)
    with pytest.raises(BudgetError, match="another|120"):
        design_cells(unit_values(design), figures, design["bias"]["vddh"])


def test_negative_or_infinite_inputs_fail():
    with pytest.raises(BudgetError, match="0 or more"):
        bare_stack(well_farads=-1e-15)
    with pytest.raises(BudgetError, match="finite"):
        bare_stack(on_ohms=math.inf)


# COMMAND
@pytest.fixture()
def report_paths(runs, tmp_path):
    folder = tmp_path / "reports"
    paths = {}
    for name in ("device", "cv", "settle"):
        paths[name] = folder / name / "report.txt"
        paths[name].parent.mkdir(parents=True)
        paths[name].write_text("ngspice = ngspice-45\n\n" + "".join("%s = %r\n" % item for item in runs[name].items()))
    return paths


def test_command_compares_both_budgets(built, report_paths, capsys):
    assert budget.main(["--device", str(report_paths["device"]), "--cv", str(report_paths["cv"]),
                        "--settle", str(report_paths["settle"]),
                        "--drawn", str(built / "netlist" / "dtc_cell_32.drawn.json")]) == 0
    output = capsys.readouterr().out
    assert "q_on_difference = " in output and "tau_difference = " in output


@pytest.mark.parametrize("q_scale, tau_scale, missed, met", [(1.5, 1.0, "q_on", "tau"), (1.0, 1.5, "tau", "q_on")])
def test_command_prints_both_comparisons_and_fails_on_either(built, runs, report_paths, q_scale, tau_scale, missed,
                                                             met, capsys):
    for name, key, scale in (("cv", "q_on", q_scale), ("settle", "tau_ns", tau_scale)):
        figures = dict(runs[name], **{key: runs[name][key] * scale})
        lines = "".join("%s = %r\n" % item for item in figures.items())
        report_paths[name].write_text("ngspice = ngspice-45\n\n" + lines)
    assert budget.main(["--device", str(report_paths["device"]), "--cv", str(report_paths["cv"]),
                        "--settle", str(report_paths["settle"]),
                        "--drawn", str(built / "netlist" / "dtc_cell_32.drawn.json")]) == 1
    output = capsys.readouterr()
    assert "q_on_difference = " in output.out and "tau_difference = " in output.out
    assert "%s: budget" % missed in output.err and "%s: budget" % met not in output.err


def test_make_gives_both_budgets_the_description(root, tmp_path):
    design = "designs/study/a21_w192_cu320.toml"
    result = subprocess.run(["make", "-n", "--no-print-directory", "sim", "DESIGN=" + design, "OUT=%s" % tmp_path],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if "yancap.analysis.budget" in line]
    assert len(commands) == 2
    assert all(" --design %s " % design in line for line in commands)


def test_hand_comb_follows_the_description(root, design, extracted):
    # a21 straps each strip whole and dtc8 half of it, over devices of the same size
    study = design_description.load(root / "designs" / "study" / "a21_w192_cu320.toml")
    assert budget.stack_combs(extracted, design)[1] == pytest.approx(5.024, rel=1e-3)
    assert budget.stack_combs(extracted, study)[1] == pytest.approx(5.388, rel=1e-3)


def test_command_fails_without_drawn_values(report_paths, tmp_path, capsys):
    assert budget.main(["--device", str(report_paths["device"]), "--cv", str(report_paths["cv"]),
                        "--settle", str(report_paths["settle"]), "--drawn", str(tmp_path / "x.drawn.json")]) == 1
    assert "no drawn values" in capsys.readouterr().err


def test_command_fails_without_a_report(tmp_path, capsys):
    assert budget.main(["--device", str(tmp_path / "none.txt")]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_fails_on_a_settle_report_without_tau(built, runs, tmp_path, capsys):
    device = tmp_path / "device.txt"
    device.write_text("ngspice = ngspice-45\n\n" + "".join("%s = %r\n" % item for item in runs["device"].items()))
    cv = tmp_path / "cv.txt"
    cv.write_text("ngspice = ngspice-45\n\n" + "".join("%s = %r\n" % item for item in runs["cv"].items()))
    settle = tmp_path / "settle.txt"
    settle.write_text("ngspice = ngspice-45\n\nsettle_ns = 1217.0\n")
    assert budget.main(["--device", str(device), "--cv", str(cv), "--settle", str(settle),
                        "--drawn", str(built / "netlist" / "dtc_cell_32.drawn.json")]) == 1
    assert "tau_ns" in capsys.readouterr().err


# CHAINS AND COMB
def test_chain_of_one_is_the_resistor():
    segment = poly_resistor("rhigh", 0.5, 2.99, 0)
    assert Chain(segment, 1).admittance(OMEGA) == pytest.approx(segment.admittance(OMEGA), rel=1e-12)
    assert Chain(segment, 10).dc_ohms == pytest.approx(10 * segment.dc_ohms, rel=1e-12)


def test_chain_of_two_by_hand():
    # R = 50 kOhm, 1 fF at each end, no contacts. The far segment is jwC in parallel with 1/R to the
    # line, and the near one sees 2 jwC + 1/R at its far node:
    # Y = jwC + 1 / (R + 1 / (2 jwC + 1/R)) = 1.2566e-5 j + 1 / (50e3 + 1 / (2e-5 + 2.5133e-5 j))
    # The far node is 19386 - 24362j Ohm, so Re Y = 69386 / (69386^2 + 24362^2) = 1.2830e-5 S.
    segment = Resistor(ohms=50e3, contact_ohms=0.0, end_farads=1e-15)
    far = 1 / (2e-5 + 2j * OMEGA * 1e-15)
    by_hand = 1j * OMEGA * 1e-15 + 1 / (50e3 + far)
    assert Chain(segment, 2).admittance(OMEGA) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand.real == pytest.approx(1.2830e-5, rel=1e-4)


def test_long_chain_is_the_rc_line():
    # The rhigh of the second review's case 1, 200 kOhm and 5.965 fF, as a uniform line with its far end
    # grounded: Y = sqrt(jwC/R) coth(sqrt(jwCR)), 73.1 kOhm. 40 sections hold it within 1%.
    line = (1j * OMEGA * 5.965e-15 / 200e3) ** 0.5 / np.tanh((1j * OMEGA * 5.965e-15 * 200e3) ** 0.5)
    segment = Resistor(ohms=5e3, contact_ohms=0.0, end_farads=5.965e-15 / 80)
    chain = Chain(segment, 40).admittance(OMEGA)
    assert chain.real == pytest.approx(line.real, rel=0.01)
    assert 1 / line.real == pytest.approx(73.1e3, rel=0.01)


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_chain_count_must_be_whole(count):
    with pytest.raises(BudgetError, match="count"):
        Chain(Resistor(ohms=1e3, contact_ohms=0.0, end_farads=0.0), count)


def test_comb_adds_to_the_stack():
    # Q = 2 / (w C (R_on + comb)) = 2 / (1.25664e10 * 280e-15 * 30) = 18.95
    cell = bare_stack(on_ohms=22.08, comb_ohms=7.92)
    assert q_on(cell) == pytest.approx(18.946, rel=1e-4)
    admittance, losses = on_solution(cell)
    assert losses["comb"] / losses["on_resistance"] == pytest.approx(7.92 / 22.08, rel=1e-6)


def segment(values, name):
    chain = next(chain for chain in values["resistors"] if chain["name"] == name.rsplit("_", 1)[0])
    return chain, next(item for item in chain["segments"] if item["name"] == name)


def test_broken_chain_fails(design):
    values = unit_values(design)
    _, broken = segment(values, "RG1_5")
    broken["nets"] = ["RG1_4_5", "G"] + broken["nets"][2:]
    with pytest.raises(BudgetError, match="RG1 is not one chain"):
        budget.resistors_by_line(values, None)


def test_chains_of_unequal_length_fail(design):
    values = unit_values(design)
    chain, last = segment(values, "RB2_10")
    chain["segments"].remove(last)
    _, end = segment(values, "RB2_9")
    end["nets"] = [end["nets"][0], "VSS"] + end["nets"][2:]
    with pytest.raises(BudgetError, match="body chain length"):
        budget.resistors_by_line(values, None)
