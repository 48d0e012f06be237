import re

import pytest

# Bench parameter against the field of the description's [bias] table that it must equal
LEVELS = {"vdd": "vddh", "vddl": "vddl", "g_off": "g_off", "sd_off": "sd_off"}
DECKS = ["cell_cv.sp", "cell_settle.sp", "switch_device.sp", "twotone.sp"]
INCLUDED = ["stress_cell.sp"]     # takes its levels from the build's bias include


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line[len(".param"):]):
                if name in found:
                    raise ValueError("parameter %s given twice" % name)
                found[name] = value
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_deck_levels_follow_the_description(root, design, deck):
    found = parameters((root / "benches" / deck).read_text())
    levels = {name: value for name, value in found.items() if name in LEVELS}
    assert levels, "%s sets none of the bias levels" % deck
    for name, value in levels.items():
        assert float(value) == pytest.approx(design["bias"][LEVELS[name]]), "%s: %s" % (deck, name)


def test_a_level_off_the_description_is_found(design):
    found = parameters(".param g_off=1.2 sd_off=2.5\n")
    assert float(found["sd_off"]) != pytest.approx(design["bias"]["sd_off"])


def test_a_level_given_twice_fails():
    with pytest.raises(ValueError):
        parameters(".param sd_off=2.4\n.param sd_off=2.2\n")


# BIAS INCLUDE
def test_bias_include_follows_the_description(design, built):
    found = parameters((built / "netlist" / "bias.spice").read_text())
    assert sorted(found) == ["g_off", "g_on", "sd_off", "sd_on"]
    for name, value in found.items():
        assert float(value) == pytest.approx(design["bias"][name]), name


def test_bias_include_of_another_description(root, tmp_path):
    from yancap.__main__ import write_bias
    path = tmp_path / "bias.spice"
    write_bias({"design": {"name": "probe"}, "bias": {"g_on": 3.3, "g_off": 0.6, "sd_on": 0.0, "sd_off": 1.8}}, path)
    assert parameters(path.read_text()) == {"g_on": "3.3", "g_off": "0.6", "sd_on": "0", "sd_off": "1.8"}


@pytest.mark.parametrize("deck", INCLUDED)
def test_deck_takes_its_levels_from_the_include(root, deck):
    text = (root / "benches" / deck).read_text()
    assert [name for name in parameters(text) if name in LEVELS] == []
    assert "{g_off}" in text and "{sd_off}" in text
