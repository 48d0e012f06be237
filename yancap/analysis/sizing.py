import argparse
import copy
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from functools import partial
from pathlib import Path

from .. import description, pdk, registry
from . import twotone
from .ngspice import ROOT, SimulationError
from .sizing_header import HeaderError, check_bias, corner_deck, split_header
from .sizing_plot import plot_svg, sweep_lines


# SWEEP
# Fixed list of switch widths in equal steps of log width, around the first design point.
BASE_UM = 250.0
STEP = 1.3
SWEEP_UM = tuple(round(BASE_UM * STEP ** k, 1) for k in range(-4, 5))


class SizingError(ValueError):
    pass


def crossings(widths, im3_on, im3_off):
    """Widths where IM3 in the ON state equals IM3 in the OFF state, by linear interpolation in log width.

    The IM3 figures are in dBm. A point where the two are exactly equal counts once.
    """
    if not (len(widths) == len(im3_on) == len(im3_off)):
        raise SizingError("the sweep has %d widths, %d ON and %d OFF figures" % (len(widths), len(im3_on), len(im3_off)))
    if len(widths) < 2:
        raise SizingError("a crossing needs at least two widths")
    for values in (widths, im3_on, im3_off):
        if any(value is None or not math.isfinite(value) for value in values):
            raise SizingError("the sweep holds a missing or non-finite figure")
    if any(width <= 0 for width in widths) or list(widths) != sorted(set(widths)):
        raise SizingError("the widths must be positive and rising")

    found = []
    difference = [on - off for on, off in zip(im3_on, im3_off)]
    logs = [math.log(width) for width in widths]
    for index in range(len(widths) - 1):
        left, right = difference[index], difference[index + 1]
        if left == 0:
            found.append(widths[index])
        elif left * right < 0:
            fraction = left / (left - right)
            found.append(math.exp(logs[index] + fraction * (logs[index + 1] - logs[index])))
    if difference[-1] == 0:
        found.append(widths[-1])
    return found


def steps_from_crossing(chosen_um, widths, im3_on, im3_off, step=STEP):
    """Distance of the chosen width from the nearest crossing, in sweep steps of log width."""
    if chosen_um is None or not chosen_um > 0:
        raise SizingError("the chosen width must be a positive number")
    found = crossings(widths, im3_on, im3_off)
    if not found:
        raise SizingError("IM3 ON and IM3 OFF do not cross between %g and %g um" % (widths[0], widths[-1]))
    return min(abs(math.log(chosen_um / width)) / math.log(step) for width in found), found


# VARIANTS
# A variant keeps the chosen C_C per um of width, so that the OFF division of the stack stays as chosen.
COUPLING_DIGITS = 3             # fF, far below what the MIM grid can draw
VARIANT_NOTE = ("# Written by python -m yancap.analysis.sizing from %s: switch width %g um, C_C scaled with it "
                "and none below the least cap_cmim.\n")
WIDTH_LINE = re.compile(r"^(\s*width_um\s*=\s*)([^#\s]+)(.*)$")
COUPLING_LINE = re.compile(r"^(\s*coupling_ff\s*=\s*)(\[[^#\]]*\])(.*)$")
TABLE_LINE = re.compile(r"^\s*\[([^\]]+)\]\s*(#.*)?$")


def scaled_coupling(switch, width_um):
    """C_C in proportion to the width, none below the least cap_cmim that the column draws at that width."""
    scale = width_um / switch["width_um"]
    least, _ = description.coupling_range(dict(switch, width_um=width_um))
    floor = math.ceil(least * 10 ** COUPLING_DIGITS) / 10 ** COUPLING_DIGITS
    return [max(round(value * scale, COUPLING_DIGITS), floor) for value in switch["coupling_ff"]]


