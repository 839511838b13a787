from dataclasses import dataclass

from truma.layout import Layout
from truma.primitives import row
from truma.primitives.ring import GuardRing, format_um
from truma.tech import sky130 as tech

wells = {"n": ("substrate", "isolated"), "p": ("nwell",)}
ring_kinds = {"substrate": "substrate", "nwell": "nwell", "isolated": "deep_nwell"}
default_w = 2.0
default_l = 0.5
terminals = {"A": row.Terminals("d", "g", "s")}


def nm(value):
    return round(value * 1000)


def on_grid(field_name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{field_name}: {value!r} is not a number")
    if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % tech.grid:
        raise ValueError(f"{field_name}: {value} um is not on the {tech.grid} nm grid")


def ringed(layout, inner, well, net="b"):
    """Encloses the contents in the guard ring of the well, whose nets become ports."""
    inner = clear_wide_metal(layout, inner)
    inner = tuple(value - value % tech.grid if index < 2 else value + (-value) % tech.grid
                  for index, value in enumerate(inner))
    left, bottom, right, top = inner
    ring = GuardRing(ring_kinds[well], (right - left) / 1000, (top - bottom) / 1000, net=net)
    first = len(layout.rects)
    ring.draw(layout, *inner)
    for port in ring.ports:
        layout.pin(port, next(r for r in layout.rects[first:] if r.layer == "met1" and r.net == port))


def clear_wide_metal(cell, inner):
    """The inner box grown where metal1 wider than 3 um, the strap of a dummy gate over a long channel, lies nearer
    to the ring's metal1 at its edge than m1.3b allows."""
    wide = [r for r in cell.rects if r.layer == "met1" and min(r.width, r.height) > tech.rules["m1.3b.width"]]
    if not wide:
        return inner
    least = tech.rules["m1.3b"]
    left, bottom, right, top = inner
    left -= max(0, least - (min(r.left for r in wide) - left))
    bottom -= max(0, least - (min(r.bottom for r in wide) - bottom))
    right += max(0, least - (right - max(r.right for r in wide)))
    top += max(0, least - (top - max(r.top for r in wide)))
    return (left, bottom, right, top)


def well_ports(well):
    return ("b", "nwell") if well == "isolated" else ("b",)


@dataclass(frozen=True)
class UnitTransistor:
    device: str
    w: float = default_w
    l: float = default_l
    fingers: int = 1
    well: str = ""

    def __post_init__(self):
        if self.device not in tech.devices:
            raise ValueError(f"device: {self.device!r} is not one of {sorted(tech.devices)}")
        kind = tech.devices[self.device]
        on_grid("w", self.w)
        on_grid("l", self.l)
        if nm(self.w) < kind.least_w:
            raise ValueError(f"w: {self.w} um is under the least width of {self.device}, {kind.least_w / 1000} um")
        if nm(self.l) < kind.least_l:
            raise ValueError(f"l: {self.l} um is under the least length of {self.device}, {kind.least_l / 1000} um")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers!r} must be a whole number of 1 or more")
        allowed = wells[kind.polarity]
        if self.well == "":
            object.__setattr__(self, "well", allowed[0])
        elif self.well not in allowed:
            raise ValueError(f"well: {self.well!r} is not allowed for {self.device}, which takes {', '.join(allowed)}")

    @property
    def kind(self):
        return tech.devices[self.device]

    @property
    def size_name(self):
        kind = self.kind
        if (nm(self.w), nm(self.l)) == (nm(default_w), nm(default_l)):
            return ""
        if (nm(self.w), nm(self.l)) == (kind.least_w, kind.least_l):
            return "_min"
        return f"_w{format_um(nm(self.w))}_l{format_um(nm(self.l))}"

    @property
    def well_name(self):
        return "_dnw" if self.well == "isolated" else ""

    @property
    def name(self):
        return f"unit_{self.device}{self.size_name}{self.well_name}_nf{self.fingers}"

    @property
    def pitch(self):
        return nm(self.l) + row.diffusion_length

    def plan(self):
        return row.plan_row("A" * self.fingers, [nm(self.w)] * self.fingers, terminals, nm(self.l))

    def devices(self):
        return row.devices(self.plan(), terminals, self.kind.model, {"A": "M1"}, "A")

    def layout(self):
        cell = Layout(self.name, ("d", "g", "s") + well_ports(self.well))
        buses, inner = row.draw_row(cell, self.plan(), self.kind, terminals, top=["g", "d"], bottom=["s"])
        for net in ("d", "g", "s"):
            cell.pin(net, buses[net])
        ringed(cell, inner, self.well)
        return cell.at_origin()
