import klayout.db as db
import pytest

from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor


def merged(layout, layer, net=None):
    region = db.Region()
    for rect in layout.rects:
        if rect.layer == layer and (net is None or rect.net == net):
            region.insert(db.Box(*rect.box))
    return region.merged()


@pytest.mark.parametrize("primitive", [
    GuardRing("substrate"),
    GuardRing("nwell"),
    GuardRing("substrate", inner_width=7.3, inner_height=0.33),
    UnitTransistor("nfet_01v8_lvt", fingers=5),
    UnitTransistor("pfet_01v8", fingers=1),
])
@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_is_one_closed_piece(primitive, layer):
    layout = primitive.layout()
    ring = merged(layout, layer, "b")
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1


@pytest.mark.parametrize("primitive", [GuardRing("substrate"), GuardRing("nwell"), UnitTransistor("nfet_01v8", fingers=2)])
def test_ring_contacted_on_every_side(primitive):
    layout = primitive.layout()
    tap = merged(layout, "tap", "b")
    hole = db.Region(db.Polygon(list(next(tap.each()).each_point_hole(0))))
    for cut in ("licon", "mcon"):
        cuts = merged(layout, cut, "b")
        box = hole.bbox()
        for side in (db.Box(box.left - 1000, box.bottom, box.left, box.top),
                     db.Box(box.right, box.bottom, box.right + 1000, box.top),
                     db.Box(box.left, box.bottom - 1000, box.right, box.bottom),
                     db.Box(box.left, box.top, box.right, box.top + 1000)):
            assert not (cuts & db.Region(side)).is_empty(), (cut, side)


def test_nwell_ring_sits_in_its_well():
    layout = GuardRing("nwell").layout()
    well = merged(layout, "nwell")
    assert (merged(layout, "tap") - well).is_empty()
    assert merged(layout, "psdm").is_empty()
    substrate = GuardRing("substrate").layout()
    assert merged(substrate, "nwell").is_empty()
    assert (merged(substrate, "tap") - merged(substrate, "psdm")).is_empty()
