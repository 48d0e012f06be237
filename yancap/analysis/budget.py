import argparse
import dataclasses
import math
import sys
from collections import Counter
from dataclasses import dataclass, fields
from pathlib import Path

from .. import description as design_description
from .. import drawn, pdk, registry
from ..primitives.devices import mim_capacitance
from . import comb
from .ngspice import SimulationError, read_report

FREQUENCY_HZ = 2e9
Q_TOLERANCE = 0.10
TAU_TOLERANCE = 0.20

# KIT FIGURES
R_ON_W_OHM_UM = 1380.0          # sg13_hv_nmos at tt, ng = 10
RES_HEAD_UM = 0.86              # both contact heads, as the kit models of rppd and rhigh count them
RES_AREA_F_PER_UM2 = 90e-18
RES_PERIMETER_F_PER_UM = 25e-18

# Isolbox junctions (diodes.lib): area and sidewall terms as (C per um2 or um, built-in V, grading).
WELL_AREA = (967.2e-18, 0.7312, 0.3436)             # p-well to NBL, inside the ring
WELL_SIDE = (436e-18, 0.7036, 0.3234)
SUBSTRATE_AREA = (70.13e-18, 0.3357, 0.3874)        # NBL and ring to substrate
SUBSTRATE_SIDE = (471.3008e-18, 0.6372219, 0.2842892)
SUBSTRATE_CORNER = (389.8354e-18, 0.51, 0.3029153)
SUBSTRATE_CORNER_UM = 14.4
WELL_INSET_UM = 1.05

DEVICE_FIGURES = ("width_um", "fingers", "gate_ff", "body_ff",
                  "gate_path_ohm", "gate_path_ff", "body_path_ohm", "body_path_ff")


class BudgetError(ValueError):
    pass


def checked(owner, name, value, positive=False):
    if value is None:
        raise BudgetError("%s: %s is missing" % (owner, name))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError("%s: %s = %r is not a finite number" % (owner, name, value))
    if value < 0 or (positive and value == 0):
        raise BudgetError("%s: %s = %r must be %s" % (owner, name, value, "above 0" if positive else "0 or more"))
    return value


def check_fields(record, positive=(), resistors=()):
    owner = type(record).__name__
    for field in fields(record):
        value = getattr(record, field.name)
        if field.name in resistors:
            if not isinstance(value, (Resistor, Chain)):
                raise BudgetError("%s: %s is missing" % (owner, field.name))
        else:
            checked(owner, field.name, value, field.name in positive)


def series(*admittances):
    """Admittance of elements in series. An element of zero admittance opens the chain."""
    if any(admittance == 0 for admittance in admittances):
        return 0j
    return 1 / sum(1 / admittance for admittance in admittances)


def path(ohms, farads, omega):
    """Admittance of a resistance in series with a capacitance."""
    return 1j * omega * farads / (1 + 1j * omega * farads * ohms)


# BIAS RESISTOR
@dataclass(frozen=True)
class Resistor:
    """The kit's lumped resistor: contact, end capacitance, body, end capacitance, contact."""
    ohms: float                 # body between the contacts
    contact_ohms: float         # each end
    end_farads: float           # each end, to the substrate

    def __post_init__(self):
        check_fields(self, positive=("ohms",))

    @property
    def dc_ohms(self):
        return self.ohms + 2 * self.contact_ohms

    def impedance(self, omega, load=0j):
        """Seen from one end, with the other end's contact into the load impedance."""
        end = 1j * omega * self.end_farads
        outside = self.contact_ohms + load
        far = 1 / (end + 1 / outside) if outside else 0
        near = end + 1 / (self.ohms + far)
        return self.contact_ohms + 1 / near

    def admittance(self, omega):
        """Seen from one end, with the other end on an AC-grounded line."""
        return 1 / self.impedance(omega)


