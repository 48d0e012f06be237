import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT, altered
from yancap import description
from yancap.analysis import sizing, sizing_header, sizing_plot, twotone
from yancap.analysis.ngspice import SimulationError
from yancap.analysis.sizing import STEP, SWEEP_UM, SizingError, crossings, steps_from_crossing
from yancap.analysis.sizing_header import HeaderError

CELL = "dtc_cell_32"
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


def test_variant_holds_coupling_at_the_least_mim():
    # hand calculation: the least cap_cmim is 8.0 um (10 fingers of 0.83 um and 0.3 um, less 0.6 um) by 1.14 um,
    # 1.5 fF/um2 x 9.12 um2 + 0.08 fF/um x 9.14 um = 14.4112 fF, above 18 fF x 113.8 / 192.3 = 10.65 fF
    switch = {"width_um": 192.3, "fingers": 10, "length_um": 0.45, "coupling_ff": [101.6, 57.0, 33.0, 18.0]}
    assert sizing.scaled_coupling(switch, 113.8) == [60.125, 33.732, 19.529, 14.412]
    assert sizing.scaled_coupling(switch, 250.0)[3] == pytest.approx(23.401, abs=1e-9)


@pytest.mark.parametrize("width", [87.5, 325.0, 714.0])
def test_variant_scales_coupling_with_the_width(width):
    chosen = chosen_switch()
    variant = tomllib.loads(sizing.variant_text(DESIGN.read_text(), width))["switch"]
    least, _ = description.coupling_range(dict(chosen, width_um=width))
    for old, new in zip(chosen["coupling_ff"], variant["coupling_ff"]):
        scaled = old * width / chosen["width_um"]
        if scaled >= least:
            assert new / width == pytest.approx(old / chosen["width_um"], rel=1e-4)
        else:
            assert new == pytest.approx(least, abs=1.1e-3)
    # hand calculation on the 250 um case: 220 fF at 250 um is 0.88 fF/um, so 286 fF at 325 um
    if width == 325.0:
        variant = tomllib.loads(sizing.variant_text(DESIGN_250UM.read_text(), width))["switch"]
        assert variant["coupling_ff"][0] == pytest.approx(286.0, abs=1e-3)


def test_every_sweep_width_gives_a_variant_that_loads(tmp_path):
    for width in SWEEP_UM:
        path = sizing.write_variant(DESIGN, width, tmp_path / ("w%g.toml" % width))
        assert description.load(path)["switch"]["width_um"] == width


def test_width_whose_coupling_does_not_fit_is_refused():
    # With C_C1 at the longest MIM over the chosen device, the longest MIM grows by (w / 10 + 0.3) / 19.53 with
    # the width while C_C1 grows by w / 192.3, so a width ten grid steps wider is refused (237.79 against
    # 237.77 fF at 193.3 um) and one ten steps narrower loads (235.33 against 235.35 fF at 191.3 um).
    switch = chosen_switch()
    _, most = description.coupling_range(switch)
    text = re.sub(r"(?m)^coupling_ff = \[[0-9.]+", "coupling_ff = [%.3f" % (math.floor(most * 1000 - 1) / 1000),
                  DESIGN.read_text())
    step = switch["fingers"] * description.FINGER_GRID_UM
    narrower = round(switch["width_um"] - 10 * step, 6)
    wider = round(switch["width_um"] + 10 * step, 6)
    assert tomllib.loads(sizing.variant_text(text, narrower))["switch"]["width_um"] == narrower
    with pytest.raises(SizingError, match="cannot be drawn.*coupling_ff\\[0\\]"):
        sizing.variant_text(text, wider)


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


# SIGN-OFF BENCH
SWEEP_192UM = CASES / "sizing" / "sweep_192um.csv"     # the sweep table of doc/sizing.md, chosen 192.3 um


def fake_measure(on, off, calls=None):
    """measure() of the bench from IM3 lines in dBm against log2 of the width."""
    def measure(widths):
        if calls is not None:
            calls.append(list(widths))
        return {width: (on(math.log2(width)), off(math.log2(width))) for width in widths}
    return measure


def crossing_at(width_um, calls=None):
    # ON falls and OFF rises by 6 dB an octave, equal at width_um
    centre = math.log2(width_um)
    return fake_measure(lambda octave: -100.0 - 6 * (octave - centre), lambda octave: -100.0 + 6 * (octave - centre),
                        calls)


