import dataclasses
import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pya
import pytest

from yancap import pdk
from yancap.__main__ import main
from yancap.cells.switch import dtc_switch
from yancap.wells import (Spread, Well, WellError, check_names, check_wells, expected_wells, find_devices, find_wells,
                          read_subcircuit, read_wells, spread_cell, spread_wells, write_spread, write_wells)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wells"
SIGNOFF = ROOT / "signoff" / "dtc8.toml"
CELL = "dtc_cell_32"


def edited_copy(source, folder, cell, edit):
    layout = pya.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(-1, True)
    edit(layout, top)
    path = folder / source.name
    layout.write(str(path))
    return path


def text_shape(layout, top, string):
    shapes = top.shapes(layout.find_layer(*pdk.LAYERS["Metal1.text"]))
    found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == string]
    assert len(found) == 1, "expected one Metal1 text %s in the built layout" % string
    return shapes, found[0]


def one_well_gds(path, width_um, height_um, fingers=0):
    """A GDS of cell one_well: one isolated well of the given NWell size, labelled body1 and ring1.

    With fingers, the well also holds a device of 4 x 6 um of n+ Activ with that many gates across it.
    """
    layout = pya.Layout()
    layout.dbu = 1e-6       # 1 pm grid, so a ring can be drawn a fraction of a nm off
    top = layout.create_cell("one_well")

    def shapes(name):
        return top.shapes(layout.layer(*pdk.LAYERS[name]))

    ring = pya.DPolygon(pya.DBox(0, 0, width_um, height_um))
    ring.insert_hole(pya.DBox(2, 2, width_um - 2, height_um - 2))
    shapes("NWell").insert(ring)
    shapes("nBuLay").insert(pya.DBox(1, 1, width_um - 1, height_um - 1))
    for name in ("Activ", "pSD", "Metal1"):
        shapes(name).insert(pya.DBox(4, 4, 6, 6))
    for name in ("Activ", "Metal1"):
        shapes(name).insert(pya.DBox(0.5, 4, 1.5, 6))
    shapes("Metal1.text").insert(pya.DText("body1", pya.DTrans(pya.DVector(5, 5))))
    shapes("Metal1.text").insert(pya.DText("ring1", pya.DTrans(pya.DVector(1, 5))))
    if fingers:
        shapes("Activ").insert(pya.DBox(8, 4, 12, 10))
        for finger in range(fingers):
            left = 8.5 + finger * 3.0 / fingers
            shapes("GatPoly").insert(pya.DBox(left, 3.5, left + 0.45, 10.5))
    layout.write(str(path))
    return path


# BUILT WELLS INCLUDE
def test_wells_file_holds_the_design_wells(built, design):
    path = built / "pex" / "dtc_switch.wells.spice"
    wells = read_wells(path)
    expected = expected_wells(dtc_switch(design))
    assert len(expected) == 4
    check_wells(wells, expected)
    assert [(well.body, well.ring) for well in wells] == [("body%d" % k, "ring%d" % k) for k in range(1, 5)]
    drawn = find_wells(built / "gds" / "dtc_switch.gds", "dtc_switch")
    assert [well.key() for well in drawn] == [well.key() for well in wells]
    assert "written by yancap from the GDS" in path.read_text().splitlines()[0]


def test_no_wells_file_for_dtc_well(built):
    assert not (built / "pex" / "dtc_well.wells.spice").exists()


def test_round_trip(built, tmp_path):
    drawn = find_wells(built / "gds" / "dtc_switch.gds", "dtc_switch")
    path = tmp_path / "dtc_switch.wells.spice"
    write_wells(drawn, "dtc_switch", built / "gds" / "dtc_switch.gds", path)
    assert [well.key() for well in read_wells(path)] == [well.key() for well in drawn]


# CASES THAT MUST FAIL
def test_removed_buried_layer_changes_the_count(built, design, tmp_path):
    def remove_second(layout, top):
        shapes = top.shapes(layout.find_layer(*pdk.LAYERS["nBuLay"]))
        ordered = sorted(shapes.each(), key=lambda shape: shape.bbox().left)
        assert len(ordered) == 4
        shapes.erase(ordered[1])

    path = edited_copy(built / "gds" / "dtc_switch.gds", tmp_path, "dtc_switch", remove_second)
    wells = find_wells(path, "dtc_switch")
    assert len(wells) == 3
    with pytest.raises(WellError, match="count 3 does not match the design's 4"):
        check_wells(wells, expected_wells(dtc_switch(design)))


