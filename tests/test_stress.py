import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, altered
from yancap import bodies
from yancap.analysis import stress
from yancap.analysis.stress import StressError

CASE_FOLDER = CASES / "stress"
WELLS_CASES = CASES / "wells"
FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY
SAMPLES_PER_PERIOD = 400     # a multiple of 4, so the crest of a sine is a sample
EARLY = (0.0, 5e-9)
LATE = (5e-9, 10e-9)
LATE_KNOWN = (15e-9, 20e-9)     # late window of known_waves.sp


def sine(time, amplitude, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def time_axis(stop=LATE[1], samples=SAMPLES_PER_PERIOD):
    return np.arange(int(round(stop / PERIOD * samples)) + 1) * (PERIOD / samples)


def quiet_cell(time, stack=0.0, gate=0.0, body=0.0, ring=3.3):
    """Every probed net at a constant level."""
    waves = {"time": time, "v(a)": np.zeros_like(time)}
    for index in range(stress.DEVICES + 1):
        waves[stress.node("n%d" % index)] = np.full_like(time, stack)
    for device in range(1, stress.DEVICES + 1):
        waves[stress.node("g%d" % device)] = np.full_like(time, gate)
        waves[stress.node("body%d" % device)] = np.full_like(time, body)
        waves[stress.node("ring%d" % device)] = np.full_like(time, ring)
    return waves


def write_run(folder, waves, early=EARLY, late=LATE, frequency=FREQUENCY, measured=None):
    """A run folder as the deck leaves it. The deck's measures default to a plain recount of the late window."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / stress.WAVEFORMS, table, fmt="%.10e", header=" ".join(names), comments="")

    if measured is None:
        time = waves["time"]
        inside = (time >= late[0]) & (time <= late[1])
        nodes = [waves[stress.node("n%d" % index)][inside] for index in range(stress.DEVICES + 1)]
        measured = [np.max(np.abs(nodes[index] - nodes[index + 1])) for index in range(stress.DEVICES)]
    lines = ["frequency_hz = %r" % frequency,
             "early_from_s = %r" % early[0],
             "late_from_s = %r" % late[0],
             "late_to_s = %r" % late[1]]
    lines += ["meas_vds_m%d = %.9g" % (index, value) for index, value in enumerate(measured, 1)]
    (folder / stress.WINDOWS).write_text("\n".join(lines) + "\n")
    return folder


def with_deck(folder, cells="one_well.spice", restored=True):
    """The deck, cells and wells include that signoff leaves beside the waveforms, for the names check. The
    cells carry the resistor bodies, as in a run on the project's copy of the extraction, unless told not to."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "one_well.rc_wells.spice"):
        shutil.copyfile(WELLS_CASES / name, folder / name)
    text = (WELLS_CASES / cells).read_text()
    (folder / stress.CELLS).write_text(bodies.with_bodies(text)[0] if restored else text)
    return folder


# HAND CASES
def test_sine_on_offset_peaks_at_offset_plus_amplitude(tmp_path):
    time = time_axis()
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 1.5, offset=0.4)
    result, setters, late = stress.analyse(write_run(tmp_path, waves))

    assert late["M1"]["vds"] == pytest.approx(1.9, abs=1e-9)
    assert late["M1"]["vgd"] == pytest.approx(1.9, abs=1e-9)
    assert result["vds_peak_max"] == pytest.approx(1.9, abs=1e-9)
    assert setters["vds_peak_max"] == "M1"

    # body at 0 against a node that dips to -1.1 V: forward by 1.1 V
    assert result["forward_sd_body_max"] == pytest.approx(1.1, abs=1e-9)
    assert result["forward_max"] == pytest.approx(1.1, abs=1e-9)
    assert setters["forward_max"] == "the S/D-to-body junction of M1"
    assert result["forward_body_ring_max"] == pytest.approx(-3.3, abs=1e-9)
    assert result["forward_ring_sub_max"] == pytest.approx(-3.3, abs=1e-9)
    assert result["reverse_max"] == pytest.approx(3.3, abs=1e-9)
    assert result["settle_delta_v"] == pytest.approx(0.0, abs=1e-9)