def table_measure(table, calls=None):
    """measure() of the bench from {width: (on, off)}."""
    def measure(widths):
        if calls is not None:
            calls.append(list(widths))
        return {width: table[width] for width in widths}
    return measure


def sweep_table():
    rows = SWEEP_192UM.read_text().splitlines()[1:]
    return {float(width): (float(on), float(off)) for width, on, off in (row.split(",") for row in rows)}


def steps_between(a, b):
    return abs(math.log(a / b)) / math.log(STEP)


def assert_each_width_once(calls):
    widths = [width for call in calls for width in call]
    assert len(widths) == len(set(widths))


def test_bench_crossing_inside_the_first_bracket():
    # equal at 220 um: log(250/220)/log(1.3) = 0.487 steps
    calls = []
    steps, found, im3 = sizing.bench_steps(250.0, crossing_at(220.0, calls))
    assert calls == [[192.3, 250.0, 325.0]]
    assert found == [pytest.approx(220.0, rel=1e-9)]
    assert steps == pytest.approx(0.487, abs=1e-3)
    assert sorted(im3) == [192.3, 250.0, 325.0]


@pytest.mark.parametrize("crossing, calls_expected, steps", [
    (250.0 / 1.3 ** 0.99, [[192.3, 250.0, 325.0]], 0.99),
    (250.0 / 1.3 ** 1.01, [[192.3, 250.0, 325.0], [147.9, 422.5]], 1.01),
    (250.0 * 1.3 ** 0.99, [[192.3, 250.0, 325.0]], 0.99),
    (250.0 * 1.3 ** 1.01, [[192.3, 250.0, 325.0], [147.9, 422.5]], 1.01),
], ids=["0.99 below", "1.01 below", "0.99 above", "1.01 above"])
def test_bench_crossing_just_either_side_of_one_step(crossing, calls_expected, steps):
    calls = []
    found_steps, _, _ = sizing.bench_steps(250.0, crossing_at(crossing, calls))
    assert calls == calls_expected
    assert found_steps == pytest.approx(steps, abs=1e-3)


@pytest.mark.parametrize("crossing", [130.0, 480.0], ids=["below", "above"])
def test_bench_crossing_after_two_widenings(crossing):
    calls = []
    steps, found, im3 = sizing.bench_steps(250.0, crossing_at(crossing, calls))
    assert calls == [[192.3, 250.0, 325.0], [147.9, 422.5], [113.8, 549.2]]
    assert_each_width_once(calls)
    # 250/130 and 480/250 are both 1.92, 2.49 steps of 1.3
    assert steps == pytest.approx(2.49, abs=5e-3)
    assert found == [pytest.approx(crossing, rel=1e-9)]


def test_bench_at_the_chosen_width_gives_the_figure_of_the_sweep():
    # Hand calculation from the sweep table: ON - OFF is +0.15 dB at 113.8 um and -3.38 dB at 147.9 um,
    # so the crossing is 0.15/3.53 = 0.0425 of a step above 113.8 um, at 115.07 um, and 192.3/115.07
    # is 1.957 steps of 1.3.
    calls = []
    steps, found, _ = sizing.bench_steps(192.3, table_measure(sweep_table(), calls))
    assert calls == [[147.9, 192.3, 250.0], [113.8, 325.0]]
    assert found == [pytest.approx(115.07, abs=0.01)]
    assert steps == pytest.approx(1.957, abs=1e-3)


def test_bench_only_one_side_left():
    # 147.9 um has two sweep points below and six above, equal at 600 um
    calls = []
    steps, found, _ = sizing.bench_steps(147.9, crossing_at(600.0, calls))
    assert calls == [[113.8, 147.9, 192.3], [87.5, 250.0], [325.0], [422.5], [549.2], [714.0]]
    assert steps == pytest.approx(steps_between(600.0, 147.9), abs=1e-9)


