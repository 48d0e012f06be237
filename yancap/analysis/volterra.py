import itertools
import math
from dataclasses import dataclass

import numpy as np

TERMINALS = ("d", "s", "b")     # of each device grid, against its gate

# FITS
# Each C and G entry of a device grid (5 levels on each axis) gets a polynomial of total degree 4, and
# each well junction's C(v) (21 points) one of degree 4. Only value, slope and curvature at the bias
# enter the IM3, and the two orders above them keep those from bending with the span.
GRID_ORDER = 4
CURVE_ORDER = 4
SYMMETRY_TOLERANCE = 0.01       # of the largest slope, between dG_ij/dx_k and dG_ik/dx_j
BAND_HZ = 2e9
FREQUENCY_TOLERANCE_HZ = 1.0


class VolterraError(ValueError):
    pass


def dbm(watts):
    if not watts > 0:
        raise VolterraError("a power of %r W has no level in dBm" % watts)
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
        raise VolterraError("a fit takes one row of coordinates and one value per point")
    if order < 2:
        raise VolterraError("a fit of order %d has no curvature" % order)
    if offsets.shape[0] != len(values):
        raise VolterraError("%d points and %d values" % (offsets.shape[0], len(values)))
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise VolterraError("the points to fit hold a value that is not finite")
    terms = monomials(offsets.shape[1], order)
    if len(values) < len(terms) + 1:
        raise VolterraError("%d points are too few for a fit of order %d in %d variables, which needs at least %d"
                            % (len(values), order, offsets.shape[1], len(terms) + 1))
    for axis in range(offsets.shape[1]):
        levels = len(np.unique(np.round(offsets[:, axis], 12)))
        if levels < order + 1:
            raise VolterraError("axis %d holds %d levels, too few for a fit of order %d" % (axis, levels, order))

    # Offsets are scaled to about 1, so that the least-squares matrix is well conditioned.
    scale = np.max(np.abs(offsets), axis=0)
    scale[scale == 0] = 1
    scaled = offsets / scale
    matrix = np.stack([np.prod(scaled ** np.array(term), axis=1) for term in terms], axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise VolterraError("the points do not determine a fit of order %d" % order)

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
                raise VolterraError("%s: %s must be of shape %s" % (self.name, field, (size,) * rank))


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
        raise VolterraError("the junction sweep is empty")
    bias = float(np.median(volts))
    c0, gradient, hessian = fit_polynomial((volts - bias)[:, None], farads, order)
    if not c0 > 0:
        raise VolterraError("the junction has C of %r F at %.3f V, not a capacitance" % (c0, bias))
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
        raise VolterraError("%s is not symmetric in its derivatives (%.3g of the element's largest)"
                            % (name, asymmetry / scale))
    return averaged


@dataclass(frozen=True)
class DeviceGrid:
    gate: float
    centre: np.ndarray          # drain, source, body at the centre of the grid
    offsets: np.ndarray         # (points, 3)
    admittance: np.ndarray      # (points, into, driven), complex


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
        raise VolterraError("the network holds no response at %.6g Hz" % abs(hz))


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
            raise VolterraError("%s: no coordinate %s in the network" % (element.name, ", ".join(unknown)))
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
        raise VolterraError("the tones must run 0 < f1 < f2 < 2 f1")
    emf = source_emf(pav_dbm, network.resistance)
    figures = {}
    for name, main, other in (("low", f1_hz, f2_hz), ("high", f2_hz, f1_hz)):
        current = intermodulation(network, elements, emf, main, other)
        figures["im3_%s_dbm" % name] = dbm(abs(current) ** 2 * network.resistance / 2)
    figures["im3_dbm"], _ = larger_product(figures["im3_low_dbm"], figures["im3_high_dbm"])
    figures["iip3_dbm"] = iip3_dbm(pav_dbm, figures["im3_dbm"])
    return figures
