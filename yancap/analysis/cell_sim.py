import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import description, registry
from .ngspice import ROOT, SimulationError, run_deck

DEVICES = 4
ECHO_TOLERANCE = 1e-6           # relative, for the geometry a deck prints back


@dataclass(frozen=True)
class Bench:
    deck: Path
    names: tuple
    confirmations: tuple = ()
    on_cell: bool = True            # False for a deck of kit devices alone
    derive: object = None
    switch: bool = False            # True for a deck that draws one switch device of the description


def slowest(figures, prefix, suffix, devices=DEVICES):
    """The largest of the per-device figures PREFIX1SUFFIX to PREFIXnSUFFIX, with the device that gave it."""
    values = {}
    for index in range(1, devices + 1):
        name = "%s%d%s" % (prefix, index, suffix)
        if figures.get(name) is None:
            raise SimulationError("figure %s is missing" % name)
        values[index] = figures[name]
    device = max(values, key=values.get)
    return device, values[device]


def switch_parameters(design):
    """.param values of one switch device of the description, in metres."""
    switch = design["switch"]
    return {"switch_width": switch["width_um"] * 1e-6, "switch_length": switch["length_um"] * 1e-6,
            "switch_fingers": switch["fingers"]}


def check_switch_echo(figures, design):
    """The device must have been drawn with the width and fingers of the description."""
    switch = design["switch"]
    for name, wanted in (("width_um", switch["width_um"]), ("fingers", switch["fingers"])):
        if abs(figures[name] - wanted) > ECHO_TOLERANCE * abs(wanted):
            raise SimulationError("the device ran with %s = %g, and the description gives %g"
                                  % (name, figures[name], wanted))
    return {}


def settle_figures(figures):
    device, tau = slowest(figures, "tau_m", "_ns")
    _, settle = slowest(figures, "settle_m", "_ns")
    return {"tau_ns": tau, "settle_ns": settle, "tau_device": float(device)}


BENCHES = {
    "device": Bench(ROOT / "benches" / "switch_device.sp",
                    ("width_um", "fingers", "gate_ff", "body_ff",
                     "gate_path_ohm", "gate_path_ff", "body_path_ohm", "body_path_ff"),
                    on_cell=False, switch=True),
    "cv": Bench(ROOT / "benches" / "cell_cv.sp",
                ("c_on_ff", "c_off_ff", "ratio", "q_on", "q_off"),
                ("wells check passed: off", "levels check passed: off",
                 "wells check passed: on", "levels check passed: on")),
    "settle": Bench(ROOT / "benches" / "cell_settle.sp",
                    tuple("tau_m%d_ns" % index for index in range(1, DEVICES + 1))
                    + tuple("settle_m%d_ns" % index for index in range(1, DEVICES + 1)),
                    ("wells check passed: OFF", "levels check passed: OFF", "levels check passed: ON"),
                    derive=settle_figures),
}


def run(name, folder, netlist=None, wells=None, design=None):
    """Run one bench of the unit cell in its own folder.

    The cell benches need the netlist and wells, and the device bench needs the loaded description.
    """
    if name not in BENCHES:
        raise SimulationError("no bench %s, only %s" % (name, ", ".join(BENCHES)))
    bench = BENCHES[name]
    if bench.on_cell and (netlist is None or wells is None):
        raise SimulationError("bench %s runs on the cell, so it needs the netlist and the wells include" % name)
    if not bench.on_cell:
        netlist = wells = None
    if not bench.switch:
        return run_deck(netlist, wells, folder, bench.deck, bench.names, bench.confirmations, bench.derive)

    # SWITCH DEVICE OF THE DESCRIPTION
    if design is None:
        raise SimulationError("bench %s draws the switch device of a design, so it needs the description" % name)
    try:
        parameters = switch_parameters(design)
    except (KeyError, TypeError) as error:
        raise SimulationError("bench %s: the description has no switch geometry (%s)" % (name, error)) from None
    return run_deck(netlist, wells, folder, bench.deck, bench.names, bench.confirmations,
                    lambda figures: check_switch_echo(figures, design), parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yancap.analysis.cell_sim",
                                     description="benches of the unit cell at tt")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", type=Path, help="default: the unit cell of the build's cell registry")
    parser.add_argument("--wells", type=Path, help="default: the wells include of that cell")
    parser.add_argument("--design", type=Path, default=Path("designs/dtc8.toml"),
                        help="description whose switch device the device bench draws")
    parser.add_argument("--run", type=Path, help="run folder (default build/sim/ and the deck's name)")
    arguments = parser.parse_args(argv)
    folder = arguments.run or Path("build/sim") / BENCHES[arguments.bench].deck.stem
    try:
        design = description.load(arguments.design) if BENCHES[arguments.bench].switch else None
        netlist, wells = (None, None) if BENCHES[arguments.bench].switch else \
            registry.chosen_inputs(arguments.netlist, arguments.wells, "unit")
        run(arguments.bench, folder, netlist, wells, design)
    except (SimulationError, description.DescriptionError, registry.RegistryError) as error:
        print("cell_sim: %s" % error, file=sys.stderr)
        return 1
    for line in (folder / "report.txt").read_text().partition("\n\n")[2].splitlines():
        print(line)
    print("report: %s" % (folder / "report.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
