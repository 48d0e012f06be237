import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import read_columns

from .. import wells as well_files
from .switch_sim import ROOT, SimulationError, read_report, run as run_deck

SWEEP_BENCH = ROOT / "benches" / "cv_sweep.sp"
NETWORK_BENCH = ROOT / "benches" / "cv_network.sp"
CELL = "dtc_cell_32"
STATES = ("off", "on")
DEVICES = 4
DEFAULT_PAV_DBM = 4.0           # the pav_dbm of twotone.sp
# IM3 of the two methods differs by under 0.9 dB at 4 and 10 dBm, and a factor of 2 in IM3 power is 3.01 dB.
TOLERANCE_DB = 1.5              # against the two-tone transient, each product and state

# FITS
# Each sweep spans the peak two-tone swing of its element at the available power, as the first-order
# solution of the network gives it. The devices' C is not smooth where the drain meets the source
# voltage, so their IM3 does not follow a Taylor series and a fit narrower than the swing overstates it.
# Each C and G entry of a device grid (5 levels on each axis) gets a polynomial of total degree 4, and
# each well junction's C(v) (21 points) one of degree 4. Only value, slope and curvature at the bias
# enter the IM3, and the two orders above them keep those from bending with the span.
GRID_ORDER = 4
CURVE_ORDER = 4
SPAN_STEP_V = 0.01
SPAN_FLOOR_V = 0.02
# Beyond these the OFF channel opens, the ON junctions at 0 V conduct, or a well nears 0 V.
SPAN_LIMITS_V = {"off": 1.0, "on": 0.3, "well": 2.0}
AXES = ("drain", "source", "body")
SYMMETRY_TOLERANCE = 0.01       # of the largest slope, between dG_ij/dx_k and dG_ik/dx_j
BAND_HZ = 2e9
BIAS_TOLERANCE_V = 0.02         # centre of a sweep against the cell's own operating point
FREQUENCY_TOLERANCE_HZ = 1.0
GEOMETRY_TOLERANCE = 1e-6       # relative, the sweep deck's printed sizes against the cell's
SPAN_MATCH_TOLERANCE_V = 1e-6   # sweep span against the one the swing asks for
POWER_MATCH_TOLERANCE_DB = 1e-6  # power of a two-tone report against the figure's

# FILES
# The decks write these into their run folders.
SWEEP_FILES = {"off": "cv_sweep_off.txt", "on": "cv_sweep_on.txt"}
WELL_FILE = "cv_sweep_wells.txt"
NETWORK_FILES = {"off": "cv_network_off.txt", "on": "cv_network_on.txt"}
REPORT = "report.txt"

TERMINALS = ("d", "s", "b")
JUNCTIONS = ("pwell", "nbl")
GRID_COLUMNS = (("point", "gate", "drain", "source", "body")
                + tuple("y_%s_%s_%s" % (driven, into, part)
                        for driven in TERMINALS for into in TERMINALS for part in ("re", "im")))
WELL_COLUMNS = ("point", "ring", "well_farads", "substrate_farads")
COORDINATES = (tuple("m%d_%s" % (device, terminal) for device in range(1, DEVICES + 1) for terminal in TERMINALS)
               + tuple("w%d_%s" % (well, junction) for well in range(1, DEVICES + 1) for junction in JUNCTIONS))
NETWORK_COLUMNS = (("point", "drive", "hz", "a_re", "a_im")
                   + tuple("%s_%s" % (name, part) for name in COORDINATES for part in ("re", "im")))

SWEEP_FIGURES = ("switch_width_um", "switch_length_um", "switch_fingers", "well_length_um", "well_width_um",
                 "probe_hz", "off_points", "on_points", "well_points")
NETWORK_FIGURES = ("r_source_ohm", "f1_hz", "f2_hz", "off_rows", "on_rows")
NETWORK_CONFIRMATIONS = ("wells check passed: off", "levels check passed: off",
                         "wells check passed: on", "levels check passed: on")
TWOTONE_FIGURES = ("state_on", "p_av_dbm", "p_im3_low_dbm", "p_im3_high_dbm", "p_im3_dbm")

SWITCH_LINE = re.compile(r"X(M\d+) (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos w=(\S+)u l=(\S+)u ng=(\d+) m=1")


class CvPolyError(ValueError):
    pass


def dbm(watts):
    if not watts > 0:
        raise CvPolyError("a power of %r W has no level in dBm" % watts)
    return 10 * math.log10(watts / 1e-3)