@dataclass(frozen=True)
class Chain:
    """Equal segments in series, each the kit's lumped model, as the cell draws every bias resistor."""
    segment: Resistor
    count: int

    def __post_init__(self):
        if not isinstance(self.segment, Resistor):
            raise BudgetError("Chain: segment is missing")
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise BudgetError("Chain: count = %r must be a whole number of 1 or more" % (self.count,))

    @property
    def dc_ohms(self):
        return self.count * self.segment.dc_ohms

    @property
    def end_farads(self):
        """Half the chain's capacitance, as one lumped resistor holds at each end."""
        return self.count * self.segment.end_farads

    def admittance(self, omega):
        """Seen from one end, with the other end on an AC-grounded line."""
        impedance = 0j
        for _ in range(self.count):
            impedance = self.segment.impedance(omega, impedance)
        return 1 / impedance


def poly_resistor(kind, width_um, length_um, bends, sheet_ohms=None):
    """Lumped model of a drawn rppd or rhigh serpentine, as resistors_mod.lib computes it."""
    kit = pdk.kit_figures()
    if kind not in kit.sheet_ohms:
        raise BudgetError("no resistor model for kind %s" % kind)
    sheet_ohms = kit.sheet_ohms[kind] if sheet_ohms is None else sheet_ohms
    for name, value in (("width_um", width_um), ("length_um", length_um), ("bends", bends), ("sheet_ohms", sheet_ohms)):
        checked(kind, name, value, positive=name != "bends")
    weff = width_um + kit.width_growth[kind]
    leff = (bends + 1) * length_um + (2 / kit.kappa[kind] * weff + kit.bend_space[kind]) * bends
    area = 0.5 * (leff + RES_HEAD_UM) * width_um
    perimeter = leff + RES_HEAD_UM + width_um
    return Resistor(ohms=sheet_ohms * leff / (weff + kit.width_growth[kind]),
                    contact_ohms=kit.contact_ohm_um[kind] / width_um,
                    end_farads=RES_AREA_F_PER_UM2 * area + RES_PERIMETER_F_PER_UM * perimeter)


# ISOLATION WELL
def junction(term, size, reverse_volts):
    farads, built_in, grading = term
    return farads * size / (1 + reverse_volts / built_in) ** grading


def isolbox_capacitance(length_um, width_um, reverse_volts):
    """(p-well to NBL, NBL to substrate) junction capacitance of a kit isolbox at one reverse voltage."""
    for name, value in (("length_um", length_um), ("width_um", width_um), ("reverse_volts", reverse_volts)):
        checked("isolbox", name, value, positive=name != "reverse_volts")
    inset = 2 * WELL_INSET_UM
    inner_area = (width_um - inset) * (length_um - inset)
    inner_side = 2 * (width_um + length_um) - 8 * WELL_INSET_UM - 3.0    # the kit takes 3 um off
    well = junction(WELL_AREA, inner_area, reverse_volts) + junction(WELL_SIDE, inner_side, reverse_volts)
    substrate = (junction(SUBSTRATE_AREA, width_um * length_um, reverse_volts)
                 + junction(SUBSTRATE_SIDE, 2 * (width_um + length_um), reverse_volts)
                 + junction(SUBSTRATE_CORNER, SUBSTRATE_CORNER_UM, reverse_volts))
    return well, substrate


# Q OF A CELL IN THE ON STATE
@dataclass(frozen=True)
class OnCell:
    devices: int
    unit_farads: float              # each C_U
    on_ohms: float                  # whole stack
    gate_path_ohms: float           # each device, channel to gate terminal
    gate_path_farads: float
    body_path_ohms: float           # each device, channel to body terminal
    body_path_farads: float
    well_farads: float              # each well, p-well to NBL
    substrate_farads: float         # each well, NBL to substrate
    gate_resistor: Resistor         # or a Chain
    body_resistor: Resistor
    stack_resistor: Resistor
    ring_resistor: Resistor
    comb_ohms: float = 0.0          # whole stack, source and drain metal of every device

    def __post_init__(self):
        check_fields(self, positive=("devices", "unit_farads"),
                     resistors=("gate_resistor", "body_resistor", "stack_resistor", "ring_resistor"))


