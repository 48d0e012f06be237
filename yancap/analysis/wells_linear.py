import argparse
import shutil
import sys
import time
from functools import partial
from pathlib import Path

from .. import registry
from .. import wells as well_files
from . import twotone
from .ngspice import ROOT, SimulationError, run_deck
from .sizing import parallel

STUDIES = ROOT / "benches" / "studies"
TWOTONE_NAME = "twotone_wells.sp"
OP_DECK = STUDIES / "wells_op.sp"
SPICEINIT = ROOT / "benches" / ".spiceinit"

# STUDY DECK EDITS
# Lines of benches/twotone.sp and what takes the place of each in the study deck. The bench reads the
# well voltages from the isolbox diodes, which the linear and removed variants do not have, so the study
# reads the body and ring nets directly and echoes them for the DC bias check.
DECK_EDITS = (
    ("{cell} two-tone IM3 at 1.95 and 2.05 GHz from a 50 Ohm source",
     ["{cell} two-tone IM3 with any wells include, body and ring nets checked at DC"]),
    ("* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), so a",
     ["* Study copy of benches/twotone.sp, which reads each well's voltages from its isolbox diodes. Here",
      "* the body and ring nets are read directly, so the deck runs with linear, partial or no wells, and the",
      "* rest of the deck is unchanged. Both start from failing values."]),
    ("* misspelt net in the wells include shows up as a floating body or ring. Both start from failing values.",
     []),
    ("  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]",
     ["  let ring = v(xdut.ring{$well})"]),
    ("  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring",
     ["  let body = v(xdut.body{$well})"]),
    ('  echo "$state well $well: body $&body V, ring $&ring V"',
     ['  echo "$state well $well: body $&body V, ring $&ring V"',
      "  echo body{$well}_v = $&body",
      "  echo ring{$well}_v = $&ring"]),
)

# VARIANTS
# Model of the p-well-to-NBL and the NBL-to-substrate junction of every well. kit_halves places both
# halves of the isolbox as separate kit subcircuits, as the partly linear variants do, and its figures
# should equal those of as_built.
VARIANTS = {
    "as_built": ("isolbox", "isolbox"),
    "kit_halves": ("kit", "kit"),
    "linear": ("linear", "linear"),
    "pwell_linear": ("linear", "kit"),
    "nbl_linear": ("kit", "linear"),
    "removed": (None, None),
}
REFERENCE = "as_built"
KIT_SUBCIRCUITS = ("dpwdnw", "ddnwpsub")      # the two halves of the kit isolbox
JUNCTIONS = ("pwell", "nbl")

BIAS_LIMIT_V = 1e-3         # body and ring at DC, against the as-built wells
DEFAULT_JOBS = 2


class WellsStudyError(SimulationError):
    pass


# OPERATING POINT
def op_names(count):
    """Figures that the operating-point deck prints for `count` wells."""
    names = ["well%d_%s_%s" % (index, junction, figure) for index in range(1, count + 1)
             for junction in JUNCTIONS for figure in ("cd_ff", "vd")]
    return names + ["state_on"]


def junctions(figures, count):
    """(p-well-to-NBL, NBL-to-substrate) capacitance of each well in F, from the operating-point figures."""
    capacitances = []
    for index in range(1, count + 1):
        pair = []
        for junction in JUNCTIONS:
            name = "well%d_%s" % (index, junction)
            if name + "_cd_ff" not in figures or name + "_vd" not in figures:
                raise WellsStudyError("the operating point gives no capacitance or voltage for %s" % name)
            if not figures[name + "_vd"] < 0:
                raise WellsStudyError("%s is not reverse biased (%g V), so its capacitance is not the one of the "
                                      "two-tone bias" % (name, figures[name + "_vd"]))
            if not figures[name + "_cd_ff"] > 0:
                raise WellsStudyError("%s has a capacitance of %g fF" % (name, figures[name + "_cd_ff"]))
            pair.append(figures[name + "_cd_ff"] * 1e-15)
        capacitances.append(tuple(pair))
    return capacitances


