import pya

from . import pdk


def write(circuit, path):
    """Draw one circuit as a flat GDS cell: kit PCells, wires and labels."""
    library = pdk.pcell_library()
    layout = pya.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell(circuit.name)
    layers = {name: layout.layer(*spec) for name, spec in pdk.LAYERS.items()}
    for device in circuit.devices:
        name, params = pdk.pcell_params(device.kind, device.params)
        variant = layout.create_cell(name, pdk.PCELL_LIBRARY, params)
        if variant is None:
            raise pdk.KitError("PCell %s missing from %s" % (name, library.name()))
        trans = pya.Trans(pya.Trans.M0 if device.mirror_y else pya.Trans.R0, pdk.um(device.x), pdk.um(device.y))
        top.insert(pya.CellInstArray(variant.cell_index(), trans))
    top.flatten(-1, True)
    for shape in circuit.shapes:
        x0, y0, x1, y1 = (pdk.um(v) for v in shape.box)
        top.shapes(layers[shape.layer]).insert(pya.Box(x0, y0, x1, y1))
    for label in circuit.labels:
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
