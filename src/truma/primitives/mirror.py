from dataclasses import dataclass

from truma.layout import Layout
from truma.primitives import row
from truma.primitives.unit import UnitTransistor, format_um, nm, on_grid, ringed, well_ports

terminals = {
    "A": row.Terminals("in", "in", "s"),
    "B": row.Terminals("out", "in", "s"),
    "D": row.Terminals("s", "s", "s"),
}
names = {"A": "MIN", "B": "MOUT", "D": "MDUMMY"}
# output finger width of the grid's trim cells
trim_width = 1.95


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _spread(first, second):
    """Orders chunks of two kinds so that each kind is spread evenly."""
    total = len(first) + len(second)
    if not first:
        return list(second)
    places = {round((index + 0.5) * total / len(first) - 0.5) for index in range(len(first))}
    first, second = list(first), list(second)
    return [first.pop(0) if place in places else second.pop(0) for place in range(total)]


def _chunks(letter, count):
    return [letter * 2] * (count // 2) + [letter] * (count % 2)


def interdigitate(inputs, outputs):
    """A symmetric finger order of inputs A and outputs B in pairs, so that both share one centroid."""
    centre = ("A" if inputs % 2 else "") + ("B" if outputs % 2 else "")
    half_a, half_b = inputs // 2, outputs // 2
    pairs_a, pairs_b = _chunks("A", half_a), _chunks("B", half_b)
    singles = [chunk for chunk in pairs_b + pairs_a if len(chunk) == 1]
    pairs = _spread([c for c in pairs_a if len(c) == 2], [c for c in pairs_b if len(c) == 2])
    half = "".join(pairs + singles)
    return half + centre + half[::-1]


@dataclass(frozen=True)
class Mirror:
    unit: UnitTransistor
    ratio: tuple = (1, 1)
    output_w: float | None = None
    dummies: int = 1

    def __post_init__(self):
        if not isinstance(self.unit, UnitTransistor):
            raise ValueError(f"unit: {self.unit!r} is not a UnitTransistor")
        if not isinstance(self.ratio, tuple) or len(self.ratio) != 2 or not all(_whole(r) for r in self.ratio):
            raise ValueError(f"ratio: {self.ratio!r} must be two whole numbers, input units to output units")
        if min(self.ratio) < 1:
            raise ValueError(f"ratio: {self.ratio!r} must have at least one unit on each side")
        if self.output_w is None:
            object.__setattr__(self, "output_w", self.unit.w)
        on_grid("output_w", self.output_w)
        least = self.unit.kind.least_w
        if nm(self.output_w) < least:
            raise ValueError(f"output_w: {self.output_w} um is under the least width of {self.unit.device}, {least / 1000} um")
        if not _whole(self.dummies) or self.dummies < 1:
            raise ValueError(f"dummies: {self.dummies!r} must be a whole number of 1 or more at each end")

    @property
    def trimmed(self):
        return nm(self.output_w) != nm(self.unit.w)

    @property
    def name(self):
        unit = self.unit
        base = f"mirror_{unit.device}{unit.size_name}{unit.well_name}"
        inputs, outputs = self.ratio
        ends = "" if self.dummies == 1 else f"_dummies{self.dummies}"
        if not self.trimmed:
            return f"{base}_{inputs}to{outputs}{ends}_nf{unit.fingers}"
        if self.ratio == (1, 1) and nm(self.output_w) == nm(trim_width):
            return f"{base}_trim{ends}_nf{unit.fingers}"
        return f"{base}_{inputs}to{outputs}_out{format_um(nm(self.output_w))}{ends}_nf{unit.fingers}"

    @property
    def drawn_ratio(self):
        """Output to input current as drawn: width times units on each side."""
        inputs, outputs = self.ratio
        return (nm(self.output_w) * outputs) / (nm(self.unit.w) * inputs)

    @property
    def pattern(self):
        inputs, outputs = self.ratio
        fingers = self.unit.fingers
        active = interdigitate(inputs * fingers, outputs * fingers)
        return "D" * self.dummies + active + "D" * self.dummies

    def widths(self):
        pattern = self.pattern
        widths = [nm(self.output_w) if letter == "B" else nm(self.unit.w) for letter in pattern]
        # dummies take the width of the finger beside them, to share its diffusion
        for index in range(self.dummies - 1, -1, -1):
            widths[index] = widths[index + 1]
            widths[-1 - index] = widths[-2 - index]
        return widths

    def plan(self):
        return row.plan_row(self.pattern, self.widths(), terminals, nm(self.unit.l), symmetric=True)

    def devices(self):
        return row.devices(self.plan(), terminals, self.unit.kind.model, names, "ABD")

    def layout(self):
        cell = Layout(self.name, ("in", "out", "s") + well_ports(self.unit.well))
        buses, inner = row.draw_row(cell, self.plan(), self.unit.kind, terminals, top=["out", "in"], bottom=["s"])
        for net in ("in", "out", "s"):
            cell.pin(net, buses[net])
        ringed(cell, inner, self.unit.well)
        return cell.at_origin()
