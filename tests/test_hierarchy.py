import pytest

from conftest import kit_present
from yancap import netlist, pdk
from yancap.primitives import Circuit, Device

pya = pytest.importorskip("klayout.db")
needs_kit = pytest.mark.skipif(not kit_present(), reason="PDK_ROOT does not hold ihp-sg13g2")


def capacitor_cell(name="cap", side=5.0):
    return Circuit(name, ["TOP", "BOTTOM"], [Device("C1", "cmim", ("TOP", "BOTTOM"), {"w": side, "l": side})])


def wired_cell(name="wired"):
    cell = Circuit(name, ["P", "Q"])
    cell.rect("Metal2", 0.0, 0.0, 2.0, 0.5, "P")
    cell.rect("Metal2", 0.0, 1.0, 2.0, 1.5, "inner")
    cell.label("P", "Metal2", 1.0, 0.25, port=True)
    cell.label("inner", "Metal2", 1.0, 1.25)
    return cell


# INSTANCES
def test_instance_needs_every_port():
    parent = Circuit("parent", ["A"])
    with pytest.raises(ValueError, match=r"ports \['BOTTOM'\] unconnected"):
        parent.place("X1", capacitor_cell(), {"TOP": "A"})
    with pytest.raises(ValueError, match=r"\['SIDE'\] not ports"):
        parent.place("X1", capacitor_cell(), {"TOP": "A", "BOTTOM": "0", "SIDE": "A"})
    with pytest.raises(ValueError, match="at least one column"):
        parent.place("X1", capacitor_cell(), {"TOP": "A", "BOTTOM": "0"}, columns=0)


def test_flat_copy_moves_mirrors_and_renames():
    parent = Circuit("parent", ["A", "B"])
    parent.place("U", wired_cell(), {"P": "A", "Q": "B"}, x=10.0, y=20.0, mirror_y=True)
    flat = parent.flat()
    assert [(shape.box, shape.net) for shape in flat.shapes] == [((10.0, 19.5, 12.0, 20.0), "A"),
                                                                 ((10.0, 18.5, 12.0, 19.0), "U_inner")]
    assert [(label.net, label.x, label.y) for label in flat.labels] == [("A", 11.0, 19.75), ("U_inner", 11.0, 18.75)]
    assert parent.bbox() == (10.0, 18.5, 12.0, 20.0)


def test_array_copies_at_the_pitch():
    parent = Circuit("parent", ["A", "B"])
    parent.place("C", capacitor_cell(), {"TOP": "A", "BOTTOM": "B"}, x=1.0, y=2.0, columns=3, rows=2,
                 pitch_x=10.0, pitch_y=20.0)
    devices = parent.flat().devices
    assert [(device.name, device.x, device.y) for device in devices] == [
        ("C_0_0_C1", 1.0, 2.0), ("C_1_0_C1", 11.0, 2.0), ("C_2_0_C1", 21.0, 2.0),
        ("C_0_1_C1", 1.0, 22.0), ("C_1_1_C1", 11.0, 22.0), ("C_2_1_C1", 21.0, 22.0)]
    assert all(device.nets == ("A", "B") for device in devices)


# NETLIST
def test_netlist_defines_each_cell_once_before_its_use(tmp_path):
    cap = capacitor_cell()
    parent = Circuit("parent", ["A", "B"])
    parent.place("C1", cap, {"TOP": "A", "BOTTOM": "n1"})
    parent.place("C2", cap, {"BOTTOM": "B", "TOP": "n1"}, columns=2, pitch_x=8.0)
    path = tmp_path / "parent.spice"
    netlist.write(parent, path)
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt cap TOP BOTTOM", "XC1 TOP BOTTOM cap_cmim w=5u l=5u m=1", ".ends cap",
                     ".subckt parent A B", "XC1 A n1 cap", "XC2_0_0 n1 B cap", "XC2_1_0 n1 B cap", ".ends parent"]


def test_netlist_refuses_two_cells_of_one_name(tmp_path):
    parent = Circuit("parent", ["A", "B"])
    parent.place("C1", capacitor_cell("cap", 5.0), {"TOP": "A", "BOTTOM": "B"})
    parent.place("C2", capacitor_cell("cap", 6.0), {"TOP": "A", "BOTTOM": "B"})
    with pytest.raises(ValueError, match="two different cells are named cap"):
        netlist.write(parent, tmp_path / "parent.spice")