def variant_text(text, width_um, source="designs/dtc8.toml"):
    """The description text with the switch width set to width_um and C_C scaled in proportion, each C_C
    held at the least cap_cmim over the device where the scaled value falls below it.

    Every other line stays as written. The variant is refused when a C_C is above the largest MIM that
    fits over the device or its width is off the finger grid.
    """
    if isinstance(width_um, bool) or not (isinstance(width_um, (int, float)) and math.isfinite(width_um)
                                          and width_um > 0):
        raise SizingError("the width must be a positive number, not %r" % (width_um,))
    try:
        chosen = tomllib.loads(text)
        switch = chosen["switch"]
        coupling = scaled_coupling(switch, width_um)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ZeroDivisionError) as error:
        raise SizingError("%s is not a description with a [switch] width and C_C (%s)" % (source, error)) from None

    # SWITCH TABLE
    lines = text.splitlines(keepends=True)
    table = None
    replaced = {"width": 0, "coupling": 0}
    for index, line in enumerate(lines):
        heading = TABLE_LINE.match(line)
        if heading:
            table = heading.group(1).strip()
            continue
        if table != "switch":
            continue
        ending = "\n" if line.endswith("\n") else ""
        match = WIDTH_LINE.match(line.rstrip("\n"))
        if match:
            lines[index] = match.group(1) + repr(float(width_um)) + match.group(3) + ending
            replaced["width"] += 1
            continue
        match = COUPLING_LINE.match(line.rstrip("\n"))
        if match:
            values = ", ".join(repr(float(value)) for value in coupling)
            lines[index] = match.group(1) + "[" + values + "]" + match.group(3) + ending
            replaced["coupling"] += 1
    if replaced != {"width": 1, "coupling": 1}:
        raise SizingError("%s: the [switch] table must hold width_um and coupling_ff on one line each" % source)
    result = VARIANT_NOTE % (source, width_um) + "".join(lines)

    # NOTHING ELSE CHANGED
    variant = tomllib.loads(result)
    expected = copy.deepcopy(chosen)
    expected["switch"]["width_um"] = float(width_um)
    expected["switch"]["coupling_ff"] = coupling
    if variant != expected:
        raise SizingError("%s: the variant at %g um changed more than the width and C_C" % (source, width_um))

    # FIT OVER THE DEVICE
    try:
        description.check_switch(variant["switch"])
    except description.DescriptionError as error:
        raise SizingError("a width of %g um cannot be drawn with C_C scaled from %s: %s"
                          % (width_um, source, error)) from None
    return result


def write_variant(design, width_um, path):
    design, path = Path(design), Path(path)
    try:
        text = design.read_text()
    except OSError as error:
        raise SizingError("cannot read %s (%s)" % (design, error.strerror)) from None
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(variant_text(text, width_um, design.as_posix()))
    return path