def source_emf(pav_dbm, resistance):
    """Peak EMF of a source of this resistance that makes pav_dbm available."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (pav_dbm / 10))


def iip3_dbm(pav_dbm, im3_dbm):
    return pav_dbm + (pav_dbm - im3_dbm) / 2


def larger_product(low_dbm, high_dbm):
    """(level, "low" or "high") of the larger IM3 product; the lower product wins a tie."""
    if high_dbm > low_dbm:
        return high_dbm, "high"
    return low_dbm, "low"


def agreement(figure_dbm, reference_dbm, tolerance_db=TOLERANCE_DB, name="im3"):
    """Difference in dB of a figure from its reference, which must lie within the tolerance."""
    for label, value in (("figure", figure_dbm), ("reference", reference_dbm), ("tolerance", tolerance_db)):
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise CvPolyError("%s: the %s %r is not a finite number" % (name, label, value))
    difference = figure_dbm - reference_dbm
    if abs(difference) > tolerance_db:
        raise CvPolyError("%s: %.2f dBm against %.2f dBm, %+.2f dB apart, more than %.2f dB"
                          % (name, figure_dbm, reference_dbm, difference, tolerance_db))
    return difference


# TABLES
def read_table(path, columns, minimum_rows=1):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale), which must be exactly these."""
    return read_columns(path, columns, CvPolyError, exact=True, minimum_rows=minimum_rows, label="table")


# POLYNOMIAL FITS
def monomials(variables, order):
    """Exponent tuples of every monomial up to the total degree, constant first."""
    found = []
    for degree in range(order + 1):
        for combination in itertools.combinations_with_replacement(range(variables), degree):
            found.append(tuple(combination.count(variable) for variable in range(variables)))
    return found


def fit_polynomial(offsets, values, order):
    """Value, gradient and Hessian at zero offset of a least-squares polynomial of total degree order.

    offsets holds one row of coordinates per point. The fit needs order + 1 levels on every axis and
    at least one point more than it has coefficients.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 2 or values.ndim != 1:
        raise CvPolyError("a fit takes one row of coordinates and one value per point")
    if order < 2:
        raise CvPolyError("a fit of order %d has no curvature" % order)
    if offsets.shape[0] != len(values):
        raise CvPolyError("%d points and %d values" % (offsets.shape[0], len(values)))
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise CvPolyError("the points to fit hold a value that is not finite")
    terms = monomials(offsets.shape[1], order)
    if len(values) < len(terms) + 1:
        raise CvPolyError("%d points are too few for a fit of order %d in %d variables, which needs at least %d"
                          % (len(values), order, offsets.shape[1], len(terms) + 1))
    for axis in range(offsets.shape[1]):
        levels = len(np.unique(np.round(offsets[:, axis], 12)))
        if levels < order + 1:
            raise CvPolyError("axis %d holds %d levels, too few for a fit of order %d" % (axis, levels, order))

    # Offsets are scaled to about 1, so that the least-squares matrix is well conditioned.
    scale = np.max(np.abs(offsets), axis=0)
    scale[scale == 0] = 1
    scaled = offsets / scale
    matrix = np.stack([np.prod(scaled ** np.array(term), axis=1) for term in terms], axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise CvPolyError("the points do not determine a fit of order %d" % order)

    variables = offsets.shape[1]
    gradient = np.zeros(variables)
    hessian = np.zeros((variables, variables))
    for coefficient, term in zip(coefficients, terms):
        degree = sum(term)
        if degree == 1:
            axis = term.index(1)
            gradient[axis] = coefficient / scale[axis]
        elif degree == 2:
            axes = [axis for axis in range(variables) for _ in range(term[axis])]
            first, second = axes
            value = coefficient / (scale[first] * scale[second])
            if first == second:
                hessian[first, first] = 2 * value
            else:
                hessian[first, second] = hessian[second, first] = value
    return coefficients[0], gradient, hessian


# ELEMENTS
@dataclass(frozen=True)
class Element:
    """A weakly nonlinear element of n coordinates x, with an injected current for each.

    Injection i draws I_i(x) + sum_j K_ij(x) dx_j/dt. The conductance G = dI/dx and the capacitance K
    are expanded about the bias: capacitance_slope[i, j, k] is dK_ij/dx_k and capacitance_curvature
    [i, j, k, l] the second derivative, and conductance_slope and conductance_curvature the same for G.
    The linear parts are in the network. K is dQ/dx where the element is one charge, and then its slope
    is symmetric in j and k. Behind a device's internal resistances it is not, so no symmetry is assumed.
    """
    name: str
    columns: tuple
    capacitance: np.ndarray         # K at the bias, for reporting
    capacitance_slope: np.ndarray
    capacitance_curvature: np.ndarray
    conductance_slope: np.ndarray
    conductance_curvature: np.ndarray

    def __post_init__(self):
        size = len(self.columns)
        shapes = {"capacitance": 2, "capacitance_slope": 3, "capacitance_curvature": 4,
                  "conductance_slope": 3, "conductance_curvature": 4}
        for field, rank in shapes.items():
            if np.shape(getattr(self, field)) != (size,) * rank:
                raise CvPolyError("%s: %s must be of shape %s" % (self.name, field, (size,) * rank))


def capacitor(name, column, capacitance, slope, curvature):
    """A two-terminal capacitor with C(v) = capacitance + slope v + curvature v^2 / 2."""
    return Element(name, (column,), np.array([[capacitance]]), np.array([[[slope]]]),
                   np.array([[[[curvature]]]]), np.zeros((1, 1, 1)), np.zeros((1, 1, 1, 1)))


@dataclass(frozen=True)
class Junction:
    """C(v) = c0 (1 + a1 v + a2 v^2) about the bias, with v the change of the reverse voltage."""
    bias_volts: float
    c0: float
    a1: float
    a2: float


def fit_junction(volts, farads, order=CURVE_ORDER):
    """Polynomial of a junction's C against its reverse voltage, about the centre of the sweep."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) == 0:
        raise CvPolyError("the junction sweep is empty")
    bias = float(np.median(volts))
    c0, gradient, hessian = fit_polynomial((volts - bias)[:, None], farads, order)
    if not c0 > 0:
        raise CvPolyError("the junction has C of %r F at %.3f V, not a capacitance" % (c0, bias))
    return Junction(bias, c0, gradient[0] / c0, hessian[0, 0] / (2 * c0))


