import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import registry
from .ngspice import ROOT, SimulationError, run_deck
from .wrdata import read_columns, read_values

BENCH = ROOT / "benches" / "twotone.sp"
STATES = {"ON": 1, "OFF": 0}
DEFAULT_PAV_DBM = 4.0       # the deck's own pav_dbm

# The deck writes both files into its run folder.
WAVEFORMS = "twotone_waveforms.txt"
RUN_FILE = "twotone_run.txt"
COLUMNS = ("time", "v(s)", "v(a)", "i(vprobe)")
RUN_KEYS = ("state_on", "pav_dbm", "r_source_ohm", "f1_hz", "f2_hz", "early_from_s", "late_from_s", "late_to_s")

# Printed by the deck itself, and held to what the run asked for.
DECK_FIGURES = ("state_on", "pav_dbm")
CONFIRMATIONS = ("wells check passed", "levels check passed")

FIGURES = ("p_f1_dbm", "p_f2_dbm", "p_im3_low_dbm", "p_im3_high_dbm", "p_im3_dbm", "im3_larger_hz",
           "p_av_dbm", "iip3_dbm", "a_peak_v", "floor_dbm", "settle_delta_db")

SAMPLES_PER_PERIOD = 10         # of the highest IM3 product, at least
PAV_TOLERANCE_DB = 0.05         # tone power found in v(s) against the deck's pav_dbm
FLOOR_MARGIN_DB = 20.0          # IM3 must stand this far above the largest bin that holds no mixing product
BIN_TOLERANCE = 1e-6            # in cycles, for a frequency to count as on a bin
ECHO_TOLERANCE_DB = 1e-4        # ngspice echoes a parameter to six digits



class TwoToneError(RuntimeError):
    pass


def dbm(watts):
    if not watts > 0:
        raise TwoToneError("a power of %r W has no level in dBm" % watts)
    return 10 * math.log10(watts / 1e-3)


# The reference paper (A +70-dBm IIP3 Electrical-Balance Duplexer for Highly Integrated Tunable
# Front-Ends, Section III) defines the IIP3 of the balance network from the two-tone power that a 50 Ohm
# source delivers and the IM3 power that the source absorbs, and its Appendix, eq. (A1), extrapolates
# IIP3 = (3A - IM3)/2 with A the level of each tone. A lone cell is almost purely reactive and takes
# little of the tone, so A is taken as the available power of each tone.
def iip3_dbm(pav_dbm, im3_dbm):
    """Input intercept from one point, each tone at pav_dbm and the larger IM3 product at im3_dbm."""
    return pav_dbm + (pav_dbm - im3_dbm) / 2


# INPUT FILES
def read_waveforms(path):
    """Columns of the two-tone waveforms, on a fixed and rising time step."""
    waveforms = read_columns(path, COLUMNS, TwoToneError)
    steps = np.diff(waveforms["time"])
    if np.any(steps <= 0):
        raise TwoToneError("%s: time does not rise from row to row" % path)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise TwoToneError("%s: the time step is not fixed (from %.6g s to %.6g s)" % (path, steps.min(), steps.max()))
    return waveforms


def read_run(path):
    """Tones, source and windows of the run, from lines `name = number`."""
    values = read_values(path, RUN_KEYS, TwoToneError, "run")
    if values["state_on"] not in (0, 1):
        raise TwoToneError("%s: state_on must be 0 or 1, not %g" % (path, values["state_on"]))
    if not 0 < values["f1_hz"] < values["f2_hz"] < 2 * values["f1_hz"]:
        raise TwoToneError("%s: the tones must run 0 < f1_hz < f2_hz < 2 f1_hz" % path)
    if values["r_source_ohm"] <= 0:
        raise TwoToneError("%s: r_source_ohm must be above 0" % path)
    if not values["early_from_s"] < values["late_from_s"] < values["late_to_s"]:
        raise TwoToneError("%s: the windows must run early_from_s < late_from_s < late_to_s" % path)
    return values


# FREQUENCIES
def products(f1, f2):
    """Tones and third-order products by name."""
    return {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}


def common_period(f1, f2):
    """Period of the two-tone waveform, 1/gcd(f1, f2), from frequencies given to the Hz."""
    if f1 != round(f1) or f2 != round(f2):
        raise TwoToneError("the tones %.9g and %.9g Hz must be whole numbers of Hz" % (f1, f2))
    return 1 / math.gcd(round(f1), round(f2))


def check_window(length, f1, f2):
    """Refuse a window on which a tone or an IM3 product falls between two bins."""
    beat = 1 / (f2 - f1)
    beats = length / beat
    if abs(beats - round(beats)) > BIN_TOLERANCE or round(beats) < 1:
        raise TwoToneError("the window of %.6g ns is not a whole number of beat periods (%.6g ns): it holds %.6g"
                           % (length * 1e9, beat * 1e9, beats))
    for name, frequency in products(f1, f2).items():
        cycles = length * frequency
        if abs(cycles - round(cycles)) > BIN_TOLERANCE:
            raise TwoToneError("the window of %.6g ns holds %.6g periods of %s at %.6g GHz, so it falls between "
                               "two bins; the window must be a whole number of %.6g ns"
                               % (length * 1e9, cycles, name, frequency / 1e9, common_period(f1, f2) * 1e9))
    period = common_period(f1, f2)
    if length < 2 * period * (1 - BIN_TOLERANCE):
        raise TwoToneError("the window of %.6g ns holds a single period of the two tones (%.6g ns), so no bin is "
                           "free of mixing products to read the floor from; it must hold at least two"
                           % (length * 1e9, period * 1e9))


