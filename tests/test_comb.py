import copy
import dataclasses

import pytest

from conftest import CASES, ROOT, altered
from yancap import description
from yancap.analysis import comb
from yancap.analysis.comb import Body, CombError, Sheets, Side

CASE_FOLDER = CASES / "comb"
FIXTURE = ROOT / "tests" / "fixtures" / "comb" / "dtc_cell_32.spice"
SHEETS = Sheets(metal1=0.110, metal2=0.088, contact=17.0, via1=9.0, pwell=3000.0)
DRAIN = Side(net="n0", strips=5, finger_width=19.23, metal1_width=0.23, metal2_width=0.29, strap=19.23, riser=0.9,
             contacts=56, vias=47, pitch=1.66, bar_width=2.0, lead=6.18)
HALF = Side(net="n0", strips=5, finger_width=19.23, metal1_width=0.23, metal2_width=0.7, strap=9.465, riser=0.9,
            contacts=56, vias=23, pitch=1.66, bar_width=2.0, lead=4.83)
PER_UM = 3000.0 / 21.03    # p-well Ohm per um along the current, 21.03 um across


def case(name):
    return description.load(CASE_FOLDER / name)


def with_switch(design, **values):
    changed = copy.deepcopy(design)
    changed["switch"].update(values)
    return changed


# NODAL SOLVER
def test_series():
    assert comb.resistance([("a", "b", 1.0), ("b", "c", 2.0)], "a", {"c"}) == pytest.approx(3.0, rel=1e-12)


def test_parallel():
    assert comb.resistance([("a", "b", 1.0), ("a", "b", 2.0)], "a", {"b"}) == pytest.approx(2.0 / 3.0, rel=1e-12)


def test_ladder():
    # three sections of 1 Ohm in series and 1 Ohm to ground: 1 + 1 || (1 + 1 || 2) = 13/8
    resistors = [("in", "n1", 1.0), ("n1", "gnd", 1.0), ("n1", "n2", 1.0), ("n2", "gnd", 1.0),
                 ("n2", "n3", 1.0), ("n3", "gnd", 1.0)]
    assert comb.resistance(resistors, "in", {"gnd"}) == pytest.approx(13.0 / 8.0, rel=1e-12)


def test_tied_sinks():
    resistors = [("a", "b", 2.0), ("a", "c", 2.0), ("d", "e", 5.0)]
    assert comb.resistance(resistors, "a", {"b", "c"}) == pytest.approx(1.0, rel=1e-12)


def test_injected_currents():
    # 1 A into each of a and b: 2 A cross the first ohm, 1 A the second
    voltages = comb.node_voltages([("g", "a", 1.0), ("a", "b", 1.0)], {"a": 1.0, "b": 1.0}, {"g"})
    assert voltages["a"] == pytest.approx(2.0, rel=1e-12)
    assert voltages["b"] == pytest.approx(3.0, rel=1e-12)


def test_source_without_path_fails():
    with pytest.raises(CombError, match="no resistive path"):
        comb.resistance([("a", "b", 1.0), ("c", "d", 1.0)], "a", {"d"})


def test_source_among_sinks_fails():
    with pytest.raises(CombError, match="no wire resistance"):
        comb.resistance([("a", "b", 1.0)], "a", {"a", "b"})


def test_zero_resistor_fails():
    with pytest.raises(CombError, match="0 Ohm"):
        comb.resistance([("a", "b", 0.0)], "a", {"b"})


# HAND FIGURES
def test_strip_figure():
    # contacts 17/56 = 0.30357; Metal1 0.47826 and Metal2 0.30345 Ohm/um in parallel over 19.23 um, a third:
    # 1.19004; hand-over, g = 47/(9 x 19.23) = 0.27157 S/um, k = 0.46074/um:
    # 0.30345^2 x (19.23 coth(8.8601) - 1/0.46074) / (0.46074 x 19.23 x 0.78171) = 0.22681; vias 9/47 = 0.19149;
    # riser 0.088 x 0.9/0.29 = 0.27310; sum 2.18501 Ohm
    assert comb.strip_ohms(DRAIN, SHEETS) == pytest.approx(2.18501, rel=1e-4)


