import math
import os
import sys
from pathlib import Path

import numpy as np

from ..bodies import BodiesError, check_restored
from ..wells import INSTANCE, WellError, check_names, lumped_name, read_subcircuit, spread_name
from .wrdata import read_columns, read_values

# The deck writes both files into its run folder.
WAVEFORMS = "stress_waveforms.txt"
WINDOWS = "stress_windows.txt"

# signoff leaves its deck and the cells it simulated in the same folder.
DECK = "run.sp"
CELLS = "cells.spice"

DEVICES = 4
POINTS_PER_PERIOD = 20
MEAS_TOLERANCE_V = 0.01     # post against the deck's own measure of peak |Vds|

WINDOW_KEYS = ("frequency_hz", "early_from_s", "late_from_s", "late_to_s")
MEAS_KEYS = tuple("meas_vds_m%d" % device for device in range(1, DEVICES + 1))

FIGURES = ("vds_peak_max", "vgd_peak_max", "forward_sd_body_max", "forward_body_ring_max",
           "forward_ring_sub_max", "forward_max", "reverse_max", "settle_delta_v")
JUNCTIONS = {"forward_sd_body": "S/D-to-body junction",
             "forward_body_ring": "body-to-ring junction",
             "forward_ring_sub": "ring-to-substrate junction"}



class StressError(RuntimeError):
    pass


def node(name):
    return "v(xdut.%s)" % name


def devices():
    return ["M%d" % device for device in range(1, DEVICES + 1)]


COLUMNS = ("time",
           *(node("n%d" % index) for index in range(DEVICES + 1)),
           *(node("g%d" % device) for device in range(1, DEVICES + 1)),
           *(node("body%d" % device) for device in range(1, DEVICES + 1)),
           *(node("ring%d" % device) for device in range(1, DEVICES + 1)))


# WELLS NAMES
def deck_wells(folder):
    """(wells include, cell) of the deck that signoff ran in the folder."""
    deck = folder / DECK
    if not deck.is_file():
        raise StressError("%s: no deck" % deck)
    cells, includes = [], []
    for line in deck.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == INSTANCE:
            cells.append(words[-1])
        elif words[0].lower() == ".include" and len(words) == 2:
            includes.append(Path(words[1].strip("\"'")))
    if len(cells) != 1:
        raise StressError("%s: %d instances %s, needs exactly one" % (deck, len(cells), INSTANCE))
    cell = cells[0]
    wells = [path for path in includes if path.name in (lumped_name(cell), spread_name(cell))]
    if len(wells) != 1:
        raise StressError("%s: %d wells includes of %s, needs exactly one" % (deck, len(wells), cell))
    return folder / wells[0], cell


def check_wells_names(folder):
    """Holds the wells include of the run to the nets and fingers of the simulated cell; returns the include."""
    folder = Path(folder)
    wells, cell = deck_wells(folder)
    try:
        check_names(wells, read_subcircuit(folder / CELLS, cell))
    except WellError as error:
        raise StressError(str(error)) from None
    return wells


# INPUT FILES
def read_waveforms(path):
    """Columns of the stress waveforms, with time rising from row to row."""
    waveforms = read_columns(path, COLUMNS, StressError)
    if np.any(np.diff(waveforms["time"]) <= 0):
        raise StressError("%s: time does not rise from row to row" % path)
    return waveforms


def read_windows(path):
    """The windows and the deck's own measures, from lines `name = number`."""
    values = read_values(path, WINDOW_KEYS + MEAS_KEYS, StressError, "window")
    if values["frequency_hz"] <= 0:
        raise StressError("%s: frequency_hz must be above 0" % path)
    if not values["early_from_s"] < values["late_from_s"] < values["late_to_s"]:
        raise StressError("%s: the windows must run early_from_s < late_from_s < late_to_s" % path)
    return values


# WINDOWS
def window(waveforms, start, stop, frequency):
    """Mask of the samples from start to stop, which must span a period and be densely sampled."""
    period = 1.0 / frequency
    if stop - start < period * (1 - 1e-9):
        raise StressError("the window %.6g s to %.6g s is shorter than one period (%.6g s)" % (start, stop, period))
    time = waveforms["time"]
    spacing = period / POINTS_PER_PERIOD
    if time[0] > start + spacing or time[-1] < stop - spacing:
        raise StressError("the window %.6g s to %.6g s is not inside the waveforms (%.6g s to %.6g s)"
                          % (start, stop, time[0], time[-1]))
    mask = (time >= start) & (time <= stop)
    largest = np.max(np.diff(time[mask])) if np.count_nonzero(mask) > 1 else math.inf
    if largest > spacing * (1 + 1e-6):
        raise StressError("the window %.6g s to %.6g s has a time step of %.6g s, more than one %dth of a period"
                          % (start, stop, largest, POINTS_PER_PERIOD))
    return mask


# PEAKS
# A crest falls between two samples, which at 25 samples a period leaves the largest sample up to 0.8%
# under it and moves it from one window to the next as the samples slide over the crests. The parabola
# through the largest sample and its two neighbours finds the crest of a sine to 0.01% at that spacing.
# At the sparsest sampling that the windows accept, a sine's crest lies at most 1 - cos(pi/20) of the
# waveform's span above its largest sample, so a parabola that lifts it by more than twice that, and by
# more than 1 mV, has not met a crest.
CREST_LIFT = 2 * (1 - math.cos(math.pi / POINTS_PER_PERIOD))
CREST_FLOOR_V = 1e-3