def test_reverse_biased_junction_gives_negative_forward_figure(tmp_path):
    time = time_axis()
    waves = quiet_cell(time, stack=2.4, gate=1.2)
    waves[stress.node("n0")] = sine(time, 1.5, offset=2.4)
    result, _, _ = stress.analyse(write_run(tmp_path, waves))

    # the node dips to 0.9 V only, so the junction stays 0.9 V in reverse
    assert result["forward_sd_body_max"] == pytest.approx(-0.9, abs=1e-9)
    assert result["forward_max"] == pytest.approx(-0.9, abs=1e-9)
    assert result["vds_peak_max"] == pytest.approx(1.5, abs=1e-9)
    assert result["vgd_peak_max"] == pytest.approx(2.7, abs=1e-9)


def test_ring_swing_sets_ring_figures(tmp_path):
    time = time_axis()
    waves = quiet_cell(time, stack=2.4, gate=1.2)
    waves[stress.node("ring3")] = sine(time, 3.5, offset=3.3)
    result, setters, _ = stress.analyse(write_run(tmp_path, waves))

    assert result["forward_ring_sub_max"] == pytest.approx(0.2, abs=1e-9)
    assert setters["forward_ring_sub_max"] == "M3"
    assert result["forward_body_ring_max"] == pytest.approx(0.2, abs=1e-9)
    assert result["reverse_max"] == pytest.approx(6.8, abs=1e-9)
    assert setters["reverse_max"] == "M3"


def test_change_between_windows_is_settle_delta(tmp_path):
    time = time_axis()
    waves = quiet_cell(time)
    amplitude = np.where(time < LATE[0], 1.5, 1.6)
    waves[stress.node("n2")] = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    result, setters, _ = stress.analyse(write_run(tmp_path, waves))

    assert result["settle_delta_v"] == pytest.approx(0.1, abs=1e-9)
    assert setters["settle_delta_v"].endswith("of M2")


# WORST DEVICE
@pytest.mark.parametrize("amplitudes, worst_device", [
    ((6.0, 3.5, 1.8, 0.7, 0.0), "M1"),
    ((0.0, 0.7, 1.8, 3.5, 6.0), "M4"),
])
def test_worst_device_in_both_orders(tmp_path, amplitudes, worst_device):
    time = time_axis()
    waves = quiet_cell(time, stack=2.4, gate=1.2)
    for index, amplitude in enumerate(amplitudes):
        waves[stress.node("n%d" % index)] = sine(time, amplitude, offset=2.4)
    result, setters, late = stress.analyse(write_run(tmp_path, waves))

    assert [round(late[device]["vds"], 6) for device in stress.devices()] == \
        [round(abs(first - second), 6) for first, second in zip(amplitudes, amplitudes[1:])]
    assert result["vds_peak_max"] == pytest.approx(2.5, abs=1e-9)
    assert setters["vds_peak_max"] == worst_device
    assert result["vgd_peak_max"] == pytest.approx(7.2, abs=1e-9)
    assert setters["vgd_peak_max"] == worst_device


@pytest.mark.parametrize("values, expected", [
    ({"M1": 3.0, "M2": 2.0, "M3": 1.0, "M4": 0.5}, ("M1", 3.0)),
    ({"M1": 0.5, "M2": 1.0, "M3": 2.0, "M4": 3.0}, ("M4", 3.0)),
    ({"M1": -0.4, "M2": -0.2, "M3": -0.3, "M4": -0.9}, ("M2", -0.2)),
])
def test_worst_picks_largest(values, expected):
    assert stress.worst(values) == expected


@pytest.mark.parametrize("order", [
    ("forward_sd_body", "forward_body_ring", "forward_ring_sub"),
    ("forward_ring_sub", "forward_body_ring", "forward_sd_body"),
])
def test_forward_max_names_its_junction_in_both_orders(order):
    peaks = {"vds": 1.0, "vgd": 1.0, "reverse": 3.3}
    late = {}
    for device in stress.devices():
        late[device] = dict(peaks)
        for rank, quantity in enumerate(order):
            late[device][quantity] = -1.0 - rank
    late["M3"][order[0]] = 0.25
    result, setters = stress.figures(late, late)
    assert result["forward_max"] == 0.25
    assert setters["forward_max"] == "the %s of M3" % stress.JUNCTIONS[order[0]]