def test_strip_figure_of_magic_picture():
    # each Metal1 half 0.110 x 9.615/0.23 = 4.59848 Ohm fed by 28 contacts, 17/28 = 0.60714 Ohm:
    # sqrt(4.59848 x 0.60714) coth(sqrt(4.59848/0.60714)) = 1.68456; two halves 0.84228; vias 0.19149;
    # Metal2 from mid-finger 0.088 x (9.615 + 0.9)/0.29 = 3.19076; sum 4.22453 Ohm
    assert comb.magic_strip_ohms(DRAIN, SHEETS) == pytest.approx(4.22453, rel=1e-4)


def test_side_figure():
    # bar to the nearest strip 0.088 x 6.18/2 = 0.27192; segment 0.088 x 1.66/2 = 0.07304 times
    # (1 + 4 + 9 + 16)/25 = 1.2 gives 0.08765; five strips 2.18501/5 = 0.43700; sum 0.79657 Ohm
    assert comb.side_ohms(DRAIN, SHEETS, comb.strip_ohms(DRAIN, SHEETS)) == pytest.approx(0.79657, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_body_figure(order):
    # 3000 Ohm/sq x 2.505 um / 21.28 um = 353.15 Ohm, 3000 x 9.975/21.28 = 1406.25 Ohm
    body = Body(net="body1", paths=[(2.505 + 0.83 * k,) for k in range(10)][::order], width=21.28)
    nearest, farthest = comb.body_ohms(body, SHEETS)
    assert nearest == pytest.approx(353.15, rel=1e-4)
    assert farthest == pytest.approx(1406.25, rel=1e-4)


TWO_TAPS = [(1.155 + 0.83 * k, 1.125 + 0.83 * (9 - k)) for k in range(10)]


@pytest.mark.parametrize("paths", [TWO_TAPS, TWO_TAPS[::-1], [path[::-1] for path in TWO_TAPS]])
def test_body_figure_of_two_taps(paths):
    # fingers tied: 1.155 um from the left tap || 1.125 um from the right, 0.56991 um, 81.298 Ohm;
    # fifth finger alone 4.475 || 5.275 = 2.42111 um, 345.40 Ohm (the sixth 5.305 || 4.445 = 2.41852 um)
    nearest, farthest = comb.body_ohms(Body(net="body1", paths=paths, width=21.03), SHEETS)
    assert nearest == pytest.approx(PER_UM * 0.56991, rel=1e-4)
    assert farthest == pytest.approx(PER_UM * 2.42111, rel=1e-4)


@pytest.mark.parametrize("paths", [[], [(1.0,), (1.0, 2.0)], [(1.0,), (0.0,)]])
def test_body_figure_of_garbled_paths_fails(paths):
    with pytest.raises(CombError):
        comb.body_ohms(Body(net="body1", paths=paths, width=21.03), SHEETS)


def strip_network(side, sheets, sections=400):
    """The strip as a fine two-line network: Metal1 fed evenly along the finger, Metal2 and its vias spread over
    the strap part, Metal2 out to the bar. Nodes count from the bar end."""
    far = side.finger_width - side.strap
    positions = [side.strap * k / sections for k in range(sections + 1)]
    positions += [side.strap + far * k / sections for k in range(1, sections + 1)] if far > 0 else []
    per_via = sheets.via1 * side.strap / side.vias       # Ohm um
    resistors, currents = [], {}
    for k in range(len(positions) - 1):
        step = positions[k + 1] - positions[k]
        resistors.append(("m1_%d" % k, "m1_%d" % (k + 1), sheets.metal1 * step / side.metal1_width))
        if k < sections:
            resistors.append(("m2_%d" % k, "m2_%d" % (k + 1), sheets.metal2 * step / side.metal2_width))
    for k in range(len(positions)):
        before = positions[k] - positions[k - 1] if k > 0 else 0.0
        after = positions[k + 1] - positions[k] if k + 1 < len(positions) else 0.0
        currents["m1_%d" % k] = (before + after) / 2 / side.finger_width
        if k <= sections:
            strapped = (before if k > 0 else 0.0) / 2 + (after if k < sections else 0.0) / 2
            resistors.append(("m1_%d" % k, "m2_%d" % k, per_via / strapped))
    resistors.append(("m2_0", "bar", sheets.metal2 * side.riser / side.metal2_width))
    return resistors, currents


def network_ohms(side, sheets):
    resistors, currents = strip_network(side, sheets)
    voltages = comb.node_voltages(resistors, currents, {"bar"})
    return sum(voltages[node] * amps for node, amps in currents.items()) + sheets.contact / side.contacts


def test_strip_figure_against_network():
    assert comb.strip_ohms(DRAIN, SHEETS) == pytest.approx(network_ohms(DRAIN, SHEETS), rel=0.01)


def test_partial_strap_figure():
    # r1 0.110/0.23 = 0.47826, r2 0.088/0.7 = 0.12571 Ohm/um, g 23/(9 x 9.465) = 0.27000 S/um, k 0.40382/um,
    # ka 3.8222 over the strap part a = 9.465 um, b = 9.765 um of Metal1 alone.
    # own: third 0.31407, hand-over 0.04791, vias 0.39130 = 0.75328
    # transfer: r1 r2/s a/2 0.47111 + r1/(g s a) 0.30986 + r2 (r1 + r2 cosh ka)/(s k sinh ka) 0.07565 = 0.85662
    # entry: r1 r2/s a 0.94222 + ((r1^2 + r2^2) cosh ka + 2 r1 r2)/(s k sinh ka) 1.02516 = 1.96738
    # contacts 0.30357 + 0.49220^2 x 0.75328 + 2 x 0.49220 x 0.50780 x 0.85662
    # + 0.50780^2 x (1.96738 + r1 b/3 1.55674) + riser 0.11314 = 1.93614 Ohm
    assert comb.strip_ohms(HALF, SHEETS) == pytest.approx(1.93614, rel=1e-4)


@pytest.mark.parametrize("strap, vias", [(9.465, 23), (4.705, 11), (18.89, 46), (1.0, 2)])
def test_partial_strap_figure_against_network(strap, vias):
    side = dataclasses.replace(HALF, strap=strap, vias=vias)
    assert comb.strip_ohms(side, SHEETS) == pytest.approx(network_ohms(side, SHEETS), rel=0.01)


def test_partial_strap_figure_of_magic_picture():
    # via node 4.7325 um from the finger end: Metal1 arm of 4.7325 um 2.26337 Ohm over 13.78 contacts,
    # 1.23353 Ohm, R0 coth 1.90933; arm of 14.4975 um 6.93359 Ohm over 42.22 contacts, 0.40267 Ohm, 1.67174;
    # in parallel 0.89133; vias 9/23 0.39130; Metal2 0.088 x (4.7325 + 0.9)/0.7 = 0.70809; sum 1.99072 Ohm
    assert comb.magic_strip_ohms(HALF, SHEETS) == pytest.approx(1.99072, rel=1e-4)


@pytest.mark.parametrize("side", [DRAIN, HALF])
def test_strip_figure_of_magic_picture_against_network(side):
    sections = 200
    centre = side.strap / 2
    positions = ([centre * k / sections for k in range(sections + 1)]
                 + [centre + (side.finger_width - centre) * k / sections for k in range(1, sections + 1)])
    per_contact = SHEETS.contact * side.finger_width / side.contacts     # Ohm um
    resistors = []
    for k in range(len(positions)):
        before = positions[k] - positions[k - 1] if k > 0 else 0.0
        after = positions[k + 1] - positions[k] if k + 1 < len(positions) else 0.0
        resistors.append(("terminal", "m1_%d" % k, per_contact * 2 / (before + after)))
        if after:
            resistors.append(("m1_%d" % k, "m1_%d" % (k + 1), SHEETS.metal1 * after / side.metal1_width))
    resistors.append(("m1_%d" % sections, "m2", SHEETS.via1 / side.vias))
    resistors.append(("m2", "bar", SHEETS.metal2 * (centre + side.riser) / side.metal2_width))
    network = comb.resistance(resistors, "terminal", {"bar"})
    assert comb.magic_strip_ohms(side, SHEETS) == pytest.approx(network, rel=0.01)


# COMPARISON
@pytest.mark.parametrize("extracted, hand, inside", [
    (1.5 * 0.99, 1.0, True), (1.5 * 1.01, 1.0, False),
    (1.0, 1.5 * 0.99, True), (1.0, 1.5 * 1.01, False),
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False)])
def test_limit_both_ways(extracted, hand, inside):
    assert comb.within(extracted, hand) is inside


