import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .. import drawn, registry
from .. import wells as well_files
from .ngspice import ROOT, SimulationError, read_report, run_deck
from .volterra import (FREQUENCY_TOLERANCE_HZ, TERMINALS, DeviceGrid, Network, Response, VolterraError,
                       device_element, fit_junction, im3_figures, junction_element, source_emf)
from .wrdata import read_columns

SWEEP_BENCH = ROOT / "benches" / "cv_sweep.sp"
NETWORK_BENCH = ROOT / "benches" / "cv_network.sp"
STATES = ("off", "on")
DEVICES = 4
DEFAULT_PAV_DBM = 4.0           # the pav_dbm of twotone.sp
# IM3 of the two methods differs by under 0.9 dB at 4 and 10 dBm, and a factor of 2 in IM3 power is 3.01 dB.
TOLERANCE_DB = 1.5              # against the two-tone transient, each product and state

# SWEEPS
# Each sweep spans the peak two-tone swing of its element at the available power, as the first-order
# solution of the network gives it. The devices' C is not smooth where the drain meets the source
# voltage, so their IM3 does not follow a Taylor series and a fit narrower than the swing overstates it.
SPAN_STEP_V = 0.01
SPAN_FLOOR_V = 0.02
# Beyond these the OFF channel opens, the ON junctions at 0 V conduct, or a well nears 0 V.
SPAN_LIMITS_V = {"off": 1.0, "on": 0.3, "well": 2.0}
AXES = ("drain", "source", "body")
BIAS_TOLERANCE_V = 0.02         # centre of a sweep against the cell's own operating point
GEOMETRY_TOLERANCE = 1e-6       # relative, the sweep deck's printed sizes against the cell's
SPAN_MATCH_TOLERANCE_V = 1e-6   # sweep span against the one the swing asks for
POWER_MATCH_TOLERANCE_DB = 1e-6  # power of a two-tone report against the figure's

# FILES
# The decks write these into their run folders.
SWEEP_FILES = {"off": "cv_sweep_off.txt", "on": "cv_sweep_on.txt"}
WELL_FILE = "cv_sweep_wells.txt"
NETWORK_FILES = {"off": "cv_network_off.txt", "on": "cv_network_on.txt"}
REPORT = "report.txt"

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



class CvPolyError(ValueError):
    pass


# TABLES
def read_table(path, columns, minimum_rows=1):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale), which must be exactly these."""
    return read_columns(path, columns, CvPolyError, exact=True, minimum_rows=minimum_rows, label="table")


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


# THE CELL
def cell_geometry(netlist, wells):
    """Switch and well sizes of the cell from its drawn values, which must hold four equal switches and four
    equal wells, and the wells include must join the same wells at the same size."""
    if not Path(netlist).is_file():
        raise CvPolyError("netlist %s not found" % netlist)
    try:
        values = drawn.load(netlist)
        switch = drawn.one_size(values, "switches", ("w_um", "l_um", "fingers"))
        well = drawn.one_size(values, "wells", ("l_um", "w_um"))
    except drawn.DrawnError as error:
        raise CvPolyError(str(error)) from None
    nets = [tuple(record["nets"]) for record in values["switches"]]
    expected = [("n%d" % (index - 1), "g%d" % index, "n%d" % index, "body%d" % index)
                for index in range(1, DEVICES + 1)]
    if nets != expected:
        raise CvPolyError("%s holds switches joining %s, and the benches expect %s" % (values["cell"], nets, expected))
    pairs = [("body%d" % index, "ring%d" % index) for index in range(1, DEVICES + 1)]
    if [(record["body"], record["ring"]) for record in values["wells"]] != pairs:
        raise CvPolyError("%s: its wells join %s, and the benches expect body1/ring1 to body4/ring4"
                          % (values["cell"], [(record["body"], record["ring"]) for record in values["wells"]]))

    try:
        found = well_files.read_wells(wells)
    except well_files.WellError as error:
        raise CvPolyError(str(error)) from None
    if sorted((item.body, item.ring) for item in found) != pairs:
        raise CvPolyError("%s: the wells join %s, and the benches expect body1/ring1 to body4/ring4"
                          % (wells, sorted((item.body, item.ring) for item in found)))
    sizes = {(item.l, item.w) for item in found}
    if sizes != {(well["l_um"], well["w_um"])}:
        raise CvPolyError("%s: the wells are %s um, and %s draws %g by %g um"
                          % (wells, sorted(sizes), values["cell"], well["l_um"], well["w_um"]))
    return {"switch_width": switch["w_um"] * 1e-6, "switch_length": switch["l_um"] * 1e-6,
            "switch_fingers": int(switch["fingers"]), "well_length": well["l_um"] * 1e-6,
            "well_width": well["w_um"] * 1e-6}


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
                                     description="IM3 and IIP3 of the unit cell, ON and OFF, from quasi-static C-V and I-V "
                                                 "polynomials in its small-signal network")
    parser.add_argument("--netlist", type=Path, help="default: the unit cell of the build's cell registry")
    parser.add_argument("--wells", type=Path, help="default: the wells include of that cell")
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
    except (CvPolyError, VolterraError, SimulationError) as error:
        print("cv_poly: %s" % error, file=sys.stderr)
        return 1

    try:
        netlist, wells = registry.chosen_inputs(arguments.netlist, arguments.wells, "unit")
        sweep, network = simulate(netlist, wells, arguments.run, arguments.pav_dbm)
        figures = analyse(sweep, network, arguments.pav_dbm)
        lines = ["%s = %.6g" % (name, figures[name]) for name in FIGURES]
        (arguments.run / REPORT).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        print("report: %s" % (arguments.run / REPORT))

        failed = False
        for state, report in reports:
            try:
                differences = compare(figures, report, state)
            except (CvPolyError, VolterraError, SimulationError) as error:
                print("cv_poly: %s" % error, file=sys.stderr)
                failed = True
                continue
            for side, difference in differences.items():
                print("%s_im3_%s_difference_db = %+.2f" % (state, side, difference))
    except (CvPolyError, VolterraError, SimulationError) as error:
        print("cv_poly: %s" % error, file=sys.stderr)
        return 1
    except registry.RegistryError as error:
        print("cv_poly: %s" % error, file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
