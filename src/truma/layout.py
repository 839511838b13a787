from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str | None = None

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty {self.layer} rectangle {self.box}")

    @property
    def box(self):
        return (self.left, self.bottom, self.right, self.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy, nets=None):
        net = self.net if nets is None or self.net is None else nets.get(self.net, self.net)
        return Rect(self.layer, self.left + dx, self.bottom + dy, self.right + dx, self.top + dy, net)


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple
    w: int
    l: int
    fingers: int
    source_area: int
    drain_area: int
    source_perimeter: int
    drain_perimeter: int


@dataclass
class Layout:
    name: str
    ports: tuple
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top, net=None):
        rect = Rect(layer, left, bottom, right, top, net)
        self.rects.append(rect)
        return rect

    def pin(self, net, rect):
        if net not in self.ports:
            raise ValueError(f"{net} is not a port of {self.name}")
        self.pins.append(Pin(net, rect.layer, rect))

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise ValueError(f"{self.name} has no shapes")
        return (
            min(r.left for r in chosen),
            min(r.bottom for r in chosen),
            max(r.right for r in chosen),
            max(r.top for r in chosen),
        )

    def place(self, other, dx=0, dy=0, nets=None):
        for rect in other.rects:
            self.rects.append(rect.moved(dx, dy, nets))

    def moved(self, dx, dy):
        out = Layout(self.name, self.ports)
        out.rects = [r.moved(dx, dy) for r in self.rects]
        out.pins = [Pin(p.net, p.layer, p.rect.moved(dx, dy)) for p in self.pins]
        return out

    def at_origin(self):
        left, bottom, _, _ = self.bbox()
        return self.moved(-left, -bottom)