# WINDOWS
def test_window_shorter_than_a_period_fails(tmp_path):
    time = time_axis()
    folder = write_run(tmp_path, quiet_cell(time), late=(5e-9, 5e-9 + 0.6 * PERIOD))
    with pytest.raises(StressError, match="shorter than one period"):
        stress.analyse(folder)


def test_window_past_the_waveforms_fails(tmp_path):
    time = time_axis()
    folder = write_run(tmp_path, quiet_cell(time), late=(5e-9, 12e-9))
    with pytest.raises(StressError, match="not inside the waveforms"):
        stress.analyse(folder)


def test_sparse_sampling_fails(tmp_path):
    time = time_axis(samples=10)
    folder = write_run(tmp_path, quiet_cell(time))
    with pytest.raises(StressError, match="more than one 20th of a period"):
        stress.analyse(folder)


@pytest.mark.parametrize("periods, passes", [(1.01, True), (0.99, False)])
def test_one_period_window_limit(periods, passes):
    time = time_axis()
    waveforms = {"time": time}
    start = 5e-9
    if passes:
        assert np.count_nonzero(stress.window(waveforms, start, start + periods * PERIOD, FREQUENCY)) > 1
    else:
        with pytest.raises(StressError, match="shorter than one period"):
            stress.window(waveforms, start, start + periods * PERIOD, FREQUENCY)


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_sampling_limit(scale, passes):
    # every step a 40th of a period but one, inside the late window, at the given share of a 20th
    spacing = PERIOD / stress.POINTS_PER_PERIOD
    step = spacing / 2
    before = np.arange(int(round(7e-9 / step)) + 1) * step
    after = before[-1] + scale * spacing + np.arange(int(round(3e-9 / step)) + 1) * step
    waveforms = {"time": np.concatenate([before, after])}
    if passes:
        assert np.count_nonzero(stress.window(waveforms, *LATE, FREQUENCY)) > 1
    else:
        with pytest.raises(StressError, match="more than one 20th of a period"):
            stress.window(waveforms, *LATE, FREQUENCY)


def test_windows_out_of_order_fail(tmp_path):
    time = time_axis()
    folder = write_run(tmp_path, quiet_cell(time), early=(6e-9, 5e-9))
    with pytest.raises(StressError, match="early_from_s < late_from_s < late_to_s"):
        stress.analyse(folder)


# FILES
def test_missing_waveform_file_fails(tmp_path):
    folder = write_run(tmp_path, quiet_cell(time_axis()))
    (folder / stress.WAVEFORMS).unlink()
    with pytest.raises(StressError, match="waveform file .* not found"):
        stress.analyse(folder)


def test_missing_window_file_fails(tmp_path):
    folder = write_run(tmp_path, quiet_cell(time_axis()))
    (folder / stress.WINDOWS).unlink()
    with pytest.raises(StressError, match="window file .* not found"):
        stress.analyse(folder)


@pytest.mark.parametrize("case, message", [
    ("garbled_truncated", "line 5 holds 11 values for 19 columns"),
    ("garbled_value", "line 4 is not all numbers"),
    ("garbled_nan", "not finite"),
    ("missing_column", r"has no column v\(xdut.body3\)"),
])
def test_garbled_waveform_file_fails(tmp_path, case, message):
    folder = write_run(tmp_path, quiet_cell(time_axis()))
    shutil.copyfile(CASE_FOLDER / (case + ".txt"), folder / stress.WAVEFORMS)
    with pytest.raises(StressError, match=message):
        stress.analyse(folder)


def test_garbled_window_file_fails(tmp_path):
    folder = write_run(tmp_path, quiet_cell(time_axis()))
    shutil.copyfile(CASE_FOLDER / "garbled_windows.txt", folder / stress.WINDOWS)
    with pytest.raises(StressError, match="line 3 is not `name = number`"):
        stress.analyse(folder)