def window(waveforms, start, stop, f1, f2):
    """Mask of the samples from start up to stop, a whole window of fixed steps inside the waveforms."""
    check_window(stop - start, f1, f2)
    time = waveforms["time"]
    step = float(np.median(np.diff(time)))
    highest = products(f1, f2)["im3_high"]
    if step > 1 / (SAMPLES_PER_PERIOD * highest):
        raise TwoToneError("the time step of %.6g ps is more than one %dth of a period at %.6g GHz"
                           % (step * 1e12, SAMPLES_PER_PERIOD, highest / 1e9))
    if time[0] > start + step / 2 or time[-1] < stop - step * 1.5:
        raise TwoToneError("the window %.6g ns to %.6g ns is not inside the waveforms (%.6g ns to %.6g ns)"
                           % (start * 1e9, stop * 1e9, time[0] * 1e9, time[-1] * 1e9))
    mask = (time >= start - step / 2) & (time < stop - step / 2)
    samples = int(np.count_nonzero(mask))
    if abs(samples * step - (stop - start)) > step / 2:
        raise TwoToneError("the window %.6g ns to %.6g ns holds %d samples of %.6g ps"
                           % (start * 1e9, stop * 1e9, samples, step * 1e12))
    return mask


# SPECTRUM
def spectrum(signal):
    """Complex peak amplitude of each bin of a rectangular window."""
    return np.fft.rfft(signal) * 2 / len(signal)


def amplitudes(signal, length, frequencies):
    """Complex peak amplitude of the signal at each frequency, each on its own bin."""
    lines = spectrum(signal)
    return {name: lines[int(round(frequency * length))] for name, frequency in frequencies.items()}