@pytest.mark.parametrize("change", ["size", "pairing"])
def test_changed_well_fails_the_comparison(built, design, change):
    wells = read_wells(built / "pex" / "dtc_switch.wells.spice")
    if change == "size":
        wells[2] = dataclasses.replace(wells[2], w=wells[2].w - 0.5)
    else:
        wells[0], wells[1] = (dataclasses.replace(wells[0], ring=wells[1].ring),
                              dataclasses.replace(wells[1], ring=wells[0].ring))
    with pytest.raises(WellError, match="differ from the design"):
        check_wells(wells, expected_wells(dtc_switch(design)))


# KEY ROUNDING
# Sizes match when they round to the same nm, so a drawn size may sit up to half a nm from the design's.
HALF_STEP_UM = 0.0005


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_key_rounding_limit(sign, scale, passes):
    expected = [Well("body1", "ring1", 14.57, 23.38)]
    drawn = [Well("body1", "ring1", 14.57 + sign * scale * HALF_STEP_UM, 23.38)]
    if passes:
        check_wells(drawn, expected)
    else:
        with pytest.raises(WellError, match="differ from the design"):
            check_wells(drawn, expected)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_drawn_size_rounding_limit(tmp_path, sign, scale, passes):
    path = one_well_gds(tmp_path / "one_well.gds", 20.0, 23.38 + sign * scale * HALF_STEP_UM)
    drawn = find_wells(path, "one_well")
    expected = [Well("body1", "ring1", 20.0, 23.38)]
    assert [(well.body, well.ring, well.l) for well in drawn] == [("body1", "ring1", 20.0)]
    if passes:
        check_wells(drawn, expected)
    else:
        with pytest.raises(WellError, match="differ from the design"):
            check_wells(drawn, expected)


def test_garbled_file_fails():
    with pytest.raises(WellError, match=r"garbled\.spice:4: cannot parse"):
        read_wells(CASES / "garbled.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WellError, match="no wells file"):
        read_wells(tmp_path / "dtc_switch.wells.spice")


@pytest.mark.parametrize("net, edit", [("body1", "twice"), ("body1", "none"), ("ring1", "twice"), ("ring1", "none")])
def test_label_count_fails(built, tmp_path, net, edit):
    def relabel(layout, top):
        shapes, shape = text_shape(layout, top, net)
        if edit == "twice":
            shapes.insert(pya.Text(net.replace("1", "9"), shape.text_trans))
        else:
            shapes.erase(shape)

    path = edited_copy(built / "gds" / "dtc_well.gds", tmp_path, "dtc_well", relabel)
    count = 2 if edit == "twice" else 0
    role = net.rstrip("1")
    with pytest.raises(WellError, match=r"well at \(-1\.050, -1\.050\) um has %d %s labels" % (count, role)):
        find_wells(path, "dtc_well")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(WellError, match="no such GDS"):
        find_wells(tmp_path / "dtc_switch.gds", "dtc_switch")


def test_gds_without_the_cell_fails(built):
    with pytest.raises(WellError, match="dtc_well.gds holds no cell dtc_switch"):
        find_wells(built / "gds" / "dtc_well.gds", "dtc_switch")


def test_truncated_gds_fails(built, tmp_path):
    data = (built / "gds" / "dtc_well.gds").read_bytes()
    path = tmp_path / "dtc_well.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(WellError, match="not a readable GDS"):
        find_wells(path, "dtc_well")


# SPREAD WELLS
def spread_text(path):
    """{well number: (XW nets, {dpwdnw instance: (node, mf, pw in um)})} of a spread include, read apart."""
    wells, junctions = {}, {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt"):
            junctions = {}
        elif line.startswith("xdpwdnw"):
            words = line.split()
            mf = re.search(r" mf=(\S+)", line)
            pw = re.search(r" pw=(\S+)u", line)
            junctions[words[0]] = (words[1], Decimal(mf.group(1)) if mf else Decimal(1),
                                   float(pw.group(1)) if pw else None)
        elif line.startswith("XW"):
            words = line.split()
            wells[int(words[0][2:])] = (words[1:-1], junctions)
    return wells


def netlist_bodies(path):
    """Bulk net of every sg13_hv_nmos line of a netlist, read apart."""
    return [line.split()[4] for line in Path(path).read_text().splitlines() if " sg13_hv_nmos " in line]


def drawn_areas(gds, cell):
    """(inner p-well area, n+ Activ area in um2, gates) of each well, from the holes of the NWell rings."""
    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)

    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.find_layer(*pdk.LAYERS[name]))).merged()

    nplus = region("Activ") - region("pSD")
    gates = region("GatPoly") & nplus
    areas = []
    for ring in sorted((ring for ring in region("NWell").each() if ring.holes()), key=lambda ring: ring.bbox().left):
        hole = pya.Region(pya.Polygon(list(ring.each_point_hole(0))))
        areas.append((hole.area() * layout.dbu ** 2, (nplus & hole).area() * layout.dbu ** 2, (gates & hole).count()))
    return areas


