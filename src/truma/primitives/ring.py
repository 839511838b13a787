from dataclasses import dataclass

from truma.layout import Layout
from truma.tech import sky130 as tech

kinds = ("substrate", "nwell", "deep_nwell")

rule = tech.rules
contact = rule["licon.1"]
contact_pitch = rule["licon.1"] + rule["licon.2"]
via_pitch = rule["ct.1"] + rule["ct.2"]
least_width = 290
default_width = 0.29
default_inner = 2.0
default_net = "b"
default_well_net = "nwell"
# keeps contacts on two sides of a corner apart (licon.2, ct.2)
corner_margin = 80


def _um(value):
    return round(value * 1000)


def format_um(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def spread(start, stop, size, pitch):
    """Centres of as many cuts of `size` at `pitch` as fit in [start, stop], centred."""
    room = stop - start
    if room < size:
        return []
    count = (room - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + (room - used) // 2
    first -= first % tech.grid
    return [first + index * pitch + size // 2 for index in range(count)]


@dataclass(frozen=True)
class GuardRing:
    kind: str = "substrate"
    inner_width: float = default_inner
    inner_height: float = default_inner
    width: float = default_width
    net: str = default_net
    well_net: str = default_well_net

    def __post_init__(self):
        if self.kind not in kinds:
            raise ValueError(f"kind: {self.kind!r} is not one of {', '.join(kinds)}")
        for field_name in ("inner_width", "inner_height", "width"):
            value = getattr(self, field_name)
            if not isinstance(value, (int, float)) or _um(value) % tech.grid or _um(value) != round(value * 1000, 6):
                raise ValueError(f"{field_name}: {value!r} is not on the {tech.grid} nm grid")
        if _um(self.width) < least_width:
            raise ValueError(f"width: {self.width} um is under the least ring width of {least_width / 1000} um")
        least_inner = contact + 2 * corner_margin
        for field_name in ("inner_width", "inner_height"):
            if _um(getattr(self, field_name)) < least_inner:
                raise ValueError(f"{field_name}: {getattr(self, field_name)} um is under {least_inner / 1000} um, which leaves a side without contacts")
        for field_name in ("net", "well_net"):
            value = getattr(self, field_name)
            # the cell name holds the nets between underscores
            if not isinstance(value, str) or not value.isidentifier() or not value.isalnum():
                raise ValueError(f"{field_name}: {value!r} is not a port name of letters and digits")
        if self.kind != "deep_nwell" and self.well_net != default_well_net:
            raise ValueError(f"well_net: {self.well_net!r} is set, but only the deep_nwell ring has a well port")
        if self.kind == "deep_nwell" and self.net == self.well_net:
            raise ValueError(f"well_net: {self.well_net!r} must differ from the p-well's net")
        if self.kind == "deep_nwell":
            # the p-well opening in the n-well ring must be as wide as nwell.2a
            least_well = rule["nwell.2a"] - 2 * (_um(self.width) + rule["difftap.11"])
            for field_name in ("inner_width", "inner_height"):
                if _um(getattr(self, field_name)) < least_well:
                    raise ValueError(f"{field_name}: {getattr(self, field_name)} um is under {least_well / 1000} um, "
                                     f"which leaves the p-well opening of a {self.width} um deep_nwell ring narrower than nwell.2a")

    @property
    def name(self):
        """ring_KIND for the default ring, then a part for each field that differs."""
        parts = [f"ring_{self.kind}"]
        if (_um(self.inner_width), _um(self.inner_height)) != (_um(default_inner), _um(default_inner)):
            parts.append(f"inner{format_um(_um(self.inner_width))}x{format_um(_um(self.inner_height))}")
        if _um(self.width) != _um(default_width):
            parts.append(f"width{format_um(_um(self.width))}")
        if self.net != default_net:
            parts.append(f"net{self.net}")
        if self.well_net != default_well_net:
            parts.append(f"well{self.well_net}")
        return "_".join(parts)

    def draw(self, layout, left, bottom, right, top):
        """Draws the ring around the inner box (nm) into layout, and returns its outer box."""
        width = _um(self.width)
        inner = (left, bottom, right, top)
        if self.kind == "substrate":
            return _tap_ring(layout, inner, width, "psdm", self.net)
        if self.kind == "nwell":
            outer = _tap_ring(layout, inner, width, "nsdm", self.net)
            layout.add("nwell", *_grown(outer, rule["difftap.10"]), net=self.net)
            return outer

        # deep n-well: the p-well's P+ ring inside an n-well ring that straddles the deep n-well's edge
        body = _tap_ring(layout, inner, width, "psdm", self.net)
        well_inner = _grown(body, rule["difftap.11"])
        edge = _grown(well_inner, rule["nwell.6"])
        well_outer = _grown(edge, rule["nwell.5"])
        room = (rule["nwell.6"] + rule["nwell.5"] - width) // 2
        room -= room % tech.grid
        tap_inner = _grown(well_inner, room)
        _tap_ring(layout, tap_inner, width, "nsdm", self.well_net)
        _frame(layout, "nwell", well_outer, well_inner, 0, self.well_net)
        layout.add("dnwell", *edge)
        return well_outer

    @property
    def ports(self):
        return (self.net, self.well_net) if self.kind == "deep_nwell" else (self.net,)

    def layout(self):
        cell = Layout(self.name, self.ports)
        inner = (0, 0, _um(self.inner_width), _um(self.inner_height))
        self.draw(cell, *inner)
        cell = cell.at_origin()
        for net in self.ports:
            cell.pin(net, next(r for r in cell.rects if r.layer == "met1" and r.net == net))
        return cell

    def devices(self):
        return []


def _grown(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def _tap_ring(layout, inner, width, implant, net):
    left, bottom, right, top = inner
    outer = _grown(inner, width)
    for box in ((outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
                (outer[0], bottom, left, top), (right, bottom, outer[2], top)):
        layout.add("tap", *box, net=net)
        layout.add("met1", *box, net=net)
    # a met1 hole under the m1.7 area is filled, as nothing fits in it
    if (right - left) * (top - bottom) < rule["m1.7"]:
        layout.add("met1", *inner, net=net)
    grow = rule["psd.5a"] if implant == "psdm" else rule["nsd.5a"]
    hole = min(right - left, top - bottom) - 2 * grow
    # an implant hole narrower than psd.1 or nsd.1 is filled; it is too small to hold a device
    if hole < rule["psd.1" if implant == "psdm" else "nsd.1"]:
        layout.add(implant, *_grown(outer, grow))
    else:
        _frame(layout, implant, outer, inner, grow, net)

    # li1 strap on the centre line
    half = rule["li.1"] // 2
    centre = tuple(value - value % tech.grid for value in _grown(outer, -(width // 2)))
    strap = _grown(centre, half)
    _frame(layout, "li1", strap, _grown(strap, -2 * half), 0, net)

    # contacts, kept off the corner squares
    for cut, size, pitch in (("licon", contact, contact_pitch), ("mcon", rule["ct.1"], via_pitch)):
        for x in spread(left + corner_margin, right - corner_margin, size, pitch):
            for y in (centre[1], centre[3]):
                layout.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net=net)
        for y in spread(bottom + corner_margin, top - corner_margin, size, pitch):
            for x in (centre[0], centre[2]):
                layout.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net=net)
    return outer


def _frame(layout, layer, outer, inner, grow, net):
    left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    in_left, in_bottom, in_right, in_top = inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow
    layout.add(layer, left, bottom, right, in_bottom, net=net)
    layout.add(layer, left, in_top, right, top, net=net)
    layout.add(layer, left, in_bottom, in_left, in_top, net=net)
    layout.add(layer, in_right, in_bottom, right, in_top, net=net)
