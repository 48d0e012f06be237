import re

import pytest

from conftest import CASES, altered, kit_present
from yancap import pdk
from yancap.analysis import body_cap
from yancap.analysis.body_cap import BodyCapError

needs_kit = pytest.mark.skipif(not kit_present(), reason="PDK_ROOT does not hold ihp-sg13g2")

CASE_FOLDER = CASES / "body_cap"
EXTRACTION = CASE_FOLDER / "lone_body.spice"
ROUND_MODEL = CASE_FOLDER / "round.lib"
ROUND_RULES = CASE_FOLDER / "extract.tech"
DRAWN = CASE_FOLDER / "lone_body.drawn.json"
WIDTH, LENGTH = 0.5, 2.99


def kit_model():
    return body_cap.read_model(pdk.ngspice_models() / body_cap.MODEL_FILE)


def kit_rules():
    return body_cap.read_rules(pdk.kit_root() / body_cap.MAGIC_EXTRACT)


def arguments(tmp_path, **paths):
    given = {"drawn": DRAWN, "extraction": EXTRACTION, "model": ROUND_MODEL, "rules": ROUND_RULES} | paths
    return [word for key, path in given.items() for word in ("--" + key, str(path))] + ["--run", str(tmp_path)]


# KIT MODEL BY HAND
def test_round_model_figures():
    # w 0.5, l 3, lhead 1: a = 0.5 x 4 x 0.5 = 1 um2 and p = 4.5 um per head, 2 x (100 + 20 x 4.5) = 380 aF.
    # postsim=1: ax = 200/100 x (1 - 1/7) = 1.71429, a = 1 - 0.5 ax = 0.14286, p = 4.5 - 100/20 < 0 so 0,
    # 2 x 100 x 0.14286 = 28.571 aF
    terms = body_cap.read_model(ROUND_MODEL)
    assert body_cap.model_figure(terms, 0.5, 3.0, 0) == pytest.approx((1.0, 4.5, 0.38), rel=1e-9)
    assert body_cap.model_figure(terms, 0.5, 3.0, 1) == pytest.approx((1 / 7, 0.0, 0.2 / 7), rel=1e-9)


@needs_kit
def test_kit_model_figures():
    # leff 2.99, lhead 0.86, w 0.5: a = 0.9625 um2, p = 4.35 um per head, 2 x (90 a + 25 p) = 390.75 aF.
    # postsim=1: ax = 175/90 x (1 - 1/5.485) = 1.58994, a = 0.16753, p = 4.35 - 4.6 < 0 so 0, 30.155 aF
    terms = kit_model()
    assert body_cap.model_figure(terms, WIDTH, LENGTH, 0) == pytest.approx((0.9625, 4.35, 0.39075), rel=1e-5)
    assert body_cap.model_figure(terms, WIDTH, LENGTH, 1) == pytest.approx((0.167529, 0.0, 0.0301552), rel=1e-5)


def test_model_without_constants_fails():
    with pytest.raises(BodyCapError, match="gives no cax"):
        body_cap.read_model(CASE_FOLDER / "no_constants.lib")


@pytest.mark.parametrize("old, new, message", [
    ("+a0=0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6", "+a0=0.5*(leff+lhead)*w", "a0="),
    ("+a1=a a2=a", "+a1=a a2=0", "a2=a"),
    (".subckt rhigh", ".subckt rppd", "no subcircuit rhigh"),
])
def test_changed_model_fails(tmp_path, old, new, message):
    with pytest.raises(BodyCapError, match=re.escape(message)):
        body_cap.read_model(altered(ROUND_MODEL, tmp_path / "changed.lib", old, new))


def test_missing_model_fails(tmp_path):
    with pytest.raises(BodyCapError, match="cannot read"):
        body_cap.read_model(tmp_path / "resistors_mod.lib")


# KIT MODEL AGAINST NGSPICE
@pytest.fixture(scope="module")
def ac_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("body_cap")
    return {postsim: body_cap.simulated(WIDTH, LENGTH, postsim, folder / ("postsim%d" % postsim))
            for postsim in body_cap.SWITCHES}


@needs_kit
@pytest.mark.parametrize("postsim", body_cap.SWITCHES)
def test_model_figure_against_ac(ac_runs, postsim):
    hand = body_cap.model_figure(kit_model(), WIDTH, LENGTH, postsim)[2]
    assert body_cap.agree("postsim=%d" % postsim, hand, ac_runs[postsim]) == pytest.approx(1.0, abs=0.03)