@pytest.mark.parametrize("extracted, hand", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0)])
def test_ratio_of_no_resistance_fails(extracted, hand):
    with pytest.raises(CombError, match="not a positive resistance"):
        comb.ratio(extracted, hand)


@pytest.mark.parametrize("rows, beyond", [
    ([("a", "n0", 1.6, 1.0, None), ("b", "n1", 1.0, 1.0, None)], ["a"]),
    ([("a", "n0", 1.0, 1.0, None), ("b", "n1", 1.0, 1.6, 1.0)], ["b"])])
def test_report_names_the_figure_beyond(rows, beyond):
    lines, found = comb.report(rows, 1)
    assert found == beyond
    assert sum("BEYOND" in line for line in lines) == 1


# EXTRACTED NETLIST
def test_drain_comb_of_fixture():
    # Magic's network for n0 in the run behind the fixture: 0.2385 + 0.0211 + 0.0123 Ohm of bar to the first strip,
    # 0.073 Ohm between strips times 1.2, five strips of 4.241 Ohm in parallel 0.8482 Ohm; 1.2077 Ohm, a little
    # high because Metal3 to Metal5 over the bar are left out
    netlist = comb.read_extracted(FIXTURE)
    assert comb.comb_extracted(netlist, "g1", "n0") == pytest.approx(1.2077, rel=0.03)


