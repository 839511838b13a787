import sys
from pathlib import Path

import klayout.db as db

from truma.tech import sky130 as tech

rule = tech.rules
width = 290
contact = rule["licon.1"]
# a dense contact pitch along a ring, 0.5 um
dense = 500


class Drawing:
    def __init__(self, name):
        self.library = db.Layout()
        self.library.dbu = tech.dbu_um
        self.cell = self.library.create_cell(name)

    def add(self, layer, left, bottom, right, top):
        self.cell.shapes(self.library.layer(*tech.layers[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.library.layer(*tech.labels["met1"])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.library.write(str(path), options)


def ring(drawing, left, bottom, right, top, implant="psdm", net="b", gap=None, bottom_contacts=None, label=True):
    """A tap ring of width 0.29 um around the inner box (nm), contacted and strapped in li1 and met1.

    gap leaves the bottom side open from x = gap[0] to gap[1]. bottom lists the
    contact centres of the bottom side, every 0.5 um by default.
    """
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
    if gap:
        sides[0:1] = [(outer[0], outer[1], gap[0], bottom), (gap[1], outer[1], outer[2], bottom)]
    for box in sides:
        for layer in ("tap", "li1", "met1"):
            drawing.add(layer, *box)
    grow = rule["psd.5a"]
    drawing.add(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    if implant == "nsdm":
        grow = rule["difftap.10"]
        drawing.add("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    # contacts on the centre line
    centre = width // 2
    lines = {"bottom": ("x", bottom - centre, left, right), "top": ("x", top + centre, left, right),
             "left": ("y", left - centre, bottom, top), "right": ("y", right + centre, bottom, top)}
    for side, (axis, fixed, start, stop) in lines.items():
        positions = list(range(start + dense // 2, stop - contact // 2 + 1, dense))
        if side == "bottom" and bottom_contacts is not None:
            positions = bottom_contacts
        if side == "bottom" and gap:
            positions = [p for p in positions if not gap[0] - contact <= p <= gap[1] + contact]
        for position in positions:
            x, y = (position, fixed) if axis == "x" else (fixed, position)
            for layer in ("licon", "mcon"):
                drawing.add(layer, x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
    if label:
        drawing.label(net, (left + right) // 2, top + centre)


def device(drawing, left, bottom, right, top, implant="nsdm"):
    drawing.add("diff", left, bottom, right, top)
    grow = rule["nsd.5a"]
    drawing.add(implant, left - grow, bottom - grow, right + grow, top + grow)
    drawing.add("poly", (left + right) // 2 - 250, bottom - 130, (left + right) // 2 + 250, top + 130)


def _single(name, gap=None, device_left=None):
    # one 4 by 3 um ring, with a 2 by 2 um device at device_left
    drawing = Drawing(name)
    ring(drawing, 0, 0, 4000, 3000, gap=gap)
    if device_left is not None:
        device(drawing, device_left, 500, device_left + 2000, 2500)
    return drawing


def closed_device():
    return _single("closed_device", device_left=1000)


def gapped_device():
    return _single("gapped_device", gap=(1500, 2500), device_left=1000)


def gapped_empty():
    return _single("gapped_empty", gap=(1000, 1600))


def closed_empty():
    return _single("closed_empty")


def shared_side():
    # the right side of the first ring is the left side of the second
    drawing = Drawing("shared_side")
    ring(drawing, 0, 0, 4000, 3000)
    ring(drawing, 4290, 0, 8290, 3000)
    device(drawing, 1000, 500, 3000, 2500)
    device(drawing, 5290, 500, 7290, 2500)
    return drawing


def _spaced(name, gaps, length=20000):
    # each gap's middle on the bottom side lies gap / 2 from the edges of the two nearest contacts
    drawing = Drawing(name)
    reach = contact + rule["licon.2"]
    positions = list(range(dense // 2, length - contact // 2 + 1, dense))
    for middle, gap in gaps:
        start = middle - gap // 2 - contact // 2
        stop = middle + gap // 2 + contact // 2
        positions = [p for p in positions if p <= start - reach or p >= stop + reach] + [start, stop]
    ring(drawing, 0, 0, length, 1000, bottom_contacts=sorted(positions))
    return drawing


def untapped_past():
    return _spaced("untapped_past", [(10000, 10300)])


def untapped_within():
    return _spaced("untapped_within", [(10000, 9700)])


def two_untapped_small_first():
    return _spaced("two_untapped_small_first", [(7000, 10300), (21000, 11000)], length=28000)


def two_untapped_large_first():
    return _spaced("two_untapped_large_first", [(7000, 11000), (21000, 10300)], length=28000)


def missing():
    return _single("missing", device_left=6000)


def missing_nwell():
    # a PMOS in its n-well with a P+ ring around it, which is the wrong kind
    drawing = Drawing("missing_nwell")
    ring(drawing, 0, 0, 4000, 3000)
    device(drawing, 1000, 500, 3000, 2500, implant="psdm")
    drawing.add("nwell", 640, 140, 3360, 2860)
    return drawing


def isolated_no_well_ring():
    # an NMOS on a p-well ring inside deep n-well, with no n-well ring to close the deep n-well
    drawing = Drawing("isolated_no_well_ring")
    ring(drawing, 0, 0, 4000, 3000)
    device(drawing, 1000, 500, 3000, 2500)
    drawing.add("dnwell", -1500, -1500, 5500, 4500)
    return drawing


def _two_gaps(name, first, second):
    drawing = Drawing(name)
    ring(drawing, 0, 0, 4000, 3000, gap=(1500, 1500 + first))
    ring(drawing, 8000, 0, 12000, 3000, gap=(9500, 9500 + second))
    return drawing


def two_open_small_first():
    return _two_gaps("two_open_small_first", 400, 1200)


def two_open_large_first():
    return _two_gaps("two_open_large_first", 1200, 400)


def _stacked(name, with_via2):
    # the ring's met1 carries no label; a via, met2, via2 and a labelled met3 shape reach it from above
    drawing = Drawing(name)
    ring(drawing, 0, 0, 4000, 3000, label=False)
    drawing.add("via", 1925, -220, 2075, -70)
    drawing.add("met2", 1840, -300, 2160, 10)
    if with_via2:
        drawing.add("via2", 1900, -245, 2100, -45)
    drawing.add("met3", 1835, -315, 2165, 1000)
    drawing.cell.shapes(drawing.library.layer(*tech.labels["met3"])).insert(db.Text("b", db.Trans(2000, 800)))
    return drawing


def stacked_label():
    return _stacked("stacked_label", True)


def stacked_no_via2():
    return _stacked("stacked_no_via2", False)


cases = [closed_device, gapped_device, gapped_empty, closed_empty, shared_side, untapped_past, untapped_within,
         missing, missing_nwell, isolated_no_well_ring, two_open_small_first, two_open_large_first, two_untapped_small_first,
         two_untapped_large_first, stacked_label, stacked_no_via2]


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for case in cases:
        case().write(out / f"{case.__name__}.gds")
    # a file that is not a layout
    (out / "unreadable.gds").write_bytes(b"not a layout\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