def crest(time, values):
    """Largest value of a sampled waveform, refined by the parabola through its largest sample and neighbours."""
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        return float(values[index])
    (t0, t1, t2), (y0, y1, y2) = time[index - 1:index + 2], values[index - 1:index + 2]
    slope = (y1 - y0) / (t1 - t0)
    curvature = ((y2 - y1) / (t2 - t1) - slope) / (t2 - t0)
    if curvature >= 0:
        return float(y1)
    vertex = (t0 + t1) / 2 - slope / (2 * curvature)
    value = float(y0 + slope * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1))
    limit = CREST_LIFT * float(np.max(values) - np.min(values)) + CREST_FLOOR_V
    if value - y1 > limit:
        raise StressError("the parabola through the largest sample at %.6g s lifts it by %.4g V, more than the "
                          "%.4g V that sampling a sine can leave, so the waveform has no crest there"
                          % (t1, value - y1, limit))
    return value


def largest_sample(time, values):
    return float(np.max(values))


def device_peaks(waveforms, mask, peak=crest):
    """Peak figures of each device over the masked samples, bias included."""
    time = waveforms["time"][mask]
    nodes = [waveforms[node("n%d" % index)][mask] for index in range(DEVICES + 1)]
    peaks = {}
    for index, device in enumerate(devices(), 1):
        source, drain = nodes[index - 1], nodes[index]
        gate = waveforms[node("g%d" % index)][mask]
        body = waveforms[node("body%d" % index)][mask]
        ring = waveforms[node("ring%d" % index)][mask]
        peaks[device] = {
            "vds": peak(time, np.abs(source - drain)),
            "vgd": max(peak(time, np.abs(gate - source)), peak(time, np.abs(gate - drain))),
            "forward_sd_body": max(peak(time, body - source), peak(time, body - drain)),
            "forward_body_ring": peak(time, body - ring),
            "forward_ring_sub": peak(time, -ring),
            "reverse": max(peak(time, ring - body), peak(time, ring)),
        }
    return peaks


def worst(values):
    """(key, value) of the largest value; the first key wins a tie."""
    if not values:
        raise StressError("nothing to pick a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def figures(late, early):
    """Figures of the late window, the devices that set them, and the change from the early window."""
    result, setters = {}, {}
    for quantity, figure in (("vds", "vds_peak_max"), ("vgd", "vgd_peak_max"), ("reverse", "reverse_max")):
        setters[figure], result[figure] = worst({device: late[device][quantity] for device in late})
    for quantity in JUNCTIONS:
        setters[quantity + "_max"], result[quantity + "_max"] = worst({device: late[device][quantity] for device in late})

    junction, result["forward_max"] = worst({quantity: result[quantity + "_max"] for quantity in JUNCTIONS})
    setters["forward_max"] = "the %s of %s" % (JUNCTIONS[junction], setters[junction + "_max"])

    changes = {(device, quantity): abs(late[device][quantity] - early[device][quantity])
               for device in late for quantity in late[device]}
    (device, quantity), result["settle_delta_v"] = worst(changes)
    setters["settle_delta_v"] = "%s of %s" % (quantity, device)
    return result, setters


def analyse(folder):
    """Figures of one run folder: (figures, setters, late peaks per device)."""
    folder = Path(folder)
    waveforms = read_waveforms(folder / WAVEFORMS)
    windows = read_windows(folder / WINDOWS)
    frequency = windows["frequency_hz"]
    late_mask = window(waveforms, windows["late_from_s"], windows["late_to_s"], frequency)
    early = device_peaks(waveforms, window(waveforms, windows["early_from_s"], windows["late_from_s"], frequency))
    late = device_peaks(waveforms, late_mask)

    # CROSS-CHECK WITH THE DECK
    # The deck's measure takes the largest sample, so the waveforms are read the same way for it.
    sampled = device_peaks(waveforms, late_mask, largest_sample)
    for index, device in enumerate(devices(), 1):
        measured = windows["meas_vds_m%d" % index]
        if abs(sampled[device]["vds"] - measured) > MEAS_TOLERANCE_V:
            raise StressError("peak |Vds| of %s is %.6g V from the waveforms but %.6g V by the deck's measure"
                              % (device, sampled[device]["vds"], measured))

    result, setters = figures(late, early)
    return result, setters, late


def report(result, setters, late):
    lines = []
    for device in late:
        for quantity, value in late[device].items():
            lines.append("%s_%s = %.6g" % (quantity, device.lower(), value))
    for name in FIGURES:
        lines.append("%s = %.6g" % (name, result[name]))
        if name in setters:
            lines.append("%s is set by %s" % (name, setters[name]))
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) > 1:
        print("usage: python -m yancap.analysis.stress [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: give the run folder, or run as a post script with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    # signoff falls back on Magic's netlist, whose resistors hold no body, when it cannot use the project's.
    try:
        wells = check_wells_names(folder)
        resistors = check_restored(Path(folder) / CELLS)
        result, setters, late = analyse(folder)
    except (StressError, BodiesError) as error:
        print("stress: %s" % error, file=sys.stderr)
        return 1
    print("wells names check passed: %s" % wells.name)
    print("resistor bodies check passed: postsim=0 on all %d kit resistors" % resistors)
    print("\n".join(report(result, setters, late)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