LOSSES = ("on_resistance", "comb", "stack_resistors", "gate_resistors", "body_resistors", "ring_resistors",
          "gate_paths", "body_paths")


def on_ladder(cell, omega):
    """The cell from A down to ground at B, as ("series", z, loss) and ("shunt", y, split) steps.

    Each device is half its channel, the node where its gate and body paths meet the channel, and the
    other half. loss names the loss of a series step, or is None, and split(v) gives the power in each
    loss of a shunt branch for the voltage v across it.
    """
    gate_line = cell.gate_resistor.admittance(omega)
    body_line = cell.body_resistor.admittance(omega)
    stack_line = cell.stack_resistor.admittance(omega)
    ring_line = cell.ring_resistor.admittance(omega)
    gate_path = path(cell.gate_path_ohms, cell.gate_path_farads, omega)
    body_path = path(cell.body_path_ohms, cell.body_path_farads, omega)
    ring_node = 1j * omega * cell.substrate_farads + ring_line
    well = series(1j * omega * cell.well_farads, ring_node)
    body_node = body_line + well
    gate_branch = series(gate_path, gate_line)
    body_branch = series(body_path, body_node)

    def stack_split(volts):
        return {"stack_resistors": abs(volts) ** 2 * stack_line.real}

    def channel_split(volts):
        gate_current = volts * gate_branch
        body_current = volts * body_branch
        gate_volts = gate_current / gate_line
        body_volts = body_current / body_node
        ring_volts = body_volts * well / ring_node
        return {"gate_paths": abs(gate_current) ** 2 * cell.gate_path_ohms,
                "gate_resistors": abs(gate_volts) ** 2 * gate_line.real,
                "body_paths": abs(body_current) ** 2 * cell.body_path_ohms,
                "body_resistors": abs(body_volts) ** 2 * body_line.real,
                "ring_resistors": abs(ring_volts) ** 2 * ring_line.real}

    unit = 1 / (1j * omega * cell.unit_farads)
    half = cell.on_ohms / cell.devices / 2
    comb = cell.comb_ohms / cell.devices / 2
    steps = [("series", unit, None), ("shunt", stack_line, stack_split)]
    for _ in range(cell.devices):
        steps += [("series", comb, "comb"), ("series", half, "on_resistance"),
                  ("shunt", gate_branch + body_branch, channel_split),
                  ("series", half, "on_resistance"), ("series", comb, "comb"), ("shunt", stack_line, stack_split)]
    steps.append(("series", unit, None))
    return steps


def on_solution(cell, frequency_hz=FREQUENCY_HZ):
    """(admittance at A with B grounded, power of each loss for 1 V at A)."""
    checked("on_solution", "frequency_hz", frequency_hz, positive=True)
    omega = 2 * math.pi * frequency_hz
    steps = on_ladder(cell, omega)

    # IMPEDANCE BELOW EACH STEP
    # The last step is C_U to ground, so no shunt ever stands on ground itself.
    below = [0j] * (len(steps) + 1)
    for index in range(len(steps) - 1, -1, -1):
        kind, value, _ = steps[index]
        rest = below[index + 1]
        below[index] = rest + value if kind == "series" else 1 / (value + 1 / rest)

    # VOLTAGES AND CURRENTS FROM A DOWN
    volts, current = 1 + 0j, 1 / below[0]
    losses = dict.fromkeys(LOSSES, 0.0)
    for kind, value, extra in steps:
        if kind == "series":
            if extra is not None:
                losses[extra] += abs(current) ** 2 * value
            volts -= current * value
        else:
            for name, power in extra(volts).items():
                losses[name] += power
            current -= volts * value
    return 1 / below[0], losses


