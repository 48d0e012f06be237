import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .wrdata import finite_number

# TARGETS OF THE 32-LSB CELL
# What the bank needs of its 32-LSB cell at every corner (doc/bias.md, Margin for the bank).
RATIO_TARGET = 2.75
Q_TARGET = 13.5
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CV_FIELDS = ("c_on_ff", "q_on", "c_off_ff", "q_off", "ratio")
STRESS_ROWS = ("cell_vds", "cell_vgd", "cell_forward", "cell_reverse", "cell_settled")
CV_LINE = re.compile(r"^cell_cv (\S+) sd_off=\S+: (.*)$")
SETTLE_LINE = re.compile(r"^cell_settle (\S+) sd_off=\S+: (.*)$")
SETTLE_FIELDS = ("tau_max_ns", "settle_max_ns")
ROW_LINE = re.compile(r"^row (\w+), (met|missed): (\S+) (\S+) \(at (?:most|least) [^)]*\) at (\S+) sd_off=\S+(?:;|$)")
LSB_PER_BANK = 255
CELL_WEIGHT = 32


class FrontierError(RuntimeError):
    pass


@dataclass
class Point:
    name: str
    cv: dict             # corner -> {field: value}
    rows: dict           # stress row -> (value, corner, met)
    settle: dict         # corner -> {field: value}

    def worst(self, field, pick):
        corner = pick(self.cv, key=lambda one: self.cv[one][field])
        return self.cv[corner][field], corner

    def ratio(self):
        return self.worst("ratio", min)

    def tau_ns(self):
        """The slowest settling time constant over the corners, with its corner."""
        corner = max(self.settle, key=lambda one: self.settle[one]["tau_max_ns"])
        return self.settle[corner]["tau_max_ns"], corner

    def q_on(self):
        return self.worst("q_on", min)

    def margins(self):
        """Relative margins of the worst ratio and the worst Q ON over their targets."""
        return self.ratio()[0] / RATIO_TARGET - 1, self.q_on()[0] / Q_TARGET - 1

    def bank_range_pf(self, corner="tt"):
        """C(0) and C(255) of a bank whose every cell scales with its weight from this one."""
        scale = LSB_PER_BANK / CELL_WEIGHT / 1000.0
        return self.cv[corner]["c_off_ff"] * scale, self.cv[corner]["c_on_ff"] * scale


def number(word, what):
    return finite_number(word, what, FrontierError)


