from truma.layout import Layout, Pin, Rect
from truma.primitives.unit import UnitTransistor
from truma.tech import sky130 as tech
from truma.views import gds, lef

rule = tech.rules

gap = 2000
# nwell.7 keeps other n-wells 4.5 um from a deep n-well
well_gap = 5000
channel_margin = 1000
via_half = rule["via.1a"] // 2
via2_half = rule["via2.1a"] // 2
stub_half = via2_half + 50
trunk_width = rule["via2.1a"] + 2 * rule["m3.4"] + 10
trunk_pitch = trunk_width + rule["m3.2"] + 60
least_trunk = 800


def isolated(group):
    primitive = group.primitive
    unit = primitive if isinstance(primitive, UnitTransistor) else primitive.unit
    return unit.well == "isolated"


def place(name, ports, groups, order):
    """Each group's primitive, stacked downwards in order and right-aligned on the routing channel, with its pins
    renamed to the block's nets."""
    groups = {group.name: group for group in groups}
    if set(groups) != set(order) or len(order) != len(set(order)):
        raise ValueError(f"groups not placed, placed twice or unknown: {sorted(set(groups) ^ set(order))}")
    cell = Layout(name, ports)
    parts = {group_name: groups[group_name].primitive.layout() for group_name in order}
    widest = max(part.bbox()[2] - part.bbox()[0] for part in parts.values())
    pins = []
    top = 0
    previous = None
    for group_name in order:
        group, part = groups[group_name], parts[group_name]
        left, bottom, right, part_top = part.bbox()
        space = well_gap if previous and (isolated(group) or isolated(groups[previous])) else gap
        dy = (top - space - part_top) if previous else -part_top
        dx = widest - right
        cell.place(part, dx, dy, nets=group.nets)
        for pin in part.pins:
            pins.append((group.nets[pin.net], pin.layer, pin.rect.moved(dx, dy)))
        top = bottom + dy
        previous = group_name
    return cell, pins


def route(cell, pins, ports, last=()):
    """A met2 stub from every pin to a met3 trunk of its net in a channel on the right; ports rise to the top edge.
    The ports come first from the cell outwards, in name order, except those in last, which take the outermost
    trunks."""
    left, bottom, right, top = cell.bbox()
    nets = sorted({net for net, _, _ in pins}, key=lambda net: (net in last, net not in ports, net))
    trunks = {net: right + channel_margin + index * trunk_pitch + trunk_width // 2 for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    for net, layer, rect in pins:
        x = trunks[net]
        centre = (rect.bottom + rect.top) // 2
        centre -= centre % tech.grid
        if layer == "met1":
            via_x = rect.right - via_half - rule["via.5a"]
            via_x -= via_x % tech.grid
            cell.add("via", via_x - via_half, centre - via_half, via_x + via_half, centre + via_half, net=net)
            start = via_x - via_half - rule["via.5a"]
            low, high = centre - stub_half, centre + stub_half
        elif layer == "met2":
            start, low, high = rect.left, rect.bottom, rect.top
        else:
            raise ValueError(f"pin {net} on {layer} has no route")
        cell.add("met2", start, low, x + via2_half + rule["via2.5"], high, net=net)
        cell.add("via2", x - via2_half, centre - via2_half, x + via2_half, centre + via2_half, net=net)
        reach[net].append(centre)
    edge = max(top, max(max(values) for values in reach.values()) + via2_half + rule["m3.4"])
    for net, centres in reach.items():
        x = trunks[net]
        low = min(centres) - via2_half - rule["m3.4"]
        # m3.6 asks 0.24 um2 of a trunk
        high = edge if net in ports else max(max(centres) + via2_half + rule["m3.4"], low + least_trunk)
        trunk = cell.add("met3", x - trunk_width // 2, low, x + trunk_width // 2, high, net=net)
        if net in ports:
            cell.pin(net, cell.add("met3", trunk.left, high - trunk_width, trunk.right, high, net=net))
    return cell


def mirrored(cell):
    """The cell turned over left to right, so that its channel and pins face the other way."""
    out = Layout(cell.name, cell.ports)
    out.rects = [Rect(rect.layer, -rect.right, rect.bottom, -rect.left, rect.top, rect.net) for rect in cell.rects]
    out.pins = [Pin(pin.net, pin.layer, Rect(pin.rect.layer, -pin.rect.right, pin.rect.bottom, -pin.rect.left,
                                             pin.rect.top, pin.rect.net)) for pin in cell.pins]
    return out


def write(layout, folder, directions):
    """The block's GDS and LEF under folder/gds and folder/lef."""
    for view in ("gds", "lef"):
        (folder / view).mkdir(parents=True, exist_ok=True)
    gds.write(layout, folder / "gds" / f"{layout.name}.gds")
    lef.write(layout, folder / "lef" / f"{layout.name}.lef", directions)
