import math


# SWEEP REPORT
def nearest_sweep_width(found, chosen, widths):
    """The sweep width nearest in log width to the crossing nearest the chosen width."""
    crossing = min(found, key=lambda width: abs(math.log(chosen / width)))
    return min(widths, key=lambda width: abs(math.log(width / crossing)))


def sweep_lines(rows, found, steps, chosen, pav_dbm, cell):
    widths = [row["width_um"] for row in rows]
    lines = ["two-tone IM3 of %s, schematic with wells, tt, %g dBm available per tone, larger sideband"
             % (cell, pav_dbm), "",
             "| width (um) | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| %g | %.2f | %.2f | %+.2f | %.2f | %.2f |"
                     % (row["width_um"], row["im3_on_dbm"], row["im3_off_dbm"],
                        row["im3_on_dbm"] - row["im3_off_dbm"], row["iip3_on_dbm"], row["iip3_off_dbm"]))
    lines.append("")
    lines.append("chosen_um = %g" % chosen)
    if not found:
        lines.append("NOT MET: IM3 ON and IM3 OFF do not cross between %g and %g um" % (widths[0], widths[-1]))
        return lines
    nearest = nearest_sweep_width(found, chosen, widths)
    lines.append("crossing_um = %s" % ", ".join("%.1f" % width for width in found))
    lines.append("steps_from_crossing = %.3f" % steps)
    lines.append("nearest_sweep_um = %g" % nearest)
    if steps > 1:
        lines.append("NOT MET: the chosen width of %g um is %.2f sweep steps from the crossing at %s um, more than "
                     "one step; the sweep width nearest the crossing is %g um"
                     % (chosen, steps, " and ".join("%.1f" % width for width in found), nearest))
    else:
        lines.append("met: the chosen width of %g um is %.2f sweep steps from the crossing, within one"
                     % (chosen, steps))
    return lines


# PLOT
def plot_svg(rows, found, chosen, pav_dbm, cell):
    """IM3 ON and OFF against log width, as a small SVG."""
    width, height = 520, 330
    left, right, top, bottom = 64, 20, 36, 48
    widths = [row["width_um"] for row in rows]
    levels = [row[name] for row in rows for name in ("im3_on_dbm", "im3_off_dbm")]
    low_x, high_x = math.log(widths[0] / 1.1), math.log(widths[-1] * 1.1)
    low_y, high_y = 5 * math.floor(min(levels) / 5), 5 * math.ceil(max(levels) / 5)

    def x(value):
        return left + (math.log(value) - low_x) / (high_x - low_x) * (width - left - right)

    def y(value):
        return top + (high_y - value) / (high_y - low_y) * (height - top - bottom)

    parts = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" '
             'font-family="sans-serif" font-size="11">' % (width, height, width, height),
             "<!-- Written by python -m yancap.analysis.sizing sweep; regenerate with make sizing. -->",
             '<rect width="%d" height="%d" fill="white"/>' % (width, height),
             '<text x="%d" y="20" font-size="12">IM3 of %s, larger sideband, schematic at tt, %g dBm per tone'
             '</text>' % (left, cell, pav_dbm)]

    # AXES AND GRID
    for level in range(int(low_y), int(high_y) + 1, 5):
        parts.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#dddddd"/>'
                     % (left, y(level), width - right, y(level)))
        parts.append('<text x="%d" y="%.1f" text-anchor="end">%d</text>' % (left - 6, y(level) + 4, level))
    for value in widths:
        parts.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#dddddd"/>'
                     % (x(value), top, x(value), height - bottom))
        parts.append('<text x="%.1f" y="%d" text-anchor="middle">%g</text>' % (x(value), height - bottom + 15, value))
    parts.append('<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="black"/>'
                 % (left, top, width - left - right, height - top - bottom))
    parts.append('<text x="%d" y="%d" text-anchor="middle">switch width per device (um)</text>'
                 % ((left + width - right) // 2, height - 12))
    parts.append('<text transform="translate(16 %d) rotate(-90)" text-anchor="middle">IM3 into the source (dBm)'
                 '</text>' % ((top + height - bottom) // 2))

    # CROSSING AND CHOSEN WIDTH
    for value in found:
        parts.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#888888" stroke-dasharray="2 3"/>'
                     % (x(value), top, x(value), height - bottom))
        parts.append('<text x="%.1f" y="%d" fill="#555555">crossing %.0f um</text>' % (x(value) + 4, top + 14, value))
    parts.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#cc6600" stroke-dasharray="6 3"/>'
                 % (x(chosen), top, x(chosen), height - bottom))
    parts.append('<text x="%.1f" y="%d" fill="#cc6600">chosen %g um</text>' % (x(chosen) + 4, top + 28, chosen))

    # CURVES
    for name, colour, label in (("im3_on_dbm", "#1f5fbf", "ON"), ("im3_off_dbm", "#b3261e", "OFF")):
        points = " L ".join("%.1f %.1f" % (x(row["width_um"]), y(row[name])) for row in rows)
        parts.append('<path d="M %s" fill="none" stroke="%s" stroke-width="1.5"/>' % (points, colour))
        for row in rows:
            parts.append('<circle cx="%.1f" cy="%.1f" r="3" fill="%s"/>' % (x(row["width_um"]), y(row[name]), colour))
        last = rows[-1]
        parts.append('<text x="%.1f" y="%.1f" fill="%s" text-anchor="end">%s</text>'
                     % (x(last["width_um"]) - 6, y(last[name]) - 6, colour, label))
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