def test_spread_include_against_gds_and_netlist(built, extracted, spread):
    _, path = spread
    read = spread_text(path)
    drawn = find_wells(built / "gds" / (CELL + ".gds"), CELL)
    areas = drawn_areas(built / "gds" / (CELL + ".gds"), CELL)
    bodies = netlist_bodies(extracted)
    drawn_gates = [gates for _, _, gates in areas]
    assert len(read) == len(drawn) == len(areas) == 4
    for number, well in enumerate(drawn, 1):
        nets, junctions = read[number]
        inner, device, _ = areas[number - 1]
        fingers = [net for net in bodies if net == well.body or net.startswith(well.body + "__")]
        assert nets[:3] == ["xdut." + well.body, "xdut." + well.ring, "0"]
        assert sorted(nets[3:]) == sorted("xdut." + net for net in fingers)
        assert len(set(fingers)) == len(fingers) == len(junctions) - 1 == drawn_gates[number - 1] > 1
        assert sum(mf for _, mf, _ in junctions.values()) == 1
        # the kit's aw against the hole of the drawn ring, and the fingers' shares against the n+ Activ
        aw = (well.w - 2.1) * (well.l - 2.1)
        assert aw == pytest.approx(inner, rel=1e-9)
        assert sum(float(mf) for name, (_, mf, _) in junctions.items() if name != "xdpwdnw") * aw == \
            pytest.approx(device, rel=1e-7)
        # the dincaparea sidewall, mf * pw - 3 um per piece, adds up to that of the lumped isolbox
        pw = 2 * (well.w + well.l) - 8 * 1.05
        assert sum(float(mf) * piece - 3 for _, mf, piece in junctions.values()) == pytest.approx(pw - 3, rel=1e-7)
        assert junctions["xdpwdnw"][0] == "body"
    check_names(path, read_subcircuit(extracted, CELL))
    check_names(built / "pex" / (CELL + ".wells.spice"), read_subcircuit(extracted, CELL))


def test_share_against_hand_calculation(tmp_path):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=2)
    spreads = spread_wells(find_devices(gds, "one_well"), read_subcircuit(CASES / "one_well.spice", "one_well"))
    # 12 um2 of n+ Activ a finger over aw = (24 - 2.1) x (20 - 2.1) = 392.01 um2 is 0.0306115 each, and
    # the tap keeps 1 - 24 / 392.01 = 0.938777
    assert [float(share) for _, share in spreads[0].fingers] == pytest.approx([0.0306115, 0.0306115], abs=1e-7)
    assert float(spreads[0].tap) == pytest.approx(0.938777, abs=1e-6)
    assert [net for net, _ in spreads[0].fingers] == ["body1__label1xt1", "body1__label1xt0"]
    # pw of a finger: 2 x (20 + 24) - 8.4 - 3 + 3 x 392.01 / 12 = 174.6025 um
    path = tmp_path / "one_well.rc_wells.spice"
    write_spread(spreads, "one_well", gds, CASES / "one_well.spice", path)
    assert spread_text(path)[1][1]["xdpwdnw1"][2] == pytest.approx(174.6025, abs=1e-3)


