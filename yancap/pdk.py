import json
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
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
# Our own choices and the kit rules that its tech file does not hold. The rest come from KIT_RULES and KIT_MINIMA.
OUR_RULES = {
    "Metal1.space": 0.22,
    "Metal2.width": 0.2, "Metal2.space": 0.24,
    "Metal3.width": 0.2, "Metal3.space": 0.24,
    "Metal4.width": 0.2, "Metal4.space": 0.24,
    "Metal5.width": 0.2, "Metal5.space": 0.24,
    "TopMetal1.width": 1.64, "TopMetal1.space": 1.64,
    "Via1.enclosure": 0.05,
    "Via2.size": 0.19, "Via2.space": 0.22, "Via2.enclosure": 0.05,
    "Via3.size": 0.19, "Via3.space": 0.22, "Via3.enclosure": 0.05,
    "Via4.size": 0.19, "Via4.space": 0.22, "Via4.enclosure": 0.05,
    "hv.finger_grid": 0.01, "grid": 0.005,
    "ptap.to_nwell": 0.62, "nwell.to_ndiff": 0.62, "nbl.space_other_net": 3.2,
    "nwell.space_other_net": 1.8, "nbl.to_pdiff": 0.5,
    "psd.enclosure": 0.03, "psd.to_ndiff": 0.18, "psd.to_gate": 0.4,
    "tgo.activ_extension": 0.27,
}

# Rule name and the techParams entry of the kit that holds it, in um
KIT_RULES = {
    "cont.size": "Cnt_a", "cont.space": "Cnt_b", "cont.activ_enclosure": "Cnt_c", "cont.poly_enclosure": "Cnt_d",
    "cont.poly_to_activ": "Cnt_e", "poly.to_activ": "Gat_d", "poly.space": "Gat_b",
    "Metal1.width": "M1_a",
    "Via1.size": "V1_a", "Via1.space": "V1_b",
    "TopVia1.size": "TV1_a", "TopVia1.space": "TV1_b", "TopVia1.enclosure": "TV1_c", "TopVia1.top_enclosure": "TV1_d",
    "mim.space": "Mim_b", "mim.metal5_enclosure": "Mim_c",
}

# Rule name and the techParams entry of a device minimum, in m
KIT_MINIMA = {
    "mim.min_side": "cmim_minLW",
    "hv.min_length": "nmosHV_minL", "hv.min_finger_width": "nmosHV_minW",
    "rppd.min_width": "rppd_minW", "rppd.min_length": "rppd_minL",
    "rhigh.min_width": "rhigh_minW", "rhigh.min_length": "rhigh_minL",
}


class Rules(dict):
    """Rule table whose kit entries are read from the kit on first use."""

    def __missing__(self, key):
        if key in KIT_RULES or key in KIT_MINIMA or key == "res.min_width":
            return kit_figures().rules[key]
        raise KeyError(key)


RULES = Rules(OUR_RULES)

# DEVICE MODELS
MODELS = {"nmos_hv": "sg13_hv_nmos", "cmim": "cap_cmim", "rppd": "rppd", "rhigh": "rhigh", "isolbox": "isolbox"}
RESISTOR_KINDS = ("rppd", "rhigh")
TOLERANCE = 1e-9         # absorbs float error at a limit, far below the 5 nm layout grid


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


# KIT FIGURES
TECH_FILE = Path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
SCALES = {"": 0, "G": 9, "M": 6, "k": 3, "K": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]?)")
# Powers of ten from the kit's SI figures to our units
UM = 6
OHM_UM = 6
FF_PER_UM2 = 3
FF_PER_UM = 9


def kit_number(text, name):
    """Figure of the tech file in SI units, such as 0.96u, 35e-6, 1.5m or 40p, as an exact Decimal."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        text = repr(text)
    match = NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if match is None or match.group(2) not in SCALES:
        raise KitError("kit figure %s is %r, not a number with an optional scale letter" % (name, text))
    return Decimal(match.group(1)).scaleb(SCALES[match.group(2)])


def read_tech(path):
    """techParams table of a kit tech file."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise KitError("cannot read the kit tech file %s (%s)" % (path, error.strerror))
    except ValueError as error:
        raise KitError("kit tech file %s is not valid JSON (%s)" % (path, error))
    params = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(params, dict):
        raise KitError("kit tech file %s holds no techParams table" % path)
    return params


@dataclass(frozen=True)
class KitFigures:
    rules: dict             # kit entries of RULES, um
    sheet_ohms: dict        # per resistor kind, Ohm per square
    contact_ohm_um: dict    # each head, Ohm um
    width_growth: dict      # added to the drawn width by the subcircuit, um
    kappa: dict             # bend correction
    bend_space: dict        # PCell default ps, um
    mim_ff_per_um2: float
    mim_ff_per_um: float    # along the edge


def figures_of(params, path):
    def figure(name, shift=0):
        if name not in params:
            raise KitError("kit tech file %s holds no %s" % (path, name))
        return float(kit_number(params[name], name).scaleb(shift))

    def plain(name):
        """Layout rules are plain numbers in um; a string would carry a unit we do not expect."""
        if name in params and not isinstance(params[name], (int, float)):
            raise KitError("kit rule %s is %r, not a number in um" % (name, params[name]))
        return figure(name)

    rules = {rule: plain(name) for rule, name in KIT_RULES.items()}
    rules.update({rule: figure(name, UM) for rule, name in KIT_MINIMA.items()})
    rules["res.min_width"] = max(rules[kind + ".min_width"] for kind in RESISTOR_KINDS)

    # Per kind as the kit's resistor calculator takes them, with the G2 sheet and width delta
    def per_kind(pattern, shift=0):
        return {kind: figure(pattern % kind, shift) for kind in RESISTOR_KINDS}

    return KitFigures(rules=rules, sheet_ohms=per_kind("%sG2_rspec"), contact_ohm_um=per_kind("%s_rzspec", OHM_UM),
                      width_growth=per_kind("%sG2_lwd", UM), kappa=per_kind("%s_kappa"),
                      bend_space=per_kind("%s_defPS", UM), mim_ff_per_um2=figure("cmim_caspec", FF_PER_UM2),
                      mim_ff_per_um=figure("cmim_cpspec", FF_PER_UM))


_figures = None


def kit_figures(kit=KIT):
    """Figures of the kit's tech file, read once."""
    global _figures
    if _figures is None:
        path = kit_root(kit) / TECH_FILE
        _figures = figures_of(read_tech(path), path)
        RULES.update(_figures.rules)
    return _figures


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


# The kit is read here where it is found. Without it the import still succeeds, so that a description
# can be refused for its kit, and the first kit figure used raises KitError.
try:
    kit_figures()
except KitError:
    pass
