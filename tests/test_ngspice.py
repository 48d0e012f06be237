import pytest

from yancap import registry
from yancap.analysis import ngspice
from yancap.analysis.ngspice import SimulationError

DECK = "{cell} capacitance\nxdut A B G SD 0 VDDH {cell}\n.end\n"


# CELL OF A DECK
def test_cell_is_the_last_subcircuit(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt part P Q\n.ends part\n\n.SUBCKT whole A B\nXP A B part\n.ends whole\n")
    assert ngspice.top_cell(netlist) == "whole"
    assert ngspice.with_cell(DECK, netlist) == "whole capacitance\nxdut A B G SD 0 VDDH whole\n.end\n"


def test_deck_without_a_cell_is_left_as_it_is(tmp_path):
    deck = "kit devices alone\nXM1 d g s b sg13_hv_nmos\n.end\n"
    assert ngspice.with_cell(deck, None) == deck


def test_deck_with_a_cell_and_no_netlist_fails():
    with pytest.raises(SimulationError, match="no netlist"):
        ngspice.with_cell(DECK, None)


def test_netlist_without_a_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\nR1 a b 1k\n")
    with pytest.raises(SimulationError, match="holds no subcircuit"):
        ngspice.with_cell(DECK, netlist)


# INPUTS FROM THE REGISTRY
def test_chosen_inputs_fill_in_what_is_not_given(built, tmp_path):
    netlist, wells = tmp_path / "given.spice", tmp_path / "given.wells.spice"
    assert registry.chosen_inputs(netlist, wells, "unit", built) == (netlist, wells)
    assert registry.chosen_inputs(None, wells, "unit", built) == (built / "netlist" / "dtc_cell_32.spice", wells)
    assert registry.chosen_inputs(netlist, None, "switch", built) == (netlist,
                                                                      built / "pex" / "dtc_switch.wells.spice")


def test_chosen_inputs_without_a_registry_fail(tmp_path):
    with pytest.raises(registry.RegistryError, match="no cell registry"):
        registry.chosen_inputs(None, None, "unit", tmp_path)
