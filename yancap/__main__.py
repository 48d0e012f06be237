import argparse
import sys
from pathlib import Path

from . import bodies
from . import description as design_description
from . import drawn, layout, netlist, registry, wells

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def build(path, out):
    design = design_description.load(path)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    found = registry.entries(design)
    for entry in found:
        cell = registry.draw(design, entry)
        gds = out / "gds" / (cell.name + ".gds")
        schematic = out / "netlist" / (cell.name + ".spice")
        netlist.write(cell, schematic)
        drawn.write(drawn.values(cell, entry, design, path), schematic)
        layout.write(cell, gds)
        if any(device.kind == "isolbox" and not device.netlisted for device in cell.flat().devices):
            found_wells = wells.find_wells(gds, cell.name)
            wells.write_wells(found_wells, cell.name, gds, out / "pex" / (cell.name + ".wells.spice"))
        print("built %s" % cell.name)
    registry.write(found, out, path, BENCHES)
    write_bias(design, out / "netlist" / "bias.spice")


def cells(path, out):
    """The registry files alone, which make reads before it builds."""
    design = design_description.load(path)
    out.mkdir(parents=True, exist_ok=True)
    registry.write(registry.entries(design), out, path, BENCHES)


def restore_bodies(cells, out):
    """The saved extraction of each cell with its resistor bodies, which sign-off and the benches simulate."""
    for cell in cells:
        count = bodies.write(out / bodies.MAGIC / (cell + ".spice"), out / wells.EXTRACTED / (cell + ".spice"))
        print("restored the bodies of %d resistors of %s" % (count, cell))


def spread(cells, out):
    """Spread wells include of each cell, from its GDS and the extraction that make saved."""
    for cell in cells:
        gds = out / "gds" / (cell + ".gds")
        extracted = out / wells.EXTRACTED / (cell + ".spice")
        found = wells.spread_cell(gds, extracted, cell, out / "pex" / wells.spread_name(cell))
        print("spread %d wells of %s over %d body pieces"
              % (len(found), cell, sum(1 + len(item.fingers) for item in found)))


def write_bias(design, path):
    """The switch levels of [bias] as parameters for every bench; vdd and vddl come from the corner."""
    bias = design["bias"]
    names = ("g_on", "g_off", "sd_on", "sd_off")
    lines = ["* bias levels of %s, written by yancap from the design description" % design["design"]["name"],
             ".param " + " ".join("%s=%g" % (name, bias[name]) for name in names)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yancap")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the netlists and layouts of a design")
    command.add_argument("design", type=Path)
    command.add_argument("--out", type=Path, default=Path("build"))
    command = commands.add_parser("cells", help="write the cell registry of a design for make and signoff")
    command.add_argument("design", type=Path)
    command.add_argument("--out", type=Path, default=Path("build"))
    command = commands.add_parser("bodies", help="copy saved extractions with the resistor bodies restored")
    command.add_argument("cells", nargs="+")
    command.add_argument("--out", type=Path, default=Path("build"))
    command = commands.add_parser("spread", help="spread the wells of built cells over their extracted body pieces")
    command.add_argument("cells", nargs="+")
    command.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.design, arguments.out)
        elif arguments.command == "cells":
            cells(arguments.design, arguments.out)
        elif arguments.command == "bodies":
            restore_bodies(arguments.cells, arguments.out)
        else:
            spread(arguments.cells, arguments.out)
    except (design_description.DescriptionError, wells.WellError, registry.RegistryError, drawn.DrawnError,
            bodies.BodiesError) as error:
        print("yancap: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