def test_window_file_without_measures_fails(tmp_path):
    folder = write_run(tmp_path, quiet_cell(time_axis()))
    lines = (folder / stress.WINDOWS).read_text().splitlines()
    (folder / stress.WINDOWS).write_text("\n".join(line for line in lines if "meas_vds_m3" not in line) + "\n")
    with pytest.raises(StressError, match="gives no meas_vds_m3"):
        stress.analyse(folder)


def test_deck_measure_that_disagrees_fails(tmp_path):
    time = time_axis()
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 1.5, offset=0.4)
    folder = write_run(tmp_path, waves, measured=[1.8, 0.0, 0.0, 0.0])
    with pytest.raises(StressError, match="peak \\|Vds\\| of M1 is 1.9 V from the waveforms but 1.8 V"):
        stress.analyse(folder)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_deck_measure_tolerance(tmp_path, sign, scale, passes):
    # M1 peaks at 1.9 V in the waveforms, and the deck's measure is put that far off
    time = time_axis()
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 1.5, offset=0.4)
    measured = 1.9 + sign * scale * stress.MEAS_TOLERANCE_V
    folder = write_run(tmp_path, waves, measured=[measured, 0.0, 0.0, 0.0])
    if passes:
        _, _, late = stress.analyse(folder)
        assert late["M1"]["vds"] == pytest.approx(1.9, abs=1e-9)
    else:
        with pytest.raises(StressError, match="peak \\|Vds\\| of M1 is 1.9 V from the waveforms"):
            stress.analyse(folder)


# COMMAND
def test_command_prints_figures_and_setters(tmp_path):
    time = time_axis()
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 1.5, offset=0.4)
    folder = with_deck(write_run(tmp_path / "run", waves))
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.stress"], cwd=ROOT, capture_output=True,
                            text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert "wells names check passed: one_well.rc_wells.spice" in result.stdout
    assert "resistor bodies check passed: postsim=0 on all 2 kit resistors" in result.stdout
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert set(stress.FIGURES) <= set(figures)
    assert float(figures["vds_peak_max"]) == pytest.approx(1.9)
    assert "vds_peak_max is set by M1" in result.stdout
    assert "vgd_peak_max is set by M1" in result.stdout


def test_command_exits_nonzero_on_garbled_run(tmp_path):
    folder = with_deck(write_run(tmp_path / "run", quiet_cell(time_axis())))
    shutil.copyfile(CASE_FOLDER / "garbled_truncated.txt", folder / stress.WAVEFORMS)
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.stress"], cwd=ROOT, capture_output=True,
                            text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert "holds 11 values for 19 columns" in result.stderr
    assert not re.search(r"(?m)^\w+ = ", result.stdout)


# WELLS NAMES
def test_wells_names_of_the_run_pass(tmp_path):
    folder = with_deck(tmp_path / "run")
    assert stress.check_wells_names(folder) == folder / "one_well.rc_wells.spice"


def test_renamed_piece_fails_the_wells_names(tmp_path):
    folder = with_deck(tmp_path / "run")
    text = (folder / stress.CELLS).read_text()
    assert text.count("body1__label1xt0") == 4
    (folder / stress.CELLS).write_text(text.replace("body1__label1xt0", "body1__label1xt3"))
    with pytest.raises(StressError, match=r"names xdut\.body1__label1xt0, which one_well does not hold"):
        stress.check_wells_names(folder)


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / stress.DECK).unlink(), "run.sp: no deck"),
    (lambda folder: (folder / stress.CELLS).unlink(), "cells.spice: no such netlist"),
    (lambda folder: (folder / "one_well.rc_wells.spice").unlink(), "one_well.rc_wells.spice: no wells file"),
    (lambda folder: altered(folder / stress.DECK, folder / stress.DECK, '.include "one_well.rc_wells.spice"\n', ""),
     "0 wells includes of one_well"),
    (lambda folder: altered(folder / stress.DECK, folder / stress.DECK, "xdut T B G 0 VDDH one_well\n", ""),
     "0 instances xdut"),
    (lambda folder: shutil.copyfile(WELLS_CASES / "garbled_netlist.spice", folder / stress.CELLS),
     "cells.spice:9: cannot parse"),
])
def test_wells_names_check_that_cannot_run_fails(tmp_path, edit, message):
    folder = with_deck(tmp_path / "run")
    edit(folder)
    with pytest.raises(StressError, match=re.escape(message)):
        stress.check_wells_names(folder)


