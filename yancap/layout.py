import pya

from . import pdk


def draw_cell(layout, circuit, layers, cells):
    """GDS cell of one circuit: its PCells flattened into it, its wires, and its placed cells by reference.

    cells maps each name already drawn to its circuit and cell, so a cell placed twice is drawn once, and
    two different circuits of one name are refused. Labels belong to the top cell alone, which write()
    gives them.
    """
    if circuit.name in cells:
        drawn, cell = cells[circuit.name]
        if drawn != circuit:
            raise ValueError("two different cells are named %s" % circuit.name)
        return cell
    children = {instance.cell.name: draw_cell(layout, instance.cell, layers, cells) for instance in circuit.instances}
    top = layout.create_cell(circuit.name)
    for device in circuit.devices:
        name, params = pdk.pcell_params(device.kind, device.params)
        variant = layout.create_cell(name, pdk.PCELL_LIBRARY, params)
        if variant is None:
            raise pdk.KitError("PCell %s missing from %s" % (name, pdk.PCELL_LIBRARY))
        trans = pya.Trans(pya.Trans.M0 if device.mirror_y else pya.Trans.R0, pdk.um(device.x), pdk.um(device.y))
        top.insert(pya.CellInstArray(variant.cell_index(), trans))
    top.flatten(-1, True)
    for shape in circuit.shapes:
        x0, y0, x1, y1 = (pdk.um(v) for v in shape.box)
        top.shapes(layers[shape.layer]).insert(pya.Box(x0, y0, x1, y1))
    for instance in circuit.instances:
        trans = pya.Trans(pya.Trans.M0 if instance.mirror_y else pya.Trans.R0, pdk.um(instance.x), pdk.um(instance.y))
        child = children[instance.cell.name].cell_index()
        if instance.columns == 1 and instance.rows == 1:
            top.insert(pya.CellInstArray(child, trans))
        else:
            top.insert(pya.CellInstArray(child, trans, pya.Vector(pdk.um(instance.pitch_x), 0),
                                         pya.Vector(0, pdk.um(instance.pitch_y)), instance.columns, instance.rows))
    cells[circuit.name] = (circuit, top)
    return top


def write(circuit, path):
    """Draw one circuit as a GDS cell: kit PCells and wires, placed cells by reference, labels on top.

    The labels of placed cells are lifted into the top cell under the top's net names, and a label is a
    pin there when its net is a port of the top cell.
    """
    pdk.pcell_library()
    layout = pya.Layout()
    layout.dbu = pdk.DBU
    layers = {name: layout.layer(*spec) for name, spec in pdk.LAYERS.items()}
    top = draw_cell(layout, circuit, layers, {})
    for label in circuit.labels + circuit.flat().labels[len(circuit.labels):]:
        at = pya.Trans(pdk.um(label.x), pdk.um(label.y))
        top.shapes(layers[label.layer + ".text"]).insert(pya.Text(label.net, at))
        if label.port:
            top.shapes(layers[label.layer + ".pin"]).insert(pya.Text(label.net, at))
            half = pdk.um(0.1)
            top.shapes(layers[label.layer + ".pin"]).insert(
                pya.Box(pdk.um(label.x) - half, pdk.um(label.y) - half, pdk.um(label.x) + half, pdk.um(label.y) + half))
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
