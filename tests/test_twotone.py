import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from test_bench_levels import parameters
from yancap.analysis import cell_sim, twotone
from yancap.analysis.ngspice import SimulationError, with_parameters
from yancap.analysis.twotone import TwoToneError

CASE_FOLDER = CASES / "twotone"
F1, F2 = 1.95e9, 2.05e9
STEP = 10e-12
RESISTANCE = 50.0
EARLY = (40e-9, 80e-9)
LATE = (80e-9, 120e-9)
PAV_DBM = 4.0

# Peak currents of a run like the OFF cell at 4 dBm, in A
TONES = {"f1": 1.0e-3, "f2": 1.1e-3, "im3_low": 2.0e-6, "im3_high": 3.0e-6}


def emf(pav_dbm):
    """Peak EMF of one tone whose available power from the source is pav_dbm."""
    return math.sqrt(8 * RESISTANCE * 1e-3 * 10 ** (pav_dbm / 10))


def waves(currents=TONES, pav_dbm=PAV_DBM, stop=LATE[1], step=STEP, extra=None):
    """A run's columns: two tones from the source, and the given peak currents into it."""
    time = np.arange(int(round(stop / step)) + 1) * step
    frequencies = twotone.products(F1, F2)
    current = np.zeros_like(time)
    for index, (name, amplitude) in enumerate(currents.items()):
        current += amplitude * np.cos(2 * np.pi * frequencies[name] * time + 0.4 * index)
    for frequency, amplitude in (extra or {}).items():
        current += amplitude * np.sin(2 * np.pi * frequency * time)
    source = emf(pav_dbm) * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    return {"time": time, "v(s)": source, "v(a)": source - RESISTANCE * current, "i(vprobe)": current}


