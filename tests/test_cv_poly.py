import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import altered, cell_inputs, CASES, ROOT
from yancap import drawn
from yancap.analysis import cv_poly, ngspice, twotone, volterra
from yancap.analysis.budget import isolbox_capacitance
from yancap.analysis.cv_poly import GRID_COLUMNS, CvPolyError, agreement, read_grid, read_network
from yancap.analysis.ngspice import SimulationError
from yancap.analysis.volterra import (DeviceGrid, Element, Junction, Network, Response, VolterraError, capacitor,
                                      fit_junction, fit_polynomial, im3_figures, iip3_dbm, larger_product,
                                      source_emf)
from yancap.cells.unit import dtc_cell

CASE_FOLDER = CASES / "cv_poly"
F1, F2 = 1.95e9, 2.05e9
R_SOURCE = 50.0
CELL = "dtc_cell_32"


def omega(hz):
    return 2 * math.pi * hz


def shunt_network(admittance, f1=F1, f2=F2):
    """Nodes behind the source resistance: R from the source to node 1, and admittance(hz) the nodal
    matrix of everything else, with each node's voltage to ground as its coordinate."""
    responses = {}
    for hz in (f1, f2, f2 - f1, 2 * f1, 2 * f2, 2 * f1 - f2, 2 * f2 - f1):
        matrix = np.array(admittance(hz), dtype=complex)
        matrix[0, 0] += 1 / R_SOURCE
        impedance = np.linalg.inv(matrix)
        source = impedance[:, 0] / R_SOURCE
        transfer = -impedance                       # 1 A drawn from each node
        responses[hz] = Response(source, transfer, transfer[0] / R_SOURCE)
    columns = tuple("v%d" % index for index in range(1, len(source) + 1))
    return Network(columns, R_SOURCE, responses, dict.fromkeys(columns, 0.0))


# HAND CALCULATION: A CUBIC CAPACITOR BEHIND THE SOURCE RESISTANCE
# C(v) = C0 + C2 v^2 / 2, so q = C0 v + C2 v^3 / 6. Each tone reaches the capacitor as E / (1 + jwRC0), the
# cubic charge at 2 f1 - f2 is (C2 / 6)(3/4) A^2 B*, and its current j w3 q splits between C0 and R, so
# I = j w3 (C2 / 8) A^2 B* / (1 + j w3 R C0) flows in the source, which takes |I|^2 R / 2.
C0, C2 = 1e-12, 2e-15


def cubic_capacitor_dbm(pav_dbm, main, other):
    emf = math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (pav_dbm / 10))
    a = emf / (1 + 1j * omega(main) * R_SOURCE * C0)
    b = emf / (1 + 1j * omega(other) * R_SOURCE * C0)
    product = omega(2 * main - other)
    current = 1j * product * C2 / 8 * a * a * b.conjugate() / (1 + 1j * product * R_SOURCE * C0)
    return 10 * math.log10(abs(current) ** 2 * R_SOURCE / 2 / 1e-3)