# WELLS INCLUDES
def include_text(wells, variant, capacitances=None):
    """Wells include of one variant, from the wells of the as-built include and, for a linear junction,
    the (p-well-to-NBL, NBL-to-substrate) capacitance of each well in F."""
    if variant not in VARIANTS:
        raise WellsStudyError("no variant %r, only %s" % (variant, ", ".join(VARIANTS)))
    models = VARIANTS[variant]
    if "linear" in models and (capacitances is None or len(capacitances) != len(wells)):
        raise WellsStudyError("variant %s needs one pair of capacitances for each of the %d wells"
                              % (variant, len(wells)))
    lines = ["* wells of the unit cell, variant %s of the wells study" % variant]
    for index, well in enumerate(wells, 1):
        body = "%s.%s" % (well_files.INSTANCE, well.body)
        ring = "%s.%s" % (well_files.INSTANCE, well.ring)
        size = "l=%gu w=%gu" % (well.l, well.w)
        if models[0] == "isolbox":
            lines.append("XW%d %s %s %s isolbox %s" % (index, body, ring, well_files.GROUND, size))
            continue
        for position, (model, name, nets) in enumerate(zip(models, ("PW", "NBL"),
                                                           ((body, ring), (ring, well_files.GROUND)))):
            if model == "kit":
                lines.append("X%s%d %s %s %s %s" % (name, index, nets[0], nets[1], KIT_SUBCIRCUITS[position], size))
            elif model == "linear":
                lines.append("C%s%d %s %s %.6e" % (name, index, nets[0], nets[1], capacitances[index - 1][position]))
    return "\n".join(lines) + "\n"


# DC BIAS
def bias_shift(figures, reference, count):
    """Largest change of a body or ring voltage against the reference run, in V."""
    shifts = []
    for index in range(1, count + 1):
        for net in ("body", "ring"):
            name = "%s%d_v" % (net, index)
            if name not in figures or name not in reference:
                raise WellsStudyError("the DC check printed no %s" % name)
            shifts.append(abs(figures[name] - reference[name]))
    return max(shifts)


def check_bias(shift, label):
    if shift > BIAS_LIMIT_V:
        raise WellsStudyError("%s moves a body or ring by %.3g mV at DC, more than %.3g mV"
                              % (label, shift * 1e3, BIAS_LIMIT_V * 1e3))


# RUNS
def operating_point(netlist, wells_path, count, state, folder, op_deck):
    """(p-well-to-NBL, NBL-to-substrate) capacitance of each well in F, from the [cd] of the kit diodes."""
    figures = run_deck(netlist, wells_path, folder, op_deck, op_names(count), (), None, {"on": twotone.STATES[state]})
    if figures["state_on"] != twotone.STATES[state]:
        raise WellsStudyError("the operating point ran with state_on = %g, not %s" % (figures["state_on"], state))
    return junctions(figures, count)


def study_deck(bench_text):
    """The two-tone study deck, from the text of benches/twotone.sp and the edits of DECK_EDITS."""
    bench = bench_text.splitlines()
    lines = list(bench)
    for line, replacement in DECK_EDITS:
        count = bench.count(line)
        if count != 1:
            raise WellsStudyError("the two-tone bench holds the line %r %d times, not once, so the wells study "
                                  "deck cannot be derived from it" % (line, count))
        index = lines.index(line)
        lines[index:index + 1] = replacement
    return "\n".join(lines) + "\n"


