import difflib

import pytest

from conftest import CASES, cell_inputs
from yancap import wells as well_files
from yancap.analysis import twotone, wells_linear
from yancap.analysis.ngspice import SimulationError
from yancap.analysis.wells_linear import WellsStudyError

CASE_FOLDER = CASES / "wells_linear"
WELLS = CASE_FOLDER / "wells.spice"
PAIRS = [(158.788e-15, 33.861e-15), (120.0e-15, 25.0e-15)]


def op_figures(count=2, pwell_ff=158.788, nbl_ff=33.861, vd=-3.3):
    figures = {"state_on": 1.0}
    for index in range(1, count + 1):
        figures.update({"well%d_pwell_cd_ff" % index: pwell_ff, "well%d_nbl_cd_ff" % index: nbl_ff,
                        "well%d_pwell_vd" % index: vd, "well%d_nbl_vd" % index: vd})
    return figures


def bias_figures(body=0.0, ring=3.3, count=2):
    figures = {}
    for index in range(1, count + 1):
        figures["body%d_v" % index] = body
        figures["ring%d_v" % index] = ring
    return figures


# OPERATING POINT FIGURES
def test_junctions_in_farads():
    # 158.788 fF is 1.58788e-13 F
    pairs = wells_linear.junctions(op_figures(), 2)
    assert pairs[0][0] == pytest.approx(1.58788e-13, rel=1e-9)
    assert pairs[1][1] == pytest.approx(3.3861e-14, rel=1e-9)


def test_missing_junction_figure_fails():
    figures = op_figures()
    del figures["well2_nbl_cd_ff"]
    with pytest.raises(WellsStudyError, match="well2_nbl"):
        wells_linear.junctions(figures, 2)


def test_junction_of_no_capacitance_fails():
    with pytest.raises(WellsStudyError, match="capacitance of 0"):
        wells_linear.junctions(op_figures(nbl_ff=0.0), 2)


def test_forward_biased_junction_fails():
    wells_linear.junctions(op_figures(vd=-0.01), 2)
    with pytest.raises(WellsStudyError, match="not reverse biased"):
        wells_linear.junctions(op_figures(vd=0.01), 2)


# INCLUDES
def test_linear_include_holds_the_operating_point_values():
    text = wells_linear.include_text(well_files.read_wells(WELLS), "linear", PAIRS)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == ["CPW1 xdut.body1 xdut.ring1 1.587880e-13",
                         "CNBL1 xdut.ring1 0 3.386100e-14",
                         "CPW2 xdut.body2 xdut.ring2 1.200000e-13",
                         "CNBL2 xdut.ring2 0 2.500000e-14"]


def test_partly_linear_includes_keep_the_other_junction_in_the_kit():
    wells = well_files.read_wells(WELLS)
    pwell = wells_linear.include_text(wells, "pwell_linear", PAIRS).splitlines()
    nbl = wells_linear.include_text(wells, "nbl_linear", PAIRS).splitlines()
    assert pwell[1:3] == ["CPW1 xdut.body1 xdut.ring1 1.587880e-13",
                          "XNBL1 xdut.ring1 0 ddnwpsub l=14.57u w=23.38u"]
    assert nbl[1:3] == ["XPW1 xdut.body1 xdut.ring1 dpwdnw l=14.57u w=23.38u",
                        "CNBL1 xdut.ring1 0 3.386100e-14"]


def test_as_built_include_reads_back_as_the_same_wells():
    text = wells_linear.include_text(well_files.read_wells(WELLS), "as_built")
    assert text.splitlines()[1:] == WELLS.read_text().splitlines()[1:]


def test_removed_include_holds_no_element():
    text = wells_linear.include_text(well_files.read_wells(WELLS), "removed")
    assert all(line.startswith("*") for line in text.splitlines())


def test_linear_include_without_capacitances_fails():
    wells = well_files.read_wells(WELLS)
    with pytest.raises(WellsStudyError, match="one pair"):
        wells_linear.include_text(wells, "linear")
    with pytest.raises(WellsStudyError, match="one pair"):
        wells_linear.include_text(wells, "nbl_linear", PAIRS[:1])


def test_unknown_variant_fails():
    with pytest.raises(WellsStudyError, match="no variant"):
        wells_linear.include_text(well_files.read_wells(WELLS), "half_linear", PAIRS)


# DC BIAS
@pytest.mark.parametrize("net", ["body", "ring"])
def test_bias_shift_just_inside_and_past_the_limit(net):
    reference = bias_figures()
    for factor, passes in ((0.99, True), (1.01, False)):
        moved = dict(reference)
        moved["%s2_v" % net] += factor * wells_linear.BIAS_LIMIT_V
        shift = wells_linear.bias_shift(moved, reference, 2)
        assert shift == pytest.approx(factor * wells_linear.BIAS_LIMIT_V, rel=1e-6)
        if passes:
            wells_linear.check_bias(shift, "case")
        else:
            with pytest.raises(WellsStudyError, match="more than 1 mV"):
                wells_linear.check_bias(shift, "case")


