import re

import pytest

from conftest import CASES
from yancap.analysis import bank_cost
from yancap.analysis.bank_cost import BankCostError

CASE_FOLDER = CASES / "bank_cost"
HEADER = (CASE_FOLDER / "header.spice").read_text().rstrip("\n")
WELLS = (CASE_FOLDER / "wells.spice").read_text().rstrip("\n")
LOG = (CASE_FOLDER / "timing.log").read_text()


# GROWTH
def test_exponent_of_exact_power_law():
    copies = [1, 2, 4, 8, 12, 16]
    exponent, prefactor = bank_cost.growth(copies, [0.3 * count ** 1.4 for count in copies])
    assert exponent == pytest.approx(1.4)
    assert prefactor == pytest.approx(0.3)
    steps = bank_cost.step_exponents(copies, [0.3 * count ** 1.4 for count in copies])
    assert [pair[:2] for pair in steps] == [(1, 2), (2, 4), (4, 8), (8, 12), (12, 16)]
    assert [pair[2] for pair in steps] == pytest.approx([1.4] * 5)


def test_exponent_of_two_points():
    assert bank_cost.growth([2, 8], [1.0, 4.0])[0] == pytest.approx(1.0)
    assert bank_cost.step_exponents([8, 2], [4.0, 1.0]) == [(2, 8, pytest.approx(1.0))]


@pytest.mark.parametrize("copies, times, message", [
    ([4], [1.0], "at least two points"),
    ([], [], "at least two points"),
    ([1, 2], [1.0, 0.0], "not a positive number"),
    ([1, 2], [1.0, -2.0], "not a positive number"),
    ([0, 2], [1.0, 2.0], "not a positive number"),
    ([-1, 2], [1.0, 2.0], "not a positive number"),
    ([1, 2], [1.0, float("nan")], "not a positive number"),
    ([1, 2, 4], [1.0, 2.0], "3 copy counts for 2 times"),
    ([4, 4], [1.0, 2.0], "two different copy counts"),
])
def test_growth_refusals(copies, times, message):
    with pytest.raises(BankCostError, match=message):
        bank_cost.growth(copies, times)
    with pytest.raises(BankCostError, match=message):
        bank_cost.step_exponents(copies, times)


# DECK
def test_deck_holds_unique_copies_and_their_sources():
    states = [frozenset(), frozenset([2]), frozenset([1, 3])]
    text = bank_cost.deck(3, HEADER, states, WELLS)
    lines = text.splitlines()
    copies = [line.split()[0] for line in lines if re.match(r"^xdut\d+ ", line)]
    wells = [line.split()[0] for line in lines if re.match(r"^XW\d+_\d+ ", line)]
    assert copies == ["xdut1", "xdut2", "xdut3"]
    assert len(set(wells)) == len(wells) == 6
    assert "XW2_1 xdut2.body1 xdut2.ring1 0 xdut2.body1__label2xt3 test_well" in lines
    assert not any("xdut." in line for line in lines if not line.startswith("*"))
    assert text.count(".subckt test_well") == 1
    assert bank_cost.source_count(text) == 2 * 3 + 3
    assert ".nodeset v(xdut3.body1)=0 v(xdut3.body2)=0" in lines
    assert "alter vg2 dc = $&level_g_on" in lines
    assert "alter vsd3 dc = $&level_sd_on" in lines
    assert text.count("\nop\n") == 3 and text.count("\nac lin 1 2e+09 2e+09\n") == 3


def test_deck_without_nodesets_or_noopiter():
    text = bank_cost.deck(2, HEADER, bank_cost.cv_states(2), WELLS, nodesets=False, noopiter=False)
    assert ".nodeset" not in text and "noopiter" not in text


def test_deck_refuses_a_copy_out_of_range():
    with pytest.raises(BankCostError, match="copy 3 of 2"):
        bank_cost.deck(2, HEADER, [frozenset([3])], WELLS)


def test_step_states_follow_the_plan():
    states = bank_cost.step_states(16)
    assert len(states) == 1 + 12 + 32
    assert states[0] == frozenset() and states[1:13] == [frozenset([copy]) for copy in range(1, 13)]
    assert states == bank_cost.step_states(16)
    assert len(bank_cost.step_states(4)) == 1 + 4 + 32


def test_mismatch_header_swaps_the_sections():
    lines = bank_cost.mismatch_header(HEADER).splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_tt" in lines


# SUPERPOSITION
def test_superposition_sum_by_hand():
    off = complex(1.0, 2.0)
    singles = {1: complex(1.5, 3.0), 2: complex(1.2, 2.5)}
    assert bank_cost.superposed(off, singles, [1, 2]) == pytest.approx(complex(1.7, 3.5))
    assert bank_cost.superposed(off, singles, []) == off
    on = complex(1.7, 3.5)
    lsb = (bank_cost.capacitance(on) - bank_cost.capacitance(off)) / 255
    shifted = on + complex(0.0, 2 * lsb * 2 * 3.141592653589793 * 2e9)
    for codes in ([([1], singles[1]), ([1, 2], shifted)], [([1, 2], shifted), ([1], singles[1])]):
        errors = bank_cost.superposition_errors(off, on, singles, codes)
        assert errors["c_error_lsb"] == pytest.approx(2.0)


def test_superposition_of_a_run_off_its_operating_point_is_not_tabled():
    figures = {"lsb_ff": 5.0, "c_error_lsb": 1e-8, "q_error_relative": 1e-10}
    passed = {"superposition_tt_n12": {"superposition": figures, "wells_check": "passed"}}
    failed = {"superposition_tt_n12": {"superposition": figures, "wells_check": "wells check failed: body -9 V"}}
    assert "worst C error 1e-08 LSB" in bank_cost.table(passed)
    text = bank_cost.table(failed)
    assert "Superposition" not in text and "superposition_tt_n12: wells check failed" in text


# READING
def test_marks_and_intervals():
    marks = bank_cost.read_marks(LOG)
    assert bank_cost.interval(marks, "s0_start", "s0_op") == pytest.approx(
        {"elapsed": 0.154, "analysis": 0.157, "iterations": 38})


@pytest.mark.parametrize("old, new, message", [
    ("= 0.854", "= 0.8x4", "not a number"),
    ("Total iterations = 38\n", "", "gives no iterations"),
    ("mark s0_op", "mark s0_start", "given twice"),
    ("mark s0_op", "mark: s0_op", "garbled mark line"),
])
def test_garbled_timing_fails(old, new, message):
    with pytest.raises(BankCostError, match=message):
        bank_cost.read_marks(LOG.replace(old, new))