# Off the grid the two sides are unequally far: at 200 um the points below are 1.15, 2.15 and 3.15 steps
# away and those above 1.85, 2.85, 3.85 and 4.85 steps, at 230 um those below 1.68, 2.68 and 3.68 steps
# and those above 1.32, 2.32, 3.32 and 4.32 steps. ON - OFF in dB at each width run.
OFF_GRID = {
    200.0: ({87.5: 3.0, 113.8: -0.5, 147.9: -1.0, 200.0: -2.0, 325.0: -3.0, 422.5: 0.5, 549.2: 1.0, 714.0: 1.0},
            [[147.9, 200.0, 325.0], [113.8, 422.5], [87.5, 549.2]], 109.6, 2.29),
    230.0: ({87.5: -1.0, 113.8: -0.5, 147.9: 3.0, 230.0: 2.0, 325.0: 1.0, 422.5: 0.5, 549.2: -3.0, 714.0: -1.0},
            [[147.9, 230.0, 325.0], [113.8, 422.5], [87.5, 549.2]], 438.6, 2.46),
}


@pytest.mark.parametrize("chosen", sorted(OFF_GRID))
def test_bench_off_the_grid_goes_on_to_the_nearer_crossing(chosen):
    # Hand calculation. At 200 um the second ring finds a crossing 6/7 of a step above 325 um (407.0 um,
    # 2.71 steps) while 113.8 um is only 2.15 steps away, and the third finds the nearer one 6/7 of a
    # step above 87.5 um (109.6 um, 2.29 steps). At 230 um the second ring finds one 1/7 of a step above
    # 113.8 um (118.1 um, 2.54 steps) while 422.5 um is 2.32 steps away, and the third finds the nearer
    # one 1/7 of a step above 422.5 um (438.6 um, 2.46 steps).
    differences, calls_expected, crossing, steps_expected = OFF_GRID[chosen]
    calls = []
    steps, found, _ = sizing.bench_steps(chosen, table_measure(
        {width: (-100.0 + value, -100.0) for width, value in differences.items()}, calls))
    assert calls == calls_expected
    assert len(found) == 2
    assert min(found, key=lambda width: steps_between(width, chosen)) == pytest.approx(crossing, abs=0.1)
    assert steps == pytest.approx(steps_expected, abs=5e-3)


@pytest.mark.parametrize("chosen, crossing, calls_expected, steps", [
    (87.5, 130.0, [[87.5, 113.8], [147.9]], 1.51),
    (714.0, 480.0, [[549.2, 714.0], [422.5]], 1.51),
], ids=["bottom", "top"])
def test_bench_at_the_edge_of_the_sweep_widens_one_side(chosen, crossing, calls_expected, steps):
    # 130/87.5 and 714/480 are both 1.486, 1.51 steps of 1.3
    calls = []
    found_steps, _, _ = sizing.bench_steps(chosen, crossing_at(crossing, calls))
    assert calls == calls_expected
    assert found_steps == pytest.approx(steps, abs=5e-3)


def test_bench_without_a_sweep_point_a_step_away_fails():
    with pytest.raises(SizingError, match="no sweep point one step"):
        sizing.bracket_sides(250.0, sweep=(200.0, 300.0))


def test_width_between_sweep_points_takes_a_full_step_each_side():
    # 200 um: 153.8 and 260 um are one step away, so 147.9 and 325 um come first
    assert sizing.bracket_sides(200.0) == ([147.9, 113.8, 87.5], [325.0, 422.5, 549.2, 714.0])
    assert sizing.bracket_sides(250.0) == ([192.3, 147.9, 113.8, 87.5], [325.0, 422.5, 549.2, 714.0])