@needs_kit
def test_layout_refuses_two_cells_of_one_name(tmp_path):
    from yancap import layout
    parent = Circuit("parent", ["A", "B"])
    parent.place("C1", capacitor_cell("cap", 5.0), {"TOP": "A", "BOTTOM": "B"})
    parent.place("C2", capacitor_cell("cap", 6.0), {"TOP": "A", "BOTTOM": "B"}, x=20.0)
    with pytest.raises(ValueError, match="two different cells are named cap"):
        layout.write(parent, tmp_path / "parent.gds")


def test_unit_cell_netlist_places_the_column_and_one_capacitor_cell(built, design):
    text = (built / "netlist" / "dtc_cell_32.spice").read_text()
    assert text.count(".subckt dtc_cell_32_cu TOP BOTTOM") == 1
    assert text.count(".subckt dtc_cell_32_column ") == 1
    assert "XCU1 A n0 dtc_cell_32_cu" in text
    assert "XCU2 B n4 dtc_cell_32_cu" in text
    assert "XCOL n0 n4 n1 n2 n3 g1 g2 g3 g4 body1 body2 body3 body4 ring1 ring2 ring3 ring4 VSS dtc_cell_32_column" \
        in text
    assert text.index(".ends dtc_cell_32_column") < text.index(".subckt dtc_cell_32 ")


# LAYOUT
def flat_layers(path, cell):
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    top.flatten(-1, True)
    shapes = {}
    for info in layout.layer_infos():
        index = layout.find_layer(info)
        shapes[info.layer, info.datatype] = (pya.Region(top.begin_shapes_rec(index)),
                                             sorted((t.string, t.x, t.y) for t in pya.Texts(top.begin_shapes_rec(index))))
    return shapes


@needs_kit
def test_placed_cells_draw_what_the_flat_cell_draws(design, tmp_path):
    # The unit cell drawn by reference and the same cell with every instance copied in agree on
    # every layer and every label, once flattened.
    from yancap import layout
    from yancap.cells.unit import dtc_cell
    cell = dtc_cell(design)
    layout.write(cell, tmp_path / "placed.gds")
    layout.write(cell.flat(), tmp_path / "flat.gds")
    placed, flat = flat_layers(tmp_path / "placed.gds", cell.name), flat_layers(tmp_path / "flat.gds", cell.name)
    assert sorted(placed) == sorted(flat)
    for key in placed:
        assert (placed[key][0] ^ flat[key][0]).is_empty(), key
        assert placed[key][1] == flat[key][1], key


@needs_kit
def test_unit_cell_layout_holds_its_parts_by_reference(built):
    layout = pya.Layout()
    layout.read(str(built / "gds" / "dtc_cell_32.gds"))
    top = layout.cell("dtc_cell_32")
    children = sorted(layout.cell(inst.cell_index).name for inst in top.each_inst())
    assert children == ["dtc_cell_32_column", "dtc_cell_32_cu", "dtc_cell_32_cu"]
    ours = [layout.find_layer(*spec) for name, spec in pdk.LAYERS.items() if name.endswith((".text", ".pin"))]
    for name in ("dtc_cell_32_column", "dtc_cell_32_cu"):
        child = layout.cell(name)
        texts = [shape.text_string for index in ours if index is not None for shape in child.shapes(index).each()
                 if shape.is_text()]
        assert texts == [], "%s holds labels, which belong to the top cell" % name
    pins = {shape.text_string for index in layout.layer_indexes() if layout.get_info(index).datatype == 2
            for shape in top.shapes(index).each() if shape.is_text()}
    assert pins == {"A", "B", "G", "SD", "VSS", "VDDH"}


@needs_kit
def test_array_is_one_reference(tmp_path):
    from yancap import layout
    parent = Circuit("parent", ["A", "B"])
    cap = capacitor_cell()
    cap.rect("Metal2", 0.0, 0.0, 1.0, 1.0, "TOP")
    parent.place("C", cap, {"TOP": "A", "BOTTOM": "B"}, columns=3, rows=2, pitch_x=10.0, pitch_y=20.0)
    layout.write(parent, tmp_path / "array.gds")
    read = pya.Layout()
    read.read(str(tmp_path / "array.gds"))
    (instance,) = list(read.cell("parent").each_inst())
    assert instance.is_regular_array() and instance.size() == 6
    placed = sorted((trans.disp.x, trans.disp.y) for trans in instance.cell_inst.each_trans())
    assert placed == sorted((10000 * column, 20000 * row) for column in range(3) for row in range(2))
