import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from yancap import description
from yancap.analysis import sizing, twotone
from yancap.analysis.sizing import STEP, SWEEP_UM, SizingError, crossings, steps_from_crossing
from yancap.analysis.switch_sim import SimulationError

WIDTHS = [100.0, 130.0, 169.0, 219.7]


def test_sweep_is_eight_or_more_equal_log_steps():
    assert len(SWEEP_UM) >= 8
    ratios = [b / a for a, b in zip(SWEEP_UM, SWEEP_UM[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)


def test_crossing_exactly_between_two_points():
    # ON falls and OFF rises by 2 dB a step, equal halfway between 130 and 169 um
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-66.0, -64.0, -62.0, -60.0]
    (width,) = crossings(WIDTHS, on, off)
    assert width == pytest.approx(math.sqrt(130.0 * 169.0), rel=1e-9)
    steps, _ = steps_from_crossing(130.0, WIDTHS, on, off)
    assert steps == pytest.approx(0.5, abs=1e-9)


def test_chosen_width_two_steps_away():
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-66.0, -64.0, -62.0, -60.0]
    steps, _ = steps_from_crossing(219.7 * STEP, WIDTHS, on, off)
    assert steps == pytest.approx(2.5, abs=1e-3)


def test_no_crossing_fails_and_picks_no_end():
    on = [-50.0, -51.0, -52.0, -53.0]
    off = [-70.0, -69.0, -68.0, -67.0]
    with pytest.raises(SizingError, match="do not cross"):
        steps_from_crossing(100.0, WIDTHS, on, off)


def test_two_crossings_give_the_nearest():
    on = [-60.0, -70.0, -70.0, -60.0]
    off = [-65.0, -65.0, -65.0, -65.0]
    found = crossings(WIDTHS, on, off)
    assert len(found) == 2
    near_first, _ = steps_from_crossing(WIDTHS[0], WIDTHS, on, off)
    near_last, _ = steps_from_crossing(WIDTHS[-1], WIDTHS, on, off)
    assert near_first == pytest.approx(0.5, abs=1e-9)
    assert near_last == pytest.approx(0.5, abs=1e-9)


def test_equal_at_a_sweep_point_counts_once():
    on = [-60.0, -65.0, -70.0, -75.0]
    off = [-70.0, -65.0, -60.0, -55.0]
    assert crossings(WIDTHS, on, off) == [130.0]


def test_sense_of_the_difference_does_not_matter():
    on = [-60.0, -62.0, -64.0, -66.0]
    off = [-67.0, -65.0, -63.0, -61.0]
    assert crossings(WIDTHS, on, off) == pytest.approx(crossings(WIDTHS, off, on))