def stage(folder):
    """Both study decks beside benches/.spiceinit, which the runner wants next to its deck."""
    deck_text = study_deck(twotone.BENCH.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    (folder / TWOTONE_NAME).write_text(deck_text)
    shutil.copyfile(OP_DECK, folder / OP_DECK.name)
    return folder / TWOTONE_NAME, folder / OP_DECK.name


def study(netlist, wells_path, out, variants, pav_dbm=twotone.DEFAULT_PAV_DBM, jobs=DEFAULT_JOBS, t_stop=None):
    """Two-tone figures of every variant ON and OFF, the junction capacitances and the DC shifts.

    t_stop, if given, replaces the end of the deck's transient in s, and both windows move with it.
    """
    unknown = [variant for variant in variants if variant not in VARIANTS]
    if unknown:
        raise WellsStudyError("no variant %s, only %s" % (", ".join(unknown), ", ".join(VARIANTS)))
    if len(set(variants)) != len(variants):
        raise WellsStudyError("a variant is named twice in %s" % ", ".join(variants))
    if REFERENCE not in variants:
        raise WellsStudyError("the variants must include %s, against which the DC bias is checked" % REFERENCE)
    try:
        wells = well_files.read_wells(wells_path)
    except well_files.WellError as error:
        raise WellsStudyError(str(error)) from None
    if not wells:
        raise WellsStudyError("%s holds no wells" % wells_path)
    out = Path(out)
    twotone_deck, op_deck = stage(out / "decks")

    # JUNCTION CAPACITANCE
    runs = {state: partial(operating_point, netlist, wells_path, len(wells), state, out / ("op_%s" % state.lower()),
                           op_deck)
            for state in twotone.STATES}
    capacitances = parallel(runs, jobs)

    # TWO-TONE
    levels = None if t_stop is None else {"t_stop": float(t_stop)}
    runs = {}
    for variant in variants:
        for state in twotone.STATES:
            include = out / "wells" / ("%s_%s.spice" % (variant, state.lower()))
            include.parent.mkdir(parents=True, exist_ok=True)
            include.write_text(include_text(wells, variant, capacitances[state]))
            runs[(variant, state)] = partial(twotone.run, netlist, include, state, pav_dbm,
                                             out / ("%s_%s" % (variant, state.lower())), twotone_deck, levels)
    figures = parallel(runs, jobs)

    # DC BIAS
    shifts = {}
    for variant in variants:
        shifts[variant] = max(bias_shift(figures[(variant, state)], figures[(REFERENCE, state)], len(wells))
                              for state in twotone.STATES)
        check_bias(shifts[variant], variant)
    return figures, capacitances, shifts


def table_lines(variants, figures, capacitances, shifts, pav_dbm, t_stop=None):
    lines = ["| variant | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) | DC shift (uV) |",
             "|---|---|---|---|---|---|---|"]
    for variant in variants:
        on, off = figures[(variant, "ON")], figures[(variant, "OFF")]
        lines.append("| %s | %.2f | %.2f | %+.2f | %.2f | %.2f | %.1f |"
                     % (variant, on["p_im3_dbm"], off["p_im3_dbm"], on["p_im3_dbm"] - off["p_im3_dbm"],
                        on["iip3_dbm"], off["iip3_dbm"], shifts[variant] * 1e6))
    lines.append("")
    lines.append("P_av per tone = %g dBm" % pav_dbm)
    if t_stop is not None:
        lines.append("t_stop = %g ns" % (t_stop * 1e9))
    for state in twotone.STATES:
        for index, (pwell, nbl) in enumerate(capacitances[state], 1):
            lines.append("%s well %d: p-well-to-NBL %.3f fF, NBL-to-substrate %.3f fF"
                         % (state, index, pwell * 1e15, nbl * 1e15))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m yancap.analysis.wells_linear",
        description="two-tone IM3 of the unit cell with its well junctions kept, made linear or removed")
    parser.add_argument("--netlist", type=Path, help="default: the unit cell of the build's cell registry")
    parser.add_argument("--wells", type=Path, help="default: the wells include of that cell")
    parser.add_argument("--out", type=Path, default=Path("build/wells_linear"))
    parser.add_argument("--variants", default=",".join(VARIANTS),
                        help="comma-separated, from %s; must include %s" % (", ".join(VARIANTS), REFERENCE))
    parser.add_argument("--pav-dbm", type=float, default=twotone.DEFAULT_PAV_DBM, help="available power of each tone")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="runs at once, one thread each")
    parser.add_argument("--t-stop-ns", type=float, help="end of the transient, in place of the deck's 240 ns")
    arguments = parser.parse_args(argv)
    variants = [name.strip() for name in arguments.variants.split(",") if name.strip()]

    t_stop = None if arguments.t_stop_ns is None else arguments.t_stop_ns * 1e-9

    start = time.monotonic()
    try:
        netlist, wells = registry.chosen_inputs(arguments.netlist, arguments.wells, "unit")
        figures, capacitances, shifts = study(netlist, wells, arguments.out, variants, arguments.pav_dbm,
                                              arguments.jobs, t_stop)
    except (SimulationError, WellsStudyError, registry.RegistryError) as error:
        print("wells_linear: %s" % error, file=sys.stderr)
        return 1
    lines = table_lines(variants, figures, capacitances, shifts, arguments.pav_dbm, t_stop)
    (arguments.out / "study.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print("wall_s = %.1f" % (time.monotonic() - start))
    print("report: %s" % (arguments.out / "study.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
