import argparse
import sys
from pathlib import Path

from .. import description as design_description
from .. import registry
from .ngspice import ROOT, SimulationError, run_deck

BENCH = ROOT / "benches" / "switch.sp"
FIGURES = ("ron_ohm", "coff_ff", "con_ff", "wrc_on")
WELLS_PASSED = ("wells check passed: ON", "wells check passed: OFF")


def per_width(design):
    """R_on W of one device, from the stack's R_on and the description's width and device count."""
    switch = design["switch"]

    def derive(figures):
        return {"ron_w_kohm_um": figures["ron_ohm"] * switch["width_um"] / switch["devices"] / 1000}
    return derive


def run(netlist, wells, folder, bench=BENCH, derive=None):
    """The switch bench on a cell and its wells include, with report.txt in its run folder."""
    return run_deck(netlist, wells, folder, bench, FIGURES, WELLS_PASSED, derive)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yancap.analysis.switch_sim",
                                     description="ON resistance and 2 GHz capacitance of the switch column at tt")
    parser.add_argument("--design", type=Path, default=Path("designs/dtc8.toml"))
    parser.add_argument("--netlist", type=Path, help="default: the switch cell of the build's cell registry")
    parser.add_argument("--wells", type=Path, help="default: the wells include of that cell")
    parser.add_argument("--run", type=Path, default=Path("build/sim/switch"), help="run folder")
    parser.add_argument("--bench", type=Path, default=BENCH)
    arguments = parser.parse_args(argv)
    try:
        design = design_description.load(arguments.design)
        netlist, wells = registry.chosen_inputs(arguments.netlist, arguments.wells, "switch")
        figures = run(netlist, wells, arguments.run, arguments.bench, per_width(design))
    except (SimulationError, design_description.DescriptionError, registry.RegistryError) as error:
        print("switch_sim: %s" % error, file=sys.stderr)
        return 1
    for name in FIGURES + ("ron_w_kohm_um",):
        print("%s = %.6g" % (name, figures[name]))
    print("report: %s" % (arguments.run / "report.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