def test_all_on_the_tap_is_the_kit_isolbox(tmp_path):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=2)
    well = find_wells(gds, "one_well")[0]
    path = tmp_path / "one_well.rc_wells.spice"
    pieces = (("body1__label1xt1", Decimal(0)), ("body1__label1xt0", Decimal(0)))
    write_spread([Spread(well, Decimal(1), pieces)], "one_well", gds, CASES / "one_well.spice", path)
    lines = path.read_text().splitlines()
    assert "xdpwdnw body ring dpwdnw l=20u w=24u" in lines
    assert "xdnwpsub ring sub ddnwpsub l=20u w=24u" in lines
    assert not any(line.startswith("xdpwdnw1") or " mf=" in line for line in lines)


def run_junctions(folder, cell, wells, names):
    """Values that ngspice prints for the given @ names, with the cell at rest and the rings at 3.3 V."""
    folder.mkdir(parents=True)
    shutil.copyfile(ROOT / "benches" / ".spiceinit", folder / ".spiceinit")
    shutil.copyfile(cell, folder / "cell.spice")
    shutil.copyfile(wells, folder / "wells.spice")
    deck = (CASES / "junctions.sp").read_text().replace("* PRINTS", "\n".join("print %s" % name for name in names))
    (folder / "junctions.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "junctions.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", result.stdout))
    assert sorted(values) == sorted(name.lower() for name in names), result.stdout
    return {name: float(values[name.lower()]) for name in names}


def lumped_names(well):
    return ["@d.xw%d.xdpwdnw.%s[%s]" % (well, diode, value)
            for diode in ("dincaparea", "dinneredge", "dinner") for value in ("area", "pj", "cd", "id")] + \
        ["@d.xw%d.xdnwpsub.doutcaparea[%s]" % (well, value) for value in ("area", "cd", "id")] + \
        ["v(xdut.body%d)" % well, "v(xdut.ring%d)" % well]


def test_tap_only_spread_simulates_as_the_lumped_include(built, extracted, spread, tmp_path):
    spreads, _ = spread
    path = tmp_path / (CELL + ".rc_wells.spice")
    tap_only = [Spread(item.well, Decimal(1), tuple((net, Decimal(0)) for net, _ in item.fingers)) for item in spreads]
    write_spread(tap_only, CELL, built / "gds" / (CELL + ".gds"), extracted, path)
    names = [name for well in range(1, 5) for name in lumped_names(well)]
    lumped = run_junctions(tmp_path / "lumped", extracted, built / "pex" / (CELL + ".wells.spice"), names)
    assert run_junctions(tmp_path / "tap_only", extracted, path, names) == lumped

    # hand calculation of the lumped junction from dincaparea_mod of the kit's diodes.lib: cj 967.2 aF/um2,
    # mj 0.3436, vj 0.7312 V over aw, and cjsw 436 aF/um, mjsw 0.3234, php 0.7036 V over pw - 3 um
    well = spreads[0].well
    reverse = lumped["v(xdut.ring1)"] - lumped["v(xdut.body1)"]
    area = (well.w - 2.1) * (well.l - 2.1)
    sidewall = 2 * (well.w + well.l) - 8 * 1.05 - 3
    hand = 967.2e-18 * area * (1 + reverse / 0.7312) ** -0.3436 + 436e-18 * sidewall * (1 + reverse / 0.7036) ** -0.3234
    assert 3.2 < reverse < 3.4
    assert lumped["@d.xw1.xdpwdnw.dincaparea[cd]"] == pytest.approx(hand, rel=1e-3)


def test_spread_junction_adds_up_to_the_lumped_one(built, extracted, spread, tmp_path):
    spreads, path = spread
    pieces = ["xdpwdnw"] + ["xdpwdnw%d" % finger for finger in range(1, len(spreads[0].fingers) + 1)]
    areas = drawn_areas(built / "gds" / (CELL + ".gds"), CELL)
    names = ["@d.xw%d.%s.dincaparea[%s]" % (well, piece, value)
             for well in range(1, 5) for piece in pieces for value in ("area", "pj", "cd")]
    spread_values = run_junctions(tmp_path / "spread", extracted, path, names)
    lumped = run_junctions(tmp_path / "lumped", extracted, built / "pex" / (CELL + ".wells.spice"),
                           [name for well in range(1, 5) for name in lumped_names(well)])
    for well in range(1, 5):
        for value, tolerance in (("area", 1e-7), ("pj", 1e-7), ("cd", 1e-5)):
            total = sum(spread_values["@d.xw%d.%s.dincaparea[%s]" % (well, piece, value)] for piece in pieces)
            assert total == pytest.approx(lumped["@d.xw%d.xdpwdnw.dincaparea[%s]" % (well, value)], rel=tolerance)
        inner, device, gates = areas[well - 1]
        finger = spread_values["@d.xw%d.xdpwdnw1.dincaparea[cd]" % well]
        assert finger / lumped["@d.xw%d.xdpwdnw.dincaparea[cd]" % well] == pytest.approx(device / gates / inner,
                                                                                          rel=1e-5)


def test_spread_command_writes_beside_the_lumped_include(built, extracted, spread, tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "pex" / "extracted").mkdir(parents=True)
    shutil.copyfile(built / "gds" / (CELL + ".gds"), tmp_path / "gds" / (CELL + ".gds"))
    shutil.copyfile(extracted, tmp_path / "pex" / "extracted" / (CELL + ".spice"))
    assert main(["spread", CELL, "--out", str(tmp_path)]) == 0
    assert (tmp_path / "pex" / (CELL + ".rc_wells.spice")).read_text() == spread[1].read_text()
    assert "spread 4 wells of %s" % CELL in capsys.readouterr().out
    (tmp_path / "pex" / "extracted" / (CELL + ".spice")).unlink()
    assert main(["spread", CELL, "--out", str(tmp_path)]) == 2
    assert "no such netlist" in capsys.readouterr().err


# NAMES CHECK AND CASES THAT MUST FAIL
def renamed_copy(source, target, old, new):
    """A netlist with one net renamed wherever it stands as a whole word."""
    text = source.read_text()
    pattern = re.compile(r"(?<!\S)%s(?!\S)" % re.escape(old))
    assert pattern.search(text)
    target.write_text(pattern.sub(new, text))
    return target


def test_renamed_piece_fails_the_names_check(extracted, spread, tmp_path):
    _, path = spread
    piece = next(net for net in netlist_bodies(extracted) if net.startswith("body3__"))
    renamed = renamed_copy(extracted, tmp_path / "renamed.spice", piece, piece + "x")
    with pytest.raises(WellError, match=r"names xdut\.%s, which dtc_cell_32 does not hold" % re.escape(piece)):
        check_names(path, read_subcircuit(renamed, CELL))


def test_pieces_named_afresh_fail_the_names_check(built, extracted, spread, tmp_path):
    _, path = spread
    fingers = [net for net in netlist_bodies(extracted) if net.startswith("body2__")]
    others = sorted(set(re.findall(r"(?<!\S)(body2__\S+)", extracted.read_text())) - set(fingers))
    assert others, "body2 has no piece besides the fingers' own"

    # a finger's piece and another piece of the same net trade names, as two Magic runs may give them
    pattern = re.compile(r"(?<!\S)(%s|%s)(?!\S)" % (re.escape(fingers[0]), re.escape(others[0])))
    swapped = pattern.sub(lambda match: others[0] if match.group(1) == fingers[0] else fingers[0],
                          extracted.read_text())
    (tmp_path / "swapped.spice").write_text(swapped)
    with pytest.raises(WellError, match=r":\d+: XW2 spreads body2 over .*, but the fingers of dtc_cell_32 sit on"):
        check_names(path, read_subcircuit(tmp_path / "swapped.spice", CELL))

    # written afresh from that netlist, the include passes
    fresh = tmp_path / (CELL + ".rc_wells.spice")
    spread_cell(built / "gds" / (CELL + ".gds"), tmp_path / "swapped.spice", CELL, fresh)
    check_names(fresh, read_subcircuit(tmp_path / "swapped.spice", CELL))
    assert "xdut." + others[0] in fresh.read_text().split()


def one_well_netlist(tmp_path, old=None, new=None):
    source = CASES / "one_well.spice"
    if old is None:
        return source
    text = source.read_text()
    assert old in text
    path = tmp_path / "one_well.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("Rw4 ring1 ring1__label2xt0 73.8069\n", "", "the ring label net ring1 is not an inner net of one_well"),
    (" body1 body1__", " body9 body1__", "the body label net body1 is not an inner net"),
    ("X0 T G mid body1__label1xt1 sg13_hv_nmos ad=1.2p pd=6.4u as=1.2p ps=6.4u w=6u l=0.45u pre_layout=0\n", "",
     "one_well holds 1 fingers on body1, the drawn device has 2"),
    (" body1__label1xt1 sg13_hv_nmos", " VSS sg13_hv_nmos", "one_well holds 1 fingers on body1"),
    ("mid G B body1__label1xt0 sg13_hv_nmos", "mid G B sg13_hv_nmos", "X1 has 3 nets, a sg13_hv_nmos has 4"),
])
def test_missing_piece_fails(tmp_path, old, new, message):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=2)
    netlist = one_well_netlist(tmp_path, old, new)
    with pytest.raises(WellError, match=re.escape(message)):
        spread_wells(find_devices(gds, "one_well"), read_subcircuit(netlist, "one_well"))