@needs_kit
def test_swapped_postsim_fails_against_ac(ac_runs):
    terms = kit_model()
    for hand, other in ((0, 1), (1, 0)):
        with pytest.raises(BodyCapError, match="beyond"):
            body_cap.agree("swapped", body_cap.model_figure(terms, WIDTH, LENGTH, hand)[2], ac_runs[other])


@needs_kit
def test_just_past_the_tolerance_fails_against_ac(ac_runs):
    hand = body_cap.model_figure(kit_model(), WIDTH, LENGTH, 0)[2]
    body_cap.agree("inside", hand, ac_runs[0] * 1.029)
    with pytest.raises(BodyCapError, match="beyond"):
        body_cap.agree("just past", hand, ac_runs[0] * 1.031)


@needs_kit
def test_factor_of_two_fails_against_ac(ac_runs):
    hand = body_cap.model_figure(kit_model(), WIDTH, LENGTH, 0)[2]
    with pytest.raises(BodyCapError, match="beyond"):
        body_cap.agree("two heads counted twice", 2 * hand, ac_runs[0])


def test_tolerance_edge():
    assert body_cap.agree("inside", 1.029, 1.0) == pytest.approx(1.029)
    with pytest.raises(BodyCapError, match="beyond 0.03"):
        body_cap.agree("just past", 1.031, 1.0)
    with pytest.raises(BodyCapError, match="beyond 0.03"):
        body_cap.agree("just past below", 0.969, 1.0)


# MAGIC BY HAND
def test_round_rules_figures():
    # 100 aF/um2 over 0.5 x 2.99 um = 149.5 aF, 50 aF/um along each 2.99 um edge = 149.5 aF
    area, edge, lone = body_cap.magic_figure(body_cap.read_rules(ROUND_RULES), WIDTH, LENGTH)
    assert (area, edge, lone) == pytest.approx((0.1495, 0.1495, 0.4485), rel=1e-9)


@needs_kit
def test_kit_rules_figures():
    # 87.433 x 1.495 = 130.71 aF, 44.537 x 2.99 = 133.17 aF per long edge
    area, edge, lone = body_cap.magic_figure(kit_rules(), WIDTH, LENGTH)
    assert (area, edge, lone) == pytest.approx((0.130712, 0.133166, 0.397044), rel=1e-5)


@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allpoly active 100\n",
     " defaultareacap     allpoly active 100\n defaultareacap     allpoly active 90\n", "holds 2 lines"),
    (" units microns\n", "", "units microns"),
    ("allpoly active 50\n", "allpoly active 5O\n", "not a positive number"),
])
def test_changed_rules_fail(tmp_path, old, new, message):
    with pytest.raises(BodyCapError, match=re.escape(message)):
        body_cap.read_rules(altered(ROUND_RULES, tmp_path / "changed.tech", old, new))


# MAGIC'S EXTRACTION
def test_floating_nodes_of_the_case():
    nodes = {node.name: node for node in body_cap.read_extraction(EXTRACTION)}
    assert list(nodes) == ["lone", "pair_one", "pair_two"]
    assert (nodes["lone"].to_substrate, nodes["lone"].to_bodies, nodes["lone"].to_nets) == \
        pytest.approx((0.397044, 0.0, 0.015), rel=1e-9)
    assert (nodes["pair_two"].to_substrate, nodes["pair_two"].to_bodies, nodes["pair_two"].to_nets) == \
        pytest.approx((0.3048, 0.12517, 0.021), rel=1e-9)


@needs_kit
def test_lone_body_by_hand_against_the_case():
    lone = body_cap.chosen_node(body_cap.read_extraction(EXTRACTION))
    hand = body_cap.magic_figure(kit_rules(), WIDTH, LENGTH)[2]
    assert body_cap.agree("lone body", hand, lone.to_substrate) == pytest.approx(1.0, abs=1e-5)


def test_shielded_body_against_lone_figure_fails():
    pair = body_cap.chosen_node(body_cap.read_extraction(EXTRACTION), "pair_one")
    with pytest.raises(BodyCapError, match="beyond"):
        body_cap.agree("body beside another", 0.397044, pair.to_substrate)


def test_garbled_capacitor_fails():
    with pytest.raises(BodyCapError, match="line 10"):
        body_cap.read_extraction(CASE_FOLDER / "garbled_capacitor.spice")


def test_capacitor_without_value_fails(tmp_path):
    changed = altered(EXTRACTION, tmp_path / "short.spice", "Cw1 A lone 1.5e-17", "Cw1 A lone")
    with pytest.raises(BodyCapError, match="not 'Cname a b farads'"):
        body_cap.read_extraction(changed)