def test_cubic_capacitor_against_hand_calculation():
    network = shunt_network(lambda hz: [[1j * omega(hz) * C0]])
    figures = im3_figures(network, [capacitor("C", "v1", C0, 0.0, C2)], 10.0, F1, F2)
    for side, main, other in (("low", F1, F2), ("high", F2, F1)):
        hand = cubic_capacitor_dbm(10.0, main, other)
        assert agreement(figures["im3_%s_dbm" % side], hand, 0.001) == pytest.approx(0, abs=0.001)
    # EMF 2 V, |A| = 1.7054 V, |B| = 1.6815 V, |I| = 12.287 uA, so -54.23 dBm; 10% more C2 gives -53.40
    assert figures["im3_low_dbm"] == pytest.approx(-54.23, abs=0.01)
    # The upper product has |A| = 1.6815 V, |B| = 1.7054 V and |I| = 13.495 uA at 2.15 GHz, so -53.42 dBm.
    # It is the larger, and IIP3 = 10 + 63.42 / 2 = 41.71 dBm.
    assert figures["im3_high_dbm"] == pytest.approx(-53.42, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(-53.42, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(41.71, abs=0.01)


def test_cubic_capacitor_falls_three_to_one():
    network = shunt_network(lambda hz: [[1j * omega(hz) * C0]])
    element = [capacitor("C", "v1", C0, 0.0, C2)]
    upper, lower = im3_figures(network, element, 10.0, F1, F2), im3_figures(network, element, 0.0, F1, F2)
    assert upper["im3_low_dbm"] - lower["im3_low_dbm"] == pytest.approx(30.0, abs=1e-9)
    assert upper["iip3_dbm"] == pytest.approx(lower["iip3_dbm"], abs=1e-9)


def test_hand_calculation_just_past_its_tolerance_fails():
    network = shunt_network(lambda hz: [[1j * omega(hz) * C0]])
    figure = im3_figures(network, [capacitor("C", "v1", C0, 0.0, C2)], 10.0, F1, F2)["im3_low_dbm"]
    with pytest.raises(CvPolyError, match="more than"):
        agreement(figure, cubic_capacitor_dbm(10.0, F1, F2) + 0.0011, 0.001)


# SECOND SIMULATION: TWO NODES IN THE TIME DOMAIN
# Node 1 behind the source resistance, R2 to node 2, a capacitance to ground at each, and an element of
# both node voltages with a capacitance that is no charge's derivative (slope not symmetric), a square
# and a cubic term in C and in G. The IM3 current into the source comes from a Runge-Kutta run and an
# FFT over one common period of the tones.
R2, C_NODES = 100.0, np.array([1.0e-12, 0.5e-12])
K0 = np.array([[0.30e-12, 0.05e-12], [0.05e-12, 0.20e-12]])
K1 = np.array([[[0.06, -0.02], [0.03, 0.01]], [[-0.01, 0.04], [0.02, 0.05]]]) * 1e-12
K2 = np.array([[[[0.20, 0.05], [0.05, -0.10]], [[0.10, 0.02], [0.02, 0.06]]],
               [[[0.04, -0.03], [-0.03, 0.08]], [[-0.06, 0.02], [0.02, 0.15]]]]) * 1e-12
G0 = np.array([[2e-3, 0.0], [0.0, 1e-3]])
G1 = np.array([[[3e-3, 1e-3], [1e-3, -2e-3]], [[1e-3, -2e-3], [-2e-3, 4e-3]]])
G2 = np.zeros((2, 2, 2, 2))
G2[0, 0, 0, 0], G2[1, 1, 1, 1] = 6e-3, 9e-3


def two_node_admittance(hz):
    linear = np.array([[1 / R2, -1 / R2], [-1 / R2, 1 / R2]]) + np.diag(1j * omega(hz) * C_NODES)
    return linear + G0 + 1j * omega(hz) * K0


def time_domain_dbm(pav_dbm, f1, f2, step=2e-12, settle=2e-9, window=20e-9):
    emf = source_emf(pav_dbm, R_SOURCE)
    w1, w2 = omega(f1), omega(f2)

    def slope(time, x):
        source = emf * (math.cos(w1 * time) + math.cos(w2 * time))
        current = np.array([(source - x[0]) / R_SOURCE - (x[0] - x[1]) / R2, (x[0] - x[1]) / R2])
        current -= (G0 @ x + 0.5 * np.einsum("ijk,j,k->i", G1, x, x)
                    + np.einsum("ijkl,j,k,l->i", G2, x, x, x) / 6)
        capacitance = (np.diag(C_NODES) + K0 + np.einsum("ijk,k->ij", K1, x)
                       + 0.5 * np.einsum("ijkl,k,l->ij", K2, x, x))
        return np.linalg.solve(capacitance, current)

    x, time = np.zeros(2), 0.0
    settle_steps, window_steps = round(settle / step), round(window / step)
    node = np.zeros(window_steps)
    for index in range(settle_steps + window_steps):
        if index >= settle_steps:
            node[index - settle_steps] = x[0]
        k1 = slope(time, x)
        k2 = slope(time + step / 2, x + step / 2 * k1)
        k3 = slope(time + step / 2, x + step / 2 * k2)
        k4 = slope(time + step, x + step * k3)
        x = x + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += step
    spectrum = np.fft.rfft(node) * 2 / window_steps
    levels = {}
    for side, hz in (("low", 2 * f1 - f2), ("high", 2 * f2 - f1)):
        current = spectrum[round(hz * window)] / R_SOURCE
        levels[side] = 10 * math.log10(abs(current) ** 2 * R_SOURCE / 2 / 1e-3)
    return levels


# The wide pair puts the difference tone at 400 MHz, where its terms weigh more than at 100 MHz.
@pytest.mark.parametrize("f1, f2", [(F1, F2), (1.0e9, 1.4e9)])
def test_two_nodes_against_time_domain(f1, f2):
    element = Element("X", ("v1", "v2"), K0, K1, K2, 0.5 * (G1 + G1.transpose(0, 2, 1)), G2)
    network = shunt_network(two_node_admittance, f1, f2)
    # At -30 dBm the fifth-order terms, which the time domain has and the formula has not, are 0.001 dB.
    figures = im3_figures(network, [element], -30.0, f1, f2)
    simulated = time_domain_dbm(-30.0, f1, f2)
    for side in ("low", "high"):
        agreement(figures["im3_%s_dbm" % side], simulated[side], 0.01, "two nodes, " + side)
    # Without the square terms the figure moves by more than the tolerance, so a slip in them shows.
    cubes_only = Element("X", ("v1", "v2"), K0, np.zeros_like(K1), K2, np.zeros_like(G1), G2)
    without = im3_figures(network, [cubes_only], -30.0, f1, f2)
    assert abs(without["im3_low_dbm"] - figures["im3_low_dbm"]) > 1.0


# SIDEBANDS, IIP3 AND TOLERANCE
def test_larger_product_in_both_orders():
    assert larger_product(-80.0, -78.0) == (-78.0, "high")
    assert larger_product(-78.0, -80.0) == (-78.0, "low")
    assert larger_product(-79.0, -79.0) == (-79.0, "low")


def test_figures_take_the_larger_product():
    # Here the lower product is the larger, where the cubic capacitor above has the upper one larger.
    network = shunt_network(two_node_admittance)
    element = Element("X", ("v1", "v2"), K0, K1, K2, G1, G2)
    figures = im3_figures(network, [element], 0.0, F1, F2)
    assert figures["im3_low_dbm"] > figures["im3_high_dbm"] + 0.5
    assert figures["im3_dbm"] == figures["im3_low_dbm"]


def test_iip3_hand_calculation():
    # 4 dBm a tone and IM3 at -96 dBm, 100 dB below: the intercept lies 50 dB above 4 dBm
    assert iip3_dbm(4.0, -96.0) == pytest.approx(54.0, abs=1e-12)
    assert source_emf(10.0, 50.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("difference", [1.485, -1.485])
def test_agreement_inside_tolerance(difference):
    assert agreement(-95.0 + difference, -95.0) == pytest.approx(difference)


@pytest.mark.parametrize("difference", [1.515, -1.515])
def test_agreement_just_past_tolerance_fails(difference):
    with pytest.raises(CvPolyError, match="more than 1.50 dB"):
        agreement(-95.0 + difference, -95.0)


@pytest.mark.parametrize("difference", [10 * math.log10(2), -10 * math.log10(2)])
def test_agreement_refuses_a_factor_of_two(difference):
    with pytest.raises(CvPolyError, match="%s dB apart, more than 1.50 dB" % re.escape("%+.2f" % difference)):
        agreement(-95.0 + difference, -95.0)


def test_agreement_refuses_a_missing_figure():
    with pytest.raises(CvPolyError, match="not a finite number"):
        agreement(float("nan"), -95.0)


# FITS
def test_junction_fit_recovers_its_polynomial():
    volts = np.linspace(2.8, 3.8, 21)
    offset = volts - 3.3
    farads = 200e-15 * (1 - 0.08 * offset + 0.015 * offset ** 2 - 0.002 * offset ** 3 + 0.0004 * offset ** 4)
    junction = fit_junction(volts, farads)
    assert (junction.bias_volts, junction.a1, junction.a2) == pytest.approx((3.3, -0.08, 0.015), rel=1e-6)
    assert junction.c0 == pytest.approx(200e-15, rel=1e-9)


def test_fit_refuses_too_few_points():
    volts = np.linspace(2.8, 3.8, 5)
    with pytest.raises(VolterraError, match="too few"):
        fit_junction(volts, 200e-15 * np.ones(5))
    levels = np.linspace(-0.2, 0.2, 3)
    grid = np.array([(a, b, c) for a in levels for b in levels for c in levels])
    with pytest.raises(VolterraError, match="too few"):
        fit_polynomial(grid, np.ones(len(grid)), 4)


def test_fit_refuses_too_few_levels():
    offsets = np.array([[0.1 * (index % 3)] for index in range(40)])
    with pytest.raises(VolterraError, match="levels"):
        fit_polynomial(offsets, np.ones(40), 4)


def write_grid(path, drop=None):
    """A grid of a device whose K and G are known polynomials, written as the sweep deck writes it."""
    levels = np.linspace(-0.3, 0.3, 5)
    centre = np.array([2.4, 2.4, 0.0])
    probe = 1e3
    rows = []
    for index, offset in enumerate((a, b, c) for a in levels for b in levels for c in levels):
        if index == drop:
            continue
        offset = np.array(offset)
        capacitance = (np.arange(9).reshape(3, 3) * 1e-14 + 1e-13 + np.einsum("ijk,k->ij", THREE_K1, offset)
                       + 0.5 * np.einsum("ijkl,k,l->ij", THREE_K2, offset, offset))
        conductance = 1e-3 * np.eye(3) + np.einsum("ijk,k->ij", THREE_G1, offset)
        admittance = conductance + 1j * omega(probe) * capacitance
        row = [index, 1.2] + list(centre + offset)
        for driven in range(3):
            for into in range(3):
                row += [admittance[into, driven].real, admittance[into, driven].imag]
        rows.append(row)
    np.savetxt(path, np.array(rows), header=" ".join(GRID_COLUMNS), comments="")
    return probe


# K slopes with no symmetry, a K curvature symmetric in its last two indices, and G slopes symmetric
# in their last two as a DC current's are
THREE_K1 = np.arange(27, dtype=float).reshape(3, 3, 3) * 1e-15 - 10e-15
THREE_K2 = np.zeros((3, 3, 3, 3))
THREE_K2[0, 1, 2, 2] = THREE_K2[2, 0, 0, 1] = THREE_K2[2, 0, 1, 0] = 4e-15
THREE_G1 = np.zeros((3, 3, 3))
THREE_G1[0, 0, 0], THREE_G1[1, 0, 2], THREE_G1[1, 2, 0] = 2e-3, -1e-3, -1e-3


def test_device_grid_recovers_its_tensors(tmp_path):
    probe = write_grid(tmp_path / "grid.txt")
    grid = read_grid(tmp_path / "grid.txt")
    assert grid.gate == 1.2 and grid.centre == pytest.approx([2.4, 2.4, 0.0])
    element = volterra.device_element("M", ("d", "s", "b"), grid, probe)
    assert element.capacitance_slope == pytest.approx(THREE_K1, abs=1e-20)
    assert element.capacitance_curvature == pytest.approx(THREE_K2, abs=1e-19)
    assert element.conductance_slope == pytest.approx(THREE_G1, abs=1e-12)


def test_grid_with_a_missing_point_fails(tmp_path):
    write_grid(tmp_path / "grid.txt", drop=40)
    with pytest.raises(CvPolyError, match="not a whole grid"):
        read_grid(tmp_path / "grid.txt")


def slope_pair(asymmetry):
    """A slope tensor whose two orders of derivative differ by twice the asymmetry."""
    tensor = np.zeros((3, 3, 3))
    tensor[0, 1, 2], tensor[0, 2, 1] = 1e-3 + asymmetry, 1e-3 - asymmetry
    return tensor


def curvature_triple(asymmetry):
    """A curvature tensor whose largest departure from its average over the orders is the asymmetry."""
    tensor = np.zeros((3, 3, 3, 3))
    tensor[1, 0, 0, 2] = 1e-3 + asymmetry
    tensor[1, 0, 2, 0] = tensor[1, 2, 0, 0] = 1e-3 - asymmetry / 2
    return tensor


@pytest.mark.parametrize("build", [slope_pair, curvature_triple])
@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_asymmetry_just_inside_the_tolerance(build, share):
    averaged = volterra.symmetric(build(share * 2e-3), "M1", 2e-3)
    assert averaged == pytest.approx(build(0.0), abs=1e-15)


@pytest.mark.parametrize("build", [slope_pair, curvature_triple])
@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_asymmetry_just_past_the_tolerance_fails(build, share):
    with pytest.raises(VolterraError, match=r"not symmetric in its derivatives \(0.0101 of"):
        volterra.symmetric(build(share * 2e-3), "M1", 2e-3)


def test_asymmetric_conductance_fails():
    tensor = np.zeros((3, 3, 3))
    tensor[0, 1, 2] = 1e-3
    with pytest.raises(VolterraError, match="not symmetric"):
        volterra.symmetric(tensor, "M1 conductance_slope", 1e-3)


# SPANS, GEOMETRY AND BIAS
@pytest.mark.parametrize("kind, swing, span", [("off", 0.99, 0.99), ("on", 0.297, 0.3), ("well", 1.98, 1.98)])
def test_swing_just_inside_its_span_limit(kind, swing, span):
    assert cv_poly.rounded_span(swing, kind, kind) == span


@pytest.mark.parametrize("kind, swing, limit", [("off", 1.01, "1.00"), ("on", 0.303, "0.30"), ("well", 2.02, "2.00")])
def test_swing_just_past_its_span_limit_fails(kind, swing, limit):
    with pytest.raises(CvPolyError, match="the %s swing of %.3f V lies beyond %s V" % (kind, swing, limit)):
        cv_poly.rounded_span(swing, kind, kind)


SPANS = {"off_drain_span": 0.55, "on_body_span": 0.12, "well_span": 0.35}


@pytest.mark.parametrize("offset", [0.99e-6, -0.99e-6])
def test_sweep_just_inside_its_asked_span(offset):
    cv_poly.check_spans(dict(SPANS, on_body_span=0.12 + offset), SPANS, 4.0)


@pytest.mark.parametrize("offset", [1.01e-6, -1.01e-6])
def test_sweep_just_past_its_asked_span_fails(offset):
    with pytest.raises(CvPolyError, match="the sweep spans on_body_span = %.6f V" % (0.12 + offset)):
        cv_poly.check_spans(dict(SPANS, on_body_span=0.12 + offset), SPANS, 4.0)


def test_sweep_without_a_span_fails():
    swept = {name: span for name, span in SPANS.items() if name != "well_span"}
    with pytest.raises(CvPolyError, match="give no well_span"):
        cv_poly.check_spans(swept, SPANS, 4.0)


# Sizes of the 192.3 um cell, and the deck's printout of them
GEOMETRY = {"switch_width": 192.3e-6, "switch_length": 0.45e-6, "switch_fingers": 10,
            "well_length": 14.57e-6, "well_width": 23.38e-6}
PRINTED = {"switch_width_um": 192.3, "switch_length_um": 0.45, "switch_fingers": 10.0,
           "well_length_um": 14.57, "well_width_um": 23.38}


@pytest.mark.parametrize("name", sorted(PRINTED))
@pytest.mark.parametrize("share", [0.99e-6, -0.99e-6])
def test_printed_geometry_just_inside_its_tolerance(name, share):
    cv_poly.check_geometry(dict(PRINTED, **{name: PRINTED[name] * (1 + share)}), GEOMETRY)


@pytest.mark.parametrize("name", sorted(PRINTED))
@pytest.mark.parametrize("share", [1.01e-6, -1.01e-6])
def test_printed_geometry_just_past_its_tolerance_fails(name, share):
    with pytest.raises(SimulationError, match="the sweep ran with %s = " % name):
        cv_poly.check_geometry(dict(PRINTED, **{name: PRINTED[name] * (1 + share)}), GEOMETRY)


def test_printed_geometry_of_another_cell_fails():
    with pytest.raises(SimulationError, match="switch_width_um = 250, not 192.3"):
        cv_poly.check_geometry(dict(PRINTED, switch_width_um=250.0), GEOMETRY)


def biased_cell(coordinate=None, offset=0.0):
    """A grid centred 1.2 V above the gate on drain and source and 1.2 V below it on the body, wells
    swept about 3.3 V, and a cell that sits there but for one coordinate moved by offset."""
    grid = DeviceGrid(1.2, np.array([2.4, 2.4, 0.0]), np.zeros((1, 3)), np.zeros((1, 3, 3), dtype=complex))
    junctions = {name: Junction(3.3, 100e-15, -0.05, 0.01) for name in cv_poly.JUNCTIONS}
    point = {name: {"d": 1.2, "s": 1.2, "b": -1.2}.get(name.split("_")[1], 3.3) for name in cv_poly.COORDINATES}
    if coordinate is not None:
        point[coordinate] += offset
    return Network(cv_poly.COORDINATES, R_SOURCE, {}, point), grid, junctions


def test_cell_on_its_sweep_bias():
    cv_poly.check_bias(*biased_cell(), "off")


@pytest.mark.parametrize("coordinate", ["m3_d", "m1_b", "w2_nbl"])
@pytest.mark.parametrize("offset", [0.0198, -0.0198])
def test_cell_just_inside_the_bias_tolerance(coordinate, offset):
    cv_poly.check_bias(*biased_cell(coordinate, offset), "off")


@pytest.mark.parametrize("coordinate, message", [
    ("m3_d", "M3 d sits at %.3f V from its gate in the cell, and the grid is centred at 1.200 V"),
    ("m1_b", "M1 b sits at %.3f V from its gate in the cell, and the grid is centred at -1.200 V"),
    ("w2_nbl", "well 2 nbl junction sits at %.3f V in the cell, and its sweep is centred at 3.300 V"),
])
@pytest.mark.parametrize("offset", [0.0202, -0.0202])
def test_cell_just_past_the_bias_tolerance_fails(coordinate, message, offset):
    network, grid, junctions = biased_cell(coordinate, offset)
    with pytest.raises(CvPolyError, match=message % network.operating_point[coordinate]):
        cv_poly.check_bias(network, grid, junctions, "off")


def one_frequency_network(hz):
    response = Response(np.array([1.0 + 1.0j]), np.eye(1, dtype=complex), np.ones(1, dtype=complex))
    return Network(("v1",), R_SOURCE, {hz: response}, {"v1": 0.0})


@pytest.mark.parametrize("offset", [0.99, -0.99])
def test_frequency_just_inside_its_tolerance(offset):
    network = one_frequency_network(2.15e9)
    assert network.at(2.15e9 + offset).source == pytest.approx([1.0 + 1.0j])
    assert network.at(-2.15e9 - offset).source == pytest.approx([1.0 - 1.0j])


@pytest.mark.parametrize("offset", [1.01, -1.01])
def test_frequency_just_past_its_tolerance_fails(offset):
    with pytest.raises(VolterraError, match="holds no response"):
        one_frequency_network(2.15e9).at(2.15e9 + offset)


# SWEEP AND NETWORK FILES
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(CvPolyError, match="not found"):
        read_grid(tmp_path / "cv_sweep_off.txt")
    with pytest.raises(CvPolyError, match="not found"):
        cv_poly.well_junctions(tmp_path)


@pytest.mark.parametrize("case, message", [("grid_missing_column.txt", "missing y_b_b_im"),
                                           ("grid_garbled_value.txt", "not all numbers"),
                                           ("grid_truncated.txt", "holds 9 values"),
                                           ("grid_nan.txt", "not finite")])
def test_garbled_sweep_file_fails(case, message):
    with pytest.raises(CvPolyError, match=message):
        read_grid(CASE_FOLDER / case)


def test_network_missing_a_drive_fails():
    with pytest.raises(CvPolyError, match="has no drive"):
        read_network(CASE_FOLDER / "network_missing_drive.txt", R_SOURCE)


def test_empty_sweep_file_fails(tmp_path):
    (tmp_path / "cv_sweep_wells.txt").write_text("")
    with pytest.raises(CvPolyError, match="empty"):
        cv_poly.well_junctions(tmp_path)


# SAME SETUP AS THE TRANSIENT
def deck_parameters(path, names):
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if name in names:
                    values[name] = float(value)
    assert set(values) == set(names), path
    return values


def test_tones_and_power_match_twotone():
    names = ("r_source", "f1", "f2", "vdd", "vddl", "sd_off")
    transient = deck_parameters(ROOT / "benches" / "twotone.sp", names + ("pav_dbm",))
    network = deck_parameters(cv_poly.NETWORK_BENCH, names)
    for name in names:
        assert network[name] == transient[name], name
    assert cv_poly.DEFAULT_PAV_DBM == transient["pav_dbm"]


REPORT_OFF = CASE_FOLDER / "twotone_off_report.txt"
REPORT_ON = CASE_FOLDER / "twotone_on_report.txt"
OFF_FIGURES = {"pav_dbm": 4.0, "off_im3_low_dbm": -96.7739, "off_im3_high_dbm": -95.4273}


def test_comparison_with_a_twotone_report():
    figures = dict(OFF_FIGURES, off_im3_low_dbm=-96.7739 + 1.485, off_im3_high_dbm=-95.4273 - 1.485)
    assert cv_poly.compare(figures, REPORT_OFF, "off") == pytest.approx({"low": 1.485, "high": -1.485})
    with pytest.raises(CvPolyError, match="not ON"):
        cv_poly.compare(dict(figures, on_im3_low_dbm=-90.0, on_im3_high_dbm=-90.0), REPORT_OFF, "on")
    with pytest.raises(CvPolyError, match="10 dBm"):
        cv_poly.compare(dict(figures, pav_dbm=10.0), REPORT_OFF, "off")
    on = {"pav_dbm": 4.0, "on_im3_low_dbm": -103.631, "on_im3_high_dbm": -102.404}
    assert cv_poly.compare(on, REPORT_ON, "on") == pytest.approx({"low": 0.0, "high": 0.0}, abs=1e-9)


@pytest.mark.parametrize("side, difference", [("low", 1.516), ("low", -1.516), ("high", 1.516), ("high", -1.516),
                                              ("low", 10 * math.log10(2)), ("low", -10 * math.log10(2)),
                                              ("high", 10 * math.log10(2)), ("high", -10 * math.log10(2))])
def test_comparison_past_its_tolerance_fails(side, difference):
    name = "off_im3_%s_dbm" % side
    figures = dict(OFF_FIGURES, **{name: OFF_FIGURES[name] + difference})
    with pytest.raises(CvPolyError, match="off im3 %s: .* %s dB apart, more than 1.50 dB"
                       % (side, re.escape("%+.2f" % difference))):
        cv_poly.compare(figures, REPORT_OFF, "off")


@pytest.mark.parametrize("offset", [0.99e-6, -0.99e-6])
def test_report_just_inside_the_figure_power(offset):
    cv_poly.compare(dict(OFF_FIGURES, pav_dbm=4.0 + offset), REPORT_OFF, "off")


@pytest.mark.parametrize("offset", [1.01e-6, -1.01e-6])
def test_report_just_past_the_figure_power_fails(offset):
    with pytest.raises(CvPolyError, match="is a run at 4 dBm a tone, and this figure is for %.7g dBm" % (4 + offset)):
        cv_poly.compare(dict(OFF_FIGURES, pav_dbm=4.0 + offset), REPORT_OFF, "off")


@pytest.mark.parametrize("case, message", [("twotone_off_report_garbled.txt", "unparsed figure line"),
                                           ("twotone_off_report_missing_figure.txt", "missing .*p_im3_high_dbm")])
def test_garbled_twotone_report_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        cv_poly.compare(OFF_FIGURES, CASE_FOLDER / case, "off")


# COMMAND
def command(tmp_path, *arguments):
    """cv_poly on a netlist that is not there, so that only the reports are read before it stops."""
    return subprocess.run([sys.executable, "-m", "yancap.analysis.cv_poly", "--run", str(tmp_path / "run"),
                           "--netlist", str(tmp_path / "none.spice"), "--wells", str(tmp_path / "none.wells.spice")]
                          + [str(argument) for argument in arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("given, missing", [("--twotone-on", "--twotone-off"), ("--twotone-off", "--twotone-on")])
def test_command_without_a_report_fails(tmp_path, given, missing):
    report = REPORT_ON if given == "--twotone-on" else REPORT_OFF
    result = command(tmp_path, given, report)
    assert result.returncode != 0
    assert "the following arguments are required: %s" % missing in result.stderr
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("off, on, message", [
    ("none.txt", REPORT_ON, "report .*none.txt not found"),
    (REPORT_OFF, "none.txt", "report .*none.txt not found"),
    (CASE_FOLDER / "twotone_off_report_garbled.txt", REPORT_ON, "unparsed figure line: 'p_im3_high_dbm = -95.42.73'"),
    (CASE_FOLDER / "twotone_off_report_missing_figure.txt", REPORT_ON, "missing .*p_im3_high_dbm"),
    (REPORT_OFF, REPORT_OFF, "twotone_off_report.txt is a run with state_on = 0, not ON"),
])
def test_command_with_a_bad_report_fails(tmp_path, off, on, message):
    off, on = (tmp_path / name if isinstance(name, str) else name for name in (off, on))
    result = command(tmp_path, "--twotone-off", off, "--twotone-on", on)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert not (tmp_path / "run").exists()


def test_command_at_another_power_than_its_reports_fails(tmp_path):
    result = command(tmp_path, "--pav-dbm", 10, "--twotone-off", REPORT_OFF, "--twotone-on", REPORT_ON)
    assert result.returncode == 1
    assert "is a run at 4 dBm a tone, and this figure is for 10 dBm" in result.stderr


def test_command_reads_both_reports_before_the_netlist(tmp_path):
    result = command(tmp_path, "--twotone-off", REPORT_OFF, "--twotone-on", REPORT_ON)
    assert result.returncode == 1
    assert "none.spice not found" in result.stderr


# THE CELL
def inputs(built):
    return cell_inputs(built, CELL)


@pytest.fixture(scope="module")
def cell_figures(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cv_poly")
    sweep, network = cv_poly.simulate(*inputs(built), folder, cv_poly.DEFAULT_PAV_DBM)
    return cv_poly.analyse(sweep, network, cv_poly.DEFAULT_PAV_DBM), sweep, network


@pytest.fixture(scope="module")
def transient_reports(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    for state in ("OFF", "ON"):
        twotone.run(*inputs(built), state, cv_poly.DEFAULT_PAV_DBM, folder / state.lower())
    return {"off": folder / "off" / "report.txt", "on": folder / "on" / "report.txt"}


def test_cell_figures(design, cell_figures):
    figures, _, _ = cell_figures
    # isolbox junctions of the cell's own wells at VDDH, as budget.isolbox_capacitance has them
    (size,) = {(device.params["l"], device.params["w"]) for device in dtc_cell(design).flat().devices
               if device.kind == "isolbox"}
    well, substrate = isolbox_capacitance(*size, design["bias"]["vddh"])
    assert figures["pwell_c0_ff"] == pytest.approx(well * 1e15, rel=1e-3)
    assert figures["nbl_c0_ff"] == pytest.approx(substrate * 1e15, rel=1e-3)
    assert figures["nbl_a1"] < 0 < figures["nbl_a2"]


@pytest.mark.parametrize("state", ["off", "on"])
def test_cell_agrees_with_the_transient(cell_figures, transient_reports, state):
    figures, _, _ = cell_figures
    differences = cv_poly.compare(figures, transient_reports[state], state)
    assert set(differences) == {"low", "high"}


def test_analysis_at_another_power_fails(cell_figures):
    _, sweep, network = cell_figures
    with pytest.raises(CvPolyError, match="asks for"):
        cv_poly.analyse(sweep, network, cv_poly.DEFAULT_PAV_DBM + 6)


def test_sweep_off_the_cell_bias_fails(cell_figures):
    _, sweep, network = cell_figures
    grid = read_grid(sweep / "cv_sweep_off.txt")
    tones = cv_poly.read_report(network / "report.txt", cv_poly.NETWORK_FIGURES)
    cell = read_network(network / "cv_network_off.txt", tones["r_source_ohm"])
    junctions = cv_poly.well_junctions(sweep)
    cv_poly.check_bias(cell, grid, junctions, "off")
    shifted = Network(cell.columns, cell.resistance, cell.responses, dict(cell.operating_point, m3_b=-1.25))
    with pytest.raises(CvPolyError, match="M3 b sits at -1.250 V"):
        cv_poly.check_bias(shifted, grid, junctions, "off")


def drawn_copy(netlist, folder, change):
    """A copy of the netlist and of its drawn values, the drawn values changed."""
    values = drawn.load(netlist)
    change(values)
    copy = folder / netlist.name
    copy.write_text(netlist.read_text())
    drawn.write(values, copy)
    return copy


@pytest.mark.parametrize("index", [0, 1])
def test_unequal_switches_fail(built, tmp_path, index):
    # the narrower switch first and second
    netlist, wells = inputs(built)

    def narrower(values):
        values["switches"][index]["w_um"] *= 0.8

    netlist = drawn_copy(netlist, tmp_path, narrower)
    with pytest.raises(CvPolyError, match="2 sizes"):
        cv_poly.simulate(netlist, wells, tmp_path / "run", cv_poly.DEFAULT_PAV_DBM)


def test_wells_include_of_another_size_fails(built, tmp_path):
    netlist, wells = inputs(built)

    def wider(values):
        for well in values["wells"]:
            well["w_um"] += 1.0

    netlist = drawn_copy(netlist, tmp_path, wider)
    with pytest.raises(CvPolyError, match="draws"):
        cv_poly.simulate(netlist, wells, tmp_path / "run", cv_poly.DEFAULT_PAV_DBM)


def test_missing_drawn_values_fail(built, tmp_path):
    netlist, wells = inputs(built)
    copy = tmp_path / netlist.name
    copy.write_text(netlist.read_text())
    with pytest.raises(CvPolyError, match="no drawn values"):
        cv_poly.simulate(copy, wells, tmp_path / "run", cv_poly.DEFAULT_PAV_DBM)


def test_misspelt_ring_fails(built, tmp_path):
    netlist, wells = inputs(built)
    wells = altered(wells, tmp_path / "wells.spice", "xdut.ring3 ", "xdut.rign3 ")
    with pytest.raises(CvPolyError, match="the wells join"):
        cv_poly.simulate(netlist, wells, tmp_path / "run", cv_poly.DEFAULT_PAV_DBM)


def test_network_deck_checks_its_levels(built, tmp_path):
    # n2 fed from G instead of SD passes the Python checks and must fail in the deck
    netlist, wells = inputs(built)
    drawn.write(drawn.load(netlist), tmp_path / "cell.spice")
    netlist = altered(netlist, tmp_path / "cell.spice", "XRSDN2_10 RSDN2_9_10 SD VSS", "XRSDN2_10 RSDN2_9_10 G VSS")
    with pytest.raises(SimulationError, match="levels check failed: off"):
        cv_poly.simulate(netlist, wells, tmp_path / "run", cv_poly.DEFAULT_PAV_DBM)


def test_sweep_deck_without_the_cell_geometry_fails(root, tmp_path):
    # The deck holds no default sizes, so a run that forgets them must stop, not sweep a stale device.
    with pytest.raises(SimulationError, match="ngspice exited"):
        ngspice.run_deck(None, None, tmp_path / "run", root / "benches" / "cv_sweep.sp", cv_poly.SWEEP_FIGURES, ())
