import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import bodies, drawn, pdk, registry
from .comb import MAGIC_EXTRACT
from .ngspice import ROOT, SimulationError, run_deck

MODEL = "rhigh"
MODEL_FILE = "resistors_mod.lib"
BENCH = ROOT / "benches" / "body_cap.sp"
FIGURES = ("body_ff",)
SWITCHES = (0, 1)
TOLERANCE = 0.03         # a factor of 2 or the other postsim is far outside
SUBSTRATE = ("VSS", "0")

# The hand figure follows these formulas of the kit's subcircuit, so a change to any of them stops it
# rather than giving a wrong figure.
FORMULAS = {
    "leff": "(b+1)*l+(2/kappa*weff+ps)*b",
    "a0": "0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6",
    "a": "(a0>0)*a0",
    "p0": "leff+lhead+w-(postsim>0)*px*1e-6",
    "p": "(p0>0)*p0",
}
TERMINALS = ("a1=a", "a2=a", "p1=p", "p2=p", "ca=cax", "cp=cpx")
NUMBER = r"([0-9.]+(?:e[-+]?[0-9]+)?)"
AX = re.compile(r"%s\*\(1-1/\(%s\*leff\*1e6\+1\)\)/cax" % (NUMBER, NUMBER))
PX = re.compile(r"%s/cpx" % NUMBER)

# Magic's default style is ngspice(), whose first variant holds the nominal capacitances, and signoff
# chooses no other.
MAGIC_CAPACITANCE = "variants ()"


class BodyCapError(RuntimeError):
    pass


# KIT MODEL
@dataclass(frozen=True)
class ModelTerms:
    cax: float           # aF/um2 of a
    cpx: float           # aF/um of p
    lhead: float         # um
    ax_af: float         # numerator of ax, aF
    ax_slope: float      # per um of leff
    px_af: float         # numerator of px, aF


def subcircuit_lines(text, name, path):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    start = re.search(r"^\.subckt\s+%s\s" % re.escape(name), text, re.M | re.I)
    if start is None:
        raise BodyCapError("%s holds no subcircuit %s" % (path, name))
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, start.end())
    if end is None:
        raise BodyCapError("subcircuit %s of %s has no .ends" % (name, path))
    lines = []
    for line in text[start.end():end.start()].splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_model(path, name=MODEL):
    """The body capacitance terms of a kit resistor from its subcircuit in resistors_mod.lib."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BodyCapError("cannot read the kit model %s: %s" % (path, error)) from None
    lines = subcircuit_lines(text, name, path)
    words = [word for line in lines for word in line.split()]
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                params[key.lower()] = value

    def constant(key):
        if key not in params:
            raise BodyCapError("%s of %s gives no %s" % (name, path, key))
        try:
            return float(pdk.kit_number(params[key], key))
        except pdk.KitError:
            raise BodyCapError("%s of %s gives %s=%s, not a number" % (name, path, key, params[key])) from None

    def formula(key, pattern):
        match = pattern.fullmatch(params.get(key, ""))
        if match is None:
            raise BodyCapError("%s of %s gives %s=%s, not the form the hand figure follows"
                               % (name, path, key, params.get(key, "nothing")))
        return [float(group) for group in match.groups()]

    for key, expected in FORMULAS.items():
        if params.get(key) != expected:
            raise BodyCapError("%s of %s gives %s=%s, where the hand figure follows %s"
                               % (name, path, key, params.get(key, "nothing"), expected))
    missing = [term for term in TERMINALS if term not in words]
    if missing:
        raise BodyCapError("%s of %s lacks %s, so its two heads do not each take a and p"
                           % (name, path, " ".join(missing)))
    ax_af, ax_slope = formula("ax", AX)
    px_af, = formula("px", PX)
    return ModelTerms(cax=constant("cax") * 1e18, cpx=constant("cpx") * 1e18, lhead=constant("lhead") * 1e6,
                      ax_af=ax_af * 1e18, ax_slope=ax_slope, px_af=px_af * 1e18)


def model_figure(terms, width, length, postsim):
    """(area um2, perimeter um, fF) of an unbent segment, a and p at each of its two heads.

    r3_cmc takes ca and cp per um2 and per um of a and p, as the AC run confirms."""
    ax = terms.ax_af * (1 - 1 / (terms.ax_slope * length + 1)) / terms.cax
    px = terms.px_af / terms.cpx
    area = max(0.0, 0.5 * (length + terms.lhead) * width - (postsim > 0) * width * ax)
    perimeter = max(0.0, length + terms.lhead + width - (postsim > 0) * px)
    return area, perimeter, 2 * (terms.cax * area + terms.cpx * perimeter) / 1000


# MAGIC RULES
@dataclass(frozen=True)
class PolyRules:
    area: float          # aF/um2 to substrate
    perimeter: float     # aF/um to substrate


def read_rules(path):
    """Poly-to-substrate area and perimeter capacitance of the nominal variant of Magic's extraction rules."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BodyCapError("cannot read Magic's extraction rules %s: %s" % (path, error)) from None
    if not re.search(r"^\s*units\s+microns\s*$", text, re.M):
        raise BodyCapError("%s does not say 'units microns', so its capacitances are not per um" % path)
    start = re.search(r"^\s*%s\s*$" % re.escape(MAGIC_CAPACITANCE), text, re.M)
    if start is None:
        raise BodyCapError("%s has no section '%s'" % (path, MAGIC_CAPACITANCE))
    following = re.compile(r"^\s*variants\b", re.M).search(text, start.end())
    section = text[start.end():following.start() if following else len(text)]
    found = {}
    for keyword in ("defaultareacap", "defaultperimeter"):
        values = re.findall(r"^\s*%s\s+allpoly\s+active\s+(\S+)\s*$" % keyword, section, re.M)
        if len(values) != 1:
            raise BodyCapError("'%s' of %s holds %d lines '%s allpoly active', needs one"
                               % (MAGIC_CAPACITANCE, path, len(values), keyword))
        try:
            found[keyword] = float(values[0])
        except ValueError:
            found[keyword] = math.nan
        if not (math.isfinite(found[keyword]) and found[keyword] > 0):
            raise BodyCapError("%s allpoly of %s is '%s', not a positive number" % (keyword, path, values[0]))
    return PolyRules(area=found["defaultareacap"], perimeter=found["defaultperimeter"])