def test_extraction_without_floating_node_fails(tmp_path):
    text = EXTRACTION.read_text().replace("Rfloat", "* Rfloat")
    (tmp_path / "tied.spice").write_text(text)
    with pytest.raises(BodyCapError, match="no floating node"):
        body_cap.read_extraction(tmp_path / "tied.spice")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BodyCapError, match="cannot read"):
        body_cap.read_extraction(tmp_path / "dtc_cell_32.spice")


def test_unknown_node_fails():
    with pytest.raises(BodyCapError, match="not a floating node"):
        body_cap.chosen_node(body_cap.read_extraction(EXTRACTION), "mid")


# DRAWN SEGMENT
def test_segment_of_the_case():
    assert body_cap.read_segment(DRAWN) == (0.5, 2.99)


def test_two_segment_sizes_fail(tmp_path):
    changed = altered(DRAWN, tmp_path / "mixed.drawn.json", '"RG1_3", "nets": ["B", "VSS", "VSS"], "w_um": 0.5',
                      '"RG1_3", "nets": ["B", "VSS", "VSS"], "w_um": 1.0')
    with pytest.raises(BodyCapError, match="2 sizes"):
        body_cap.read_segment(changed)


def test_garbled_segment_fails(tmp_path):
    changed = altered(DRAWN, tmp_path / "garbled.drawn.json", '"RG1_2", "nets": ["mid", "B", "VSS"], "w_um": 0.5',
                      '"RG1_2", "nets": ["mid", "B", "VSS"], "w_um": "half"')
    with pytest.raises(BodyCapError, match="not read"):
        body_cap.read_segment(changed)


# COMMAND LINE
@needs_kit
def test_command_line_prints_the_figures(tmp_path, capsys):
    kit = {"model": pdk.ngspice_models() / body_cap.MODEL_FILE, "rules": pdk.kit_root() / body_cap.MAGIC_EXTRACT}
    assert body_cap.main(arguments(tmp_path, **kit)) == 0
    printed = capsys.readouterr().out
    assert "| postsim=0 | 0.9625 | 4.3500 | 0.39075 | 0.39075 | 1.0000 |" in printed
    assert "| lone body, both long edges | 0.3970 |" in printed
    assert "| lone | 0.3970 | 0.0000 | 0.0150 | 0.4120 |" in printed
    assert "lone node over the lone-body hand figure: 1.0000 to VSS" in printed


@needs_kit
def test_command_line_fails_past_the_tolerance(tmp_path, capsys):
    # On 0.5 x 2.99 um the round model gives 2 x (100 x 0.9975 + 20 x 4.49) = 379.10 aF with postsim=0, 3.0%
    # under the kit's 390.75 and just inside, and 28.15 aF with postsim=1, 6.6% under the kit's 30.16.
    assert body_cap.main(arguments(tmp_path, model=ROUND_MODEL)) == 1
    failures = capsys.readouterr().err
    assert "postsim=1: hand" in failures and "postsim=0" not in failures


@pytest.mark.parametrize("key, name", [("extraction", "garbled_capacitor.spice"), ("extraction", "absent.spice"),
                                       ("model", "no_constants.lib"), ("drawn", "absent.drawn.json"),
                                       ("rules", "absent.tech")])
def test_command_line_fails_on_a_bad_input(tmp_path, capsys, key, name):
    assert body_cap.main(arguments(tmp_path, **{key: CASE_FOLDER / name})) == 2
    assert capsys.readouterr().err.startswith("body_cap: ")


# MAGIC'S EXTRACTION OF THE UNIT CELL
# A body at the end of a row has one long edge beside another body and one open, and a body inside a row
# two beside others. Both classes must give the rules' area and open edge, and one and the same figure for
# an edge beside a body, or the hand reading of Magic's 0.305 fF is wrong.
@needs_kit
def test_unit_cell_bodies_fit_the_rules(magic_extracted):
    area, edge, lone = body_cap.magic_figure(kit_rules(), WIDTH, LENGTH)
    to_substrate = sorted(round(node.to_substrate, 4) for node in body_cap.read_extraction(magic_extracted))
    assert len(to_substrate) == 170
    end = max(value for value in to_substrate if value < lone)
    inner = min(to_substrate)
    assert end == pytest.approx(0.3048, abs=2e-4) and inner == pytest.approx(0.2126, abs=2e-4)
    beside_from_end = end - area - edge
    beside_from_inner = (inner - area) / 2
    assert beside_from_end == pytest.approx(beside_from_inner, rel=0.02)
    assert 0 < beside_from_end < edge
