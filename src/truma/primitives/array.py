from dataclasses import dataclass, replace

from truma.layout import Layout
from truma.primitives import row
from truma.primitives.ring import default_width
from truma.primitives.unit import UnitTransistor, clear_wide_metal, nm, ringed, well_ports
from truma.tech import sky130 as tech

rule = tech.rules
dummy = "D"
# device letters in order; D is the dummy
letters = "ABCEFGHIJKLMNOPQRSTUVWXYZ"
grid_pattern = ("DABBAD", "DBAABD")
three_pattern = ("DABCCBAD",)
dummy_terminals = row.Terminals("b", "b", "b")
trunk_width = row.strip_width
trunk_pitch = trunk_width + rule["m1.2"]
via_half = rule["via.1a"] // 2
# ring width of ringed(), whose met1 the body buses drop onto
ring_width = nm(default_width)


def terminals(letter):
    if letter == dummy:
        return dummy_terminals
    name = letter.lower()
    return row.Terminals(f"d{name}", f"g{name}", f"s{name}")


def device_letters(rows):
    return [letter for letter in letters if any(letter in line for line in rows)]


def ports(rows, well):
    nets = []
    for letter in device_letters(rows):
        nets += [terminals(letter).drain, terminals(letter).gate, terminals(letter).source]
    return tuple(nets) + well_ports(well)


def centroids(finger_rows, unit):
    """Centre of each letter's gates in nm, x from the left diffusion edge and y from the bottom row."""
    places = {}
    for index, line in enumerate(finger_rows):
        plan = _plan(line, unit)
        for finger in plan.fingers:
            places.setdefault(finger.letter, []).append((finger.left + plan.length / 2, index))
    return {letter: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for letter, spots in places.items()}


def _plan(line, unit):
    table = {letter: terminals(letter) for letter in set(line)}
    return row.plan_row(line, [nm(unit.w)] * len(line), table, nm(unit.l), symmetric=True)


def devices(finger_rows, unit):
    """One kit device per letter, its fingers and drawn diffusion summed over the rows."""
    present = sorted({letter for line in finger_rows for letter in line if letter != dummy})
    order = present + ([dummy] if any(dummy in line for line in finger_rows) else [])
    names = {letter: f"M{letter}" for letter in present} | {dummy: "MDUMMY"}
    total = {}
    for line in finger_rows:
        table = {letter: terminals(letter) for letter in set(line)}
        for device in row.devices(_plan(line, unit), table, unit.kind.model, names, order):
            if device.name not in total:
                total[device.name] = device
                continue
            seen = total[device.name]
            total[device.name] = replace(
                seen, w=seen.w + device.w, fingers=seen.fingers + device.fingers,
                source_area=seen.source_area + device.source_area, drain_area=seen.drain_area + device.drain_area,
                source_perimeter=seen.source_perimeter + device.source_perimeter,
                drain_perimeter=seen.drain_perimeter + device.drain_perimeter)
    return [total[names[letter]] for letter in order]


