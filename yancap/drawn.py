"""Drawn values of a built cell, written beside its netlist, for the analysis and the budgets to read.

Device sizes, C_U, C_C, resistor chains and well sizes, with the targets of the description beside what was
drawn, so that no analysis parses the netlist or the description's text for them.
"""
import json
from pathlib import Path

SUFFIX = ".drawn.json"
ROLES = {"RG": "gate", "RB": "body", "RNW": "ring", "RSD": "source_drain"}
FIELDS = ("cell", "kind", "weight", "ports", "switches", "capacitors", "resistors", "wells")


class DrawnError(ValueError):
    pass


def path_for(netlist):
    """The drawn values beside a schematic netlist build/netlist/CELL.spice."""
    netlist = Path(netlist)
    return netlist.with_name(netlist.stem + SUFFIX)


def chain_role(name):
    """Role of a resistor chain from its name, RG1 a gate, RSDN1 a source-drain chain, ..."""
    for prefix in sorted(ROLES, key=len, reverse=True):
        if name.startswith(prefix):
            return ROLES[prefix]
    raise DrawnError("resistor %s belongs to no role of %s" % (name, ", ".join(sorted(ROLES))))


def values(cell, entry, design, source):
    """Drawn values of one cell of the registry, from its circuit and the description."""
    flat = cell.flat()
    switches = [{"name": device.name, "nets": list(device.nets), "w_um": device.params["w"],
                 "l_um": device.params["l"], "fingers": device.params["ng"]}
                for device in flat.devices if device.kind == "nmos_hv"]
    coupling = design["switch"]["coupling_ff"]
    unit_ff = design["cell"]["unit_cap_ff"] * entry.weight / design["cell"]["weight"] if entry.kind == "unit" else 0.0
    capacitors = []
    for device in (device for device in flat.devices if device.kind == "cmim"):
        base = device.name.rsplit("_", 1)[-1] if device.name.startswith("COL_") else device.name.split("_")[0]
        if base.startswith("CC"):
            role, target = "coupling", coupling[int(base[2:]) - 1]
        elif base.startswith("CU"):
            role, target = "unit", unit_ff
        else:
            raise DrawnError("capacitor %s of %s is neither a C_C nor a C_U" % (device.name, cell.name))
        capacitors.append({"name": device.name, "role": role, "nets": list(device.nets), "target_ff": target,
                           "w_um": device.params["w"], "l_um": device.params["l"]})
    chains = {}
    for device in (device for device in flat.devices if device.kind in ("rppd", "rhigh")):
        chain = device.name.rsplit("_", 1)[0]
        chains.setdefault(chain, []).append(device)
    resistors = []
    for chain, segments in chains.items():
        role = chain_role(chain)
        resistors.append({"name": chain, "role": role, "kind": segments[0].kind,
                          "target_ohm": design["resistors"][role]["kohm"] * 1e3,
                          "segments": [{"name": device.name, "nets": list(device.nets), "w_um": device.params["w"],
                                        "l_um": device.params["l"], "bends": device.params["b"]}
                                       for device in segments]})
    wells = [{"name": device.name, "body": device.nets[0], "ring": device.nets[1], "l_um": device.params["l"],
              "w_um": device.params["w"]} for device in flat.devices if device.kind == "isolbox"]
    return {"generated": "written by yancap build from %s; read by the analysis in place of the netlist" % source,
            "cell": cell.name, "kind": entry.kind, "weight": entry.weight, "ports": list(cell.ports),
            "switches": switches, "capacitors": capacitors, "resistors": resistors, "wells": wells}


def write(drawn, netlist):
    path = path_for(netlist)
    path.write_text(json.dumps(drawn, indent=1) + "\n")
    return path


def load(path):
    """Drawn values from CELL.drawn.json, or from beside the schematic netlist CELL.spice."""
    path = Path(path)
    if not path.name.endswith(SUFFIX):
        path = path_for(path)
    try:
        drawn = json.loads(path.read_text())
    except OSError:
        raise DrawnError("no drawn values at %s: build the design first" % path) from None
    except json.JSONDecodeError as error:
        raise DrawnError("%s is not readable: %s" % (path, error)) from None
    missing = [field for field in FIELDS if not isinstance(drawn, dict) or field not in drawn]
    if missing:
        raise DrawnError("%s lacks %s" % (path, ", ".join(missing)))
    return drawn


def one_size(drawn, what, keys):
    """The one size that every record of a list shares, e.g. the switches' w, l and fingers."""
    sizes = {tuple(record[key] for key in keys) for record in drawn[what]}
    if len(sizes) != 1:
        raise DrawnError("%s of %s: %d sizes, %s, where one was expected"
                         % (what, drawn["cell"], len(sizes), sorted(sizes) or "none"))
    return dict(zip(keys, sizes.pop()))
