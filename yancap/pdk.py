import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "MIM": (36, 0),
    "Recog.diode": (99, 31),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}
for _metal, _number in [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]:
    LAYERS[_metal + ".pin"] = (_number, 2)
    LAYERS[_metal + ".text"] = (_number, 25)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# RULES USED BY THE TILER (um)
RULES = {
    "cont.size": 0.16, "cont.space": 0.18, "cont.activ_enclosure": 0.07, "cont.poly_enclosure": 0.07,
    "cont.poly_to_activ": 0.14, "poly.to_activ": 0.07, "poly.space": 0.18,
    "Metal1.width": 0.16, "Metal1.space": 0.22,
    "Metal2.width": 0.2, "Metal2.space": 0.24,
    "Metal3.width": 0.2, "Metal3.space": 0.24,
    "Metal4.width": 0.2, "Metal4.space": 0.24,
    "Metal5.width": 0.2, "Metal5.space": 0.24,
    "TopMetal1.width": 1.64, "TopMetal1.space": 1.64,
    "Via1.size": 0.19, "Via1.space": 0.22, "Via1.enclosure": 0.05,
    "Via2.size": 0.19, "Via2.space": 0.22, "Via2.enclosure": 0.05,
    "Via3.size": 0.19, "Via3.space": 0.22, "Via3.enclosure": 0.05,
    "Via4.size": 0.19, "Via4.space": 0.22, "Via4.enclosure": 0.05,
    "TopVia1.size": 0.42, "TopVia1.space": 0.42, "TopVia1.enclosure": 0.1, "TopVia1.top_enclosure": 0.42,
    "mim.metal5_enclosure": 0.6, "mim.space": 0.6,
    "mim.min_side": 1.14,
    "hv.min_length": 0.45, "hv.min_finger_width": 0.3, "hv.finger_grid": 0.01, "grid": 0.005,
    "res.min_width": 0.5, "res.min_length": 0.5,
    "ptap.to_nwell": 0.62, "nwell.to_ndiff": 0.62, "nbl.space_other_net": 3.2,
    "nwell.space_other_net": 1.8, "nbl.to_pdiff": 0.5,
    "psd.enclosure": 0.03, "psd.to_ndiff": 0.18, "psd.to_gate": 0.4,
    "tgo.activ_extension": 0.27,
}

# DEVICE MODELS
MODELS = {"nmos_hv": "sg13_hv_nmos", "cmim": "cap_cmim", "rppd": "rppd", "rhigh": "rhigh", "isolbox": "isolbox"}
SHEET_OHMS = {"rppd": 260.0, "rhigh": 1360.0}
MIM_FF_PER_UM2 = 1.5


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds %s" % kit)
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError("kit %s not found under PDK_ROOT=%s" % (kit, root))
    return path


def ngspice_models(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


_library = None


def pcell_library(kit=KIT):
    global _library
    if _library is not None:
        return _library
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import pya

    # The kit library writes its preprocessed modules under fixed names in the temporary folder,
    # so two builds at once would remove each other's files. Each import gets a folder of its own.
    shared = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="yancap-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    _library = pya.Library.library_by_name(PCELL_LIBRARY)
    if _library is None:
        raise KitError("PCell library %s did not register" % PCELL_LIBRARY)
    return _library


def um(value):
    return int(round(value / DBU))


def snap(value, grid=RULES["grid"]):
    return round(round(value / grid) * grid, 6)


def pcell_params(kind, params):
    """PCell name and string parameters for a device of the netlist."""
    def length(value):
        return "%gu" % value
    if kind == "nmos_hv":
        return "nmosHV", {"w": length(params["w"]), "l": length(params["l"]), "ng": int(params["ng"])}
    if kind in ("rppd", "rhigh"):
        return kind, {"w": length(params["w"]), "l": length(params["l"]), "b": int(params["b"])}
    if kind == "cmim":
        return "cmim", {"w": length(params["w"]), "l": length(params["l"])}
    if kind == "isolbox":
        return "isolbox", {"l": length(params["l"]), "w": length(params["w"]), "cont_ring": "O"}
    raise KitError("no PCell for device kind %s" % kind)


_geometry = {}


def pcell_geometry(kind, params):
    """Merged boxes of each drawn layer of one PCell, in um, for placing wires against it."""
    import pya
    name, strings = pcell_params(kind, params)
    key = (name, tuple(sorted(strings.items())))
    if key in _geometry:
        return _geometry[key]
    pcell_library()
    layout = pya.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name, PCELL_LIBRARY, strings)
    result = {}
    for layer, spec in LAYERS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        boxes = sorted((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)
                       for b in (polygon.bbox() for polygon in region.each()))
        if boxes:
            result[layer] = [tuple(round(v, 4) for v in box) for box in boxes]
    _geometry[key] = result
    return result