def floor_bins(samples, length, f1, f2):
    """Bins from f1/2 to 2 f2 that hold no mixing product of the two tones."""
    period = common_period(f1, f2)
    per_product = int(round(length / period))
    bins = np.arange(int(math.ceil(f1 / 2 * length)), int(2 * f2 * length) + 1)
    return bins[(bins % per_product != 0) & (bins < samples // 2)]


def window_figures(waveforms, mask, run):
    f1, f2, resistance = run["f1_hz"], run["f2_hz"], run["r_source_ohm"]
    time = waveforms["time"][mask]
    length = len(time) * float(np.median(np.diff(waveforms["time"])))
    frequencies = products(f1, f2)
    current = amplitudes(waveforms["i(vprobe)"][mask], length, frequencies)
    source = amplitudes(waveforms["v(s)"][mask], length, {"f1": f1, "f2": f2})

    # POWER INTO THE SOURCE
    figures = {}
    for name in frequencies:
        watts = abs(current[name]) ** 2 * resistance / 2
        if not watts > 0:
            raise TwoToneError("the current into the source has nothing at %s (%.6g GHz)"
                               % (name, frequencies[name] / 1e9))
        figures["p_%s_dbm" % name] = dbm(watts)

    # AVAILABLE POWER OF EACH TONE
    for name in ("f1", "f2"):
        available = dbm(abs(source[name]) ** 2 / (8 * resistance))
        if abs(available - run["pav_dbm"]) > PAV_TOLERANCE_DB:
            raise TwoToneError("the source gives %.4f dBm at %s, but the run declares pav_dbm = %.4f"
                               % (available, name, run["pav_dbm"]))

    # FLOOR
    bins = floor_bins(len(time), length, f1, f2)
    if len(bins) == 0:
        raise TwoToneError("the window holds no bin free of mixing products")
    largest = float(np.max(np.abs(spectrum(waveforms["i(vprobe)"][mask])[bins])))
    figures["floor_dbm"] = dbm(largest ** 2 * resistance / 2) if largest > 0 else -math.inf

    figures["a_peak_v"] = float(np.max(np.abs(waveforms["v(a)"][mask])))
    return figures


def larger_sideband(figures, f1, f2):
    """(level, frequency) of the larger IM3 product; the lower one wins a tie."""
    low, high = figures["p_im3_low_dbm"], figures["p_im3_high_dbm"]
    if high > low:
        return high, 2 * f2 - f1
    return low, 2 * f1 - f2


def analyse(folder):
    """(figures, state_on) of one run folder, from its late window, with the IM3 change since the early one."""
    folder = Path(folder)
    waveforms = read_waveforms(folder / WAVEFORMS)
    run = read_run(folder / RUN_FILE)
    f1, f2 = run["f1_hz"], run["f2_hz"]
    early = window_figures(waveforms, window(waveforms, run["early_from_s"], run["late_from_s"], f1, f2), run)
    late = window_figures(waveforms, window(waveforms, run["late_from_s"], run["late_to_s"], f1, f2), run)

    figures = {name: late[name] for name in ("p_f1_dbm", "p_f2_dbm", "p_im3_low_dbm", "p_im3_high_dbm",
                                             "a_peak_v", "floor_dbm")}
    figures["p_im3_dbm"], figures["im3_larger_hz"] = larger_sideband(late, f1, f2)
    if figures["p_im3_dbm"] - figures["floor_dbm"] < FLOOR_MARGIN_DB:
        raise TwoToneError("IM3 of %.2f dBm stands only %.1f dB above the largest bin without a mixing product "
                           "(%.2f dBm), less than %.0f dB, so it is not a measure of the cell"
                           % (figures["p_im3_dbm"], figures["p_im3_dbm"] - figures["floor_dbm"],
                              figures["floor_dbm"], FLOOR_MARGIN_DB))
    figures["p_av_dbm"] = run["pav_dbm"]
    figures["iip3_dbm"] = iip3_dbm(run["pav_dbm"], figures["p_im3_dbm"])
    figures["settle_delta_db"] = abs(figures["p_im3_dbm"] - larger_sideband(early, f1, f2)[0])
    return figures, run["state_on"]


def report(figures, state_on):
    """Figure lines, then the state and the larger IM3 product in words."""
    lines = ["%s = %.6g" % (name, figures[name]) for name in FIGURES]
    lines.append("state: %s" % ("ON" if state_on else "OFF"))
    side = "upper product 2f2-f1" if figures["p_im3_high_dbm"] > figures["p_im3_low_dbm"] else "lower product 2f1-f2"
    lines.append("p_im3_dbm is set by the %s at %.6g GHz" % (side, figures["im3_larger_hz"] / 1e9))
    return lines


# SIMULATION
def check_echo(printed, state, pav_dbm):
    """The deck must have run in the state and at the power it was given."""
    if printed["state_on"] != STATES[state]:
        raise SimulationError("the deck ran with state_on = %g, not %s" % (printed["state_on"], state))
    if abs(printed["pav_dbm"] - pav_dbm) > ECHO_TOLERANCE_DB:
        raise SimulationError("the deck ran with pav_dbm = %.7g, not %.7g" % (printed["pav_dbm"], pav_dbm))


def run(netlist, wells, state, pav_dbm, run_folder, bench=None, levels=None):
    """Two-tone run of one cell in one state and at one available power per tone, in its own folder.

    bench, if given, replaces benches/twotone.sp (a corner copy of it), and levels are further .param
    values such as vdd.
    """
    if state not in STATES:
        raise SimulationError("state must be ON or OFF, not %r" % (state,))
    parameters = {"on": STATES[state], "pav_dbm": float(pav_dbm)}
    clashes = sorted(set(parameters) & set(levels or {}))
    if clashes:
        raise SimulationError("levels may not set %s, which the run sets itself" % ", ".join(clashes))
    parameters.update(levels or {})
    folder = Path(run_folder)
    for name in (WAVEFORMS, RUN_FILE):
        (folder / name).unlink(missing_ok=True)

    def derive(printed):
        check_echo(printed, state, pav_dbm)
        try:
            figures, state_on = analyse(folder)
        except TwoToneError as error:
            raise SimulationError(str(error)) from None
        if state_on != STATES[state]:
            raise SimulationError("the run file gives state_on = %g, not %s" % (state_on, state))
        return figures

    return run_deck(netlist, wells, folder, bench or BENCH, DECK_FIGURES, CONFIRMATIONS, derive, parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m yancap.analysis.twotone",
        description="two-tone IM3 and IIP3 of the unit cell: analyse a run folder, or simulate one with --state")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder to analyse (default $SIGNOFF_DIR)")
    parser.add_argument("--state", choices=sorted(STATES), help="simulate the cell in this state first")
    parser.add_argument("--pav-dbm", type=float, default=DEFAULT_PAV_DBM, help="available power of each tone")
    parser.add_argument("--netlist", type=Path, help="default: the unit cell of the build's cell registry")
    parser.add_argument("--wells", type=Path, help="default: the wells include of that cell")
    parser.add_argument("--run", type=Path, help="run folder of the simulation (default build/sim/twotone_STATE)")
    arguments = parser.parse_args(argv)

    # SIMULATION
    if arguments.state is not None:
        if arguments.folder is not None:
            parser.error("give either a run folder to analyse or --state to simulate, not both")
        folder = arguments.run or Path("build/sim") / ("twotone_%s" % arguments.state.lower())
        try:
            netlist, wells = registry.chosen_inputs(arguments.netlist, arguments.wells, "unit")
            figures = run(netlist, wells, arguments.state, arguments.pav_dbm, folder)
        except (SimulationError, registry.RegistryError) as error:
            print("twotone: %s" % error, file=sys.stderr)
            return 1
        print("\n".join(report(figures, figures["state_on"])))
        print("report: %s" % (folder / "report.txt"))
        return 0

    # ANALYSIS OF A RUN FOLDER
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("twotone: give the run folder, or run as a post script with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures, state_on = analyse(folder)
    except TwoToneError as error:
        print("twotone: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(report(figures, state_on)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