def test_bench_without_a_crossing_in_the_sweep_fails(capsys):
    calls = []
    measure = fake_measure(lambda octave: -100.0, lambda octave: -95.0, calls)
    assert sizing.run_bench(250.0, measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "do not cross anywhere in the sweep" in captured.err
    assert "-5.00, -5.00" in captured.err
    assert len(calls) == 4
    assert sorted(width for call in calls for width in call) == list(SWEEP_UM)


def test_bench_prints_every_width_and_the_figure(capsys):
    assert sizing.run_bench(192.3, table_measure(sweep_table())) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == ("sizing ran widths 113.8, 147.9, 192.3, 250, 325 um, ON and OFF, "
                          "on schematic builds with their wells")
    for label, width, on, off in (("lower_2", 113.8, -100.28, -100.43), ("lower_1", 147.9, -102.57, -99.19),
                                  ("chosen", 192.3, -102.40, -97.96), ("upper_1", 250, -101.56, -96.86),
                                  ("upper_2", 325, -100.75, -96.02)):
        assert "width_%s_um = %g" % (label, width) in printed
        assert "im3_on_%s_dbm = %.4f" % (label, on) in printed
        assert "im3_off_%s_dbm = %.4f" % (label, off) in printed
    assert not any("extracted" in line for line in printed)
    assert "crossing_um = 115.07" in printed
    name, value = printed[-1].split(" = ")
    assert name == "steps_from_crossing" and float(value) == pytest.approx(1.957, abs=1e-3)


def test_bench_failed_simulation_fails(capsys):
    def measure(widths):
        raise SimulationError("ngspice exited with status 1 in w325/twotone_off")
    assert sizing.run_bench(250.0, measure) == 1
    captured = capsys.readouterr()
    assert "steps_from_crossing" not in captured.out
    assert "ngspice exited" in captured.err


def missing_width(result):
    return dict(list(result.items())[1:])


def extra_width(result):
    return {**result, 999.0: (-100.0, -100.0)}


def nan_off(result):
    return {width: (on, math.nan) for width, (on, off) in result.items()}


def none_on(result):
    return {width: (None, off) for width, (on, off) in result.items()}


def one_figure(result):
    return {width: (on,) for width, (on, off) in result.items()}


@pytest.mark.parametrize("garble", [missing_width, extra_width, nan_off, none_on, one_figure])
@pytest.mark.parametrize("ring", [1, 2])
def test_bench_garbled_runs_fail(capsys, garble, ring):
    # the crossing at 130 um needs three rings, and one ring's runs are garbled
    calls = []
    clean = crossing_at(130.0, calls)

    def measure(widths):
        result = clean(widths)
        return garble(result) if len(calls) == ring else result

    assert sizing.run_bench(250.0, measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sizing: ")
    assert len(calls) == ring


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


# SIGN-OFF HEADER
# Headers in the shape that signoff writes, with the includes of [spice] last
HEADER = (CASES / "sizing" / "header.spice").read_text()
HEADER_BIAS = (CASES / "sizing" / "header_bias.spice").read_text()
KIT = Path("/kits/ihp-sg13g2")   # made-up roots, the header is only parsed


def test_header_loses_only_its_wells():
    keep, wells, bias = sizing_header.split_header(HEADER, KIT, CELL)
    assert wells == Path("/project/build/pex/dtc_cell_32.wells.spice")
    assert keep == HEADER.splitlines()[:-1]
    assert bias == []


def test_header_loses_the_spread_wells_of_an_rc_extraction():
    spread = HEADER.replace("dtc_cell_32.wells.spice", "dtc_cell_32.rc_wells.spice")
    keep, wells, bias = sizing_header.split_header(spread, KIT, CELL)
    assert wells == Path("/project/build/pex/dtc_cell_32.rc_wells.spice")
    assert keep == HEADER.splitlines()[:-1]
    both = spread + '.include "/project/build/pex/dtc_cell_32.wells.spice"\n'
    with pytest.raises(HeaderError, match="exactly once, not 2 times"):
        sizing_header.split_header(both, KIT, CELL)
    other = HEADER.replace("dtc_cell_32.wells.spice", "dtc_switch.rc_wells.spice")
    with pytest.raises(HeaderError, match="neither the kit's"):
        sizing_header.split_header(other, KIT, CELL)


def test_header_keeps_its_bias_levels():
    keep, wells, bias = sizing_header.split_header(HEADER_BIAS, KIT, CELL)
    assert wells == Path("/project/build/pex/dtc_cell_32.wells.spice")
    assert bias == [Path("/project/build/netlist/bias.spice")]
    lines = HEADER_BIAS.splitlines()
    assert keep == lines[:-2] + lines[-1:]


def test_bias_include_sets_parameters_only(tmp_path):
    sizing_header.check_bias(CASES / "sizing" / "bias.spice")
    with pytest.raises(HeaderError, match="may only set parameters"):
        sizing_header.check_bias(CASES / "sizing" / "bias_garbled.spice")
    (tmp_path / "bias.spice").write_text("* nothing\n")
    with pytest.raises(HeaderError, match="sets no parameter"):
        sizing_header.check_bias(tmp_path / "bias.spice")
    with pytest.raises(HeaderError, match="cannot read"):
        sizing_header.check_bias(tmp_path / "missing" / "bias.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('.include "/project/build/pex/dtc_cell_32.wells.spice"\n', ""), "exactly once"),
    (lambda text: text + ".include /project/other.spice\n", "neither the kit's"),
    (lambda text: text + "R1 a 0 1k\n", "unexpected line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(".lib")), "no model library"),
])
def test_garbled_header_fails(change, message):
    with pytest.raises(HeaderError, match=message):
        sizing_header.split_header(change(HEADER), KIT, CELL)


def test_corner_deck_drops_its_own_libraries():
    deck = sizing_header.corner_deck((ROOT / "benches" / "twotone.sp").read_text(), "/run/deck/header.spice")
    lines = deck.splitlines()
    assert lines[1] == ".include /run/deck/header.spice"
    assert not any(line.lower().startswith(".lib") for line in lines)
    with pytest.raises(HeaderError, match="names no model library"):
        sizing_header.corner_deck(deck, "/run/deck/header.spice")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert sizing.main(["bench"]) != 0


def signoff_folder(monkeypatch, tmp_path, bias_case="bias.spice"):
    """A kit, build and header in tmp_path, in the shape that signoff gives the bench."""
    kit = tmp_path / "kit" / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)
    wells = tmp_path / "pex" / "dtc_cell_32.wells.spice"
    wells.parent.mkdir()
    wells.write_text("* wells\n")
    bias = tmp_path / "netlist" / "bias.spice"
    bias.parent.mkdir()
    bias.write_text((CASES / "sizing" / bias_case).read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "sizing" / "fingers.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(HEADER_BIAS.replace("/kits/ihp-sg13g2", str(kit)).replace(
        "/project/build/pex/dtc_cell_32.wells.spice", str(wells)).replace(
        "/project/build/netlist/bias.spice", str(bias)))
    for name, value in (("PDK_ROOT", kit.parent), ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, str(value))