def q_on(cell, frequency_hz=FREQUENCY_HZ):
    admittance, _ = on_solution(cell, frequency_hz)
    return admittance.imag / admittance.real


# SETTLING OF THE GATES AND STACK NODES
@dataclass(frozen=True)
class SettleCell:
    devices: int
    gate_farads: float              # C_gg of each device in the ON state
    gate_node_farads: float         # gates to ground, whole cell
    stack_farads: float             # stack nodes to ground, whole cell
    gate_resistor_ohms: float       # each R_G
    stack_resistor_ohms: float      # each R_SD, one per stack node

    def __post_init__(self):
        check_fields(self, positive=("devices", "gate_farads", "gate_resistor_ohms"))


def settle_tau(cell):
    """Slowest time constant of the gates, with the channel charge drawn through the SD resistors.

    All gates form one node, fed by the R_G in parallel, and all stack nodes another, fed by the
    R_SD in parallel, with the gate capacitance between them. Of the two poles, the slower is taken.
    """
    gate_ohms = cell.gate_resistor_ohms / cell.devices
    stack_ohms = cell.stack_resistor_ohms / (cell.devices + 1)
    between = cell.devices * cell.gate_farads
    tau_sum = gate_ohms * (between + cell.gate_node_farads) + stack_ohms * (between + cell.stack_farads)
    tau_product = gate_ohms * stack_ohms * (between * cell.gate_node_farads + between * cell.stack_farads
                                             + cell.gate_node_farads * cell.stack_farads)
    return slower_pole(tau_sum, tau_product)


def slower_pole(tau_sum, tau_product):
    """The larger root of tau^2 - tau_sum tau + tau_product = 0."""
    discriminant = tau_sum ** 2 - 4 * tau_product
    if discriminant < 0:
        raise BudgetError("an RC network has real poles, and these give a discriminant of %g" % discriminant)
    return (tau_sum + math.sqrt(discriminant)) / 2


# COMPARISON WITH SIMULATION
def agreement(name, budget, simulated, tolerance):
    """(relative difference of a budget from its simulation, the reason it lies past the tolerance or None)."""
    checked(name, "budget", budget, positive=True)
    checked(name, "simulated", simulated, positive=True)
    checked(name, "tolerance", tolerance, positive=True)
    difference = (budget - simulated) / simulated
    if abs(difference) <= tolerance:
        return difference, None
    return difference, ("%s: budget %.4g and simulation %.4g differ by %.1f%%, more than %.0f%%"
                        % (name, budget, simulated, 100 * difference, 100 * tolerance))


def check_agreement(name, budget, simulated, tolerance):
    """Relative difference of a budget from its simulation, which must lie within the tolerance."""
    difference, miss = agreement(name, budget, simulated, tolerance)
    if miss is not None:
        raise BudgetError(miss)
    return difference


# THE CELL OF A DESIGN
def figure(figures, name, owner="device figures"):
    if name not in figures:
        raise BudgetError("%s: %s is missing" % (owner, name))
    return checked(owner, name, figures[name])


def one_value(devices, key, what):
    values = {key(device) for device in devices}
    if len(values) != 1:
        raise BudgetError("the budget takes one %s for the cell, and it has %s" % (what, sorted(values)))
    return values.pop()