def test_no_finger_on_the_body_fails(tmp_path):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=2)
    text = (CASES / "one_well.spice").read_text().replace(" body1__label1xt1 sg13_hv_nmos", " VSS sg13_hv_nmos")
    (tmp_path / "one_well.spice").write_text(text.replace(" body1__label1xt0 sg13_hv_nmos", " VSS sg13_hv_nmos"))
    with pytest.raises(WellError, match="no sg13_hv_nmos of one_well has its body on body1"):
        spread_wells(find_devices(gds, "one_well"), read_subcircuit(tmp_path / "one_well.spice", "one_well"))


@pytest.mark.parametrize("fingers", [1, 3])
def test_drawn_finger_count_must_match(tmp_path, fingers):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=fingers)
    with pytest.raises(WellError, match="holds 2 fingers on body1, the drawn device has %d" % fingers):
        spread_wells(find_devices(gds, "one_well"), read_subcircuit(CASES / "one_well.spice", "one_well"))


def test_well_without_a_device_fails(tmp_path):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0)
    with pytest.raises(WellError, match=r"well at \(0\.000, 0\.000\) um holds 0 n\+ diffusions"):
        find_devices(gds, "one_well")


def test_device_without_a_gate_fails(tmp_path):
    def remove_gates(layout, top):
        top.shapes(layout.find_layer(*pdk.LAYERS["GatPoly"])).clear()

    (tmp_path / "edited").mkdir()
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=1)
    path = edited_copy(gds, tmp_path / "edited", "one_well", remove_gates)
    with pytest.raises(WellError, match=r"well at \(0\.000, 0\.000\) um has no gate across its n\+ diffusion"):
        find_devices(path, "one_well")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(WellError, match=r"garbled_netlist\.spice:9: cannot parse 'Rw3 "):
        read_subcircuit(CASES / "garbled_netlist.spice", "one_well")
    text = (CASES / "one_well.spice").read_text()
    (tmp_path / "open.spice").write_text(text.replace(".ends one_well\n", ""))
    with pytest.raises(WellError, match="subcircuit one_well has no .ends"):
        read_subcircuit(tmp_path / "open.spice", "one_well")
    with pytest.raises(WellError, match="holds 0 subcircuits dtc_cell_32"):
        read_subcircuit(CASES / "one_well.spice", CELL)
    with pytest.raises(WellError, match="no such netlist"):
        read_subcircuit(tmp_path / "none.spice", "one_well")


