import re

import pytest

from yancap import bodies

CASES = "bodies"


def case(cases, name):
    return cases / CASES / name


# HAND-MADE EXTRACTION
def test_every_resistor_gets_the_body_model(cases, tmp_path):
    source = case(cases, "small.spice")
    count = bodies.write(source, tmp_path / "cell_a.spice")
    assert count == 2
    before = source.read_text().splitlines()
    after = (tmp_path / "cell_a.spice").read_text().splitlines()
    assert after[1].startswith("* resistor bodies restored by yancap")
    del after[1]
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(old, old.replace("postsim=1", "postsim=0")) for old in before if "postsim=1" in old]
    assert "pre_layout=0" in after[4] and "Rfloat0 net_float 0 1e15" in after


def test_a_switch_already_off_stays_off():
    text, count = bodies.with_bodies("* x\nX0 a b VSS rhigh l=1u w=0.5u b=0 postsim=0\n")
    assert count == 1 and "postsim=0" in text and "postsim=1" not in text


@pytest.mark.parametrize("name, message", [
    ("no_switch.spice", "0 postsim switches"),
    ("two_switches.spice", "2 postsim switches"),
    ("garbled_switch.spice", "neither 0 nor 1"),
    ("missing_node.spice", "not 'X a b bulk MODEL params'"),
    ("continued.spice", "continuation of a resistor line"),
    ("no_resistor.spice", "holds no kit resistor"),
])
def test_a_netlist_that_cannot_be_read_fails(cases, tmp_path, name, message):
    with pytest.raises(bodies.BodiesError, match=re.escape(message)):
        bodies.write(case(cases, name), tmp_path / name)
    assert not (tmp_path / name).exists()


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(bodies.BodiesError, match="cannot read"):
        bodies.write(tmp_path / "none.spice", tmp_path / "out.spice")


def test_the_command_refuses_a_missing_extraction(tmp_path):
    from yancap.__main__ import main
    assert main(["bodies", "dtc_cell_32", "--out", str(tmp_path)]) == 2


# SAVED EXTRACTION OF THE UNIT CELL
def test_the_unit_cell_copy_differs_only_in_its_switches(magic_extracted, extracted):
    before = magic_extracted.read_text().splitlines()
    after = extracted.read_text().splitlines()
    assert after.pop(1).startswith("* resistor bodies restored by yancap: postsim=0 on 170 kit resistors")
    assert len(after) == len(before)
    switched = 0
    for old, new in zip(before, after):
        if old != new:
            assert " rhigh " in old and old.endswith("postsim=1") and new == old[:-1] + "0"
            switched += 1
    assert switched == 170
    assert sum(line.startswith("Rfloat") for line in after) == 170


# NETLIST A BENCH SIMULATED
def test_a_restored_netlist_passes_the_check(cases, tmp_path):
    bodies.write(case(cases, "small.spice"), tmp_path / "cells.spice")
    assert bodies.check_restored(tmp_path / "cells.spice") == 2


@pytest.mark.parametrize("name, message", [
    ("small.spice", "2 of 2 kit resistors have postsim=1"),
    ("no_resistor.spice", "holds no kit resistor"),
    ("garbled_switch.spice", "neither 0 nor 1"),
    ("none.spice", "cannot read the simulated netlist"),
])
def test_a_netlist_without_every_body_fails_the_check(cases, name, message):
    with pytest.raises(bodies.BodiesError, match=re.escape(message)):
        bodies.check_restored(case(cases, name))
