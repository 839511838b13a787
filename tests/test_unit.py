import pytest

from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor
from truma.views import gds


@pytest.mark.parametrize("fields, field_name", [
    (dict(device="nfet_01v8_lvt", fingers=0), "fingers"),
    (dict(device="nfet_01v8_lvt", fingers=-1), "fingers"),
    (dict(device="nfet_01v8_lvt", fingers=2.0), "fingers"),
    (dict(device="nfet_01v8", w=0.415), "w"),
    (dict(device="pfet_01v8", w=0.415), "w"),
    (dict(device="pfet_01v8_lvt", l=0.345), "l"),
    (dict(device="nfet_01v8", l=0.145), "l"),
    (dict(device="nfet_01v8", w=2.001), "w"),
    (dict(device="nokit_nfet"), "device"),
    (dict(device="nfet_01v8", well="nwell"), "well"),
    (dict(device="pfet_01v8", well="substrate"), "well"),
])
def test_field_just_past_limit_names_field(fields, field_name):
    with pytest.raises(ValueError, match=rf"^{field_name}:"):
        UnitTransistor(**fields)


def test_least_sizes_are_accepted():
    assert UnitTransistor("pfet_01v8_lvt", w=0.42, l=0.35, fingers=1).name == "unit_pfet_01v8_lvt_min_nf1"
    assert UnitTransistor("nfet_01v8", w=0.42, l=0.15, fingers=8).name == "unit_nfet_01v8_min_nf8"


def test_well_follows_device():
    assert UnitTransistor("nfet_01v8_lvt").well == "substrate"
    assert UnitTransistor("pfet_01v8").well == "nwell"


def test_names_from_fields():
    assert UnitTransistor("nfet_01v8_lvt", fingers=3).name == "unit_nfet_01v8_lvt_nf3"
    assert UnitTransistor("nfet_01v8", w=1.5, l=0.35, fingers=2).name == "unit_nfet_01v8_w1p5_l0p35_nf2"


@pytest.mark.parametrize("fields, field_name", [
    (dict(kind="nokit"), "kind"),
    (dict(width=0.285), "width"),
    (dict(inner_width=0.325), "inner_width"),
    (dict(inner_height=0.325), "inner_height"),
    (dict(inner_width=2.001), "inner_width"),
    (dict(net="1b"), "net"),
    (dict(net="b_1"), "net"),
    (dict(kind="deep_nwell", well_net="n_well"), "well_net"),
    (dict(kind="substrate", well_net="vdd"), "well_net"),
    (dict(kind="deep_nwell", inner_width=0.425), "inner_width"),
    (dict(kind="deep_nwell", inner_height=0.415, width=0.295), "inner_height"),
])
def test_ring_field_just_past_limit_names_field(fields, field_name):
    with pytest.raises(ValueError, match=rf"^{field_name}:"):
        GuardRing(**fields)


@pytest.mark.parametrize("make", [
    lambda: UnitTransistor("pfet_01v8_lvt", fingers=3),
    lambda: GuardRing("nwell"),
])
def test_equal_descriptions_give_identical_gds(tmp_path, make):
    first, second = make(), make()
    assert first == second and first is not second
    gds.write(first.layout(), tmp_path / "first.gds")
    gds.write(second.layout(), tmp_path / "second.gds")
    assert first.layout().name == second.layout().name
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


def test_different_descriptions_give_different_gds(tmp_path):
    gds.write(UnitTransistor("nfet_01v8", fingers=2).layout(), tmp_path / "a.gds")
    gds.write(UnitTransistor("nfet_01v8", fingers=3).layout(), tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() != (tmp_path / "b.gds").read_bytes()