def test_bias_shift_takes_the_larger_move_in_either_order():
    reference = bias_figures()
    first = dict(reference, body1_v=2e-4, ring2_v=3.3 - 5e-4)
    second = dict(reference, body1_v=5e-4, ring2_v=3.3 - 2e-4)
    assert wells_linear.bias_shift(first, reference, 2) == pytest.approx(5e-4, rel=1e-9)
    assert wells_linear.bias_shift(second, reference, 2) == pytest.approx(5e-4, rel=1e-9)


def test_missing_bias_figure_fails():
    figures = bias_figures()
    del figures["ring2_v"]
    with pytest.raises(WellsStudyError, match="ring2_v"):
        wells_linear.bias_shift(figures, bias_figures(), 2)


# STUDY INPUTS
def test_garbled_wells_include_fails_before_any_run(tmp_path):
    with pytest.raises(WellsStudyError, match="cannot parse"):
        wells_linear.study(WELLS, CASE_FOLDER / "garbled_wells.spice", tmp_path, ["as_built"])
    assert not (tmp_path / "decks").exists()


def test_missing_wells_include_fails(tmp_path):
    with pytest.raises(WellsStudyError, match="no wells file"):
        wells_linear.study(WELLS, tmp_path / "none.spice", tmp_path, ["as_built"])


def test_study_without_the_reference_or_with_a_repeat_fails(tmp_path):
    with pytest.raises(WellsStudyError, match="must include as_built"):
        wells_linear.study(WELLS, WELLS, tmp_path, ["linear", "removed"])
    with pytest.raises(WellsStudyError, match="named twice"):
        wells_linear.study(WELLS, WELLS, tmp_path, ["as_built", "linear", "linear"])
    with pytest.raises(WellsStudyError, match="no variant"):
        wells_linear.study(WELLS, WELLS, tmp_path, ["as_built", "linera"])


# STUDY DECK
BENCH_TEXT = twotone.BENCH.read_text()
BENCH_TITLE = "{cell} two-tone IM3 at 1.95 and 2.05 GHz from a 50 Ohm source"
BENCH_COMMENT = ["* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), so a",
                 "* misspelt net in the wells include shows up as a floating body or ring. Both start from failing "
                 "values."]
BENCH_READS = ["  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]",
               "  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring"]
BENCH_ECHO = '  echo "$state well $well: body $&body V, ring $&ring V"'

STUDY_CHANGES = [
    ([BENCH_TITLE], ["{cell} two-tone IM3 with any wells include, body and ring nets checked at DC"]),
    (BENCH_COMMENT,
     ["* Study copy of benches/twotone.sp, which reads each well's voltages from its isolbox diodes. Here",
      "* the body and ring nets are read directly, so the deck runs with linear, partial or no wells, and the",
      "* rest of the deck is unchanged. Both start from failing values."]),
    (BENCH_READS, ["  let ring = v(xdut.ring{$well})", "  let body = v(xdut.body{$well})"]),
    ([], ["  echo body{$well}_v = $&body", "  echo ring{$well}_v = $&ring"]),
]


def changes(old_text, new_text):
    """(removed, added) lines of every block in which the two texts differ."""
    old_lines, new_lines = old_text.splitlines(), new_text.splitlines()
    matcher = difflib.SequenceMatcher(None, old_lines, new_lines, autojunk=False)
    return [(old_lines[old_start:old_end], new_lines[new_start:new_end])
            for tag, old_start, old_end, new_start, new_end in matcher.get_opcodes() if tag != "equal"]


def test_study_deck_differs_from_the_bench_only_in_title_and_wells_check():
    deck = wells_linear.study_deck(BENCH_TEXT)
    assert changes(BENCH_TEXT, deck) == STUDY_CHANGES
    assert deck.splitlines()[-1] == ".end"
    assert deck.endswith("\n")


def test_study_deck_adds_its_echoes_after_the_bench_echo():
    lines = wells_linear.study_deck(BENCH_TEXT).splitlines()
    index = lines.index(BENCH_ECHO)
    assert lines[index + 1:index + 3] == ["  echo body{$well}_v = $&body", "  echo ring{$well}_v = $&ring"]


@pytest.mark.parametrize("line", [BENCH_TITLE] + BENCH_COMMENT + BENCH_READS + [BENCH_ECHO])
def test_bench_without_a_replaced_line_fails(line):
    lines = BENCH_TEXT.splitlines()
    assert lines.count(line) == 1
    without = "\n".join(other for other in lines if other != line) + "\n"
    with pytest.raises(WellsStudyError, match="0 times, not once"):
        wells_linear.study_deck(without)


@pytest.mark.parametrize("line", [BENCH_TITLE] + BENCH_COMMENT + BENCH_READS + [BENCH_ECHO])
def test_bench_with_a_replaced_line_twice_fails(line):
    lines = BENCH_TEXT.splitlines()
    index = lines.index(line)
    twice = "\n".join(lines[:index + 1] + [line] + lines[index + 1:]) + "\n"
    with pytest.raises(WellsStudyError, match="2 times, not once"):
        wells_linear.study_deck(twice)


