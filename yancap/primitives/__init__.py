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
class Instance:
    """A cell placed by reference: nets maps each port of the cell to a net of the parent.

    columns by rows copies at the given pitch make an array of one reference. mirror_y flips the
    cell about its x axis before it is moved, as a device's mirror_y does.
    """
    name: str
    cell: "Circuit"
    nets: dict
    x: float = 0.0
    y: float = 0.0
    mirror_y: bool = False
    columns: int = 1
    rows: int = 1
    pitch_x: float = 0.0
    pitch_y: float = 0.0

    def __post_init__(self):
        missing = [port for port in self.cell.ports if port not in self.nets]
        unknown = [port for port in self.nets if port not in self.cell.ports]
        if missing or unknown:
            raise ValueError("instance %s of %s: ports %s unconnected, %s not ports of the cell"
                             % (self.name, self.cell.name, missing or "none", unknown or "none"))
        if self.columns < 1 or self.rows < 1:
            raise ValueError("instance %s: an array needs at least one column and one row" % self.name)

    def copies(self):
        """Name and offset of each copy, one for a single instance."""
        if self.columns == 1 and self.rows == 1:
            return [(self.name, self.x, self.y)]
        return [("%s_%d_%d" % (self.name, column, row), self.x + column * self.pitch_x, self.y + row * self.pitch_y)
                for row in range(self.rows) for column in range(self.columns)]

    def place(self, x, y, dx, dy):
        return x + dx, (-y if self.mirror_y else y) + dy

    def net(self, copy, net):
        return self.nets[net] if net in self.nets else "%s_%s" % (copy, net)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, other, dx=0.0, dy=0.0):
        for device in other.devices:
            self.devices.append(Device(device.name, device.kind, device.nets, dict(device.params),
                                       device.x + dx, device.y + dy, device.mirror_y, device.netlisted))
        for shape in other.shapes:
            x0, y0, x1, y1 = shape.box
            self.shapes.append(Shape(shape.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), shape.net))
        for label in other.labels:
            self.labels.append(Label(label.net, label.layer, label.x + dx, label.y + dy, label.port))
        for instance in other.instances:
            self.instances.append(Instance(instance.name, instance.cell, dict(instance.nets), instance.x + dx,
                                           instance.y + dy, instance.mirror_y, instance.columns, instance.rows,
                                           instance.pitch_x, instance.pitch_y))

    def place(self, name, cell, nets, x=0.0, y=0.0, **array):
        """Place a cell by reference; returns the instance."""
        instance = Instance(name, cell, dict(nets), x, y, **array)
        self.instances.append(instance)
        return instance

    def flat(self):
        """The same circuit with every instance copied in, its inner nets named COPY_NET.

        A label of a placed cell is a pin here when its net is a port of this circuit.
        """
        flat = Circuit(self.name, list(self.ports))
        flat.add(Circuit(self.name, [], self.devices, self.shapes, self.labels))
        for instance in self.instances:
            child = instance.cell.flat()
            for copy, dx, dy in instance.copies():
                for device in child.devices:
                    x, y = instance.place(device.x, device.y, dx, dy)
                    flat.devices.append(Device("%s_%s" % (copy, device.name), device.kind,
                                               tuple(instance.net(copy, net) for net in device.nets),
                                               dict(device.params), x, y, device.mirror_y != instance.mirror_y,
                                               device.netlisted))
                for shape in child.shapes:
                    x0, y0 = instance.place(shape.box[0], shape.box[1], dx, dy)
                    x1, y1 = instance.place(shape.box[2], shape.box[3], dx, dy)
                    flat.rect(shape.layer, x0, y0, x1, y1, instance.net(copy, shape.net) if shape.net else "")
                for label in child.labels:
                    x, y = instance.place(label.x, label.y, dx, dy)
                    net = instance.net(copy, label.net)
                    flat.label(net, label.layer, x, y, net in self.ports)
        return flat

    def rename(self, names):
        for instance in self.instances:
            instance.nets = {port: names.get(net, net) for port, net in instance.nets.items()}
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

    def boxes(self):
        """Boxes of the drawn shapes, those of placed cells included; PCells are not counted."""
        boxes = [shape.box for shape in self.shapes]
        for instance in self.instances:
            for x0, y0, x1, y1 in instance.cell.boxes():
                for _, dx, dy in instance.copies():
                    (ax, ay), (bx, by) = instance.place(x0, y0, dx, dy), instance.place(x1, y1, dx, dy)
                    boxes.append((min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
        return boxes

    def bbox(self):
        boxes = self.boxes()
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
