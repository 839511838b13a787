import sys
from pathlib import Path

import amplifier
from truma.layout import Layout
from truma.tech import sky130 as tech
from truma.views import gds, lef

rule = tech.rules

# top to bottom: the output branch with its cascodes, the upper half with G1, the input node, the lower half with G3,
# then the reference and the power-down logic, so that X and the input gates stay short and the switches sit apart.
# Each tap sits beside its mirror, because vss drops along its trunk to the top edge: with the tap of M7 at the top,
# taking the wire resistance of vss out of the extracted netlist moved the output current at tt by 1.9 uA
order = (
    "header", "m5_m6", "m6_cascode", "tap5", "bypass_p", "gate5_n", "gate5_p", "cascode_n", "cascode_p",
    "m10_m9", "pullup", "park1", "m1_m2",
    "switch", "clamp",
    "m3_m4", "park3", "foot", "m7_m8", "tap7", "m8_cascode", "bypass_n", "park7", "park8",
    "m12_m11_m13", "shunt", "enabler", "injector", "inverter_p", "inverter_n",
)
gap = 2000
# nwell.7 keeps other n-wells 4.5 um from the deep n-well
well_gap = 5000
channel_margin = 1000
via_half = rule["via.1a"] // 2
via2_half = rule["via2.1a"] // 2
stub_half = via2_half + 50
trunk_width = rule["via2.1a"] + 2 * rule["m3.4"] + 10
trunk_pitch = trunk_width + rule["m3.2"] + 60
least_trunk = 800


def place(sizes):
    """Each group's primitive, stacked downwards in order, with its pins renamed to the amplifier's nets."""
    groups = {group.name: group for group in amplifier.groups(sizes)}
    if set(groups) != set(order):
        raise ValueError(f"groups not placed or unknown: {sorted(set(groups) ^ set(order))}")
    cell = Layout(amplifier.name, amplifier.ports)
    parts = {name: groups[name].primitive.layout() for name in order}
    # right-aligned on the routing channel, so that the narrow cells of X and the input have short stubs
    widest = max(part.bbox()[2] - part.bbox()[0] for part in parts.values())
    pins = []
    top = 0
    previous = None
    for name in order:
        group, part = groups[name], parts[name]
        left, bottom, right, part_top = part.bbox()
        space = well_gap if "m1_m2" in (name, previous) else gap
        dy = (top - space - part_top) if previous else -part_top
        dx = widest - right
        cell.place(part, dx, dy, nets=group.nets)
        for pin in part.pins:
            pins.append((group.nets[pin.net], pin.layer, pin.rect.moved(dx, dy)))
        top = bottom + dy
        previous = name
    return cell, pins


def route(cell, pins):
    """A met2 stub from every pin to a met3 trunk of its net in a channel on the right; ports rise to the top edge."""
    left, bottom, right, top = cell.bbox()
    nets = sorted({net for net, _, _ in pins}, key=lambda net: (net not in amplifier.ports, net))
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
        high = edge if net in amplifier.ports else max(max(centres) + via2_half + rule["m3.4"], low + least_trunk)
        trunk = cell.add("met3", x - trunk_width // 2, low, x + trunk_width // 2, high, net=net)
        if net in amplifier.ports:
            cell.pin(net, cell.add("met3", trunk.left, high - trunk_width, trunk.right, high, net=net))
    return cell


def draw(sizes):
    cell, pins = place(sizes)
    return route(cell, pins).at_origin()


def main(folder):
    layout = draw(amplifier.load())
    for view in ("gds", "lef"):
        (folder / view).mkdir(parents=True, exist_ok=True)
    gds.write(layout, folder / "gds" / f"{layout.name}.gds")
    lef.write(layout, folder / "lef" / f"{layout.name}.lef", amplifier.directions)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
