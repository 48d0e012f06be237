from .pdk import MODELS

LETTERS = {"nmos_hv": "M", "cmim": "C", "rppd": "R", "rhigh": "R", "isolbox": "D"}


def number(value):
    return "%gu" % value


def device_line(device):
    params = device.params
    model = MODELS[device.kind]
    nets = " ".join(device.nets)
    if device.kind == "nmos_hv":
        return "X%s %s %s w=%s l=%s ng=%d m=1" % (device.name, nets, model, number(params["w"]),
                                                  number(params["l"]), params["ng"])
    if device.kind == "cmim":
        return "X%s %s %s w=%s l=%s m=1" % (device.name, nets, model, number(params["w"]), number(params["l"]))
    if device.kind in ("rppd", "rhigh"):
        return "X%s %s %s w=%s l=%s m=1 b=%d" % (device.name, nets, model, number(params["w"]),
                                                 number(params["l"]), params["b"])
    if device.kind == "isolbox":
        return "X%s %s %s l=%s w=%s" % (device.name, nets, model, number(params["l"]), number(params["w"]))
    raise ValueError("netlister has no line for device kind %s" % device.kind)


def instance_lines(instance):
    return ["X%s %s %s" % (copy, " ".join(instance.nets[port] for port in instance.cell.ports), instance.cell.name)
            for copy, _, _ in instance.copies()]


def subcircuit(circuit):
    # A cell that names its isolbox is checked by the kit's KLayout deck alone, whose reader
    # knows kit devices only by element letter (M, D, ...) and never as subcircuit calls.
    letters = any(device.kind == "isolbox" and device.netlisted for device in circuit.devices)
    if letters and circuit.instances:
        raise ValueError("%s names an isolbox and places cells, which the kit's deck cannot read" % circuit.name)
    lines = [".subckt %s %s" % (circuit.name, " ".join(circuit.ports))]
    for device in circuit.devices:
        if device.netlisted:
            line = device_line(device)
            lines.append(LETTERS[device.kind] + line[1:] if letters else line)
    for instance in circuit.instances:
        lines += instance_lines(instance)
    lines.append(".ends %s" % circuit.name)
    return lines


def definitions(circuit, written=None):
    """Subcircuits of a cell and of every cell that it places, each placed cell before its first user."""
    written = {} if written is None else written
    lines = []
    for instance in circuit.instances:
        lines += definitions(instance.cell, written)
    own = subcircuit(circuit)
    if circuit.name in written:
        if written[circuit.name] != own:
            raise ValueError("two different cells are named %s" % circuit.name)
        return lines
    written[circuit.name] = own
    return lines + own + [""]


def write(circuit, path):
    text = ["* %s, written by yancap from the design description" % circuit.name, ""]
    text += definitions(circuit)
    path.write_text("\n".join(text).rstrip("\n") + "\n")