def junction_element(name, column, junction):
    return capacitor(name, column, junction.c0, junction.c0 * junction.a1, 2 * junction.c0 * junction.a2)


def symmetric(tensor, name, scale):
    """The tensor averaged over the orders of its derivative indices (all but the first).

    The DC current of a device is one function of its coordinates, so the slopes of G are symmetric
    already. An asymmetry larger than the tolerance, taken of scale, means that the grid is garbled,
    and it fails.
    """
    axes = range(1, tensor.ndim)
    orders = list(itertools.permutations(axes))
    averaged = sum(np.transpose(tensor, (0,) + order) for order in orders) / len(orders)
    asymmetry = np.max(np.abs(tensor - averaged))
    if asymmetry > SYMMETRY_TOLERANCE * scale:
        raise CvPolyError("%s is not symmetric in its derivatives (%.3g of the element's largest)"
                          % (name, asymmetry / scale))
    return averaged


@dataclass(frozen=True)
class DeviceGrid:
    gate: float
    centre: np.ndarray          # drain, source, body at the centre of the grid
    offsets: np.ndarray         # (points, 3)
    admittance: np.ndarray      # (points, into, driven), complex


def read_grid(path):
    """A device grid, which must hold every combination of its levels once, centred on the bias."""
    table = read_table(path, GRID_COLUMNS, minimum_rows=2)
    gates = np.unique(table["gate"])
    if len(gates) != 1:
        raise CvPolyError("%s: the gate moves within the grid" % path)
    levels = np.stack([table["drain"], table["source"], table["body"]], axis=1)
    axis_levels = [np.unique(np.round(levels[:, axis], 9)) for axis in range(3)]
    combinations = len({tuple(row) for row in np.round(levels, 9)})
    if combinations != len(levels) or len(levels) != np.prod([len(found) for found in axis_levels]):
        raise CvPolyError("%s: the %d points are not a whole grid of %s levels"
                          % (path, len(levels), " x ".join(str(len(found)) for found in axis_levels)))
    centre = np.array([np.median(found) for found in axis_levels])
    for axis, found in zip(AXES, axis_levels):
        if not np.allclose(found + found[::-1], 2 * centre[AXES.index(axis)], atol=1e-9):
            raise CvPolyError("%s: the %s levels are not centred on %.6g V" % (path, axis, centre[AXES.index(axis)]))
    admittance = np.zeros((len(levels), 3, 3), dtype=complex)
    for driven_index, driven in enumerate(TERMINALS):
        for into_index, into in enumerate(TERMINALS):
            admittance[:, into_index, driven_index] = (table["y_%s_%s_re" % (driven, into)]
                                                       + 1j * table["y_%s_%s_im" % (driven, into)])
    return DeviceGrid(float(gates[0]), centre, levels - centre, admittance)


