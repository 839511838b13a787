from dataclasses import dataclass, field

from truma.layout import Device
from truma.primitives.ring import spread
from truma.tech import sky130 as tech

rule = tech.rules

# source and drain length: a contact with licon.11 to the gate on both sides, and
# the kit's 0.29 um diffusion convention for as, ad, ps and pd
diffusion_length = 290
island_space = rule["difftap.3"]
# poly contact to diffusion, the larger of licon.14 and licon.9 for PMOS
gate_contact_space = max(rule["licon.14"], rule["licon.9"])
strip_width = rule["via.1a"] + 2 * rule["via.4a"]
bus_width = rule["via.1a"] + 2 * rule["via.5a"]
# buses lie in met1 and met2
bus_pitch = bus_width + max(rule["m1.2"], rule["m2.2"])
contact = rule["licon.1"]
half = contact // 2
# least half width of poly around a gate contact
pad_half = half + rule["licon.8"]


@dataclass(frozen=True)
class Terminals:
    drain: str
    gate: str
    source: str


@dataclass
class Region:
    left: int
    net: str
    island: int


@dataclass
class Finger:
    letter: str
    left: int
    width: int
    island: int
    source_on_left: bool


@dataclass
class Plan:
    length: int
    fingers: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    islands: list = field(default_factory=list)

    @property
    def right(self):
        return self.regions[-1].left + diffusion_length


def plan_row(letters, widths, terminals, length, symmetric=False):
    """Places fingers on shared diffusion, breaking it where the nets or widths of neighbours differ.

    A symmetric row mirrors the orientation of its left half into its right half,
    so that a palindromic pattern is drawn symmetric.
    """
    count = len(letters)
    source_on_left = [True] * count
    breaks = [True] * count
    matched = 0
    while matched < count // 2 and (letters[matched], widths[matched]) == (letters[-1 - matched], widths[-1 - matched]):
        matched += 1
    mirrored = count - matched if symmetric else count
    left_net = left_width = None
    for index, letter in enumerate(letters):
        nets = terminals[letter]
        if index >= mirrored:
            source_on_left[index] = not source_on_left[count - 1 - index]
        elif (left_net, left_width) == (nets.drain, widths[index]):
            source_on_left[index] = False
        inner = nets.source if source_on_left[index] else nets.drain
        breaks[index] = (left_net, left_width) != (inner, widths[index])
        left_net = nets.drain if source_on_left[index] else nets.source
        left_width = widths[index]

    plan = Plan(length)
    for index, letter in enumerate(letters):
        nets = terminals[letter]
        inner = nets.source if source_on_left[index] else nets.drain
        outer = nets.drain if source_on_left[index] else nets.source
        if breaks[index]:
            x = plan.regions[-1].left + diffusion_length + island_space if plan.regions else 0
            plan.islands.append(widths[index])
            plan.regions.append(Region(x, inner, len(plan.islands) - 1))
        gate_left = plan.regions[-1].left + diffusion_length
        plan.fingers.append(Finger(letter, gate_left, widths[index], len(plan.islands) - 1, source_on_left[index]))
        plan.regions.append(Region(gate_left + length, outer, len(plan.islands) - 1))
    return plan


def devices(plan, terminals, model, names, order, body="b"):
    """Kit devices, one per letter, with as, ad, ps and pd from the drawn regions.

    A region shared by the fingers of two devices is split between them.
    """
    totals = {letter: {"source": [0, 0], "drain": [0, 0]} for letter in order}
    for region in plan.regions:
        touching = [f for f in plan.fingers if f.island == region.island
                    and region.left in (f.left - diffusion_length, f.left + plan.length)]
        height = plan.islands[region.island]
        for letter in {f.letter for f in touching}:
            share = sum(1 for f in touching if f.letter == letter) / len(touching)
            side = "source" if region.net == terminals[letter].source else "drain"
            totals[letter][side][0] += share * diffusion_length * height
            totals[letter][side][1] += share * 2 * (diffusion_length + height)
    result = []
    for letter in order:
        fingers = [f for f in plan.fingers if f.letter == letter]
        if not fingers:
            continue
        if len({f.width for f in fingers}) != 1:
            raise ValueError(f"device {letter} has fingers of several widths")
        nets = terminals[letter]
        source, drain = totals[letter]["source"], totals[letter]["drain"]
        result.append(Device(names[letter], model, (nets.drain, nets.gate, nets.source, body),
                             sum(f.width for f in fingers), plan.length, len(fingers),
                             round(source[0]), round(drain[0]), round(source[1]), round(drain[1])))
    return result


