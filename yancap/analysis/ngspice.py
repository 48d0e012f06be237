import math
import numbers
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import pdk
from ..registry import DECK_CELL

ROOT = Path(__file__).resolve().parents[2]

# The decks include neither the cell nor its wells, so that signoff can supply its own.
# The runner copies both under these names and includes them after the title line.
NETLIST_NAME = "cell.spice"
WELLS_NAME = "cell.wells.spice"

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
PARAMETER_NAME = re.compile(r"^[A-Za-z_]\w*$")
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def parse(text, names, confirmations):
    """Figures of one ngspice run from its `name = value` lines."""
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError("ngspice reported errors:\n  " + "\n  ".join(errors))

    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match is None:
            if line.split(" ")[0].rstrip(":=") in names:
                raise SimulationError("unparsed figure line: %r" % line)
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError("unparsed figure line: %r" % line) from None
        if not math.isfinite(number):
            raise SimulationError("figure %s is not a finite number: %r" % (name, line))
        if name in figures:
            raise SimulationError("figure %s printed twice" % name)
        figures[name] = number

    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("figures missing from the ngspice output: %s" % ", ".join(missing))
    unconfirmed = [line for line in confirmations if line not in lines]
    if unconfirmed:
        raise SimulationError("the wells check did not report: %s" % "; ".join(unconfirmed))
    return figures


def ngspice_version(ngspice, folder):
    result = subprocess.run([ngspice, "-v"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or match is None:
        raise SimulationError("could not read the ngspice version from `%s -v`" % ngspice)
    return match.group(0)


def top_cell(netlist):
    """Name of the last subcircuit of a netlist, the cell that its placed cells serve."""
    names = [line.split()[1] for line in Path(netlist).read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise SimulationError("%s holds no subcircuit" % netlist)
    return names[-1]


def with_cell(deck_text, netlist):
    """The deck with its cell named where it says {cell}, from the netlist that the run includes."""
    if DECK_CELL not in deck_text:
        return deck_text
    if netlist is None:
        raise SimulationError("the deck names %s, and the run has no netlist" % DECK_CELL)
    return deck_text.replace(DECK_CELL, top_cell(netlist))


def with_includes(deck_text, includes):
    """The deck with an .include line for each file put right after its title line."""
    title, _, rest = deck_text.partition("\n")
    return "\n".join([title] + [".include %s" % name for name in includes] + [rest])


def parameter_text(parameters):
    """`name=value` pairs of a .param line, each name checked and each value a finite number."""
    values = []
    for name, value in parameters.items():
        if not PARAMETER_NAME.match(name):
            raise SimulationError("%r is not a parameter name" % name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SimulationError("parameter %s must be a finite number, not %r" % (name, value))
        values.append("%s=%s" % (name, int(value) if isinstance(value, numbers.Integral) else repr(float(value))))
    return " ".join(values)


def with_parameters(deck_text, parameters):
    """The deck with a .param line of the given values put right before its closing .end.

    ngspice takes the last value given to a parameter, so this line overrides the deck's own.
    """
    if not parameters:
        return deck_text
    line = ".param " + parameter_text(parameters)
    lines = deck_text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise SimulationError("the deck does not close with .end, so its parameters cannot be set")
    return "\n".join(lines[:-1] + [line, lines[-1]]) + "\n"


def run_deck(netlist, wells, folder, bench, names, confirmations, derive=None, parameters=None):
    """Run a deck in its own folder on a cell and its wells include, and write report.txt there.

    A deck of kit devices alone takes neither, and then netlist and wells are None. derive, if
    given, returns further figures computed from the printed ones, and they go into the report too.
    parameters, if given, override the deck's own .param values of the same names.
    """
    bench = Path(bench)
    folder = Path(folder)
    spiceinit = bench.parent / ".spiceinit"
    inputs = [(label, path) for label, path in (("netlist", netlist), ("wells include", wells)) if path is not None]

    # INPUTS
    if not spiceinit.is_file():
        raise SimulationError("%s is missing, so ngspice would load no IHP models; "
                              "it must sit beside the deck" % spiceinit)
    if (netlist is None) != (wells is None):
        raise SimulationError("a cell needs both its netlist and its wells include")
    for label, path in [("deck", bench)] + inputs:
        if not Path(path).is_file():
            raise SimulationError("%s %s not found" % (label, path))
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        pdk.kit_root()
    except pdk.KitError as error:
        raise SimulationError(str(error)) from None

    # RUN FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("report.txt", "ngspice.log", NETLIST_NAME, WELLS_NAME):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    includes = []
    if netlist is not None:
        shutil.copyfile(netlist, folder / NETLIST_NAME)
        shutil.copyfile(wells, folder / WELLS_NAME)
        includes = [NETLIST_NAME, WELLS_NAME]
    deck_text = with_parameters(with_includes(with_cell(bench.read_text(), netlist), includes), parameters)
    (folder / bench.name).write_text(deck_text)

    # SIMULATION
    version = ngspice_version(ngspice, folder)
    start = time.monotonic()
    result = subprocess.run([ngspice, "-b", bench.name], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - start
    (folder / "ngspice.log").write_text("* STDOUT\n%s\n* STDERR\n%s" % (result.stdout, result.stderr))

    if result.returncode != 0:
        reasons = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                   if "failed" in line or ERROR_LINE.search(line)]
        raise SimulationError("ngspice exited with status %d in %s\n  %s"
                              % (result.returncode, folder, "\n  ".join(reasons) or "no message"))
    figures = parse(result.stdout + "\n" + result.stderr, names, confirmations)
    reported = list(names)
    if derive is not None:
        extra = derive(figures)
        figures.update(extra)
        reported += list(extra)

    # REPORT
    lines = ["ngspice = %s" % version, "deck = %s" % bench.resolve()]
    lines += ["%s = %s" % (label.split()[0], Path(path).resolve()) for label, path in inputs]
    if parameters:
        lines.append("parameters = %s" % parameter_text(parameters))
    lines += ["wall_s = %.2f" % wall, ""]
    lines += ["%s = %.6g" % (name, figures[name]) for name in reported]
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return figures


def read_report(path, names):
    """The named figures of a report.txt that run_deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("report %s not found" % path)
    head, _, body = path.read_text().partition("\n\n")
    if not head.startswith("ngspice = "):
        raise SimulationError("%s is not a report written by the runner" % path)
    try:
        return parse(body, names, confirmations=())
    except SimulationError as error:
        raise SimulationError("%s: %s" % (path, error)) from None
