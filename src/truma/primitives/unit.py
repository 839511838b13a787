from dataclasses import dataclass

from truma.layout import Device, Layout
from truma.primitives.ring import GuardRing, spread
from truma.tech import sky130 as tech

rule = tech.rules
wells = {"n": ("substrate",), "p": ("nwell",)}
ring_kinds = {"substrate": "substrate", "nwell": "nwell"}
default_w = 2.0
default_l = 0.5

# source and drain length: a contact with licon.11 to the gate on both sides, and
# the kit's 0.29 um diffusion convention for as, ad, ps and pd
diffusion_length = 290
# poly contact to diffusion, the larger of licon.14 and licon.9 for PMOS
gate_contact_space = max(rule["licon.14"], rule["licon.9"])
bus_width = 290
pad_size = 290


def nm(value):
    return round(value * 1000)


def on_grid(field_name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{field_name}: {value!r} is not a number")
    if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % tech.grid:
        raise ValueError(f"{field_name}: {value} um is not on the {tech.grid} nm grid")


def format_um(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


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
    def name(self):
        kind = self.kind
        if (nm(self.w), nm(self.l)) == (nm(default_w), nm(default_l)):
            size = ""
        elif (nm(self.w), nm(self.l)) == (kind.least_w, kind.least_l):
            size = "_min"
        else:
            size = f"_w{format_um(nm(self.w))}_l{format_um(nm(self.l))}"
        return f"unit_{self.device}{size}_nf{self.fingers}"

    @property
    def pitch(self):
        return nm(self.l) + diffusion_length

    def devices(self, name="M1", terminals=("d", "g", "s", "b")):
        w = nm(self.w)
        sources = self.fingers // 2 + 1
        drains = (self.fingers + 1) // 2
        region_area = diffusion_length * w
        region_perimeter = 2 * (diffusion_length + w)
        return [Device(name, self.kind.model, terminals, w * self.fingers, nm(self.l), self.fingers,
                       sources * region_area, drains * region_area,
                       sources * region_perimeter, drains * region_perimeter)]

    def draw_device(self, layout, nets=None):
        """Draws the fingers with straps, diffusion from (0, 0), and returns the box that the ring must enclose."""
        nets = nets or {}
        d, g, s = nets.get("d", "d"), nets.get("g", "g"), nets.get("s", "s")
        polarity = self.kind.polarity
        w, length, fingers, pitch = nm(self.w), nm(self.l), self.fingers, self.pitch
        right = fingers * pitch + diffusion_length
        contact = rule["licon.1"]
        half = contact // 2

        layout.add("diff", 0, 0, right, w)
        implant = "nsdm" if polarity == "n" else "psdm"
        grow = rule["nsd.5a"]
        layout.add(implant, -grow, -grow, right + grow, w + grow)

        # gates and their poly strap
        gate_contact = w + gate_contact_space
        strap_bottom = gate_contact - rule["licon.8a"]
        strap_top = gate_contact + contact + rule["licon.8a"]
        for finger in range(fingers):
            x = diffusion_length + finger * pitch
            layout.add("poly", x, -rule["poly.8"], x + length, strap_bottom)
        layout.add("poly", 0, strap_bottom, right, strap_top, net=g)
        gate_cuts = spread(rule["licon.8"], right - rule["licon.8"], contact, contact + rule["licon.2"])
        for x in gate_cuts:
            layout.add("licon", x - half, gate_contact, x + half, gate_contact + contact, net=g)
        layout.add("npc", gate_cuts[0] - half - rule["npc.5"], gate_contact - rule["npc.5"],
                   gate_cuts[-1] + half + rule["npc.5"], gate_contact + contact + rule["npc.5"])

        # gate strap in li1, out to a met1 pad left of the fingers
        pad_right = -rule["m1.2"]
        pad_left = pad_right - pad_size
        pad_bottom = gate_contact - rule["m1.5"]
        layout.add("li1", pad_left + rule["m1.5"], gate_contact, gate_cuts[-1] + half + rule["li.5"], gate_contact + contact, net=g)
        layout.add("mcon", pad_left + rule["m1.5"], gate_contact, pad_left + rule["m1.5"] + contact, gate_contact + contact, net=g)
        gate_pad = layout.add("met1", pad_left, pad_bottom, pad_right, pad_bottom + pad_size, net=g)

        # source and drain contacts, li1 and met1 strips
        margin = rule["licon.5c"]
        rows = spread(margin, w - margin, contact, contact + rule["licon.2"])
        via_rows = spread(rows[0] - half, rows[-1] + half, contact, contact + rule["ct.2"])
        drain_bus_bottom = pad_bottom + pad_size + rule["m1.2"]
        drain_bus_top = drain_bus_bottom + bus_width
        source_bus_top = -rule["m1.2"]
        source_bus_bottom = source_bus_top - bus_width
        strip_half = half + rule["m1.4"]
        source_strips, drain_strips = [], []
        for region in range(fingers + 1):
            x = region * pitch + diffusion_length // 2
            net = s if region % 2 == 0 else d
            for y in rows:
                layout.add("licon", x - half, y - half, x + half, y + half, net=net)
            layout.add("li1", x - half, rows[0] - half - rule["li.5"], x + half, rows[-1] + half + rule["li.5"], net=net)
            for y in via_rows:
                layout.add("mcon", x - half, y - half, x + half, y + half, net=net)
            if net == s:
                layout.add("met1", x - strip_half, source_bus_bottom, x + strip_half, via_rows[-1] + half + rule["m1.5"], net=s)
                source_strips.append(x)
            else:
                layout.add("met1", x - strip_half, via_rows[0] - half - rule["m1.5"], x + strip_half, drain_bus_top, net=d)
                drain_strips.append(x)
        source_bus = layout.add("met1", source_strips[0] - strip_half, source_bus_bottom,
                                source_strips[-1] + strip_half, source_bus_top, net=s)
        drain_bus = layout.add("met1", drain_strips[0] - strip_half, drain_bus_bottom,
                               drain_strips[-1] + strip_half, drain_bus_top, net=d)

        if self.kind.threshold_layer:
            grow = rule["lvtn.4b"]
            layout.add(self.kind.threshold_layer, -grow, -rule["poly.8"] - grow, right + grow, w + grow)

        inner = layout.bbox(layers=("diff", "poly", "met1", "li1"))
        space = max(rule["difftap.3"], rule["m1.2"], rule["li.3"])
        return {"d": drain_bus, "g": gate_pad, "s": source_bus}, (
            inner[0] - space, inner[1] - space, inner[2] + space, inner[3] + space)

    def ring(self, inner):
        left, bottom, right, top = inner
        return GuardRing(ring_kinds[self.well], (right - left) / 1000, (top - bottom) / 1000)

    def layout(self):
        cell = Layout(self.name, ("d", "g", "s", "b"))
        straps, inner = self.draw_device(cell)
        inner = tuple(value - value % tech.grid if index < 2 else value + (-value) % tech.grid
                      for index, value in enumerate(inner))
        ring = self.ring(inner)
        ring.draw(cell, *inner)
        for net, rect in straps.items():
            cell.pin(net, rect)
        cell.pin("b", next(r for r in cell.rects if r.layer == "met1" and r.net == "b"))
        return cell.at_origin()
