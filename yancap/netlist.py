from .pdk import MODELS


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


def subcircuit(circuit):
    lines = [".subckt %s %s" % (circuit.name, " ".join(circuit.ports))]
    for device in circuit.devices:
        if device.netlisted:
            lines.append(device_line(device))
    lines.append(".ends %s" % circuit.name)
    return lines


def write(circuit, path):
    text = ["* %s, written by yancap from the design description" % circuit.name, ""]
    text += subcircuit(circuit)
    path.write_text("\n".join(text) + "\n")