def draw_row(layout, plan, kind, terminals, top, bottom, outer_metal1=True):
    """Draws the row with diffusion from y = 0, its straps and its buses.

    top and bottom list the bus nets from the row outwards. The outermost bus of
    each side is met1 when outer_metal1 is set, and every other bus met2. Returns
    the bus of each net and the box that a ring must enclose.
    """
    length = plan.length
    tallest = max(plan.islands)
    row_left, row_right = plan.regions[0].left, plan.right
    bottom_nets = set(bottom)

    # diffusion, implant and threshold layers
    for island, width in enumerate(plan.islands):
        regions = [r for r in plan.regions if r.island == island]
        layout.add("diff", regions[0].left, 0, regions[-1].left + diffusion_length, width)
    implant = "nsdm" if kind.polarity == "n" else "psdm"
    grow = rule["nsd.5a"]
    layout.add(implant, row_left - grow, -grow, row_right + grow, tallest + grow)

    # gates: top nets take a poly strap above, bottom nets a contact below
    gate_contact = tallest + gate_contact_space
    strap_bottom = gate_contact - rule["licon.8a"]
    strap_top = gate_contact + contact + rule["licon.8a"]
    low_contact = -gate_contact_space - contact
    runs = []
    lows = []
    for finger in plan.fingers:
        gate = terminals[finger.letter].gate
        if gate in bottom_nets:
            layout.add("poly", finger.left, low_contact - rule["licon.8a"], finger.left + length, tallest + rule["poly.8"])
            centre = snap(finger.left + length // 2)
            # pads of dummies on one diffusion would sit closer than poly.2, li.3 and npc.2, so they join
            if lows and lows[-1][0] == gate and lows[-1][2] >= finger.left - diffusion_length:
                lows[-1][2] = finger.left + length
                lows[-1][3].append(centre)
            else:
                lows.append([gate, finger.left, finger.left + length, [centre]])
            runs.append(None)
            continue
        layout.add("poly", finger.left, -rule["poly.8"], finger.left + length, strap_bottom)
        if runs and runs[-1] is not None and runs[-1][0] == gate:
            runs[-1][2] = finger.left + length
        else:
            runs.append([gate, finger.left, finger.left + length])
    for gate, left, right, centres in lows:
        pad_left = min(left, centres[0] - pad_half)
        pad_right = max(right, centres[-1] + pad_half)
        layout.add("poly", pad_left, low_contact - rule["licon.8a"], pad_right, low_contact + contact + rule["licon.8a"])
        for centre in centres:
            layout.add("licon", centre - half, low_contact, centre + half, low_contact + contact, net=gate)
            layout.add("mcon", centre - half, low_contact, centre + half, low_contact + contact, net=gate)
        layout.add("li1", centres[0] - half - rule["li.5"], low_contact, centres[-1] + half + rule["li.5"], low_contact + contact, net=gate)
        layout.add("npc", centres[0] - half - rule["npc.5"], low_contact - rule["npc.5"],
                   centres[-1] + half + rule["npc.5"], low_contact + contact + rule["npc.5"])
    gate_cuts = []
    risers = []
    for run in runs:
        if run is None:
            continue
        gate, left, right = run
        if right - left < 2 * pad_half:
            # a short single gate widens into a pad, clear of its neighbours by poly.2
            centre = snap((left + right) // 2)
            left, right = min(left, centre - pad_half), max(right, centre + pad_half)
        layout.add("poly", left, strap_bottom, right, strap_top, net=gate)
        cuts = spread(left + rule["licon.8"], right - rule["licon.8"], contact, contact + rule["licon.2"])
        if not cuts:
            raise ValueError(f"l: a gate strap of {right - left} nm has no room for a contact")
        for x in cuts:
            layout.add("licon", x - half, gate_contact, x + half, gate_contact + contact, net=gate)
        gate_cuts += cuts
        # riser over the source region nearest the middle of the run, whose strip goes down
        candidates = [r for r in plan.regions if r.net in bottom_nets and left - diffusion_length <= r.left <= right]
        middle = (left + right) // 2
        riser = min(candidates, key=lambda r: (abs(r.left + diffusion_length // 2 - middle), r.left))
        centre = riser.left + diffusion_length // 2
        li_left = min(cuts[0] - half - rule["li.5"], centre - half)
        li_right = max(cuts[-1] + half + rule["li.5"], centre + half)
        layout.add("li1", li_left, gate_contact, li_right, gate_contact + contact, net=gate)
        layout.add("mcon", centre - half, gate_contact, centre + half, gate_contact + contact, net=gate)
        risers.append((gate, centre))
    if gate_cuts:
        layout.add("npc", min(gate_cuts) - half - rule["npc.5"], gate_contact - rule["npc.5"],
                   max(gate_cuts) + half + rule["npc.5"], gate_contact + contact + rule["npc.5"])

    # bus levels
    top_base = gate_contact + contact + rule["m1.5"] + rule["m1.2"]
    top_bus = {net: top_base + level * bus_pitch for level, net in enumerate(top)}
    bottom_base = -rule["m1.2"] - bus_width
    bottom_bus = {net: bottom_base - level * bus_pitch for level, net in enumerate(bottom)}
    outer = {top[-1], bottom[-1]} if outer_metal1 else set()

    # source and drain contacts, li1 and met1 strips
    strip_half = strip_width // 2
    for region in plan.regions:
        height = plan.islands[region.island]
        x = region.left + diffusion_length // 2
        rows = spread(rule["licon.5c"], height - rule["licon.5c"], contact, contact + rule["licon.2"])
        via_rows = spread(rows[0] - half, rows[-1] + half, contact, contact + rule["ct.2"])
        for y in rows:
            layout.add("licon", x - half, y - half, x + half, y + half, net=region.net)
        layout.add("li1", x - half, rows[0] - half - rule["li.5"], x + half, rows[-1] + half + rule["li.5"], net=region.net)
        for y in via_rows:
            layout.add("mcon", x - half, y - half, x + half, y + half, net=region.net)
        if region.net in bottom_nets:
            base = bottom_bus[region.net]
            layout.add("met1", x - strip_half, base, x + strip_half, via_rows[-1] + half + rule["m1.5"], net=region.net)
            if region.net not in outer:
                _via(layout, x, base, region.net)
        else:
            base = top_bus[region.net]
            layout.add("met1", x - strip_half, via_rows[0] - half - rule["m1.5"], x + strip_half, base + bus_width, net=region.net)
            if region.net not in outer:
                _via(layout, x, base, region.net)

    # bottom gate contacts join the strips on either side, which carry the same net
    for finger in plan.fingers:
        gate = terminals[finger.letter].gate
        if gate in bottom_nets:
            left = finger.left - diffusion_length // 2 - strip_half
            right = finger.left + length + diffusion_length // 2 + strip_half
            neighbours = {r.net for r in plan.regions if r.left in (finger.left - diffusion_length, finger.left + length)}
            if neighbours != {gate}:
                raise ValueError(f"a gate on {gate} needs both of its regions on {gate}")
            layout.add("met1", left, bottom_bus[gate], right, low_contact + contact + rule["m1.5"], net=gate)

    for gate, centre in risers:
        base = top_bus[gate]
        layout.add("met1", centre - strip_half, gate_contact - rule["m1.5"], centre + strip_half, base + bus_width, net=gate)
        if gate not in outer:
            _via(layout, centre, base, gate)

    # buses across the row
    buses = {}
    strips = {}
    for rect in layout.rects:
        if rect.layer == "met1" and rect.net is not None:
            strips.setdefault(rect.net, []).append(rect)
    for net, base in list(top_bus.items()) + list(bottom_bus.items()):
        layer = "met1" if net in outer else "met2"
        left = min(r.left for r in strips[net])
        right = max(r.right for r in strips[net])
        if right - left < bus_width:
            left, right = left - (bus_width - (right - left)) // 2, right + (bus_width - (right - left)) // 2
        buses[net] = layout.add(layer, left, base, right, base + bus_width, net=net)

    if kind.threshold_layer:
        grow = rule["lvtn.4b"]
        layout.add(kind.threshold_layer, row_left - grow, -rule["poly.8"] - grow, row_right + grow, tallest + grow)

    inner = layout.bbox(layers=("diff", "poly", "met1", "met2", "li1"))
    space = max(rule["difftap.3"], rule["m1.2"], rule["li.3"])
    return buses, (inner[0] - space, inner[1] - space, inner[2] + space, inner[3] + space)


def snap(value):
    return value - value % tech.grid


def via(layout, x, y, net):
    half_size = rule["via.1a"] // 2
    layout.add("via", x - half_size, y - half_size, x + half_size, y + half_size, net=net)


def _via(layout, x, base, net):
    via(layout, x, base + bus_width // 2, net)