def test_command_fails_on_a_renamed_piece(tmp_path):
    folder = with_deck(write_run(tmp_path / "run", quiet_cell(time_axis())))
    altered(folder / stress.CELLS, folder / stress.CELLS, "body1__label1xt1 ", "body1__label1xt5 ")
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.stress"], cwd=ROOT, capture_output=True,
                            text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert "names xdut.body1__label1xt1, which one_well does not hold" in result.stderr
    assert not re.search(r"(?m)^\w+ = ", result.stdout)


def run_command(folder):
    return subprocess.run([sys.executable, "-m", "yancap.analysis.stress"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


# RESISTOR BODIES
def test_command_fails_on_magics_netlist(tmp_path):
    folder = with_deck(write_run(tmp_path / "run", quiet_cell(time_axis())), restored=False)
    result = run_command(folder)
    assert result.returncode == 1
    assert "2 of 2 kit resistors have postsim=1 and so no body" in result.stderr
    assert not re.search(r"(?m)^\w+ = ", result.stdout)


def test_command_fails_on_one_resistor_without_its_body(tmp_path):
    folder = with_deck(write_run(tmp_path / "run", quiet_cell(time_axis())))
    text = (folder / stress.CELLS).read_text()
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if " rhigh " in line)
    lines[first] = lines[first].replace("postsim=0", "postsim=1")
    (folder / stress.CELLS).write_text("\n".join(lines) + "\n")
    result = run_command(folder)
    assert result.returncode == 1
    assert "1 of 2 kit resistors have postsim=1" in result.stderr


def test_command_fails_on_cells_without_resistors(tmp_path):
    folder = with_deck(write_run(tmp_path / "run", quiet_cell(time_axis())))
    text = (folder / stress.CELLS).read_text()
    kept = [line for line in text.splitlines() if " rhigh " not in line and " rppd " not in line]
    (folder / stress.CELLS).write_text("\n".join(kept) + "\n")
    result = run_command(folder)
    assert result.returncode == 1
    assert "holds no kit resistor" in result.stderr


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main([]) != 0


# SECOND COMPUTATION
@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    """ngspice runs a deck of known waveforms and measures peak |Vds| itself."""
    folder = tmp_path_factory.mktemp("known")
    shutil.copyfile(CASE_FOLDER / "known_waves.sp", folder / "known_waves.sp")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "known_waves.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result.stdout


def test_sampled_peaks_agree_with_ngspice_measure(known_run):
    folder, output = known_run
    measured = {name: float(value) for name, value in re.findall(r"(?m)^(meas_vds_m\d)\s*=\s*(\S+)", output)}
    assert len(measured) == stress.DEVICES
    waveforms = stress.read_waveforms(folder / stress.WAVEFORMS)
    sampled = stress.device_peaks(waveforms, stress.window(waveforms, *LATE_KNOWN, FREQUENCY), stress.largest_sample)
    for index, device in enumerate(stress.devices(), 1):
        assert sampled[device]["vds"] == pytest.approx(measured["meas_vds_m%d" % index], rel=1e-6)


def test_peaks_agree_with_analytic_waveform(known_run):
    folder, _ = known_run
    _, _, late = stress.analyse(folder)
    time = np.linspace(*LATE_KNOWN, 2_000_001)
    phase = 2 * np.pi * FREQUENCY * time
    first = 3 * np.sin(phase) + 0.4 * np.sin(3 * phase + 0.5)
    second = 1.2 * np.sin(phase + 0.3)
    # At 50 samples a period the largest sample of this wave is 0.11% under its crest, the parabola 0.03%.
    exact = np.max(np.abs(first - second))
    waveforms = stress.read_waveforms(folder / stress.WAVEFORMS)
    sampled = stress.device_peaks(waveforms, stress.window(waveforms, *LATE_KNOWN, FREQUENCY), stress.largest_sample)
    assert late["M1"]["vds"] == pytest.approx(exact, rel=5e-4)
    assert abs(late["M1"]["vds"] - exact) < abs(sampled["M1"]["vds"] - exact) / 3


# CREST
@pytest.mark.parametrize("offset", np.linspace(0.0, 1.0, 11))
def test_crest_of_a_sine_at_25_samples_a_period(offset):
    time = (np.arange(60) + offset) * (PERIOD / 25)
    values = 2.4 * np.sin(2 * np.pi * FREQUENCY * time) + 0.3
    assert stress.crest(time, values) == pytest.approx(2.7, rel=1e-4)
    assert stress.largest_sample(time, values) <= 2.7


@pytest.mark.parametrize("values, expected", [([0.0, 1.0, 0.5], 49 / 48), ([0.5, 1.0, 0.0], 49 / 48)])
def test_crest_in_both_directions(values, expected):
    # y = 1.75 t - 0.75 t^2 through (0, 0), (1, 1), (2, 0.5): vertex at t = 7/6, y = 49/48, and its mirror image
    assert stress.crest(np.array([0.0, 1.0, 2.0]), np.array(values)) == pytest.approx(expected, rel=1e-12)


def test_crest_on_an_uneven_time_step():
    time = np.array([0.0, 0.3, 1.0, 1.2])
    values = 5.0 - (time - 0.4) ** 2
    assert stress.crest(time, values) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("values, expected", [([3.0, 2.0, 1.0], 3.0), ([1.0, 2.0, 3.0], 3.0), ([2.0, 2.0, 2.0], 2.0)])
def test_crest_at_the_edge_or_flat_is_the_largest_sample(values, expected):
    assert stress.crest(np.array([0.0, 1.0, 2.0]), np.array(values)) == expected


# A step up by d and held: the parabola lifts the largest sample by d/8, against 0.0246 d + 1 mV allowed.
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_crest_lift_limit(scale, passes):
    step = stress.CREST_FLOOR_V / (0.125 - stress.CREST_LIFT) * scale
    time, values = np.array([0.0, 1.0, 2.0]), np.array([0.0, step, step])
    if passes:
        assert stress.crest(time, values) == pytest.approx(1.125 * step, rel=1e-12)
    else:
        with pytest.raises(StressError, match="has no crest there"):
            stress.crest(time, values)


def test_a_two_sample_spike_of_2_v_fails_the_run(tmp_path):
    time = time_axis(samples=40)
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 1.0)
    spike = int(np.argmax(time >= 7e-9))
    waves[stress.node("n0")][spike:spike + 2] += 2.0
    with pytest.raises(StressError, match="has no crest there"):
        stress.analyse(write_run(tmp_path, waves))