def chosen_width(design):
    try:
        with open(design, "rb") as handle:
            width = tomllib.load(handle)["switch"]["width_um"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError("cannot read the switch width of %s (%s)" % (design, error)) from None
    if not (isinstance(width, (int, float)) and width > 0):
        raise SizingError("%s: switch.width_um must be a positive number" % design)
    return float(width)


# BUILDS AND RUNS
def width_name(width_um):
    return "w%g" % width_um


def stack_devices(design):
    """Number of switch devices in the stack of a description."""
    return description.load(design)["switch"]["devices"]


def unit_name(design):
    """The unit cell that a description yields, by the cell registry."""
    return registry.one(registry.entries(description.load(design)), "unit").name


def build_variant(design, width_um, folder):
    """Description and build of one width in its own folder, as (netlist, wells include)."""
    folder = Path(folder)
    (folder / registry.REGISTRY).unlink(missing_ok=True)
    variant = write_variant(design, width_um, folder / "description.toml")
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(variant), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "build.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError("the build of %g um failed: %s" % (width_um, (result.stderr or result.stdout).strip()))
    try:
        netlist, wells = registry.cell_inputs("unit", folder)
    except registry.RegistryError as error:
        raise SizingError("the build of %g um: %s" % (width_um, error)) from None
    for path in (netlist, wells):
        if not path.is_file():
            raise SizingError("the build of %g um wrote no %s" % (width_um, path))
    return netlist, wells


def parallel(jobs, workers):
    """Results of the named jobs, run on at most `workers` threads; every job ends before a failure is raised."""
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {pool.submit(job): name for name, job in jobs.items()}
        for future in as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (SimulationError, SizingError, OSError) as error:
                failures.append("%s: %s" % (futures[future], error))
    if failures:
        raise SimulationError("%d of %d runs failed:\n  %s" % (len(failures), len(jobs), "\n  ".join(sorted(failures))))
    return results


def default_workers():
    return len(os.sched_getaffinity(0)) or 1


def measure_widths(design, widths, out, pav_dbm=twotone.DEFAULT_PAV_DBM, workers=None, bench=None, levels=None):
    """Two-tone figures of every width, ON and OFF, each width built from the design into out/wNNN."""
    out = Path(out)
    workers = workers or default_workers()
    builds = parallel({width: partial(build_variant, design, width, out / width_name(width)) for width in widths},
                      workers)
    jobs = {}
    for width in widths:
        netlist, wells = builds[width]
        for state in twotone.STATES:
            folder = out / width_name(width) / ("twotone_%s" % state.lower())
            jobs[(width, state)] = partial(twotone.run, netlist, wells, state, pav_dbm, folder, bench, levels)
    return parallel(jobs, workers)


def larger_im3(figures, key, state):
    value = figures.get((key, state), {}).get("p_im3_dbm")
    if value is None or not math.isfinite(value):
        raise SimulationError("no IM3 figure for %s %s" % (key, state))
    return value


# SWEEP COMMAND
def sweep(design, out, pav_dbm=twotone.DEFAULT_PAV_DBM, workers=None, plot=None):
    """(steps, lines) of the whole sweep, or steps None without a crossing; writes out/sweep.txt and the plot."""
    out = Path(out)
    chosen = chosen_width(design)
    figures = measure_widths(design, SWEEP_UM, out, pav_dbm, workers)
    rows = []
    for width in SWEEP_UM:
        on, off = figures[(width, "ON")], figures[(width, "OFF")]
        rows.append({"width_um": width,
                     "im3_on_dbm": larger_im3(figures, width, "ON"), "im3_off_dbm": larger_im3(figures, width, "OFF"),
                     "iip3_on_dbm": on["iip3_dbm"], "iip3_off_dbm": off["iip3_dbm"]})
    found = crossings(SWEEP_UM, [row["im3_on_dbm"] for row in rows], [row["im3_off_dbm"] for row in rows])
    steps = None
    if found:
        steps, _ = steps_from_crossing(chosen, SWEEP_UM, [row["im3_on_dbm"] for row in rows],
                                       [row["im3_off_dbm"] for row in rows])
    cell = unit_name(design)
    lines = sweep_lines(rows, found, steps, chosen, pav_dbm, cell)
    (out / "sweep.txt").write_text("\n".join(lines) + "\n")
    if plot is not None:
        Path(plot).write_text(plot_svg(rows, found, chosen, pav_dbm, cell))
    return steps, lines


# SIGN-OFF BENCH
# Every width runs on a schematic build with its own wells, as in the sweep. The extracted chosen cell
# stays out of the figure, because a crossing between an extracted point and schematic neighbours would
# move with the extraction rather than with the width.
GRID_TOLERANCE = 1e-3           # the sweep widths are rounded to 0.1 um
WIDTH_TOLERANCE = 1e-4          # relative, the chosen width against the fingers of the extraction
FINGER_LINE = re.compile(r"^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_hv_nmos\b(.*)$", re.IGNORECASE)
FINGER_WIDTH = re.compile(r"\bw=([0-9.]+(?:e[+-]?\d+)?)(u?)(?=\s|$)", re.IGNORECASE)


def extracted_widths(netlist):
    """Width in um of the switch fingers on each gate net (g1, g2, ...) of an extracted netlist."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise SizingError("cannot read the netlist %s (%s)" % (netlist, error)) from None
    widths = {}
    for line in lines:
        match = FINGER_LINE.match(line.strip())
        if match is None:
            continue
        found = FINGER_WIDTH.search(match.group(2))
        if found is None:
            raise SizingError("%s: a switch finger without a width it can read: %r" % (netlist, line.strip()))
        width = float(found.group(1)) * (1.0 if found.group(2) else 1e6)
        gate = match.group(1).split("__")[0]
        widths[gate] = widths.get(gate, 0.0) + width
    if not widths:
        raise SizingError("%s holds no sg13_hv_nmos finger" % netlist)
    return widths


def check_extracted_width(netlist, chosen_um, devices):
    """The cell that signoff simulates must have the chosen width on the gate of each switch device."""
    widths = extracted_widths(netlist)
    if len(widths) != devices:
        raise SizingError("%s has fingers on %d gate nets (%s), not on the %d of the switch devices"
                          % (netlist, len(widths), ", ".join(sorted(widths)), devices))
    off = ["%s %.6g um" % (gate, width) for gate, width in sorted(widths.items())
           if abs(width - chosen_um) > WIDTH_TOLERANCE * chosen_um]
    if off:
        raise SizingError("the cell that signoff simulates does not have the chosen width of %g um: %s"
                          % (chosen_um, ", ".join(off)))
    return widths


def bracket_sides(chosen_um, sweep=SWEEP_UM, step=STEP):
    """(below, above): the sweep points at least one step below and above the chosen width, nearest first."""
    below = sorted((width for width in sweep if width <= chosen_um / step * (1 + GRID_TOLERANCE)), reverse=True)
    above = sorted(width for width in sweep if width >= chosen_um * step * (1 - GRID_TOLERANCE))
    if not below and not above:
        raise SizingError("the chosen width of %g um has no sweep point one step from it in %s um, so the bench "
                          "cannot bracket it" % (chosen_um, ", ".join("%g" % width for width in sweep)))
    return below, above


def checked_im3(im3, widths):
    if not isinstance(im3, dict) or set(im3) != set(widths):
        raise SimulationError("the runs gave widths %s, not %s" % (", ".join("%s" % width for width in im3),
                                                                     ", ".join("%g" % width for width in widths)))
    for width in widths:
        pair = im3[width]
        if not (isinstance(pair, (tuple, list)) and len(pair) == 2
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                        for value in pair)):
            raise SimulationError("no finite IM3 ON and OFF for %g um: %r" % (width, pair))
    return im3


def bench_steps(chosen_um, measure, sweep=SWEEP_UM, step=STEP):
    """(steps, found, im3) of the bench; measure(widths) gives {width: (on, off)} in dBm.

    Each ring adds the next sweep point below and above until the widths run hold a crossing. Off the
    sweep grid the two sides reach unequal distances, so the bench goes on while a side with points left
    could still hold a nearer crossing.
    """
    below, above = bracket_sides(chosen_um, sweep, step)
    im3, new = {}, [chosen_um]
    for ring in range(1, len(sweep) + 1):
        new += below[ring - 1:ring] + above[ring - 1:ring]
        if not new:
            break
        im3.update(checked_im3(measure(sorted(new)), new))
        new = []

        widths = sorted(im3)
        on, off = [im3[width][0] for width in widths], [im3[width][1] for width in widths]
        if not crossings(widths, on, off):
            continue
        steps, found = steps_from_crossing(chosen_um, widths, on, off, step)
        edges = ([widths[0]] if below[ring:] else []) + ([widths[-1]] if above[ring:] else [])
        if all(steps <= abs(math.log(chosen_um / width)) / math.log(step) for width in edges):
            return steps, found, im3

    widths = sorted(im3)
    raise SizingError("IM3 ON and IM3 OFF do not cross anywhere in the sweep; ON - OFF is %s dB at %s um"
                      % (", ".join("%+.2f" % (im3[width][0] - im3[width][1]) for width in widths),
                         ", ".join("%g" % width for width in widths)))


def bench_lines(chosen_um, steps, found, im3):
    widths = sorted(im3)
    lines = ["sizing ran widths %s um, ON and OFF, on schematic builds with their wells"
             % ", ".join("%g" % width for width in widths)]
    below = sorted((width for width in widths if width < chosen_um), reverse=True)
    above = [width for width in widths if width > chosen_um]
    labels = {width: "lower_%d" % number for number, width in enumerate(below, 1)}
    labels.update({width: "upper_%d" % number for number, width in enumerate(above, 1)})
    labels[chosen_um] = "chosen"
    for width in widths:
        lines.append("width_%s_um = %g" % (labels[width], width))
        lines.append("im3_on_%s_dbm = %.4f" % (labels[width], im3[width][0]))
        lines.append("im3_off_%s_dbm = %.4f" % (labels[width], im3[width][1]))
    lines.append("crossing_um = %.2f" % min(found, key=lambda width: abs(math.log(chosen_um / width))))
    lines.append("steps_from_crossing = %.4f" % steps)
    return lines


def run_bench(chosen_um, measure, out=None, errors=None):
    """Prints the bench's figures and returns 0, or prints why it failed and returns 1."""
    out, errors = out or sys.stdout, errors or sys.stderr
    try:
        steps, found, im3 = bench_steps(chosen_um, measure)
    except (SimulationError, SizingError) as error:
        print("sizing: %s" % error, file=errors)
        return 1
    print("\n".join(bench_lines(chosen_um, steps, found, im3)), file=out)
    return 0


def signoff_bench(design, pav_dbm, workers):
    """The bench under signoff: its folder, header and extracted netlist come from the environment.

    The extracted cell is not run here, because its IM3 does not enter the figure and its two runs took
    more time than all the schematic widths (doc/benches.md). make sim runs it. The bench holds the chosen
    width of the description to the fingers of the cell that signoff simulates.
    """
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print("sizing: %s not set; the bench runs under signoff" % ", ".join(missing), file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        levels = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddl": float(os.environ["SIGNOFF_VDDL"])}
        chosen = chosen_width(design)
        widths = check_extracted_width(Path(os.environ["SIGNOFF_NETLIST"]), chosen, stack_devices(design))
        header, _, bias = split_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), pdk.kit_root(),
                                       unit_name(design))
        for path in bias:
            check_bias(path)
    except (SizingError, HeaderError, ValueError, OSError, pdk.KitError, description.DescriptionError) as error:
        print("sizing: %s" % error, file=sys.stderr)
        return 1

    # CORNER DECK
    decks = folder / "deck"
    decks.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(twotone.BENCH.parent / ".spiceinit", decks / ".spiceinit")
    (decks / "header.spice").write_text("\n".join(header) + "\n")
    deck = decks / twotone.BENCH.name
    try:
        deck.write_text(corner_deck(twotone.BENCH.read_text(), (decks / "header.spice").resolve()))
    except HeaderError as error:
        print("sizing: %s" % error, file=sys.stderr)
        return 1

    # RUNS
    results = {}

    def measure(widths):
        results.update(measure_widths(design, widths, folder, pav_dbm, workers, deck, levels))
        return {width: (larger_im3(results, width, "ON"), larger_im3(results, width, "OFF")) for width in widths}

    print("the cell that signoff simulates has %g um of fingers on each of %s" % (chosen, ", ".join(sorted(widths))))
    return run_bench(chosen, measure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yancap.analysis.sizing",
                                     description="switch width sweep of the unit cell against two-tone IM3")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("sweep", "run every width of the sweep ON and OFF and find the crossing"),
                       ("bench", "signoff command bench: the chosen width and sweep points out to a crossing"),
                       ("variant", "write the description of one width")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", type=Path, default=Path("designs/dtc8.toml"))
        if name == "variant":
            command.add_argument("width_um", type=float)
            command.add_argument("--out", type=Path, required=True, help="description to write")
            continue
        command.add_argument("--pav-dbm", type=float, default=twotone.DEFAULT_PAV_DBM,
                             help="available power of each tone")
        command.add_argument("--jobs", type=int, default=default_workers(), help="runs at once, one thread each")
        if name == "sweep":
            command.add_argument("--out", type=Path, default=Path("build/sizing"))
            command.add_argument("--plot", type=Path, help="SVG of IM3 against width")
    arguments = parser.parse_args(argv)

    if arguments.command == "variant":
        try:
            write_variant(arguments.design, arguments.width_um, arguments.out)
        except SizingError as error:
            print("sizing: %s" % error, file=sys.stderr)
            return 1
        print("wrote %s" % arguments.out)
        return 0

    if arguments.command == "bench":
        return signoff_bench(arguments.design, arguments.pav_dbm, arguments.jobs)

    start = time.monotonic()
    try:
        steps, lines = sweep(arguments.design, arguments.out, arguments.pav_dbm, arguments.jobs, arguments.plot)
    except (SimulationError, SizingError, description.DescriptionError) as error:
        print("sizing: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("wall_s = %.1f" % (time.monotonic() - start))
    print("report: %s" % (arguments.out / "sweep.txt"))

    # A chosen width too far from the crossing is a result of the sweep, which the sizing row of
    # signoff judges; a sweep without a crossing has no result.
    return 0 if steps is not None else 1


if __name__ == "__main__":
    sys.exit(main())
