import dataclasses
import subprocess
from pathlib import Path

import pya
import pytest

from yancap import pdk
from yancap.cells.switch import dtc_switch
from yancap.wells import Well, WellError, check_wells, expected_wells, find_wells, read_wells, write_wells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wells"


def edited_copy(source, folder, cell, edit):
    layout = pya.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(cell))
    path = folder / source.name
    layout.write(str(path))
    return path


def text_shape(layout, top, string):
    shapes = top.shapes(layout.find_layer(*pdk.LAYERS["Metal1.text"]))
    found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == string]
    assert len(found) == 1, "expected one Metal1 text %s in the built layout" % string
    return shapes, found[0]


def one_well_gds(path, width_um, height_um):
    """A GDS of cell one_well: one isolated well of the given NWell size, labelled body1 and ring1."""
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