def resistors_by_line(values, sheet_ohms):
    """The chain model of each role and the number of chains of each role, from a cell's drawn values.

    A chain runs from a cell node to a bias line, and the line that it reaches names its role.
    """
    lines = {"G": "gate", "VSS": "body", "SD": "stack", "VDDH": "ring"}
    found = {}
    for chain in values["resistors"]:
        segments = chain["segments"]
        ends = Counter(net for segment in segments for net in segment["nets"][:2])
        outer = sorted(net for net, count in ends.items() if count == 1)
        inner = [net for net, count in ends.items() if count == 2]
        line = [net for net in outer if net in lines]
        if len(outer) != 2 or len(line) != 1 or len(inner) != len(segments) - 1 or len(ends) != len(segments) + 1:
            raise BudgetError("%s is not one chain from a node to a bias line: its ends are %s"
                              % (chain["name"], " ".join(sorted(ends))))
        found.setdefault(lines[line[0]], []).append([dict(segment, kind=chain["kind"]) for segment in segments])
    models = {}
    for role in lines.values():
        if role not in found:
            raise BudgetError("the cell has no %s resistor" % role)
        segments = [segment for chain in found[role] for segment in chain]
        geometry = one_value(segments, lambda segment: (segment["kind"], segment["w_um"], segment["l_um"],
                                                        segment["bends"]), "%s segment size" % role)
        count = one_value(found[role], len, "%s chain length" % role)
        models[role] = Chain(poly_resistor(*geometry, sheet_ohms=sheet_ohms), count)
    return models, {role: len(chains) for role, chains in found.items()}


def design_cells(values, device_figures, vddh, sheet_ohms=None, comb_ohms=0.0):
    """The OnCell and SettleCell of a unit cell, from its drawn values and one device's kit figures."""
    switches = values["switches"]
    units = [record for record in values["capacitors"] if record["role"] == "unit"]
    wells = values["wells"]
    if not switches or len(units) != 2 or len(wells) != len(switches):
        raise BudgetError("%s is not a unit cell: %d switches, %d unit capacitors, %d wells"
                          % (values["cell"], len(switches), len(units), len(wells)))
    width = one_value(switches, lambda record: record["w_um"], "switch width")
    fingers = one_value(switches, lambda record: record["fingers"], "finger count")
    if (figure(device_figures, "width_um"), figure(device_figures, "fingers")) != (width, fingers):
        raise BudgetError("the device figures are for %g um in %g fingers, and the cell has %g um in %g"
                          % (device_figures["width_um"], device_figures["fingers"], width, fingers))
    unit = one_value(units, lambda record: mim_capacitance(record["w_um"], record["l_um"]), "C_U") * 1e-15
    well, substrate = isolbox_capacitance(*one_value(wells, lambda record: (record["l_um"], record["w_um"]),
                                                     "well size"), checked("design", "vddh", vddh))
    resistors, counts = resistors_by_line(values, sheet_ohms)
    devices = len(switches)
    expected = {"gate": devices, "body": devices, "ring": devices, "stack": devices + 1}
    if counts != expected:
        raise BudgetError("the budget expects resistors %s, and the cell has %s" % (expected, counts))

    on = OnCell(devices=devices, unit_farads=unit, on_ohms=devices * R_ON_W_OHM_UM / width,
                gate_path_ohms=figure(device_figures, "gate_path_ohm"),
                gate_path_farads=figure(device_figures, "gate_path_ff") * 1e-15,
                body_path_ohms=figure(device_figures, "body_path_ohm"),
                body_path_farads=figure(device_figures, "body_path_ff") * 1e-15,
                well_farads=well, substrate_farads=substrate,
                gate_resistor=resistors["gate"], body_resistor=resistors["body"],
                stack_resistor=resistors["stack"], ring_resistor=resistors["ring"], comb_ohms=comb_ohms)

    # The bodies come back through R_B faster than the gates charge, so the body coupling of each
    # device counts as capacitance from the stack to ground.
    settle = SettleCell(devices=devices, gate_farads=figure(device_figures, "gate_ff") * 1e-15,
                        gate_node_farads=devices * resistors["gate"].end_farads,
                        stack_farads=2 * unit + devices * figure(device_figures, "body_ff") * 1e-15
                        + (devices + 1) * resistors["stack"].end_farads,
                        gate_resistor_ohms=resistors["gate"].dc_ohms,
                        stack_resistor_ohms=resistors["stack"].dc_ohms)
    return on, settle