def device_element(name, columns, grid, probe_hz, order=GRID_ORDER):
    """Tensors of one device from its grid, where Y = G + j omega K at a frequency far below its RC corners."""
    omega = 2 * math.pi * probe_hz
    size = len(TERMINALS)
    capacitance = np.zeros((size, size))
    tensors = {key: np.zeros((size,) * rank) for key, rank in (("capacitance_slope", 3), ("capacitance_curvature", 4),
                                                               ("conductance_slope", 3), ("conductance_curvature", 4))}
    for into in range(size):
        for driven in range(size):
            entry = grid.admittance[:, into, driven]
            value, gradient, hessian = fit_polynomial(grid.offsets, entry.imag / omega, order)
            capacitance[into, driven] = value
            tensors["capacitance_slope"][into, driven] = gradient
            tensors["capacitance_curvature"][into, driven] = hessian
            _, gradient, hessian = fit_polynomial(grid.offsets, entry.real, order)
            tensors["conductance_slope"][into, driven] = gradient
            tensors["conductance_curvature"][into, driven] = hessian
    # The OFF leakage is far too small to matter and its slopes are as rough as its fit, so the
    # symmetry of G is judged against the whole element's current at the band, G or omega K.
    band = 2 * math.pi * BAND_HZ
    for key, reactive in (("conductance_slope", "capacitance_slope"),
                          ("conductance_curvature", "capacitance_curvature")):
        scale = max(np.max(np.abs(tensors[key])), band * np.max(np.abs(tensors[reactive])))
        tensors[key] = symmetric(tensors[key], "%s %s" % (name, key), scale)
    return Element(name, tuple(columns), capacitance, **tensors)


# NETWORK
@dataclass(frozen=True)
class Response:
    """The cell at one frequency: coordinates for 1 V of source EMF, for 1 A in each injection
    (transfer[:, j]), and the current into the source resistance for 1 A in each injection."""
    source: np.ndarray
    transfer: np.ndarray
    delivered: np.ndarray

    def conjugate(self):
        return Response(self.source.conj(), self.transfer.conj(), self.delivered.conj())


@dataclass(frozen=True)
class Network:
    columns: tuple
    resistance: float
    responses: dict                 # Hz -> Response
    operating_point: dict           # coordinate -> volts

    def at(self, hz):
        """The response at a frequency, which may be negative for a difference product."""
        for known, response in self.responses.items():
            if abs(known - abs(hz)) <= FREQUENCY_TOLERANCE_HZ:
                return response if hz > 0 else response.conjugate()
        raise CvPolyError("the network holds no response at %.6g Hz" % abs(hz))


def read_network(path, resistance):
    """The transfers of one state from its table, with drive 0 the operating point, 1 the source and
    2 onwards the injections in the order of the coordinates."""
    size = len(COORDINATES)
    table = read_table(path, NETWORK_COLUMNS, minimum_rows=2)
    drives = table["drive"]
    if np.any(drives != np.round(drives)) or np.any((drives < 0) | (drives > size + 1)):
        raise CvPolyError("%s holds a drive outside 0 to %d" % (path, size + 1))
    values = np.stack([table["%s_re" % name] + 1j * table["%s_im" % name] for name in COORDINATES], axis=1)
    at_a = table["a_re"] + 1j * table["a_im"]

    operating = [row for row in range(len(drives)) if drives[row] == 0]
    if len(operating) != 1 or table["hz"][operating[0]] != 0:
        raise CvPolyError("%s must hold one operating point row, drive 0 at 0 Hz" % path)
    operating_point = dict(zip(COORDINATES, values[operating[0]].real))

    frequencies = sorted({round(hz) for hz, drive in zip(table["hz"], drives) if drive == 1})
    responses = {}
    for hz in frequencies:
        rows = {}
        for row in range(len(drives)):
            if drives[row] > 0 and abs(table["hz"][row] - hz) <= FREQUENCY_TOLERANCE_HZ:
                drive = int(drives[row])
                if drive in rows:
                    raise CvPolyError("%s gives drive %d at %.6g Hz twice" % (path, drive, hz))
                rows[drive] = row
        missing = [drive for drive in range(1, size + 2) if drive not in rows]
        if missing:
            raise CvPolyError("%s has no drive %s at %.6g Hz" % (path, ", ".join(map(str, missing)), hz))
        injections = [rows[drive] for drive in range(2, size + 2)]
        responses[float(hz)] = Response(values[rows[1]], values[injections].T, at_a[injections] / resistance)
    return Network(COORDINATES, resistance, responses, operating_point)


