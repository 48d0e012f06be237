from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    kind: str          # key of pdk.MODELS
    nets: tuple
    params: dict       # w, l in um, ng, b, ...
    x: float = 0.0     # placement of the PCell origin, um
    y: float = 0.0
    mirror_y: bool = False
    netlisted: bool = True


@dataclass
class Shape:
    layer: str
    box: tuple         # x0, y0, x1, y1 in um
    net: str = ""


@dataclass
class Label:
    net: str
    layer: str         # metal name, e.g. "Metal2"
    x: float
    y: float
    port: bool = False


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, other, dx=0.0, dy=0.0):
        for device in other.devices:
            self.devices.append(Device(device.name, device.kind, device.nets, dict(device.params),
                                       device.x + dx, device.y + dy, device.mirror_y, device.netlisted))
        for shape in other.shapes:
            x0, y0, x1, y1 = shape.box
            self.shapes.append(Shape(shape.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), shape.net))
        for label in other.labels:
            self.labels.append(Label(label.net, label.layer, label.x + dx, label.y + dy, label.port))

    def rename(self, names):
        for device in self.devices:
            device.nets = tuple(names.get(net, net) for net in device.nets)
        for shape in self.shapes:
            shape.net = names.get(shape.net, shape.net)
        for label in self.labels:
            label.net = names.get(label.net, label.net)

    def rect(self, layer, x0, y0, x1, y1, net=""):
        self.shapes.append(Shape(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))

    def label(self, net, layer, x, y, port=False):
        self.labels.append(Label(net, layer, x, y, port))

    def bbox(self):
        boxes = [shape.box for shape in self.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