def draw(name, finger_rows, unit, cell_ports):
    """Rows stacked upwards, each net's buses joined across rows by a met1 trunk at a side."""
    cell = Layout(name, cell_ports)
    kind = unit.kind
    drawn = []
    sides = []
    y = 0
    for line in finger_rows:
        present = [letter for letter in letters if letter in line]
        table = {letter: terminals(letter) for letter in set(line)}
        top = [terminals(letter).drain for letter in present] + [terminals(letter).gate for letter in present]
        bottom = [terminals(letter).source for letter in present] + (["b"] if dummy in line else [])
        part = Layout(name, cell_ports)
        buses, inner = row.draw_row(part, _plan(line, unit), kind, terminals=table, top=top, bottom=bottom,
                                    outer_metal1=False)
        dy = y - inner[1]
        cell.place(part, 0, dy)
        drawn.append({net: bus.moved(0, dy) for net, bus in buses.items()})
        sides += [inner[0], inner[2]]
        y = inner[3] + dy
    core = (min(sides), 0, max(sides), y)

    # trunks for nets in more than one row, alternating sides
    shared = [net for net in cell_ports if net != "b" and sum(net in buses for buses in drawn) > 1]
    left, right = core[0], core[2]
    for index, net in enumerate(shared):
        step = index // 2
        if index % 2 == 0:
            trunk_right = core[0] - step * trunk_pitch
            trunk = (trunk_right - trunk_width, trunk_right)
            left = min(left, trunk[0])
        else:
            trunk_left = core[2] + step * trunk_pitch
            trunk = (trunk_left, trunk_left + trunk_width)
            right = max(right, trunk[1])
        spans = [buses[net] for buses in drawn if net in buses]
        cell.add("met1", trunk[0], min(b.bottom for b in spans), trunk[1], max(b.top for b in spans), net=net)
        centre = (trunk[0] + trunk[1]) // 2
        for bus in spans:
            cell.add("met2", min(bus.left, trunk[0]), bus.bottom, max(bus.right, trunk[1]), bus.top, net=net)
            row.via(cell, centre, (bus.bottom + bus.top) // 2, net)

    space = row.island_space
    inner = (left - space if left < core[0] else left, 0, right + space if right > core[2] else right, y)
    # grown before the body buses, which run out to the ring's sides
    inner = clear_wide_metal(cell, inner)

    # body buses run out onto the ring on both sides
    for buses in drawn:
        if "b" not in buses:
            continue
        bus = buses["b"]
        centres = (inner[0] - ring_width // 2, inner[2] + ring_width // 2)
        reach = via_half + rule["via.5a"]
        cell.add("met2", centres[0] - reach, bus.bottom, centres[1] + reach, bus.top, net="b")
        for x in centres:
            row.via(cell, x, (bus.bottom + bus.top) // 2, "b")

    for net in cell_ports:
        if net not in well_ports(unit.well):
            cell.pin(net, next(buses[net] for buses in drawn if net in buses))
    ringed(cell, inner, unit.well)
    return cell.at_origin()


class _Rows:
    """Centroids, devices and layout of a primitive that gives its finger_rows, name and ports."""

    def centroids(self):
        return centroids(self.finger_rows(), self.unit)

    def devices(self):
        return devices(self.finger_rows(), self.unit)

    def layout(self):
        return draw(self.name, self.finger_rows(), self.unit, self.ports)


def _check_unit(unit):
    if not isinstance(unit, UnitTransistor):
        raise ValueError(f"unit: {unit!r} is not a UnitTransistor")


@dataclass(frozen=True)
class UnitArray(_Rows):
    """Each device letter is one unit of the unit's fingers; each D is one dummy finger tied to b."""

    unit: UnitTransistor
    pattern: tuple = grid_pattern

    def __post_init__(self):
        _check_unit(self.unit)
        rows = self.pattern
        if not isinstance(rows, tuple) or not rows or not all(isinstance(line, str) and line for line in rows):
            raise ValueError(f"pattern: {rows!r} must be a tuple of one or more rows of letters")
        if len({len(line) for line in rows}) != 1:
            raise ValueError(f"pattern: rows of unequal length {', '.join(str(len(line)) for line in rows)}")
        unknown = sorted({letter for line in rows for letter in line} - set(letters) - {dummy})
        if unknown:
            raise ValueError(f"pattern: unknown letter {', '.join(map(repr, unknown))}; devices are {letters[:4]}... and {dummy} is a dummy")
        used = device_letters(rows)
        if not used:
            raise ValueError(f"pattern: {rows!r} holds no device")
        missing = [letter for letter in letters[:letters.index(used[-1]) + 1] if letter not in used]
        if missing:
            raise ValueError(f"pattern: letter {', '.join(missing)} has no units; device letters run from A without a gap")

    @property
    def name(self):
        unit = self.unit
        base = f"{unit.device}{unit.size_name}{unit.well_name}"
        if self.pattern == grid_pattern:
            return f"array_{base}_nf{unit.fingers}"
        if self.pattern == three_pattern:
            return f"array3_{base}_nf{unit.fingers}"
        return f"array_{base}_{'_'.join(self.pattern)}_nf{unit.fingers}"

    @property
    def ports(self):
        return ports(self.pattern, self.unit.well)

    def finger_rows(self):
        fingers = self.unit.fingers
        return tuple("".join(letter if letter == dummy else letter * fingers for letter in line) for line in self.pattern)


@dataclass(frozen=True)
class CommonCentroidPair(_Rows):
    """Two rows A B / B A, each device with `fingers` fingers in each row and a dummy finger at each end."""

    unit: UnitTransistor
    fingers: int = 1

    def __post_init__(self):
        _check_unit(self.unit)
        if self.unit.fingers != 1:
            raise ValueError(f"unit: {self.unit.name} has {self.unit.fingers} fingers; the pair takes a one-finger unit and sets the count by fingers")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers!r} must be a whole number of 1 or more")

    @property
    def name(self):
        unit = self.unit
        return f"pair_{unit.device}{unit.size_name}{unit.well_name}_nf{self.fingers}"

    @property
    def ports(self):
        return ports(("AB",), self.unit.well)

    def finger_rows(self):
        a, b = "A" * self.fingers, "B" * self.fingers
        return (dummy + a + b + dummy, dummy + b + a + dummy)