# THIRD-ORDER INTERMODULATION
def intermodulation(network, elements, emf, main_hz, other_hz):
    """Current into the source resistance at 2 main - other, for two tones of peak EMF emf.

    The formula is the third-order Volterra solution by the method of nonlinear currents: expanding
    each element's current about the bias and collecting phasors at 2 main - other, the cubic terms in
    the first-order coordinates (A at main, B at other) and the cross terms of A and B* with the
    second-order coordinates (E at main - other and F at 2 main, which the square-law currents drive
    through the linear network) give a current at each element, and the network's transfers to the
    source resistance add them up. For a capacitor C(v) = C0 + C1 v + C2 v^2 / 2 alone in a one-port
    this is the textbook H(w3) jw3 [(1/8) C2 A A B* + (1/2) C1 (A E + B* F)].
    """
    positions = {name: index for index, name in enumerate(network.columns)}
    for element in elements:
        unknown = [column for column in element.columns if column not in positions]
        if unknown:
            raise CvPolyError("%s: no coordinate %s in the network" % (element.name, ", ".join(unknown)))
    indices = [[positions[column] for column in element.columns] for element in elements]
    size = len(network.columns)

    main, other = 2j * math.pi * main_hz, 2j * math.pi * other_hz      # j omega
    difference, harmonic = main - other, 2 * main
    first = network.at(main_hz).source * emf
    second = network.at(other_hz).source * emf

    # SECOND ORDER
    # The capacitive current is K1_ijk x_k dx_j/dt and the conductive one (1/2) G1_ijk x_j x_k.
    harmonic_injection = np.zeros(size, dtype=complex)
    difference_injection = np.zeros(size, dtype=complex)
    for element, index in zip(elements, indices):
        a, b = first[index], second[index].conj()
        capacitive, conductive = element.capacitance_slope, element.conductance_slope
        harmonic_injection[index] += (0.5 * main * np.einsum("ijk,j,k->i", capacitive, a, a)
                                      + 0.25 * np.einsum("ijk,j,k->i", conductive, a, a))
        difference_injection[index] += (0.5 * (main * np.einsum("ijk,j,k->i", capacitive, a, b)
                                               - other * np.einsum("ijk,j,k->i", capacitive, b, a))
                                        + 0.5 * np.einsum("ijk,j,k->i", conductive, a, b))
    at_harmonic = network.at(2 * main_hz).transfer @ harmonic_injection
    at_difference = network.at(main_hz - other_hz).transfer @ difference_injection

    # THIRD ORDER
    injection = np.zeros(size, dtype=complex)
    for element, index in zip(elements, indices):
        a, b = first[index], second[index].conj()
        e, f = at_difference[index], at_harmonic[index]
        capacitive, conductive = element.capacitance_slope, element.conductance_slope
        curved, bent = element.capacitance_curvature, element.conductance_curvature
        cubic = 0.125 * (main * (np.einsum("ijkl,j,k,l->i", curved, a, a, b)
                                 + np.einsum("ijkl,j,k,l->i", curved, a, b, a))
                         - other * np.einsum("ijkl,j,k,l->i", curved, b, a, a))
        cross = 0.5 * (difference * np.einsum("ijk,j,k->i", capacitive, e, a)
                       + main * np.einsum("ijk,j,k->i", capacitive, a, e)
                       + harmonic * np.einsum("ijk,j,k->i", capacitive, f, b)
                       - other * np.einsum("ijk,j,k->i", capacitive, b, f))
        conduction = (0.125 * np.einsum("ijkl,j,k,l->i", bent, a, a, b)
                      + 0.5 * (np.einsum("ijk,j,k->i", conductive, a, e) + np.einsum("ijk,j,k->i", conductive, b, f)))
        injection[index] += cubic + cross + conduction
    return network.at(2 * main_hz - other_hz).delivered @ injection


def im3_figures(network, elements, pav_dbm, f1_hz, f2_hz):
    """IM3 delivered into the source at 2 f1 - f2 and 2 f2 - f1, the larger, and IIP3 from it."""
    if not 0 < f1_hz < f2_hz < 2 * f1_hz:
        raise CvPolyError("the tones must run 0 < f1 < f2 < 2 f1")
    emf = source_emf(pav_dbm, network.resistance)
    figures = {}
    for name, main, other in (("low", f1_hz, f2_hz), ("high", f2_hz, f1_hz)):
        current = intermodulation(network, elements, emf, main, other)
        figures["im3_%s_dbm" % name] = dbm(abs(current) ** 2 * network.resistance / 2)
    figures["im3_dbm"], _ = larger_product(figures["im3_low_dbm"], figures["im3_high_dbm"])
    figures["iip3_dbm"] = iip3_dbm(pav_dbm, figures["im3_dbm"])
    return figures