def test_crest_through_the_deck_windows(tmp_path):
    # 20 samples a period, the crest half-way between two samples: the largest sample is 1.2% low.
    time = (np.arange(0, 401) + 0.5) * (PERIOD / 20)
    waves = quiet_cell(time)
    waves[stress.node("n0")] = sine(time, 2.0)
    result, _, _ = stress.analyse(write_run(tmp_path, waves, early=(float(time[0]), 5e-9), late=(5e-9, float(time[-1]))))
    assert result["vds_peak_max"] == pytest.approx(2.0, rel=1e-3)
    assert result["settle_delta_v"] == pytest.approx(0.0, abs=1e-6)


# BENCH DECK
def test_bench_writes_what_the_post_reads():
    text = (ROOT / "benches" / "stress_cell.sp").read_text().replace("\n+", " ")
    written = re.search(r"(?m)^wrdata stress_waveforms\.txt (.*)$", text)
    assert written, "the bench writes no stress_waveforms.txt"
    columns = written.group(1).lower().split()
    assert [name for name in stress.COLUMNS[1:] if name not in columns] == []
    keys = re.findall(r"(?m)^echo (\w+) = \S+ >>? stress_windows\.txt$", text)
    assert sorted(keys) == sorted(stress.WINDOW_KEYS + stress.MEAS_KEYS)
