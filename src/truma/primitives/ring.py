from dataclasses import dataclass

from truma.layout import Layout
from truma.tech import sky130 as tech

kinds = {
    "substrate": {"implant": "psdm", "well": None},
    "nwell": {"implant": "nsdm", "well": "nwell"},
}

rule = tech.rules
contact = rule["licon.1"]
contact_pitch = rule["licon.1"] + rule["licon.2"]
via_pitch = rule["ct.1"] + rule["ct.2"]
least_width = 290
# keeps contacts on two sides of a corner apart (licon.2, ct.2)
corner_margin = 80


def _um(value):
    return round(value * 1000)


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
    inner_width: float = 2.0
    inner_height: float = 2.0
    width: float = 0.29
    net: str = "b"

    def __post_init__(self):
        if self.kind not in kinds:
            raise ValueError(f"kind: {self.kind!r} is not one of {sorted(kinds)}")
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
        if not self.net or not self.net.isidentifier():
            raise ValueError(f"net: {self.net!r} is not a port name")

    @property
    def name(self):
        return f"ring_{self.kind}"

    def draw(self, layout, left, bottom, right, top):
        """Draws the ring around the inner box (nm) into layout."""
        width = _um(self.width)
        outer = (left - width, bottom - width, right + width, top + width)
        sides = {
            "bottom": (outer[0], outer[1], outer[2], bottom),
            "top": (outer[0], top, outer[2], outer[3]),
            "left": (outer[0], bottom, left, top),
            "right": (right, bottom, outer[2], top),
        }
        net = self.net
        implant = kinds[self.kind]["implant"]
        well = kinds[self.kind]["well"]
        enclosure = rule["psd.5a"] if implant == "psdm" else rule["nsd.5a"]
        for box in sides.values():
            layout.add("tap", *box, net=net)
            layout.add("met1", *box, net=net)
        _frame(layout, implant, outer, (left, bottom, right, top), enclosure, net)
        if well:
            grow = rule["difftap.10"]
            layout.add(well, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow, net=net)

        # li1 strap on the centre line
        half = rule["li.1"] // 2
        centre = (outer[0] + width // 2, outer[1] + width // 2, outer[2] - width // 2, outer[3] - width // 2)
        centre = tuple(value - value % tech.grid for value in centre)
        strap = (centre[0] - half, centre[1] - half, centre[2] + half, centre[3] + half)
        _frame(layout, "li1", strap, (strap[0] + 2 * half, strap[1] + 2 * half, strap[2] - 2 * half, strap[3] - 2 * half), 0, net)

        # contacts, kept off the corner squares
        for cut, size, pitch in (("licon", contact, contact_pitch), ("mcon", rule["ct.1"], via_pitch)):
            for x in spread(left + corner_margin, right - corner_margin, size, pitch):
                for y in (centre[1], centre[3]):
                    layout.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net=net)
            for y in spread(bottom + corner_margin, top - corner_margin, size, pitch):
                for x in (centre[0], centre[2]):
                    layout.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net=net)
        return outer

    def layout(self):
        cell = Layout(self.name, (self.net,))
        inner = (0, 0, _um(self.inner_width), _um(self.inner_height))
        self.draw(cell, *inner)
        cell = cell.at_origin()
        bottom = [r for r in cell.rects if r.layer == "met1"][0]
        cell.pin(self.net, bottom)
        return cell

    def devices(self):
        return []


def _frame(layout, layer, outer, inner, grow, net):
    left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    in_left, in_bottom, in_right, in_top = inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow
    layout.add(layer, left, bottom, right, in_bottom, net=net)
    layout.add(layer, left, in_top, right, top, net=net)
    layout.add(layer, left, in_bottom, in_left, in_top, net=net)
    layout.add(layer, in_right, in_bottom, right, in_top, net=net)