def test_bench_with_garbled_bias_include_fails(monkeypatch, tmp_path, capsys):
    signoff_folder(monkeypatch, tmp_path, "bias_garbled.spice")
    monkeypatch.setattr(sizing, "measure_widths", None)
    assert sizing.signoff_bench(DESIGN, 4.0, 2) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "may only set parameters" in captured.err


def test_bench_runs_the_widths_ring_by_ring(monkeypatch, tmp_path, capsys):
    signoff_folder(monkeypatch, tmp_path)
    table, pools = sweep_table(), []

    def measure_widths(design, widths, out, pav_dbm, workers, bench, levels):
        pools.append(list(widths))
        figures = {}
        for width in widths:
            figures[(width, "ON")] = {"p_im3_dbm": table[width][0]}
            figures[(width, "OFF")] = {"p_im3_dbm": table[width][1]}
        return figures

    monkeypatch.setattr(sizing, "measure_widths", measure_widths)
    assert sizing.signoff_bench(DESIGN, 4.0, 2) == 0
    assert pools == [[147.9, 192.3, 250.0], [113.8, 325.0]]
    printed = capsys.readouterr().out.splitlines()
    assert not any("extracted" in line for line in printed)
    header = (tmp_path / "run" / "deck" / "header.spice").read_text().splitlines()
    assert header[-1] == '.include "%s"' % (tmp_path / "netlist" / "bias.spice")
    assert not any("wells" in line for line in header)
    name, value = printed[-1].split(" = ")
    assert name == "steps_from_crossing" and float(value) == pytest.approx(1.957, abs=1e-3)


# WIDTH OF THE SIMULATED CELL
FINGERS = CASES / "sizing" / "fingers.spice"
FINGER = "w=19.23u l=0.45u"


def test_extracted_widths_sum_the_fingers_of_each_gate():
    widths = sizing.extracted_widths(FINGERS)
    assert sorted(widths) == ["g1", "g2", "g3", "g4"]
    assert all(width == pytest.approx(192.3, rel=1e-12) for width in widths.values())
    assert sizing.check_extracted_width(FINGERS, 192.3, 4) == widths


def test_extracted_width_in_metres(tmp_path):
    netlist = altered(FINGERS, tmp_path / "cells.spice", FINGER, "w=1.923e-05 l=0.45u")
    assert sizing.check_extracted_width(netlist, 192.3, 4)["g1"] == pytest.approx(192.3, rel=1e-12)


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-4, True), (1 + 1.1e-4, False), (1 - 0.9e-4, True),
                                           (1 - 1.1e-4, False)])