def stack_combs(netlist_path, design):
    """(extracted, hand) source and drain metal of every device, in Ohm over the whole stack."""
    netlist = comb.read_extracted(netlist_path)
    sheets = comb.kit_sheets()
    extracted = hand = 0.0
    for device in range(1, design["switch"]["devices"] + 1):
        rows, _, _ = comb.compare(netlist, design, device, sheets)
        for name, _, extracted_ohms, hand_ohms, _ in rows:
            if name.endswith("comb"):
                extracted += extracted_ohms
                hand += hand_ohms
    return extracted, hand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yancap.analysis.budget",
                                     description="Q and settling budgets of the unit cell against its benches")
    parser.add_argument("--design", type=Path, default=Path("designs/dtc8.toml"))
    parser.add_argument("--device", type=Path, default=Path("build/sim/switch_device/report.txt"))
    parser.add_argument("--cv", type=Path, default=Path("build/sim/cell_cv/report.txt"))
    parser.add_argument("--settle", type=Path, default=Path("build/sim/cell_settle/report.txt"))
    parser.add_argument("--sheet-ohms", type=float, default=None,
                        help="sheet resistance of the bias resistors, in place of the kit's typical one")
    parser.add_argument("--drawn", type=Path, help="drawn values of the unit cell (default: the build's)")
    parser.add_argument("--extracted", type=Path,
                        help="rc extraction of the cell that --cv and --settle ran on, for its comb resistance")
    arguments = parser.parse_args(argv)
    try:
        design = design_description.load(arguments.design)
        device = read_report(arguments.device, DEVICE_FIGURES)
        comb_ohms = hand_comb_ohms = 0.0
        if arguments.extracted is not None:
            comb_ohms, hand_comb_ohms = stack_combs(arguments.extracted, design)
            print("comb_extracted_ohm = %.4g" % comb_ohms)
            print("comb_hand_ohm = %.4g" % hand_comb_ohms)
        values = drawn.load(arguments.drawn or registry.cell_inputs("unit")[0])
        on, settle = design_cells(values, device, design["bias"]["vddh"], arguments.sheet_ohms, comb_ohms)
        admittance, losses = on_solution(on)
        q_budget = admittance.imag / admittance.real
        tau_budget = settle_tau(settle) * 1e9
        print("c_on_budget_ff = %.4g" % (admittance.imag / (2 * math.pi * FREQUENCY_HZ) * 1e15))
        print("q_on_budget = %.4g" % q_budget)
        for name in LOSSES:
            print("q_alone_%s = %.4g" % (name, admittance.imag / losses[name] if losses[name] else math.inf))
        if arguments.extracted is not None:
            # The extraction's comb is that of the tool's via model, and the hand comb stands in for silicon.
            hand_on = dataclasses.replace(on, comb_ohms=hand_comb_ohms)
            print("q_on_budget_hand_comb = %.4g" % q_on(hand_on))
        print("tau_budget_ns = %.4g" % tau_budget)
        # The benches run at tt, so a budget at another sheet resistance is printed, not compared.
        if arguments.sheet_ohms is None:
            q_simulated = read_report(arguments.cv, ("q_on",))["q_on"]
            tau_simulated = read_report(arguments.settle, ("tau_ns",))["tau_ns"]
            q_difference, q_miss = agreement("q_on", q_budget, q_simulated, Q_TOLERANCE)
            tau_difference, tau_miss = agreement("tau", tau_budget, tau_simulated, TAU_TOLERANCE)
            print("q_on_simulated = %.4g" % q_simulated)
            print("q_on_difference = %+.4f" % q_difference)
            print("tau_simulated_ns = %.4g" % tau_simulated)
            print("tau_difference = %+.4f" % tau_difference)
            misses = [miss for miss in (q_miss, tau_miss) if miss is not None]
            if misses:
                raise BudgetError("; ".join(misses))
        else:
            print("no comparison: the benches run at the kit's typical sheet resistance")
    except (BudgetError, SimulationError, design_description.DescriptionError, comb.CombError,
            pdk.KitError, drawn.DrawnError, registry.RegistryError) as error:
        print("budget: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