def test_names_check_of_the_one_well_case(tmp_path):
    gds = one_well_gds(tmp_path / "one_well.gds", 20.0, 24.0, fingers=2)
    path = tmp_path / "one_well.rc_wells.spice"
    spread_cell(gds, CASES / "one_well.spice", "one_well", path)
    assert path.read_text() == (CASES / "one_well.rc_wells.spice").read_text()
    subcircuit = read_subcircuit(CASES / "one_well.spice", "one_well")
    check_names(path, subcircuit)
    # a port of the cell is no inner net, so ngspice would float xdut.VSS as well
    (tmp_path / "port.spice").write_text(path.read_text().replace("xdut.ring1 ", "xdut.VSS "))
    with pytest.raises(WellError, match=r"names xdut\.VSS, which one_well does not hold"):
        check_names(tmp_path / "port.spice", subcircuit)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(WellError, match="names no net of xdut"):
        check_names(tmp_path / "empty.spice", subcircuit)
    with pytest.raises(WellError, match="no wells file"):
        check_names(tmp_path / "none.spice", subcircuit)


# KIT LVS ON DTC_WELL
def test_well_lvs(built):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "well_lvs.sh"), str(built)], capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "netlists match" in result.stdout


def test_well_lvs_fails_without_inputs(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "well_lvs.sh"), str(tmp_path)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "missing" in result.stderr