def test_bench_with_a_respaced_wells_check_fails():
    respaced = BENCH_TEXT.replace(BENCH_READS[0], BENCH_READS[0].replace("let ring = ", "let ring= "))
    assert respaced != BENCH_TEXT
    with pytest.raises(WellsStudyError, match="let ring"):
        wells_linear.study_deck(respaced)


def test_study_and_command_fail_on_a_bench_without_the_wells_check(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "twotone.sp"
    bench.write_text("\n".join(line for line in BENCH_TEXT.splitlines() if line not in BENCH_READS) + "\n")
    monkeypatch.setattr(twotone, "BENCH", bench)
    with pytest.raises(WellsStudyError, match="cannot be derived"):
        wells_linear.study(WELLS, WELLS, tmp_path / "study", ["as_built"])
    assert not (tmp_path / "study" / "decks").exists()
    code = wells_linear.main(["--netlist", str(WELLS), "--wells", str(WELLS), "--out", str(tmp_path / "command")])
    assert code == 1
    assert "cannot be derived" in capsys.readouterr().err


def test_staged_study_deck_is_derived_from_the_bench(tmp_path):
    twotone_deck, op_deck = wells_linear.stage(tmp_path)
    assert changes(BENCH_TEXT, twotone_deck.read_text()) == STUDY_CHANGES
    assert op_deck.read_text() == wells_linear.OP_DECK.read_text()
    assert (tmp_path / ".spiceinit").is_file()


# KIT RUNS
def kit_junctions(l_um, w_um, reverse_v):
    """Hand calculation from the kit's dincaparea, doutcaparea and doutcapcorner models at 27 C and xd = 0."""
    def junction(cj, area, vj, mj, cjsw, perimeter, php, mjsw):
        return cj * area / (1 + reverse_v / vj) ** mj + cjsw * perimeter / (1 + reverse_v / php) ** mjsw

    pwell = junction(967.2e-18, (w_um - 2.1) * (l_um - 2.1), 0.7312, 0.3436,
                     436e-18, 2 * (w_um + l_um) - 8 * 1.05 - 3, 0.7036, 0.3234)
    nbl = (junction(70.13e-18, w_um * l_um, 0.3357, 0.3874, 471.3008e-18, 2 * (w_um + l_um), 0.6372219, 0.2842892)
           + junction(0, 0, 1, 1, 389.8354e-18, 14.4, 0.51, 0.3029153))
    return pwell, nbl


def test_kit_junctions_of_the_built_cell_match_the_model_equations(built, tmp_path):
    netlist, wells_path = cell_inputs(built)
    wells = well_files.read_wells(wells_path)
    _, op_deck = wells_linear.stage(tmp_path / "decks")
    pairs = wells_linear.operating_point(netlist, wells_path, len(wells), "OFF", tmp_path / "op", op_deck)
    assert len(pairs) == len(wells)
    for well, (pwell, nbl) in zip(wells, pairs):
        # isolbox l and w are the x and y size of the ring, and both junctions see VDDH
        expected = kit_junctions(well.l, well.w, 3.3)
        assert pwell == pytest.approx(expected[0], rel=5e-3)
        assert nbl == pytest.approx(expected[1], rel=5e-3)


@pytest.fixture(scope="module")
def forced(built, tmp_path_factory):
    """Run the study deck with one net of well 2 held by a source `offset` V off its bias."""
    folder = tmp_path_factory.mktemp("forced")
    netlist, wells_path = cell_inputs(built)
    twotone_deck, _ = wells_linear.stage(folder / "decks")

    def run(net, offset, name):
        include = folder / ("%s.spice" % name)
        level = offset if net == "body" else 3.3 - offset
        include.write_text(wells_path.read_text() + "VFORCE xdut.%s2 0 dc %r\n" % (net, level))
        return twotone.run(netlist, include, "OFF", twotone.DEFAULT_PAV_DBM, folder / name, twotone_deck)
    return run


@pytest.mark.parametrize("net", ["body", "ring"])
def test_study_deck_refuses_a_net_past_the_dc_limit(forced, net):
    with pytest.raises(SimulationError, match="(?i)wells check failed, off, %s of well 2" % net):
        forced(net, 0.101, "%s_past" % net)


def test_study_deck_takes_a_body_just_inside_the_dc_limit(forced):
    figures = forced("body", 0.099, "body_inside")
    assert figures["body2_v"] == pytest.approx(0.099, abs=1e-6)
    assert figures["ring2_v"] == pytest.approx(3.3, abs=1e-3)


def test_command_exits_nonzero_on_garbled_wells(tmp_path, capsys):
    code = wells_linear.main(["--netlist", str(WELLS), "--wells", str(CASE_FOLDER / "garbled_wells.spice"),
                              "--out", str(tmp_path)])
    assert code == 1
    assert "cannot parse" in capsys.readouterr().err
    assert not (tmp_path / "study.txt").exists()