def magic_figure(rules, width, length):
    """(area fF, one long edge fF, lone body fF) of the body Magic sees.

    The body is the drawn l by w. Its short edges meet the poly heads, which are poly too, so Magic puts no
    perimeter capacitance there, and only the two long edges count."""
    area = rules.area * width * length / 1000
    edge = rules.perimeter * length / 1000
    return area, edge, area + 2 * edge


# DRAWN SEGMENT
def read_segment(path):
    """(w, l) in um of the one size of kit resistor segment that a cell draws."""
    values = drawn.load(path)
    try:
        sizes = {(float(segment["w_um"]), float(segment["l_um"]), int(segment["bends"]))
                 for chain in values["resistors"] if chain.get("kind") == MODEL
                 for segment in chain.get("segments", [])}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise BodyCapError("%s holds a resistor segment that is not read (%r)" % (path, error)) from None
    if len(sizes) != 1:
        raise BodyCapError("%s draws %d sizes of %s segment, needs one" % (path, len(sizes), MODEL))
    width, length, bends = sizes.pop()
    if bends:
        raise BodyCapError("the %s segments of %s have %s bends; the hand figures take unbent ones"
                           % (MODEL, path, bends))
    return width, length


# EXTRACTION
@dataclass(frozen=True)
class FloatingNode:
    name: str
    to_substrate: float  # fF
    to_bodies: float     # fF, to other floating nodes
    to_nets: float       # fF

    @property
    def total(self):
        return self.to_substrate + self.to_bodies + self.to_nets