def test_body_path_of_fixture():
    # label 1.0523 Ohm || (178.991 + 128.635) Ohm, then 378.524 Ohm to the first finger and 117.011 Ohm a finger on
    netlist = comb.read_extracted(FIXTURE)
    tied, farthest = comb.body_extracted(netlist, "g1", "body1")
    assert tied == pytest.approx(379.573, rel=1e-4)
    assert farthest == pytest.approx(379.573 + 9 * 117.011, rel=1e-4)


def test_body_path_of_two_taps():
    # this extraction is 0.60 and 0.57 of hand figures that feed each finger from its nearer tap alone (160.5 and
    # 638.4 Ohm), and 1.19 and 1.05 of those with the two taps in parallel
    netlist = comb.read_extracted(CASE_FOLDER / "two_taps_body.spice")
    tied, farthest = comb.body_extracted(netlist, "g1", "body1")
    _, _, body = comb.drawn(case("two_taps.toml"), 1)
    nearest_hand, farthest_hand = comb.body_ohms(body, SHEETS)
    assert comb.within(tied, nearest_hand, 1.25) and comb.within(farthest, farthest_hand, 1.25)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CombError, match="cannot read"):
        comb.read_extracted(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 B B__label26xt0 0.0272", "Rw0 B B__label26xt0 0.02x72", "no number"),
    ("Rw0 B B__label26xt0 0.0272", "Rw0 B B__label26xt0", "not 'R a b value'"),
    ("Rw0 B B__label26xt0 0.0272", "Rw0 B B__label26xt0 -0.0272", "not positive"),
    ("Rw0 B B__label26xt0 0.0272", "Q0 B B__label26xt0 VSS npn", "unparsed line"),
    (".ends dtc_cell_32", "", "no complete .subckt"),
    (".subckt dtc_cell_32", ".subckt dtc_switch", "other than dtc_cell_32")])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = altered(FIXTURE, tmp_path / "garbled.spice", old, new)
    with pytest.raises(CombError, match=message):
        comb.read_extracted(path, "dtc_cell_32")