def write_run(folder, columns, pav_dbm=PAV_DBM, early=EARLY, late=LATE, state_on=0):
    """A run folder as the deck leaves it."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / twotone.WAVEFORMS, table, fmt="%.12e", header=" ".join(names), comments="")
    lines = ["state_on = %d" % state_on,
             "pav_dbm = %r" % pav_dbm,
             "r_source_ohm = %r" % RESISTANCE,
             "f1_hz = %r" % F1,
             "f2_hz = %r" % F2,
             "early_from_s = %r" % early[0],
             "late_from_s = %r" % late[0],
             "late_to_s = %r" % late[1]]
    (folder / twotone.RUN_FILE).write_text("\n".join(lines) + "\n")
    return folder


def power_dbm(peak_current):
    """Power of a sine of this peak current in the 50 Ohm source resistor."""
    return 10 * math.log10(peak_current ** 2 * RESISTANCE / 2 / 1e-3)


# HAND CASES
def test_power_of_one_milliampere_by_hand():
    # (1 mA)^2 x 50 Ohm / 2 = 25 uW, and 2 uA gives 0.1 nW
    assert power_dbm(1e-3) == pytest.approx(-16.0206, abs=1e-4)
    assert power_dbm(2e-6) == pytest.approx(-70.0, abs=1e-9)


def test_iip3_formula_by_hand():
    # 4 dBm a tone and -95.43 dBm of IM3: 4 + 99.43 / 2, which is also (3 x 4 + 95.43) / 2
    assert twotone.iip3_dbm(4.0, -95.43) == pytest.approx(53.715, abs=1e-9)
    assert twotone.iip3_dbm(4.0, -70.0) == pytest.approx(41.0, abs=1e-9)


def test_known_tones_come_back(tmp_path):
    figures, state_on = twotone.analyse(write_run(tmp_path, waves()))
    assert state_on == 0
    for name, current in TONES.items():
        assert figures["p_%s_dbm" % name] == pytest.approx(power_dbm(current), abs=0.1)
    assert figures["p_f1_dbm"] == pytest.approx(-16.0206, abs=0.1)
    assert figures["p_av_dbm"] == PAV_DBM
    assert figures["settle_delta_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["a_peak_v"] == pytest.approx(np.max(np.abs(waves()["v(a)"][8000:12000])), rel=1e-9)


def test_iip3_of_a_known_run_by_hand(tmp_path):
    currents = dict(TONES, im3_low=2.0e-6, im3_high=1.0e-6)
    figures, _ = twotone.analyse(write_run(tmp_path, waves(currents)))
    assert figures["p_im3_dbm"] == pytest.approx(-70.0, abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(41.0, abs=1e-6)


@pytest.mark.parametrize("low, high, larger_hz, side", [
    (2.0e-6, 3.0e-6, 2.15e9, "upper product 2f2-f1"),
    (3.0e-6, 2.0e-6, 1.85e9, "lower product 2f1-f2"),
])
def test_larger_sideband_in_both_orders(tmp_path, low, high, larger_hz, side):
    # 3 uA peak gives (3 uA)^2 x 50 Ohm / 2 = 0.225 nW, -66.478 dBm, and IIP3 = 4 + 70.478 / 2 = 39.239 dBm
    figures, state_on = twotone.analyse(write_run(tmp_path, waves(dict(TONES, im3_low=low, im3_high=high))))
    assert figures["p_im3_dbm"] == pytest.approx(-66.478, abs=1e-3)
    assert figures["im3_larger_hz"] == pytest.approx(larger_hz)
    assert figures["iip3_dbm"] == pytest.approx(39.239, abs=1e-3)
    assert "p_im3_dbm is set by the %s" % side in "\n".join(twotone.report(figures, state_on))


def test_change_between_windows_is_settle_delta(tmp_path):
    early = waves(dict(TONES, im3_high=2.0e-6))
    late = waves()
    columns = {name: np.where(late["time"] < LATE[0] - STEP / 2, early[name], late[name]) for name in late}
    figures, _ = twotone.analyse(write_run(tmp_path, columns))
    assert figures["settle_delta_db"] == pytest.approx(20 * math.log10(3.0 / 2.0), abs=1e-6)


# WINDOWS
@pytest.mark.parametrize("late, message", [
    ((80e-9, 115e-9), "not a whole number of beat periods"),
    ((80e-9, 117.5e-9), "not a whole number of beat periods"),
    ((80e-9, 110e-9), "falls between two bins"),
    ((100e-9, 120e-9), "single period of the two tones"),
])
def test_window_off_the_bins_fails(tmp_path, late, message):
    folder = write_run(tmp_path, waves(), early=(late[0] - 40e-9, late[0]), late=late)
    with pytest.raises(TwoToneError, match=message):
        twotone.analyse(folder)


@pytest.mark.parametrize("cycles", [0.99e-6, -0.99e-6])
def test_window_just_inside_the_bin_tolerance(cycles):
    twotone.check_window(40e-9 + cycles / 2.15e9, F1, F2)


@pytest.mark.parametrize("cycles", [1.01e-6, -1.01e-6])
def test_window_just_past_the_bin_tolerance_fails(cycles):
    with pytest.raises(TwoToneError, match="periods of im3_high at 2.15 GHz, so it falls between two bins"):
        twotone.check_window(40e-9 + cycles / 2.15e9, F1, F2)


def test_window_past_the_waveforms_fails(tmp_path):
    folder = write_run(tmp_path, waves(stop=110e-9))
    with pytest.raises(TwoToneError, match="not inside the waveforms"):
        twotone.analyse(folder)


def test_coarse_step_fails(tmp_path):
    folder = write_run(tmp_path, waves(step=50e-12))
    with pytest.raises(TwoToneError, match="more than one 10th of a period"):
        twotone.analyse(folder)


def test_step_that_is_not_fixed_fails(tmp_path):
    columns = waves()
    columns["time"][5000] += STEP / 4
    with pytest.raises(TwoToneError, match="time step is not fixed"):
        twotone.analyse(write_run(tmp_path, columns))


def test_source_off_its_declared_power_fails(tmp_path):
    folder = write_run(tmp_path, waves(), pav_dbm=PAV_DBM + 0.1)
    with pytest.raises(TwoToneError, match="the source gives 4.0000 dBm at f1, but the run declares"):
        twotone.analyse(folder)


@pytest.mark.parametrize("offset_db", [0.0495, -0.0495])
def test_source_just_inside_its_declared_power(tmp_path, offset_db):
    figures, _ = twotone.analyse(write_run(tmp_path, waves(), pav_dbm=PAV_DBM + offset_db))
    assert figures["p_av_dbm"] == pytest.approx(PAV_DBM + offset_db, abs=1e-12)


@pytest.mark.parametrize("offset_db, declared", [(0.0505, "4.0505"), (-0.0505, "3.9495")])
def test_source_just_past_its_declared_power_fails(tmp_path, offset_db, declared):
    folder = write_run(tmp_path, waves(), pav_dbm=PAV_DBM + offset_db)
    with pytest.raises(TwoToneError, match="the source gives 4.0000 dBm at f1, but the run declares pav_dbm = %s"
                       % declared):
        twotone.analyse(folder)


def floor_line(margin_db):
    """A line on a bin between the mixing products, margin_db under the larger IM3 product (3 uA)."""
    return {1.925e9: 3.0e-6 * 10 ** (-margin_db / 20)}


def test_im3_just_clear_of_the_floor(tmp_path):
    figures, _ = twotone.analyse(write_run(tmp_path, waves(extra=floor_line(20.2))))
    assert figures["p_im3_dbm"] - figures["floor_dbm"] == pytest.approx(20.2, abs=1e-6)


def test_im3_just_short_of_the_floor_margin_fails(tmp_path):
    folder = write_run(tmp_path, waves(extra=floor_line(19.8)))
    with pytest.raises(TwoToneError, match="stands only 19.8 dB above"):
        twotone.analyse(folder)


def test_im3_near_the_floor_fails(tmp_path):
    # a line on a bin between the mixing products, 10 dB under the larger IM3 product
    folder = write_run(tmp_path, waves(extra={1.925e9: 3.0e-6 / math.sqrt(10)}))
    with pytest.raises(TwoToneError, match="stands only 10.0 dB above"):
        twotone.analyse(folder)


# FILES
def test_missing_waveform_file_fails(tmp_path):
    folder = write_run(tmp_path, waves())
    (folder / twotone.WAVEFORMS).unlink()
    with pytest.raises(TwoToneError, match="waveform file .* not found"):
        twotone.analyse(folder)


def test_missing_run_file_fails(tmp_path):
    folder = write_run(tmp_path, waves())
    (folder / twotone.RUN_FILE).unlink()
    with pytest.raises(TwoToneError, match="run file .* not found"):
        twotone.analyse(folder)


@pytest.mark.parametrize("case, message", [
    ("garbled_truncated", "line 4 holds 3 values for 4 columns"),
    ("garbled_value", "line 4 is not all numbers"),
    ("garbled_nan", "not finite"),
    ("missing_column", r"has no column i\(vprobe\)"),
])
def test_garbled_waveform_file_fails(tmp_path, case, message):
    folder = write_run(tmp_path, waves())
    shutil.copyfile(CASE_FOLDER / (case + ".txt"), folder / twotone.WAVEFORMS)
    with pytest.raises(TwoToneError, match=message):
        twotone.analyse(folder)


def test_garbled_run_file_fails(tmp_path):
    folder = write_run(tmp_path, waves())
    shutil.copyfile(CASE_FOLDER / "garbled_run.txt", folder / twotone.RUN_FILE)
    with pytest.raises(TwoToneError, match="line 3 is not `name = number`"):
        twotone.analyse(folder)


def test_run_file_without_a_window_fails(tmp_path):
    folder = write_run(tmp_path, waves())
    lines = (folder / twotone.RUN_FILE).read_text().splitlines()
    (folder / twotone.RUN_FILE).write_text("\n".join(line for line in lines if "late_from_s" not in line) + "\n")
    with pytest.raises(TwoToneError, match="gives no late_from_s"):
        twotone.analyse(folder)


# COMMAND
def test_command_prints_figures(tmp_path):
    folder = write_run(tmp_path / "run", waves())
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.twotone"], cwd=ROOT, capture_output=True,
                            text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert set(figures) == set(twotone.FIGURES)
    assert float(figures["p_im3_dbm"]) == pytest.approx(power_dbm(3.0e-6), abs=1e-3)
    assert "state: OFF" in result.stdout
    assert "p_im3_dbm is set by the upper product 2f2-f1 at 2.15 GHz" in result.stdout


def test_command_exits_nonzero_on_garbled_run(tmp_path):
    folder = write_run(tmp_path / "run", waves())
    shutil.copyfile(CASE_FOLDER / "garbled_truncated.txt", folder / twotone.WAVEFORMS)
    result = subprocess.run([sys.executable, "-m", "yancap.analysis.twotone", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "holds 3 values for 4 columns" in result.stderr
    assert not re.search(r"(?m)^\w+ = ", result.stdout)


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert twotone.main([]) != 0


# BENCH DECK
def test_bench_writes_what_the_post_reads():
    text = (ROOT / "benches" / "twotone.sp").read_text().replace("\n+", " ")
    written = re.search(r"(?m)^wrdata twotone_waveforms\.txt (.*)$", text)
    assert written, "the bench writes no twotone_waveforms.txt"
    assert written.group(1).lower().split() == list(twotone.COLUMNS[1:])
    keys = re.findall(r"(?m)^echo (\w+) = \S+ >>? twotone_run\.txt$", text)
    assert sorted(keys) == sorted(twotone.RUN_KEYS)
    printed = re.findall(r"(?m)^echo (\w+) = \S+$", text)
    assert sorted(printed) == sorted(twotone.DECK_FIGURES)
    assert float(parameters(text)["pav_dbm"]) == twotone.DEFAULT_PAV_DBM


def test_bench_puts_every_product_on_a_bin_of_its_windows():
    found = parameters((ROOT / "benches" / "twotone.sp").read_text())
    seconds = {"n": 1e-9, "p": 1e-12}
    window = float(found["t_window"][:-1]) * seconds[found["t_window"][-1]]
    twotone.check_window(window, float(found["f1"]), float(found["f2"]))


# PARAMETERS OF A RUN
def test_parameters_go_before_the_closing_end():
    text = with_parameters("title\nR1 a 0 1\n.end\n", {"on": 0, "pav_dbm": np.float64(4.5)})
    assert text == "title\nR1 a 0 1\n.param on=0 pav_dbm=4.5\n.end\n"


@pytest.mark.parametrize("deck, values, message", [
    ("title\nR1 a 0 1\n", {"on": 0}, "does not close with .end"),
    ("title\n.end\n", {"on off": 0}, "is not a parameter name"),
    ("title\n.end\n", {"pav_dbm": float("nan")}, "must be a finite number"),
    ("title\n.end\n", {"on": True}, "must be a finite number"),
])
def test_bad_parameters_fail(deck, values, message):
    with pytest.raises(SimulationError, match=message):
        with_parameters(deck, values)


def test_deck_that_ignores_its_state_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copyfile(ROOT / "benches" / ".spiceinit", benches / ".spiceinit")
    (benches / "twotone.sp").write_text(
        "two-tone deck that always runs ON\n"
        ".param on=1 pav_dbm=4\n"
        "R1 a 0 1k\n"
        ".control\n"
        "op\n"
        "echo state_on = 1\n"
        "echo pav_dbm = 4\n"
        "echo wells check passed\n"
        "echo levels check passed\n"
        ".endc\n"
        ".end\n")
    for name in ("cell.spice", "wells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(twotone, "BENCH", benches / "twotone.sp")
    with pytest.raises(SimulationError, match="the deck ran with state_on = 1, not OFF"):
        twotone.run(tmp_path / "cell.spice", tmp_path / "wells.spice", "OFF", 4.0, tmp_path / "run")


@pytest.mark.parametrize("echoed", [4.000099, 3.999901])
def test_echo_just_inside_the_asked_power(echoed):
    twotone.check_echo({"state_on": 0, "pav_dbm": echoed}, "OFF", 4.0)


@pytest.mark.parametrize("echoed", [4.000101, 3.999899])
def test_echo_just_past_the_asked_power_fails(echoed):
    with pytest.raises(SimulationError, match="the deck ran with pav_dbm = %.7g, not 4$" % echoed):
        twotone.check_echo({"state_on": 0, "pav_dbm": echoed}, "OFF", 4.0)


@pytest.mark.parametrize("echoed, state", [(1, "OFF"), (0, "ON")])
def test_echo_of_the_other_state_fails(echoed, state):
    with pytest.raises(SimulationError, match="the deck ran with state_on = %d, not %s" % (echoed, state)):
        twotone.check_echo({"state_on": echoed, "pav_dbm": 4.0}, state, 4.0)


def test_unknown_state_fails(tmp_path):
    with pytest.raises(SimulationError, match="state must be ON or OFF"):
        twotone.run(tmp_path / "cell.spice", tmp_path / "wells.spice", "off", 4.0, tmp_path / "run")


# SIMULATION
# IM3 must grow by 3 dB for each dB of tone power in the weakly nonlinear region. Between 1 and 4 dBm
# the schematic gives 3.02 dB/dB in the OFF state, and the test holds it to 3 within 0.1.
SLOPE_TOLERANCE = 0.1
LOW_PAV_DBM = 1.0


@pytest.fixture(scope="module")
def off_runs(built, tmp_path_factory):
    netlist = built / "netlist" / "dtc_cell_32.spice"
    wells = built / "pex" / "dtc_cell_32.wells.spice"
    folder = tmp_path_factory.mktemp("twotone")
    runs = {pav: twotone.run(netlist, wells, "OFF", pav, folder / ("off_%g" % pav))
            for pav in (LOW_PAV_DBM, twotone.DEFAULT_PAV_DBM)}
    cv = cell_sim.run("cv", folder / "cv", netlist, wells)
    return runs, cv


def test_im3_grows_three_db_per_db(off_runs):
    runs, _ = off_runs
    low, high = runs[LOW_PAV_DBM], runs[twotone.DEFAULT_PAV_DBM]
    slope = (high["p_im3_dbm"] - low["p_im3_dbm"]) / (twotone.DEFAULT_PAV_DBM - LOW_PAV_DBM)
    assert slope == pytest.approx(3.0, abs=SLOPE_TOLERANCE)
    # the fundamentals grow 1 dB per dB
    assert high["p_f1_dbm"] - low["p_f1_dbm"] == pytest.approx(3.0, abs=0.01)


def test_default_run_stays_small_and_settled(off_runs):
    runs, _ = off_runs
    figures = runs[twotone.DEFAULT_PAV_DBM]
    assert figures["state_on"] == 0
    assert figures["p_av_dbm"] == twotone.DEFAULT_PAV_DBM
    assert figures["a_peak_v"] < 4.0        # half of the 8 V stress point
    assert figures["settle_delta_db"] < 0.1


def test_fundamental_agrees_with_the_cv_bench(off_runs):
    # The OFF cell is close to a capacitor with loss, so its admittance at f1 is the 2 GHz one scaled
    # by f1 / 2 GHz, and the source drives it through 50 Ohm.
    runs, cv = off_runs
    figures = runs[twotone.DEFAULT_PAV_DBM]
    omega = 2 * math.pi * 2e9
    admittance = omega * cv["c_off_ff"] * 1e-15 * (1 / cv["q_off"] + 1j) * F1 / 2e9
    current = emf(twotone.DEFAULT_PAV_DBM) * abs(admittance / (1 + RESISTANCE * admittance))
    assert figures["p_f1_dbm"] == pytest.approx(power_dbm(current), abs=0.2)


# TIME STEP LIMITS
# The step may be at most a 10th of the period of the highest IM3 product (2.15 GHz), 46.51 ps. The
# window of 40 ns must hold whole steps, so the cases are 869 and 851 steps (0.990 and 1.011 of it).
@pytest.mark.parametrize("samples, passes", [(869, True), (851, False)])
def test_step_against_the_samples_per_period(samples, passes):
    step = 40e-9 / samples
    columns = {"time": np.arange(int(130e-9 / step)) * step}
    if passes:
        assert np.count_nonzero(twotone.window(columns, 40e-9, 80e-9, F1, F2)) > 0
    else:
        with pytest.raises(TwoToneError, match="more than one 10th of a period"):
            twotone.window(columns, 40e-9, 80e-9, F1, F2)


# Every step must lie within 1e-3 of the median step.
@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_step_against_the_fixed_step_tolerance(tmp_path, fraction, passes):
    columns = waves()
    columns["time"][5000:] += fraction * 1e-3 * STEP
    path = write_run(tmp_path, columns) / twotone.WAVEFORMS
    if passes:
        assert len(twotone.read_waveforms(path)["time"]) == len(columns["time"])
    else:
        with pytest.raises(TwoToneError, match="time step is not fixed"):
            twotone.read_waveforms(path)