def test_chosen_width_tolerance(scale, passes):
    # every finger is 19.23 um, so the fingers give 192.3 um and the chosen width is moved instead
    if passes:
        sizing.check_extracted_width(FINGERS, 192.3 * scale, 4)
    else:
        with pytest.raises(sizing.SizingError, match="does not have the chosen width"):
            sizing.check_extracted_width(FINGERS, 192.3 * scale, 4)


def test_a_device_short_of_a_finger_fails(tmp_path):
    text = FINGERS.read_text().splitlines()
    dropped = [line for line in text if " g3__" in line][0]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in text if line != dropped) + "\n")
    with pytest.raises(sizing.SizingError, match="g3 173.07 um"):
        sizing.check_extracted_width(netlist, 192.3, 4)


def test_fingers_on_too_few_gates_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in FINGERS.read_text().splitlines() if " g4__" not in line) + "\n")
    with pytest.raises(sizing.SizingError, match="on 3 gate nets"):
        sizing.check_extracted_width(netlist, 192.3, 4)


@pytest.mark.parametrize("text, message", [("* no devices\n", "holds no sg13_hv_nmos finger"),
                                           ("X0 a g1 b c sg13_hv_nmos w=wide l=0.45u\n", "without a width")])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.extracted_widths(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the netlist"):
        sizing.extracted_widths(tmp_path / "absent.spice")


def test_bench_on_a_cell_of_another_width_fails(monkeypatch, tmp_path, capsys):
    signoff_folder(monkeypatch, tmp_path)
    altered(FINGERS, tmp_path / "cells.spice", FINGER, "w=18.23u l=0.45u")
    monkeypatch.setattr(sizing, "measure_widths", None)
    assert sizing.signoff_bench(DESIGN, 4.0, 2) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not have the chosen width of 192.3 um" in captured.err


# SWEEP REPORT
ROWS = [{"width_um": width, "im3_on_dbm": -90.0 - index, "im3_off_dbm": -100.0 + index,
         "iip3_on_dbm": 50.0, "iip3_off_dbm": 55.0} for index, width in enumerate(SWEEP_UM)]


@pytest.mark.parametrize("crossing, nearest", [(125.0, 113.8), (131.0, 147.9)])
def test_nearest_sweep_width_in_both_directions(crossing, nearest):
    # 125 um is 0.094 of log width above 113.8 and 0.168 below 147.9; 131 um is 0.141 and 0.121
    assert sizing_plot.nearest_sweep_width([crossing], 250.0, SWEEP_UM) == nearest


def test_sweep_says_plainly_when_the_chosen_width_is_too_far():
    lines = sizing_plot.sweep_lines(ROWS, [140.4], 2.199, 250.0, 4.0, CELL)
    assert lines[-1].startswith("NOT MET: the chosen width of 250 um is 2.20 sweep steps")
    assert lines[-1].endswith("the sweep width nearest the crossing is 147.9 um")
    assert "nearest_sweep_um = 147.9" in lines


def test_sweep_within_one_step_is_met():
    lines = sizing_plot.sweep_lines(ROWS, [220.0], 0.487, 250.0, 4.0, CELL)
    assert lines[-1].startswith("met: the chosen width of 250 um is 0.49 sweep steps")


def test_sweep_without_crossing_is_not_met():
    lines = sizing_plot.sweep_lines(ROWS, [], None, 250.0, 4.0, CELL)
    assert lines[-1] == "NOT MET: IM3 ON and IM3 OFF do not cross between 87.5 and 714 um"


def test_plot_is_svg_with_both_curves():
    import xml.etree.ElementTree as ElementTree
    text = sizing_plot.plot_svg(ROWS, [140.4], 250.0, 4.0, CELL)
    assert "Written by python -m yancap.analysis.sizing sweep" in text
    root = ElementTree.fromstring(text)
    space = "{http://www.w3.org/2000/svg}"
    assert len(root.findall(space + "path")) == 2
    assert len(root.findall(space + "circle")) == 2 * len(SWEEP_UM)


def test_levels_may_not_set_the_state_of_a_run(tmp_path):
    with pytest.raises(SimulationError, match="levels may not set on"):
        twotone.run(tmp_path / "cell.spice", tmp_path / "wells.spice", "ON", 4.0, tmp_path / "run", None, {"on": 0})
