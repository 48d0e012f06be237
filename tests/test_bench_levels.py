import re

import pytest

# Bench parameter against the field of the description's [bias] table that it must equal
LEVELS = {"vdd": "vddh", "vddl": "vddl", "g_off": "g_off", "sd_off": "sd_off"}
DECKS = ["cell_cv.sp", "cell_settle.sp", "stress_cell.sp", "switch_device.sp", "twotone.sp"]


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