# THE CELL
def cell_geometry(netlist, wells):
    """Switch and well sizes of the cell, which must have four equal switches and four equal wells."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CvPolyError("netlist %s not found" % netlist)
    switches = {}
    for line in netlist.read_text().splitlines():
        match = SWITCH_LINE.fullmatch(line.strip())
        if match:
            switches[match.group(1)] = match.groups()[1:]
    expected = {"M%d" % index: ("n%d" % (index - 1), "g%d" % index, "n%d" % index, "body%d" % index)
                for index in range(1, DEVICES + 1)}
    if sorted(switches) != sorted(expected):
        raise CvPolyError("%s holds switches %s, and the benches expect %s"
                          % (netlist, ", ".join(sorted(switches)) or "none", ", ".join(sorted(expected))))
    for name, nets in expected.items():
        if switches[name][:4] != nets:
            raise CvPolyError("%s: %s joins %s, and the benches expect %s"
                              % (netlist, name, " ".join(switches[name][:4]), " ".join(nets)))
    sizes = {switch[4:] for switch in switches.values()}
    if len(sizes) != 1:
        raise CvPolyError("%s: the switches differ in size, %s" % (netlist, sorted(sizes)))
    width, length, fingers = sizes.pop()

    try:
        found = well_files.read_wells(wells)
    except well_files.WellError as error:
        raise CvPolyError(str(error)) from None
    pairs = sorted((well.body, well.ring) for well in found)
    if pairs != [("body%d" % index, "ring%d" % index) for index in range(1, DEVICES + 1)]:
        raise CvPolyError("%s: the wells join %s, and the benches expect body1/ring1 to body4/ring4" % (wells, pairs))
    well_sizes = {(well.l, well.w) for well in found}
    if len(well_sizes) != 1:
        raise CvPolyError("%s: the wells differ in size, %s" % (wells, sorted(well_sizes)))
    well_length, well_width = well_sizes.pop()
    return {"switch_width": float(width) * 1e-6, "switch_length": float(length) * 1e-6,
            "switch_fingers": int(fingers), "well_length": well_length * 1e-6, "well_width": well_width * 1e-6}


def check_geometry(printed, geometry):
    """The deck must have run with the geometry it was given."""
    pairs = (("switch_width_um", geometry["switch_width"] * 1e6), ("switch_length_um", geometry["switch_length"] * 1e6),
             ("switch_fingers", geometry["switch_fingers"]), ("well_length_um", geometry["well_length"] * 1e6),
             ("well_width_um", geometry["well_width"] * 1e6))
    for name, wanted in pairs:
        if abs(printed[name] - wanted) > GEOMETRY_TOLERANCE * abs(wanted):
            raise SimulationError("the sweep ran with %s = %g, not %g" % (name, printed[name], wanted))


def peak_swing(network, f1_hz, f2_hz, pav_dbm):
    """Peak of each coordinate when both tones are in phase, from the first-order solution."""
    emf = source_emf(pav_dbm, network.resistance)
    return (np.abs(network.at(f1_hz).source) + np.abs(network.at(f2_hz).source)) * emf


def rounded_span(swing, kind, name):
    """Sweep span of a swing, rounded up to the step, within the limit of its kind (off, on or well)."""
    limit = SPAN_LIMITS_V[kind]
    span = max(SPAN_FLOOR_V, math.ceil(round(swing / SPAN_STEP_V, 6)) * SPAN_STEP_V)
    if span > limit:
        raise CvPolyError("the %s swing of %.3f V lies beyond %.2f V, where the sweep would no longer describe "
                          "a weakly nonlinear element" % (name, swing, limit))
    return round(span, 6)


def sweep_spans(network_folder, pav_dbm):
    """Span of each sweep axis, the largest swing of that coordinate over the devices or the junctions."""
    network_folder = Path(network_folder)
    tones = read_report(network_folder / "report.txt", NETWORK_FIGURES)
    spans, junction = {}, 0.0
    for state in STATES:
        network = read_network(network_folder / NETWORK_FILES[state], tones["r_source_ohm"])
        swing = dict(zip(network.columns, peak_swing(network, tones["f1_hz"], tones["f2_hz"], pav_dbm)))
        for terminal, axis in zip(TERMINALS, AXES):
            largest = max(swing["m%d_%s" % (index, terminal)] for index in range(1, DEVICES + 1))
            spans["%s_%s_span" % (state, axis)] = rounded_span(largest, state, "%s %s" % (state, axis))
        junction = max([junction] + [swing["w%d_%s" % (index, name)]
                                     for index in range(1, DEVICES + 1) for name in JUNCTIONS])
    spans["well_span"] = rounded_span(junction, "well", "well junction")
    return spans


def simulate(netlist, wells, folder, pav_dbm):
    """Run the network deck, then the sweep deck over the swings it gives, each in its own folder."""
    folder = Path(folder)
    geometry = cell_geometry(netlist, wells)
    sweep, network = folder / "sweep", folder / "network"
    for stale in [sweep / name for name in list(SWEEP_FILES.values()) + [WELL_FILE]] \
            + [network / name for name in NETWORK_FILES.values()] + [folder / REPORT]:
        stale.unlink(missing_ok=True)

    def confirm_geometry(printed):
        check_geometry(printed, geometry)
        return {}

    run_deck(netlist, wells, network, NETWORK_BENCH, NETWORK_FIGURES, NETWORK_CONFIRMATIONS)
    spans = sweep_spans(network, pav_dbm)
    run_deck(None, None, sweep, SWEEP_BENCH, SWEEP_FIGURES, (), confirm_geometry, dict(geometry, **spans))
    return sweep, network


def well_junctions(sweep):
    table = read_table(Path(sweep) / WELL_FILE, WELL_COLUMNS, minimum_rows=2)
    return {"pwell": fit_junction(table["ring"], table["well_farads"]),
            "nbl": fit_junction(table["ring"], table["substrate_farads"])}


def cell_elements(grid, junctions, probe_hz):
    """Devices M1 to M4 and the two junctions of each well, named as in the network."""
    devices = [device_element("M%d" % index, ["m%d_%s" % (index, terminal) for terminal in TERMINALS],
                              grid, probe_hz) for index in range(1, DEVICES + 1)]
    wells = [junction_element("W%d %s" % (index, junction), "w%d_%s" % (index, junction), junctions[junction])
             for index in range(1, DEVICES + 1) for junction in JUNCTIONS]
    return devices, wells


def check_bias(network, grid, junctions, state):
    """The sweeps must be centred where the cell itself sits."""
    centre = dict(zip(TERMINALS, grid.centre - grid.gate))
    for index in range(1, DEVICES + 1):
        for terminal in TERMINALS:
            cell = network.operating_point["m%d_%s" % (index, terminal)]
            if abs(cell - centre[terminal]) > BIAS_TOLERANCE_V:
                raise CvPolyError("%s: M%d %s sits at %.3f V from its gate in the cell, and the grid is "
                                  "centred at %.3f V" % (state, index, terminal, cell, centre[terminal]))
        for junction in JUNCTIONS:
            cell = network.operating_point["w%d_%s" % (index, junction)]
            if abs(cell - junctions[junction].bias_volts) > BIAS_TOLERANCE_V:
                raise CvPolyError("%s: well %d %s junction sits at %.3f V in the cell, and its sweep is centred "
                                  "at %.3f V" % (state, index, junction, cell, junctions[junction].bias_volts))


def check_spans(swept, spans, pav_dbm):
    """Each sweep must span what the swing at this power asks for."""
    for name, span in spans.items():
        if name not in swept:
            raise CvPolyError("the sweeps give no %s" % name)
        if abs(swept[name] - span) > SPAN_MATCH_TOLERANCE_V:
            raise CvPolyError("the sweep spans %s = %.6f V, and the swing at %g dBm asks for %.6f V"
                              % (name, swept[name], pav_dbm, span))


def analyse(sweep, network_folder, pav_dbm):
    """Figures of both states from the two run folders."""
    sweep, network_folder = Path(sweep), Path(network_folder)
    printed = read_report(sweep / "report.txt", SWEEP_FIGURES)
    tones = read_report(network_folder / "report.txt", NETWORK_FIGURES)
    junctions = well_junctions(sweep)

    figures = {}
    for name, junction in junctions.items():
        figures["%s_c0_ff" % name] = junction.c0 * 1e15
        figures["%s_a1" % name] = junction.a1
        figures["%s_a2" % name] = junction.a2
    # The sweeps must span the swings of this power, which is what simulate gives them.
    spans = sweep_spans(network_folder, pav_dbm)
    swept = {"well_span": float(np.max(np.abs(read_table(sweep / WELL_FILE, WELL_COLUMNS)["ring"]
                                              - junctions["nbl"].bias_volts)))}
    grids = {state: read_grid(sweep / SWEEP_FILES[state]) for state in STATES}
    for state, grid in grids.items():
        for axis, span in zip(AXES, np.max(np.abs(grid.offsets), axis=0)):
            swept["%s_%s_span" % (state, axis)] = float(span)
    check_spans(swept, spans, pav_dbm)
    figures.update({name + "_v": span for name, span in spans.items()})

    for state in STATES:
        grid = grids[state]
        network = read_network(network_folder / NETWORK_FILES[state], tones["r_source_ohm"])
        check_bias(network, grid, junctions, state)
        devices, wells = cell_elements(grid, junctions, printed["probe_hz"])
        for label, elements in (("", devices + wells), ("devices_", devices), ("wells_", wells)):
            result = im3_figures(network, elements, pav_dbm, tones["f1_hz"], tones["f2_hz"])
            keys = ("im3_low_dbm", "im3_high_dbm", "im3_dbm", "iip3_dbm") if not label else ("im3_dbm",)
            for key in keys:
                figures["%s_%s%s" % (state, label, key)] = result[key]
    figures["pav_dbm"] = pav_dbm
    return figures


# COMPARISON WITH THE TRANSIENT
def read_transient(report, state, pav_dbm):
    """Figures of a twotone.py report, which must be of this state and power."""
    transient = read_report(report, TWOTONE_FIGURES)
    if transient["state_on"] != (1 if state == "on" else 0):
        raise CvPolyError("%s is a run with state_on = %g, not %s" % (report, transient["state_on"], state.upper()))
    if abs(transient["p_av_dbm"] - pav_dbm) > POWER_MATCH_TOLERANCE_DB:
        raise CvPolyError("%s is a run at %.7g dBm a tone, and this figure is for %.7g dBm"
                          % (report, transient["p_av_dbm"], pav_dbm))
    return transient


def compare(figures, report, state, tolerance_db=TOLERANCE_DB):
    """Differences of both IM3 products from a twotone.py report of the same state and power."""
    transient = read_transient(report, state, figures["pav_dbm"])
    differences = {}
    for side in ("low", "high"):
        differences[side] = agreement(figures["%s_im3_%s_dbm" % (state, side)], transient["p_im3_%s_dbm" % side],
                                      tolerance_db, "%s im3 %s" % (state, side))
    return differences


FIGURES = (("pav_dbm", "pwell_c0_ff", "pwell_a1", "pwell_a2", "nbl_c0_ff", "nbl_a1", "nbl_a2", "well_span_v")
           + tuple("%s_%s" % (state, key) for state in STATES
                   for key in ("drain_span_v", "source_span_v", "body_span_v", "im3_low_dbm", "im3_high_dbm",
                               "im3_dbm", "iip3_dbm", "devices_im3_dbm", "wells_im3_dbm")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yancap.analysis.cv_poly",
                                     description="IM3 and IIP3 of %s, ON and OFF, from quasi-static C-V and I-V "
                                                 "polynomials in its small-signal network" % CELL)
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/%s.spice" % CELL))
    parser.add_argument("--wells", type=Path, default=Path("build/pex/%s.wells.spice" % CELL))
    parser.add_argument("--run", type=Path, default=Path("build/sim/cv_poly"), help="folder of both runs")
    parser.add_argument("--pav-dbm", type=float, default=DEFAULT_PAV_DBM, help="available power of each tone")
    parser.add_argument("--twotone-off", type=Path, required=True,
                        help="report.txt of a twotone.py run OFF, to compare with")
    parser.add_argument("--twotone-on", type=Path, required=True,
                        help="report.txt of a twotone.py run ON, to compare with")
    arguments = parser.parse_args(argv)
    reports = (("off", arguments.twotone_off), ("on", arguments.twotone_on))

    # Both reports are read ahead of the simulation, so that a missing or garbled one fails in seconds.
    try:
        for state, report in reports:
            read_transient(report, state, arguments.pav_dbm)
    except (CvPolyError, SimulationError) as error:
        print("cv_poly: %s" % error, file=sys.stderr)
        return 1

    try:
        sweep, network = simulate(arguments.netlist, arguments.wells, arguments.run, arguments.pav_dbm)
        figures = analyse(sweep, network, arguments.pav_dbm)
        lines = ["%s = %.6g" % (name, figures[name]) for name in FIGURES]
        (arguments.run / REPORT).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        print("report: %s" % (arguments.run / REPORT))

        failed = False
        for state, report in reports:
            try:
                differences = compare(figures, report, state)
            except (CvPolyError, SimulationError) as error:
                print("cv_poly: %s" % error, file=sys.stderr)
                failed = True
                continue
            for side, difference in differences.items():
                print("%s_im3_%s_difference_db = %+.2f" % (state, side, difference))
    except (CvPolyError, SimulationError) as error:
        print("cv_poly: %s" % error, file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