@pytest.mark.parametrize("widths, on, off", [
    pytest.param(WIDTHS, [-60.0, None, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="missing figure"),
    pytest.param(WIDTHS, [-60.0, math.nan, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="nan figure"),
    pytest.param(WIDTHS[:3], [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0], id="lengths differ"),
    pytest.param([130.0, 100.0, 169.0, 219.7], [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0],
                 id="widths not rising"),
    pytest.param([100.0], [-60.0], [-67.0], id="one width"),
])
def test_garbled_sweep_fails(widths, on, off):
    with pytest.raises(SizingError):
        crossings(widths, on, off)


def test_chosen_width_missing_fails():
    with pytest.raises(SizingError):
        steps_from_crossing(None, WIDTHS, [-60.0, -62.0, -64.0, -66.0], [-67.0, -65.0, -63.0, -61.0])


# VARIANTS
DESIGN = ROOT / "designs" / "dtc8.toml"
DESIGN_250UM = CASES / "sizing" / "design_250um.toml"     # switch of 250 um with 220, 135, 85 and 50 fF
EDGE_STEP_FF = 0.01


def chosen_switch():
    return tomllib.loads(DESIGN.read_text())["switch"]


def with_coupling(text, coupling, broken=False):
    """The description text with its coupling_ff line replaced, on one line or broken after the bracket."""
    line = "coupling_ff = [%s%s]" % ("\n" if broken else "", ", ".join(repr(float(value)) for value in coupling))
    new, count = re.subn(r"(?m)^coupling_ff\s*=\s*\[[^\]\n]*\]", lambda match: line, text)
    assert count == 1, "the description has no coupling_ff line of its own"
    return new


def without_width_and_coupling(design):
    rest = copy.deepcopy(design)
    del rest["switch"]["width_um"], rest["switch"]["coupling_ff"]
    return rest


def test_variant_keeps_everything_but_width_and_coupling():
    chosen = tomllib.loads(DESIGN.read_text())
    variant = tomllib.loads(sizing.variant_text(DESIGN.read_text(), 147.9))
    assert without_width_and_coupling(variant) == without_width_and_coupling(chosen)
    assert variant["switch"]["width_um"] == 147.9


def test_variant_keeps_every_other_line_as_written():
    old = DESIGN.read_text().splitlines()
    new = sizing.variant_text(DESIGN.read_text(), 325.0).splitlines()
    assert new[0].startswith("# Written by python -m yancap.analysis.sizing")
    changed = [(a, b) for a, b in zip(old, new[1:]) if a != b]
    assert len(new) == len(old) + 1
    assert [a.split("=")[0].strip() for a, _ in changed] == ["width_um", "coupling_ff"]


@pytest.mark.parametrize("width", [87.5, 325.0, 714.0])
def test_variant_scales_coupling_with_the_width(width):
    chosen = chosen_switch()
    variant = tomllib.loads(sizing.variant_text(DESIGN.read_text(), width))["switch"]
    for old, new in zip(chosen["coupling_ff"], variant["coupling_ff"]):
        assert new / width == pytest.approx(old / chosen["width_um"], rel=1e-4)
    # hand calculation on the 250 um case: 220 fF at 250 um is 0.88 fF/um, so 286 fF at 325 um
    if width == 325.0:
        variant = tomllib.loads(sizing.variant_text(DESIGN_250UM.read_text(), width))["switch"]
        assert variant["coupling_ff"][0] == pytest.approx(286.0, abs=1e-3)


def test_every_sweep_width_gives_a_variant_that_loads(tmp_path):
    for width in SWEEP_UM:
        path = sizing.write_variant(DESIGN, width, tmp_path / ("w%g.toml" % width))
        assert description.load(path)["switch"]["width_um"] == width


def test_width_whose_coupling_does_not_fit_is_refused():
    # The smallest C_C scales to the smallest MIM over the device at the edge width. A grid width
    # more than one step above the edge loads, and one more than a step below it is refused.
    switch = chosen_switch()
    least, _ = description.coupling_range(switch)
    smallest = min(switch["coupling_ff"])
    edge = switch["width_um"] * least / smallest
    step = switch["fingers"] * description.FINGER_GRID_UM
    inside = round((math.ceil(edge / step) + 1) * step, 6)
    past = round((math.floor(edge / step) - 1) * step, 6)
    assert tomllib.loads(sizing.variant_text(DESIGN.read_text(), inside))["switch"]["width_um"] == inside
    field = "coupling_ff\\[%d\\]" % switch["coupling_ff"].index(smallest)
    with pytest.raises(SizingError, match="cannot be drawn.*" + field):
        sizing.variant_text(DESIGN.read_text(), past)


def test_width_off_the_finger_grid_is_refused():
    with pytest.raises(SizingError, match="off the 0.01 um grid"):
        sizing.variant_text(DESIGN.read_text(), 250.05)


def test_coupling_that_outgrows_the_device_is_refused():
    # C_C just inside the largest that fits at the chosen width grows faster than the MIM can over a wider device
    switch = chosen_switch()
    _, most = description.coupling_range(switch)
    coupling = [most - EDGE_STEP_FF] + switch["coupling_ff"][1:]
    text = with_coupling(DESIGN.read_text(), coupling)
    assert tomllib.loads(text)["switch"]["coupling_ff"] == coupling
    sizing.variant_text(text, switch["width_um"])
    with pytest.raises(SizingError, match="cannot be drawn.*coupling_ff\\[0\\]"):
        sizing.variant_text(text, 714.0)


@pytest.mark.parametrize("width", [0.0, -250.0, math.nan, None, True])
def test_missing_or_bad_width_is_refused(width):
    with pytest.raises(SizingError):
        sizing.variant_text(DESIGN.read_text(), width)


def test_description_without_coupling_line_is_refused():
    text = with_coupling(DESIGN.read_text(), chosen_switch()["coupling_ff"], broken=True)
    assert tomllib.loads(text)["switch"] == chosen_switch()
    with pytest.raises(SizingError, match="one line each"):
        sizing.variant_text(text, 325.0)


def test_garbled_description_is_refused():
    with pytest.raises(SizingError, match="not a description"):
        sizing.variant_text("[switch]\nwidth_um = \n", 325.0)


# LOCAL BENCH
def fake_measure(on, off, calls=None):
    """measure() of the bench from IM3 lines in dBm against log2 of the width."""
    def measure(widths):
        if calls is not None:
            calls.append(list(widths))
        return {width: (on(math.log2(width)), off(math.log2(width))) for width in widths}
    return measure


def crossing_at(width_um):
    # ON falls and OFF rises by 6 dB an octave, equal at width_um
    centre = math.log2(width_um)
    return fake_measure(lambda octave: -100.0 - 6 * (octave - centre), lambda octave: -100.0 + 6 * (octave - centre))


def test_bench_runs_the_chosen_width_and_its_neighbours():
    calls = []
    sizing.local_steps(250.0, fake_measure(lambda octave: -100.0, lambda octave: -95.0, calls))
    assert calls == [[192.3, 250.0, 325.0]]


def test_bench_crossing_inside_the_three_points():
    # equal at 220 um: log(250/220)/log(1.3) = 0.487 steps
    steps, found, widths, _ = sizing.local_steps(250.0, crossing_at(220.0))
    assert found == [pytest.approx(220.0, rel=1e-9)]
    assert steps == pytest.approx(math.log(250.0 / 220.0) / math.log(1.3), abs=1e-9)
    assert steps < 1


@pytest.mark.parametrize("crossing, inside", [(250.0 / 1.3 ** 0.99, True), (190.0, False),
                                              (250.0 * 1.3 ** 0.99, True), (330.0, False)])
def test_bench_crossing_just_either_side_of_one_step(crossing, inside):
    steps, found, _, _ = sizing.local_steps(250.0, crossing_at(crossing))
    if inside:
        assert steps == pytest.approx(0.99, abs=1e-3)
    else:
        assert found == [] and steps == sizing.NO_CROSSING_STEPS


@pytest.mark.parametrize("crossing", [140.4, 420.0], ids=["below", "above"])
def test_bench_crossing_outside_gives_a_figure_above_one(crossing):
    steps, found, _, _ = sizing.local_steps(250.0, crossing_at(crossing))
    assert found == []
    assert steps == sizing.NO_CROSSING_STEPS
    assert steps > 1


def test_bench_prints_the_figure_and_the_widths(capsys):
    assert sizing.run_bench(250.0, crossing_at(140.4)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "sizing ran widths 192.3, 250, 325 um, ON and OFF, on schematic builds with their wells"
    assert "steps_from_crossing = 2.0000" in printed
    assert not any(line.startswith("crossing_um") for line in printed)


def test_bench_failed_simulation_fails(capsys):
    def measure(widths):
        raise SimulationError("ngspice exited with status 1 in w325/twotone_off")
    assert sizing.run_bench(250.0, measure) == 1
    captured = capsys.readouterr()
    assert "steps_from_crossing" not in captured.out
    assert "ngspice exited" in captured.err


def test_bench_failed_extracted_run_fails(capsys):
    def extracted():
        raise SimulationError("no IM3 figure for extracted OFF")
    assert sizing.run_bench(250.0, crossing_at(220.0), extracted) == 1
    assert "steps_from_crossing" not in capsys.readouterr().out


@pytest.mark.parametrize("value", [None, math.nan])
def test_bench_missing_figure_fails(capsys, value):
    measure = fake_measure(lambda octave: -100.0, lambda octave: value)
    assert sizing.run_bench(250.0, measure) == 1
    assert "steps_from_crossing" not in capsys.readouterr().out


def test_one_failed_run_fails_after_every_run_ends():
    finished = []

    def good(name):
        finished.append(name)
        return {"p_im3_dbm": -100.0}

    def bad():
        raise SimulationError("ngspice exited with status 1")

    jobs = {"a": lambda: good("a"), "b": bad, "c": lambda: good("c")}
    with pytest.raises(SimulationError, match="1 of 3 runs failed"):
        sizing.parallel(jobs, 2)
    assert sorted(finished) == ["a", "c"]


def test_bench_runs_missing_a_width_fail(capsys):
    def measure(widths):
        return {width: (-100.0, -95.0) for width in widths[:2]}
    assert sizing.run_bench(250.0, measure) == 1


@pytest.mark.parametrize("chosen", [87.5, 714.0, 60.0])
def test_chosen_width_at_the_end_of_the_sweep_fails(chosen):
    with pytest.raises(SizingError, match="no sweep point one step"):
        sizing.local_widths(chosen)


def test_width_between_sweep_points_takes_a_full_step_each_side():
    # 200 um: 153.8 and 260 um are one step away, so 147.9 and 325 um
    assert sizing.local_widths(200.0) == (147.9, 325.0)
    assert sizing.local_widths(250.0) == (192.3, 325.0)


# SIGN-OFF HEADER
# A header in the shape that signoff writes, with the wells include of [spice] last
HEADER = (CASES / "sizing" / "header.spice").read_text()
KIT = Path("/kits/ihp-sg13g2")   # made-up roots, the header is only parsed


def test_header_loses_only_its_wells():
    keep, wells = sizing.split_header(HEADER, KIT)
    assert wells == Path("/project/build/pex/dtc_cell_32.wells.spice")
    assert keep == HEADER.splitlines()[:-1]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('.include "/project/build/pex/dtc_cell_32.wells.spice"\n', ""), "exactly once"),
    (lambda text: text + ".include /project/other.spice\n", "neither the kit's"),
    (lambda text: text + "R1 a 0 1k\n", "unexpected line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(".lib")), "no model library"),
])
def test_garbled_header_fails(change, message):
    with pytest.raises(SizingError, match=message):
        sizing.split_header(change(HEADER), KIT)


def test_corner_deck_drops_its_own_libraries():
    deck = sizing.corner_deck((ROOT / "benches" / "twotone.sp").read_text(), "/run/deck/header.spice")
    lines = deck.splitlines()
    assert lines[1] == ".include /run/deck/header.spice"
    assert not any(line.lower().startswith(".lib") for line in lines)
    with pytest.raises(SizingError, match="names no model library"):
        sizing.corner_deck(deck, "/run/deck/header.spice")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert sizing.main(["bench"]) != 0


# SWEEP REPORT
ROWS = [{"width_um": width, "im3_on_dbm": -90.0 - index, "im3_off_dbm": -100.0 + index,
         "iip3_on_dbm": 50.0, "iip3_off_dbm": 55.0} for index, width in enumerate(SWEEP_UM)]


@pytest.mark.parametrize("crossing, nearest", [(125.0, 113.8), (131.0, 147.9)])
def test_nearest_sweep_width_in_both_directions(crossing, nearest):
    # 125 um is 0.094 of log width above 113.8 and 0.168 below 147.9; 131 um is 0.141 and 0.121
    assert sizing.nearest_sweep_width([crossing], 250.0) == nearest


def test_sweep_says_plainly_when_the_chosen_width_is_too_far():
    lines = sizing.sweep_lines(ROWS, [140.4], 2.199, 250.0, 4.0)
    assert lines[-1].startswith("NOT MET: the chosen width of 250 um is 2.20 sweep steps")
    assert lines[-1].endswith("the sweep width nearest the crossing is 147.9 um")
    assert "nearest_sweep_um = 147.9" in lines


def test_sweep_within_one_step_is_met():
    lines = sizing.sweep_lines(ROWS, [220.0], 0.487, 250.0, 4.0)
    assert lines[-1].startswith("met: the chosen width of 250 um is 0.49 sweep steps")


def test_sweep_without_crossing_is_not_met():
    lines = sizing.sweep_lines(ROWS, [], None, 250.0, 4.0)
    assert lines[-1] == "NOT MET: IM3 ON and IM3 OFF do not cross between 87.5 and 714 um"


def test_plot_is_svg_with_both_curves():
    import xml.etree.ElementTree as ElementTree
    text = sizing.plot_svg(ROWS, [140.4], 250.0, 4.0)
    assert "Written by python -m yancap.analysis.sizing sweep" in text
    root = ElementTree.fromstring(text)
    space = "{http://www.w3.org/2000/svg}"
    assert len(root.findall(space + "path")) == 2
    assert len(root.findall(space + "circle")) == 2 * len(SWEEP_UM)


def test_levels_may_not_set_the_state_of_a_run(tmp_path):
    with pytest.raises(SimulationError, match="levels may not set on"):
        twotone.run(tmp_path / "cell.spice", tmp_path / "wells.spice", "ON", 4.0, tmp_path / "run", None, {"on": 0})
