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


@pytest.mark.parametrize("primitive", [
    GuardRing("deep_nwell"),
    UnitTransistor("nfet_01v8_lvt", fingers=3, well="isolated"),
])
@pytest.mark.parametrize("net", ["b", "nwell"])
@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_deep_nwell_rings_are_closed_pieces(primitive, net, layer):
    ring = merged(primitive.layout(), layer, net)
    assert ring.count() == 1
    assert next(ring.each()).holes() == 1


def test_deep_nwell_ring_encloses_the_well():
    layout = GuardRing("deep_nwell").layout()
    deep = merged(layout, "dnwell")
    well = merged(layout, "nwell")
    body = merged(layout, "tap", "b")
    outer = merged(layout, "tap", "nwell")
    assert deep.count() == 1 and well.count() == 1 and next(well.each()).holes() == 1
    # p-well tap inside the deep n-well and clear of the n-well, the n-well tap in the n-well
    assert (body - deep).is_empty() and (body & well).is_empty()
    assert (outer - well).is_empty()
    assert body.separation_check(well, 130).is_empty()
    # the n-well straddles the deep n-well edge: 0.4 um outside, 1.03 um inside
    assert (deep - well.extents()).is_empty()
    assert (deep.sized(400) - well.extents()).is_empty()
    assert deep.width_check(3000).is_empty()
    assert deep.enclosing_check(well, 1030).is_empty()
    assert (merged(layout, "psdm") & well).is_empty()


def test_isolated_body_is_its_own_net():
    cell = UnitTransistor("nfet_01v8_lvt", fingers=2, well="isolated")
    assert cell.layout().ports == ("d", "g", "s", "b", "nwell")
    assert {device.terminals[3] for device in cell.devices()} == {"b"}
    with pytest.raises(ValueError, match="^well_net:"):
        GuardRing("deep_nwell", net="nwell")


@pytest.mark.parametrize("first, second", [
    (GuardRing("substrate"), GuardRing("substrate", inner_width=2.005)),
    (GuardRing("substrate"), GuardRing("substrate", inner_height=2.005)),
    (GuardRing("substrate", 3.0, 2.0), GuardRing("substrate", 2.0, 3.0)),
    (GuardRing("nwell"), GuardRing("nwell", width=0.295)),
    (GuardRing("nwell"), GuardRing("nwell", net="vdd")),
    (GuardRing("deep_nwell"), GuardRing("deep_nwell", well_net="vdd")),
    (GuardRing("deep_nwell", net="vdd"), GuardRing("deep_nwell", well_net="vdd")),
    (GuardRing("substrate"), GuardRing("nwell")),
])
def test_rings_that_differ_have_different_names(first, second):
    assert first.name != second.name
    assert first.layout().name == first.name and second.layout().name == second.name


def test_equal_rings_have_equal_names():
    assert GuardRing("nwell", 3.5, 2.0, width=0.5, net="vdd").name == GuardRing("nwell", 3.5, 2.0, 0.5, "vdd").name
    assert GuardRing("substrate", 2.0, 2.0, 0.29, "b").name == GuardRing("substrate").name == "ring_substrate"


def test_ring_name_from_fields():
    assert GuardRing("deep_nwell", 4.0, 4.0, net="pwell", well_net="vdd").name == "ring_deep_nwell_inner4x4_netpwell_wellvdd"
    assert GuardRing("nwell", 3.5, 2.0, width=0.5, net="vdd").name == "ring_nwell_inner3p5x2_width0p5_netvdd"