def read_extraction(path, substrate=SUBSTRATE):
    """Floating nodes of an extraction, in the order of its Rfloat lines, with their capacitance summed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BodyCapError("cannot read the extraction %s: %s" % (path, error)) from None
    floating, capacitors, previous = [], [], ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        place = "%s line %d" % (path, number)
        if words and words[0].startswith("+") and previous in ("c", "rfloat"):
            raise BodyCapError("%s: a continuation of a capacitor or Rfloat line, which is not read" % place)
        previous = ""
        if not words:
            continue
        if words[0].lower().startswith("rfloat"):
            previous = "rfloat"
            if len(words) != 4 or words[2] != "0":
                raise BodyCapError("%s: %r is not 'Rfloat node 0 value'" % (place, line.strip()[:80]))
            floating.append(words[1])
        elif words[0][0].lower() == "c":
            previous = "c"
            try:
                farads = float(pdk.kit_number(words[3], words[0])) if len(words) == 4 else math.nan
            except pdk.KitError:
                farads = math.nan
            if not (math.isfinite(farads) and farads > 0):
                raise BodyCapError("%s: %r is not 'Cname a b farads'" % (place, line.strip()[:80]))
            capacitors.append((words[1], words[2], farads * 1e15))
    if not floating:
        raise BodyCapError("%s holds no floating node (no Rfloat line)" % path)
    if len(set(floating)) != len(floating):
        raise BodyCapError("%s ties a node to ground on two Rfloat lines" % path)
    loose = set(floating)
    sums = {node: [0.0, 0.0, 0.0] for node in floating}
    for first, second, femto in capacitors:
        for node, other in ((first, second), (second, first)):
            if node in loose and node != other:
                sums[node][0 if other in substrate else 1 if other in loose else 2] += femto
    return [FloatingNode(node, *sums[node]) for node in floating]


def chosen_node(nodes, name=None):
    if name is None:
        return nodes[0]
    for node in nodes:
        if node.name == name:
            return node
    raise BodyCapError("%s is not a floating node of the extraction" % name)


# CHECKS
def agree(what, hand, other, tolerance=TOLERANCE):
    """hand over other, which must lie within the tolerance of 1."""
    if not (math.isfinite(hand) and math.isfinite(other) and other > 0):
        raise BodyCapError("%s: %r against %r is no comparison" % (what, hand, other))
    ratio = hand / other
    if abs(ratio - 1) > tolerance:
        raise BodyCapError("%s: hand %.5g fF against %.5g fF, ratio %.4f, beyond %g"
                           % (what, hand, other, ratio, tolerance))
    return ratio


def simulated(width, length, postsim, folder, bench=BENCH):
    """Body capacitance in fF of one segment at 2 GHz, both heads driven and the bulk grounded."""
    parameters = {"segment_width": width * 1e-6, "segment_length": length * 1e-6, "body_switch": postsim}
    return run_deck(None, None, folder, bench, FIGURES, (), parameters=parameters)["body_ff"]


# COMMAND LINE
def report(width, length, model_rows, magic, node, nodes, substrate):
    area, edge, lone = magic
    lines = ["%s segment %g x %g um, unbent" % (MODEL, length, width), "",
             "| kit model | a per head (um2) | p per head (um) | hand (fF) | AC at 2 GHz (fF) | hand/AC |",
             "|---|---|---|---|---|---|"]
    lines += ["| postsim=%d | %.4f | %.4f | %.5f | %.5f | %.4f |" % row for row in model_rows]
    lines += ["", "| Magic rules, drawn body | fF |", "|---|---|", "| area | %.4f |" % area,
              "| one long edge | %.4f |" % edge, "| lone body, both long edges | %.4f |" % lone]
    lines += ["", "| Magic's floating node | to %s (fF) | to other bodies (fF) | to other nets (fF) | total (fF) |"
              % substrate, "|---|---|---|---|---|"]
    lines.append("| %s | %.4f | %.4f | %.4f | %.4f |"
                 % (node.name, node.to_substrate, node.to_bodies, node.to_nets, node.total))
    lines += ["", "%s node over the lone-body hand figure: %.4f to %s, %.4f in total"
              % (node.name, node.to_substrate / lone, substrate, node.total / lone)]

    # ALL FLOATING NODES
    groups = {}
    for each in nodes:
        key = (round(each.to_substrate, 4), round(each.to_bodies, 4))
        groups[key] = groups.get(key, 0) + 1
    lines += ["", "| to %s (fF) | to other bodies (fF) | floating nodes |" % substrate, "|---|---|---|"]
    lines += ["| %.4f | %.4f | %d |" % (key + (count,)) for key, count in sorted(groups.items(), reverse=True)]
    lines += ["", "to other nets: %.4f to %.4f fF over the %d floating nodes"
              % (min(n.to_nets for n in nodes), max(n.to_nets for n in nodes), len(nodes))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yancap.analysis.body_cap",
                                     description="body capacitance of one kit resistor segment: hand figures "
                                                 "against ngspice and Magic")
    parser.add_argument("--drawn", type=Path, help="default: the drawn values of the build's unit cell")
    parser.add_argument("--extraction", type=Path, help="default: Magic's saved extraction of that cell")
    parser.add_argument("--node", help="floating node to show (default: that of the first Rfloat line)")
    parser.add_argument("--model", type=Path, help="default: the kit's %s" % MODEL_FILE)
    parser.add_argument("--rules", type=Path, help="default: the kit's Magic extraction rules")
    parser.add_argument("--run", type=Path, default=Path("build/sim/body_cap"), help="run folder")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    arguments = parser.parse_args(argv)
    try:
        if not (math.isfinite(arguments.tolerance) and 0 < arguments.tolerance < 1):
            raise BodyCapError("--tolerance %g is not a fraction between 0 and 1" % arguments.tolerance)
        needs_cell = arguments.drawn is None or arguments.extraction is None
        cell = registry.built_name("unit") if needs_cell else None
        drawn_path = arguments.drawn or Path("build") / "netlist" / (cell + drawn.SUFFIX)
        extraction = arguments.extraction or Path("build") / bodies.MAGIC / (cell + ".spice")
        model_path = arguments.model or pdk.ngspice_models() / MODEL_FILE
        rules_path = arguments.rules or pdk.kit_root() / MAGIC_EXTRACT

        width, length = read_segment(drawn_path)
        terms = read_model(model_path)
        magic = magic_figure(read_rules(rules_path), width, length)
        nodes = read_extraction(extraction)
        node = chosen_node(nodes, arguments.node)

        rows, failures = [], []
        for postsim in SWITCHES:
            area, perimeter, hand = model_figure(terms, width, length, postsim)
            ac = simulated(width, length, postsim, arguments.run / ("postsim%d" % postsim))
            rows.append((postsim, area, perimeter, hand, ac, hand / ac))
            try:
                agree("postsim=%d" % postsim, hand, ac, arguments.tolerance)
            except BodyCapError as error:
                failures.append(str(error))
    except (BodyCapError, SimulationError, pdk.KitError, drawn.DrawnError, registry.RegistryError) as error:
        print("body_cap: %s" % error, file=sys.stderr)
        return 2
    print("\n".join(report(width, length, rows, magic, node, nodes, SUBSTRATE[0])))
    for failure in failures:
        print("body_cap: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