def test_second_subcircuit_fails(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(FIXTURE.read_text() + FIXTURE.read_text().replace("dtc_cell_32", "dtc_cell_16"))
    with pytest.raises(CombError, match="a second subcircuit"):
        comb.read_extracted(path)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(CombError, match="no complete .subckt"):
        comb.read_extracted(path)


@pytest.mark.parametrize("gate, net, message", [("g1", "n7", "no finger"), ("g9", "n0", "no sg13_hv_nmos")])
def test_missing_net_fails(gate, net, message):
    netlist = comb.read_extracted(FIXTURE)
    with pytest.raises(CombError, match=message):
        comb.comb_extracted(netlist, gate, net)


def test_extraction_without_wire_resistance_fails():
    netlist = comb.read_extracted(CASE_FOLDER / "c_only.spice")
    with pytest.raises(CombError, match="no wire resistance"):
        comb.comb_extracted(netlist, "g1", "n0")


# KIT
def test_kit_sheets_of_default_style():
    sheets = comb.kit_sheets(CASE_FOLDER / "itf.txt", CASE_FOLDER / "extract.tech")
    assert (sheets.metal1, sheets.metal2, sheets.contact, sheets.via1) == (0.110, 0.088, 17.0, 9.0)
    assert sheets.pwell == pytest.approx(3000.0, rel=1e-12)


@pytest.mark.parametrize("itf, magic, message", [
    ("itf_no_metal2_sheet.txt", "extract.tech", "no RPSQ for CONDUCTOR Metal2"),
    ("itf.txt", "extract_no_pwell.tech", "no p-well resistance"),
    ("none.txt", "extract.tech", "cannot read")])
def test_kit_entry_missing_fails(itf, magic, message):
    with pytest.raises(CombError, match=message):
        comb.kit_sheets(CASE_FOLDER / itf, CASE_FOLDER / magic)


def test_kit_agrees_with_process_spec():
    # process spec: RSMET1 110 and RSMET2 88 mOhm/sq, RCM1NSD 17 and RVIA1 9 Ohm per cut (table 2.14);
    # layout rules nmosi note 4: 3 kOhm/sq
    sheets = comb.kit_sheets()
    assert (sheets.metal1, sheets.metal2, sheets.contact, sheets.via1, sheets.pwell) == \
        pytest.approx((0.110, 0.088, 17.0, 9.0, 3000.0), rel=1e-9)


# DRAWN GEOMETRY
def test_drawn_geometry_of_full_strap():
    # M1 sits at x 1.60 of well 1; its drain strips (odd, centres 2.58 to 9.22) rise to the top bar, whose label
    # is at -1.05 - 2.40/2 = -2.25, and its source strips (even, 1.75 to 10.05) fall to the bottom bar, labelled
    # at 15.35 - 2.25 = 13.10. Metal1 0.16 + 2 x 0.035, Metal2 0.29, riser 0.90 (BAR_GAP). The drain straps
    # cover the whole finger, the source straps stop 0.24 um below the gate pad's Metal2, which starts 0.20 um
    # above the diffusion, so they cover 19.23 + 0.20 - 0.24 = 19.19 um.
    drain, source, body = comb.drawn(case("full_strap.toml"), 1)
    assert (drain.net, drain.strips, source.net, source.strips) == ("n0", 5, "n1", 6)
    for side, strap in ((drain, 19.23), (source, 19.19)):
        assert (side.contacts, side.vias) == (56, 47)
        assert (side.metal1_width, side.metal2_width, side.riser) == pytest.approx((0.23, 0.29, 0.90), abs=1e-6)
        assert (side.pitch, side.bar_width, side.finger_width, side.strap) == \
            pytest.approx((1.66, 2.0, 19.23, strap), abs=1e-6)
    assert drain.lead == pytest.approx(2.58 + 2.25, abs=1e-6)
    assert source.lead == pytest.approx(13.10 - 10.05, abs=1e-6)
    # tap edge 1.01; first channel centre 1.60 + 0.34 + 0.225 = 2.165; p-well 0.85 + 19.23 + 0.95 = 21.03 tall
    assert body.net == "body1"
    assert {len(path) for path in body.paths} == {1}
    assert [path[0] for path in body.paths] == pytest.approx([1.155 + 0.83 * k for k in range(10)], abs=1e-6)
    assert body.width == pytest.approx(21.03, abs=1e-6)


def test_drawn_geometry_of_half_strap(design):
    # top strap from 0.85 + 9.615 + 0.15 = 10.615 to the bar, bottom strap from the bar to 10.315, so both cover
    # 9.465 um of the finger from their bar end; 23 Via1 on a 0.41 um pitch in 9.465 - 2 x 0.06 um
    for device in (1, 2):
        for side in comb.drawn(design, device)[:2]:
            assert (side.contacts, side.vias) == (56, 23)
            assert (side.metal2_width, side.strap, side.riser) == pytest.approx((0.7, 9.465, 0.90), abs=1e-6)
            assert comb.strip_ohms(side, SHEETS) == pytest.approx(1.93614, rel=1e-4)


def test_drawn_geometry_of_two_taps():
    # right tap at 1.60 + 8.60 + 0.56 = 10.76; last channel centre 1.60 + 8.60 - 0.565 = 9.635, so the first
    # finger is nearer the left tap (1.155 against 8.595 um) and the last nearer the right (8.625 against 1.125)
    _, _, body = comb.drawn(case("two_taps.toml"), 1)
    assert body.paths[0] == pytest.approx((1.155, 8.595), abs=1e-6)
    assert body.paths[-1] == pytest.approx((8.625, 1.125), abs=1e-6)
    assert body.width == pytest.approx(21.03, abs=1e-6)


@pytest.mark.parametrize("share, allowed", [(0.25 * 0.99, False), (0.25 * 1.01, True), (0.99, True),
                                             (1.01, False)])
def test_drawn_strap_share_limits(share, allowed):
    design = with_switch(case("full_strap.toml"), strap_share=share)
    if not allowed:
        with pytest.raises(CombError, match="outside 0.25 to 1"):
            comb.drawn(design, 1)
        return
    drain, _, _ = comb.drawn(design, 1)
    assert drain.strap == pytest.approx(19.23 * share - 0.15, abs=0.006)


def test_drawn_tap_count_not_drawn_fails():
    with pytest.raises(CombError, match="asks for 3"):
        comb.drawn(with_switch(case("full_strap.toml"), body_taps=3), 1)


def test_drawn_device_outside_column_fails(design):
    with pytest.raises(CombError, match="not in the column"):
        comb.drawn(design, 5)


# COMMAND
def test_main_flags_the_source_comb(capsys):
    # the fixture's full strap was drawn with the device 1.35 um further right, so of the comb figures only the
    # bar leads differ
    assert comb.main(["--netlist", str(FIXTURE), "--description", str(CASE_FOLDER / "full_strap.toml")]) == 1
    output = capsys.readouterr()
    assert "source comb" in output.out and "beyond 1.50" in output.out


def report_rows(text):
    """(net, extracted Ohm, hand Ohm, verdict) of each figure in the command's report."""
    rows = {}
    for line in text.splitlines():
        name = next((name for name in ("drain comb", "source comb", "body, nearest finger", "body, farthest finger")
                     if line.startswith(name)), None)
        if name is not None:
            net, extracted, hand, _, verdict = line[len(name):].split()[:5]
            rows[name] = (net, float(extracted), float(hand), verdict)
    return rows


# Extracted and hand Ohm of the half straps of designs/dtc8.toml; the sum of the combs is 4.624 against 5.024.
@pytest.mark.parametrize("device, drain, source", [
    (1, ("n0", 0.6508, 0.6874), ("n1", 0.5180, 0.5685)),
    (2, ("n1", 0.5438, 0.6103), ("n2", 0.6040, 0.6456)),
    (3, ("n2", 0.6282, 0.6874), ("n3", 0.5180, 0.5685)),
    (4, ("n3", 0.5438, 0.6103), ("n4", 0.6173, 0.6456)),
])
def test_main_on_the_built_extraction(extracted, device, drain, source, capsys):
    assert comb.main(["--netlist", str(extracted), "--description", str(ROOT / "designs" / "dtc8.toml"),
                      "--device", str(device)]) == 0
    output = capsys.readouterr().out
    assert "beyond" not in output
    rows = report_rows(output)
    expected = {"drain comb": drain, "source comb": source,
                "body, nearest finger": ("body%d" % device, 191.5, 164.8),
                "body, farthest finger": ("body%d" % device, 1257, 1230)}
    assert set(rows) == set(expected)
    for name, (net, extracted_ohms, hand_ohms) in expected.items():
        assert rows[name][0] == net
        assert rows[name][1] == pytest.approx(extracted_ohms, rel=0.01), name
        assert rows[name][2] == pytest.approx(hand_ohms, rel=1e-3), name
        assert rows[name][3] == "within"


@pytest.mark.parametrize("name, message", [("garbled_share.toml", "switch.strap_share"),
                                           ("no_body_taps.toml", "switch.body_taps: missing field")])
def test_main_with_garbled_description_fails(capsys, name, message):
    assert comb.main(["--netlist", str(FIXTURE), "--description", str(CASE_FOLDER / name)]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("limit", ["0", "-1.5", "0.999", "nan", "inf"])
def test_main_refuses_a_limit_under_one(limit, capsys):
    assert comb.main(["--netlist", str(FIXTURE), "--description", str(CASE_FOLDER / "full_strap.toml"),
                      "--limit", limit]) == 2
    assert "is not a ratio of 1 or more" in capsys.readouterr().err


def test_main_refuses_a_limit_that_is_no_number(capsys):
    with pytest.raises(SystemExit) as stop:
        comb.main(["--netlist", str(FIXTURE), "--limit", "wide"])
    assert stop.value.code == 2
    assert "invalid float value: 'wide'" in capsys.readouterr().err


def test_main_takes_a_limit_of_one(capsys):
    assert comb.main(["--netlist", str(FIXTURE), "--description", str(CASE_FOLDER / "full_strap.toml"),
                      "--limit", "1"]) == 1
    assert "limit 1.00 either way" in capsys.readouterr().out


def test_main_without_netlist_fails(tmp_path, capsys):
    assert comb.main(["--netlist", str(tmp_path / "none.spice"),
                      "--description", str(ROOT / "designs" / "dtc8.toml")]) == 2
    assert "cannot read" in capsys.readouterr().err
