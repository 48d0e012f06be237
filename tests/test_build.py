import copy
import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from yancap.pdk import LAYERS, METALS, MODELS, RULES, VIAS, kit_figures
from yancap.primitives.devices import mim_capacitance, resistor_ohms

CELLS = ["dtc_switch", "dtc_well"]
SEGMENT_NAME = re.compile(r"(R(G|B|NW|SD)[A-Z0-9]*)_(\d+)$")
MOST_SEGMENT_OHMS = 10e3
LINES = {"gate": "G", "body": "VSS", "ring": "VDDH", "source_drain": "SD"}


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def micro(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def netlist_devices(path):
    """Device name to (model, nets, parameters) for every kit device of the netlist's last subcircuit.

    A device inside a placed cell is named INSTANCE/DEVICE, with its nets those of the parent.
    """
    cells, order, lines = {}, [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            lines = cells[words[1]] = [words[2:]]
            order.append(words[1])
        elif line.startswith("X"):
            lines.append(words)

    def flatten(cell, nets, prefix):
        ports, *calls = cells[cell]
        mapping = dict(zip(ports, nets))
        for words in calls:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            *inner, model = [word for word in words[1:] if "=" not in word]
            inner = [mapping.get(net, prefix + net) for net in inner]
            if model in cells:
                yield from flatten(model, inner, prefix + words[0][1:] + "/")
            else:
                yield prefix + words[0][1:], (model, inner, params)

    return dict(flatten(order[-1], cells[order[-1]][0], ""))


# REPEATABILITY
def test_build_is_repeatable(root, built, tmp_path):
    again = tmp_path / "again"
    result = subprocess.run([sys.executable, "-m", "yancap", "build", str(root / "designs" / "dtc8.toml"),
                             "--out", str(again)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    expected = [Path("gds", cell + ".gds") for cell in CELLS] + [Path("netlist", cell + ".spice") for cell in CELLS]
    assert set(expected) <= set(files(built))
    assert files(again) == files(built)
    for name in files(built):
        first = (built / name).read_bytes()
        assert first, "%s is empty" % name
        assert first == (again / name).read_bytes(), "%s differs between two builds" % name


# SWITCH NETLIST
@pytest.fixture(scope="module")
def switch_devices(built):
    return netlist_devices(built / "netlist" / "dtc_switch.spice")


def test_switch_models(design, switch_devices):
    models = {model for model, _, _ in switch_devices.values()}
    resistors = {design["resistors"][role]["kind"] for role in ("gate", "body", "source_drain", "ring")}
    assert {"sg13_hv_nmos", "cap_cmim"} | resistors <= models


def test_switch_transistors(design, switch_devices):
    switch = design["switch"]
    transistors = {name: item for name, item in switch_devices.items() if item[0] == MODELS["nmos_hv"]}
    assert sorted(transistors) == ["COL/M%d" % k for k in range(1, switch["devices"] + 1)]
    for name, (_, nets, params) in transistors.items():
        assert len(nets) == 4, name
        assert micro(params["w"]) == pytest.approx(switch["width_um"], abs=1e-6), name
        assert micro(params["l"]) == pytest.approx(switch["length_um"], abs=1e-6), name
        assert int(params["ng"]) == switch["fingers"], name


def test_switch_coupling_capacitors(design, switch_devices):
    coupling = design["switch"]["coupling_ff"]
    capacitors = {name: item for name, item in switch_devices.items() if item[0] == MODELS["cmim"]}
    assert sorted(capacitors) == ["COL/CC%d" % k for k in range(1, len(coupling) + 1)]
    for name, (_, nets, params) in capacitors.items():
        width, length = micro(params["w"]), micro(params["l"])
        assert min(width, length) >= RULES["mim.min_side"], name

        # length is snapped to the layout grid, so allow half a grid step of it
        tolerance = (kit_figures().mim_ff_per_um2 * width + 0.08) * RULES["grid"] / 2 + 1e-6
        assert mim_capacitance(width, length) == pytest.approx(coupling[int(name[6:]) - 1], abs=tolerance), name


# RESISTOR CHAINS
def chain_ends(count, top="T", bottom="B"):
    """Role and cell net of every bias resistor chain of a column of count devices."""
    ends = {}
    for k in range(1, count + 1):
        ends["RG%d" % k] = ("gate", "g%d" % k)
        ends["RB%d" % k] = ("body", "body%d" % k)
        ends["RNW%d" % k] = ("ring", "ring%d" % k)
    for k in range(1, count):
        ends["RSDN%d" % k] = ("source_drain", "n%d" % k)
    ends["RSDT"] = ("source_drain", top)
    ends["RSDB"] = ("source_drain", bottom)
    return ends


def check_chains(resistors, devices, ends):
    """Each chain holds ceil(R / 10 kOhm) segments of at most 10 kOhm that sum to R, in series from its
    cell net to its line, and each inner net joins two segments and nothing else."""
    chains = {}
    for name, item in devices.items():
        if name.startswith("R"):
            match = SEGMENT_NAME.match(name)
            assert match, "%s is no segment of a known role" % name
            chains.setdefault(match.group(1), {})[int(match.group(3))] = item
    assert sorted(chains) == sorted(ends)
    uses = Counter(net for _, nets, _ in devices.values() for net in nets)
    for name, segments in chains.items():
        role, net = ends[name]
        kind, kohm = resistors[role]["kind"], resistors[role]["kohm"]
        count = math.ceil(kohm * 1e3 / MOST_SEGMENT_OHMS)
        assert sorted(segments) == list(range(1, count + 1)), name
        total = 0.0
        for index in range(1, count + 1):
            model, (first, second, bulk), params = segments[index]
            segment = "%s_%d" % (name, index)
            assert model == MODELS[kind], segment
            assert first != second, "%s is shorted" % segment
            assert net in (first, second), "%s does not continue from %s" % (segment, net)
            net = second if first == net else first
            if index < count:
                assert uses[net] == 2, "inner net %s of %s touches %d terminals" % (net, name, uses[net])
            width, length = micro(params["w"]), micro(params["l"])
            assert width == pytest.approx(resistors["width_um"], abs=1e-6), segment
            assert int(params["b"]) == 0, segment

            # length is snapped to the layout grid, so allow half a grid step of it
            assert resistor_ohms(kind, width, length - RULES["grid"] / 2, 0) <= MOST_SEGMENT_OHMS, segment
            total += resistor_ohms(kind, width, length, 0)
        assert net == LINES[role], "%s ends on %s" % (name, net)
        assert total == pytest.approx(kohm * 1e3, rel=1e-3), name


def test_switch_resistor_chains(design, switch_devices):
    # dtc8 gives every role 100 kOhm, so ten segments of 10 kOhm, 170 in all
    assert sum(1 for name in switch_devices if name.startswith("R")) == 170
    check_chains(design["resistors"], switch_devices, chain_ends(design["switch"]["devices"]))


# A design with a chain of every parity: one segment, an odd count, an even count and a long odd count
MIXED = {"gate": 95.0, "source_drain": 45.0, "body": 3.56, "ring": 250.0}


def mixed(design):
    changed = copy.deepcopy(design)
    for role, kohm in MIXED.items():
        changed["resistors"][role]["kohm"] = kohm
    return changed


@pytest.fixture(scope="module")
def mixed_build(design, tmp_path_factory):
    from yancap import layout, netlist
    from yancap.cells.switch import dtc_switch
    folder = tmp_path_factory.mktemp("mixed")
    cell = dtc_switch(mixed(design))
    netlist.write(cell, folder / "dtc_switch.spice")
    layout.write(cell, folder / "dtc_switch.gds")
    return cell, folder


def test_mixed_resistor_chains(design, mixed_build):
    _, folder = mixed_build
    devices = netlist_devices(folder / "dtc_switch.spice")
    check_chains(mixed(design)["resistors"], devices, chain_ends(design["switch"]["devices"]))


def head_nets(cell, gds):
    """Net of the drawn metal under each resistor head: (device, terminal) to a net id of the layout."""
    import klayout.db as kdb
    from yancap import pdk
    layout = kdb.Layout()
    layout.read(str(gds))
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.cell(cell.name), []))
    stack = []
    for metal in METALS:
        stack.append(extractor.make_layer(layout.layer(*LAYERS[metal]), metal))
        if metal in VIAS:
            stack.append(extractor.make_layer(layout.layer(*LAYERS[VIAS[metal]]), VIAS[metal]))
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    extractor.extract_netlist()
    nets = {}
    for device in cell.flat().devices:
        if device.kind not in ("rppd", "rhigh"):
            continue
        heads = sorted(pdk.pcell_geometry(device.kind, device.params)["Metal1"], key=lambda box: box[1])
        for terminal, head in enumerate(heads):
            point = kdb.DPoint(device.x + (head[0] + head[2]) / 2, device.y + (head[1] + head[3]) / 2)
            net = extractor.probe_net(stack[0], point)
            assert net is not None, "no metal on head %d of %s" % (terminal, device.name)
            nets[device.name, terminal] = net.cluster_id
    return nets


@pytest.mark.parametrize("which", ["dtc8", "mixed"])
def test_drawn_chains_follow_the_netlist(design, built, mixed_build, which):
    # Every net of the netlist is one piece of metal in the layout, and no two share one.
    from yancap.cells.switch import dtc_switch
    cell, gds = (dtc_switch(design), built / "gds" / "dtc_switch.gds") if which == "dtc8" else \
        (mixed_build[0], mixed_build[1] / "dtc_switch.gds")
    drawn = {}
    for (name, terminal), net in head_nets(cell, gds).items():
        device = next(device for device in cell.flat().devices if device.name == name)
        drawn.setdefault(device.nets[terminal], set()).add(net)
    assert {net: pieces for net, pieces in drawn.items() if len(pieces) != 1} == {}
    owners = Counter(next(iter(pieces)) for pieces in drawn.values())
    assert [net for net, pieces in drawn.items() if owners[next(iter(pieces))] > 1] == []


def test_resistor_rows_fit_the_column(design):
    from yancap.cells.switch import dtc_switch
    cell = dtc_switch(design)
    wells = [device for device in cell.flat().devices if device.kind == "isolbox"]
    column = max(device.x + device.params["l"] for device in wells) - min(device.x for device in wells)
    resistors = [device for device in cell.flat().devices if device.kind in ("rppd", "rhigh")]
    for above in (True, False):
        row = [device for device in resistors if (device.y > 0) == above]
        assert row
        width = max(device.x + device.params["w"] for device in row) - min(device.x for device in row)
        assert width <= column, "%s row is %.2f um wide, the column %.2f um" % ("top" if above else "bottom", width,
                                                                               column)


@pytest.mark.parametrize("count, levels, counts", [
    (1, 1, [1]), (1, 2, [1]), (2, 1, [1, 1]), (10, 1, [5, 5]), (10, 2, [5, 5]), (12, 2, [7, 5]),
    (9, 2, [9]), (9, 3, [3, 3, 3]), (25, 5, [5, 5, 5, 5, 5]), (2, 5, [1, 1]),
])
def test_level_counts(count, levels, counts):
    from yancap.primitives.resistor_strip import level_counts
    assert level_counts(count, levels) == counts


@pytest.mark.parametrize("ohms, count", [(1939.0, 1), (9900.0, 1), (10e3, 1), (10.1e3, 2), (100e3, 10),
                                         (100.1e3, 11), (250e3, 25)])
def test_segment_count(ohms, count):
    from yancap.primitives.resistor_strip import segment_count
    assert segment_count(ohms) == count


# STACK COUNT
# The description takes four devices only, because the benches probe four. The compiler itself follows
# the count, so a column of three or five is drawn from the cell builder directly.
def stack(design, count):
    import copy
    changed = copy.deepcopy(design)
    coupling = design["switch"]["coupling_ff"]
    changed["switch"]["devices"] = count
    changed["switch"]["coupling_ff"] = (coupling * 2)[:count]
    return changed


@pytest.mark.parametrize("count", [3, 5])
def test_unit_cell_stack_follows_the_count(design, tmp_path, count):
    from yancap import netlist
    from yancap.cells.unit import dtc_cell
    path = tmp_path / "cell.spice"
    netlist.write(dtc_cell(stack(design, count)), path)
    devices = netlist_devices(path)
    nodes = ["n%d" % k for k in range(count + 1)]

    # M_k runs from n(k-1) to n(k)
    transistors = sorted(name for name, item in devices.items() if item[0] == MODELS["nmos_hv"])
    assert transistors == ["COL/M%d" % k for k in range(1, count + 1)]
    for k in range(1, count + 1):
        drain, gate, source, body = devices["COL/M%d" % k][1]
        assert (drain, source) == (nodes[k - 1], nodes[k])
        assert (gate, body) == ("g%d" % k, "body%d" % k)

    # C_U pair on the stack ends, one C_C and one R_SD chain on every node
    assert devices["CU1/C1"][1] == ["A", "n0"]
    assert devices["CU2/C1"][1] == ["B", nodes[-1]]
    assert sorted(tuple(sorted(devices["COL/CC%d" % k][1])) for k in range(1, count + 1)) == \
        sorted(tuple(sorted(nodes[k - 1:k + 1])) for k in range(1, count + 1))
    check_chains(design["resistors"], devices, chain_ends(count, nodes[0], nodes[-1]))
    inner = {net for _, nets, _ in devices.values() for net in nets if re.fullmatch(r"n\d+", net)}
    assert inner == set(nodes)


@pytest.mark.parametrize("count", [3, 5])
def test_description_refuses_other_counts(root, tmp_path, count):
    from yancap.description import DescriptionError, load
    text = (root / "designs" / "dtc8.toml").read_text()
    text = text.replace("devices = 4", "devices = %d" % count)
    text = re.sub(r"coupling_ff = \[[^\]]*\]", "coupling_ff = [%s]" % ", ".join(["60.0"] * count), text)
    path = tmp_path / "count.toml"
    path.write_text(text)
    with pytest.raises(DescriptionError, match="exactly 4") as caught:
        load(path)
    assert caught.value.field == "switch.devices"


# PROBE LABELS
# Under a layout fault only nets labelled in the top cell keep their names, so every net that a bench
# probes carries one label there.
def test_probed_nets_are_labelled_in_the_top_cell(built):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "dtc_cell_32.gds"))
    top = layout.cell("dtc_cell_32")
    texts = []
    for index in layout.layer_indexes():
        texts += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    probed = ["n%d" % k for k in range(5)]
    probed += ["%s%d" % (role, k) for role in ("g", "body", "ring") for k in range(1, 5)]
    assert {name: texts.count(name) for name in probed if texts.count(name) != 1} == {}