def read_figures(path, name=None):
    """One study's figures, as benches/study.sh writes them: cell_cv at five corners and the stress rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FrontierError("cannot read %s: %s" % (path, error)) from None
    cv, rows, settle = {}, {}, {}
    for number_, line in enumerate(lines, 1):
        where = "%s line %d" % (path, number_)
        if not line.strip() or line.startswith("stress_cell "):
            continue
        for pattern, table, fields, bench in ((CV_LINE, cv, CV_FIELDS, "cell_cv"),
                                              (SETTLE_LINE, settle, SETTLE_FIELDS, "cell_settle")):
            match = pattern.match(line)
            if match:
                corner, text = match.groups()
                if corner in table:
                    raise FrontierError("%s: %s corner %s twice" % (where, bench, corner))
                values = {}
                for pair in text.split(", "):
                    key, _, value = pair.partition("=")
                    if key in fields:
                        values[key] = number(value, "%s %s" % (where, key))
                missing = [key for key in fields if key not in values]
                if missing:
                    raise FrontierError("%s: %s gives no %s" % (where, bench, ", ".join(missing)))
                table[corner] = values
                break
        else:
            match = ROW_LINE.match(line)
            if match:
                row, verdict, value, _, corner = match.groups()
                if row in rows:
                    raise FrontierError("%s: stress row %s twice" % (where, row))
                if row in STRESS_ROWS:
                    rows[row] = (number(value, "%s %s" % (where, row)), corner, verdict == "met")
                continue
            if line.startswith("row "):
                raise FrontierError("%s: unparsed row line '%s'" % (where, line[:60]))
            raise FrontierError("%s: unparsed line '%s'" % (where, line[:60]))
    for bench, table in (("cell_cv", cv), ("cell_settle", settle)):
        missing = [corner for corner in CORNERS if corner not in table]
        if missing:
            raise FrontierError("%s: %s has no corner %s" % (path, bench, ", ".join(missing)))
        extra = [corner for corner in table if corner not in CORNERS]
        if extra:
            raise FrontierError("%s: %s has corner %s, outside the five" % (path, bench, ", ".join(extra)))
    missing = [row for row in STRESS_ROWS if row not in rows]
    if missing:
        raise FrontierError("%s: no stress row %s" % (path, ", ".join(missing)))
    return Point(name or Path(path).parent.name, cv, rows, settle)


# TABLE
def table(points):
    lines = ["| point | worst ratio | worst Q ON | Q ON (r - 1) | ratio margin | Q margin | cell_vgd (V) | "
             "cell_vds (V) | stress rows | settling tau (ns) | bank C(0) to C(255) at tt (pF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        ratio, ratio_corner = point.ratio()
        q_on, q_corner = point.q_on()
        ratio_margin, q_margin = point.margins()
        held = "held" if all(met for _, _, met in point.rows.values()) else "missed: " + ", ".join(
            row for row, (_, _, met) in point.rows.items() if not met)
        low, high = point.bank_range_pf()
        tau, tau_corner = point.tau_ns()
        lines.append("| %s | %.3f (%s) | %.2f (%s) | %.1f | %+.1f%% | %+.1f%% | %.2f (%s) | %.2f (%s) | %s | %.1f (%s) | "
                     "%.2f to %.2f |"
                     % (point.name, ratio, ratio_corner, q_on, q_corner, q_on * (ratio - 1), 100 * ratio_margin,
                        100 * q_margin, point.rows["cell_vgd"][0], point.rows["cell_vgd"][1],
                        point.rows["cell_vds"][0], point.rows["cell_vds"][1], held, tau, tau_corner, low, high))
    return lines


def best_point(points):
    """The point whose smaller margin is the largest."""
    return max(points, key=lambda point: min(point.margins()))


# PLOT
def plot(points, path, title):
    width, height, left, right, top, bottom = 520, 330, 64, 500, 30, 282
    ratios = [point.ratio()[0] for point in points] + [RATIO_TARGET]
    qs = [point.q_on()[0] for point in points] + [Q_TARGET]
    x_low, x_high = min(ratios) - 0.05, max(ratios) + 0.05
    y_low, y_high = min(qs) - 0.5, max(qs) + 0.5

    def x(value):
        return left + (value - x_low) / (x_high - x_low) * (right - left)

    def y(value):
        return bottom - (value - y_low) / (y_high - y_low) * (bottom - top)

    parts = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" '
             'font-family="sans-serif" font-size="11">' % (width, height, width, height),
             "<!-- Written by python -m yancap.analysis.frontier; regenerate with the command in doc/bias.md. -->",
             '<rect width="%d" height="%d" fill="white"/>' % (width, height),
             '<text x="%d" y="20" font-size="12">%s</text>' % (left, title)]
    for tick in range(math.ceil(y_low), math.floor(y_high) + 1):
        parts.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#dddddd"/>' % (left, y(tick), right, y(tick)))
        parts.append('<text x="%d" y="%.1f" text-anchor="end">%d</text>' % (left - 6, y(tick) + 4, tick))
    step = 0.1
    tick = math.ceil(x_low / step) * step
    while tick <= x_high:
        parts.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#dddddd"/>' % (x(tick), top, x(tick), bottom))
        parts.append('<text x="%.1f" y="%d" text-anchor="middle">%.1f</text>' % (x(tick), bottom + 16, tick))
        tick += step
    parts.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#cc3333" stroke-dasharray="4 3"/>'
                 % (x(RATIO_TARGET), top, x(RATIO_TARGET), bottom))
    parts.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#cc3333" stroke-dasharray="4 3"/>'
                 % (left, y(Q_TARGET), right, y(Q_TARGET)))
    parts.append('<text x="%d" y="%.1f" text-anchor="end" fill="#cc3333">targets</text>' % (right, y(Q_TARGET) - 4))
    ordered = sorted(points, key=lambda point: point.ratio()[0])
    parts.append('<polyline fill="none" stroke="#1f5fa8" points="%s"/>'
                 % " ".join("%.1f,%.1f" % (x(point.ratio()[0]), y(point.q_on()[0])) for point in ordered))
    for point in ordered:
        px, py = x(point.ratio()[0]), y(point.q_on()[0])
        parts.append('<circle cx="%.1f" cy="%.1f" r="3" fill="#1f5fa8"/>' % (px, py))
        parts.append('<text x="%.1f" y="%.1f">%s</text>' % (px + 5, py - 5, point.name))
    ratio_corners = ", ".join(sorted({point.ratio()[1] for point in points}))
    q_corners = ", ".join(sorted({point.q_on()[1] for point in points}))
    parts.append('<text x="%d" y="%d" text-anchor="middle">worst ratio C_on/C_off at 2 GHz (%s)</text>'
                 % ((left + right) / 2, height - 12, ratio_corners))
    parts.append('<text x="14" y="%d" transform="rotate(-90 14 %d)" text-anchor="middle">worst Q ON at 2 GHz '
                 '(%s)</text>' % ((top + bottom) / 2, (top + bottom) / 2, q_corners))
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yancap.analysis.frontier",
                                     description="worst ratio and Q ON of study points, their margins and a plot")
    parser.add_argument("figures", nargs="+", type=Path, help="figures.txt of each study, as benches/study.sh writes it")
    parser.add_argument("--plot", type=Path, help="SVG of worst Q ON against worst ratio")
    parser.add_argument("--title", default="unit cell extracted: worst Q ON against worst ratio")
    arguments = parser.parse_args(argv)
    try:
        points = [read_figures(path) for path in arguments.figures]
    except FrontierError as error:
        print("frontier: %s" % error, file=sys.stderr)
        return 2
    print("\n".join(table(points)))
    best = best_point(points)
    print("largest smaller margin: %s, %+.1f%%" % (best.name, 100 * min(best.margins())))
    if arguments.plot:
        plot(points, arguments.plot, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
