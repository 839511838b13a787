import pytest

from truma import grid
from truma.primitives.array import CommonCentroidPair, UnitArray, three_pattern
from truma.primitives.unit import UnitTransistor

arrays = {name: cell for name, cell in grid.cells().items() if isinstance(cell, (UnitArray, CommonCentroidPair))}


def unit(device="nfet_01v8_lvt", fingers=1, well=""):
    return UnitTransistor(device, fingers=fingers, well=well)


def test_grid_pattern_centroids_against_hand_calculation():
    # row D A B B A D of one-finger units, l 0.5: gate centres at 0.54, 1.89, 3.24, 4.03, 5.38 and 6.73 um,
    # islands broken between A and B and at the dummies; the second row D B A A B D repeats the places
    found = UnitArray(unit(fingers=1)).centroids()
    assert found == {"A": (3635, 0.5), "B": (3635, 0.5), "D": (3635, 0.5)}


def test_three_device_centroids_against_hand_calculation():
    # D AA BB CCCC BB AA D: A at 1.89, 2.68, 12.03, 12.82 um; B at 4.03, 4.82, 9.89, 10.68 um;
    # C at 6.17, 6.96, 7.75, 8.54 um; each averages 7.355 um, the middle of the 14.71 um row
    found = UnitArray(unit("nfet_01v8", fingers=2), three_pattern).centroids()
    assert found == {"A": (7355, 0), "B": (7355, 0), "C": (7355, 0), "D": (7355, 0)}


@pytest.mark.parametrize("name", sorted(arrays))
def test_common_centroid_within_half_pitch(name):
    cell = arrays[name]
    found = cell.centroids()
    devices = [letter for letter in found if letter != "D"]
    for letter in devices[1:]:
        assert abs(found[letter][0] - found[devices[0]][0]) <= cell.unit.pitch / 2
        assert found[letter][1] == found[devices[0]][1]


def test_unit_and_finger_counts():
    devices = {d.name: d for d in UnitArray(unit(fingers=3)).devices()}
    # two units of A per row, two rows, three fingers per unit
    assert devices["MA"].fingers == devices["MB"].fingers == 12
    assert devices["MA"].w == devices["MB"].w == 12 * 2000
    assert devices["MDUMMY"].fingers == 4
    assert devices["MDUMMY"].terminals == ("b", "b", "b", "b")
    pair = {d.name: d for d in CommonCentroidPair(unit(), fingers=2).devices()}
    assert pair["MA"].fingers == pair["MB"].fingers == 4
    assert pair["MA"].terminals == ("da", "ga", "sa", "b")


def test_ports():
    assert CommonCentroidPair(unit(), 1).ports == ("da", "ga", "sa", "db", "gb", "sb", "b")
    assert UnitArray(unit("pfet_01v8"), three_pattern).ports == (
        "da", "ga", "sa", "db", "gb", "sb", "dc", "gc", "sc", "b")
    assert UnitArray(unit(well="isolated")).ports[-2:] == ("b", "nwell")


def test_pair_rows():
    assert CommonCentroidPair(unit(), 3).finger_rows() == ("DAAABBBD", "DBBBAAAD")


@pytest.mark.parametrize("pattern, message", [
    (("DABBAD", "DBAAB"), "unequal length"),
    (("DABBA", "DBAABD"), "unequal length"),
    (("DAbBAD",), "unknown letter"),
    (("DA?BAD",), "unknown letter"),
    (("DACCAD",), "letter B has no units"),
    (("DDDD",), "no device"),
    ((), "tuple of one or more rows"),
    ("DABBAD", "tuple of one or more rows"),
    (("DABBAD", ""), "tuple of one or more rows"),
])
def test_pattern_checks_name_the_field(pattern, message):
    with pytest.raises(ValueError, match=rf"^pattern: .*{message}"):
        UnitArray(unit(), pattern)


def test_isolated_asked_of_pmos():
    with pytest.raises(ValueError, match="^well:"):
        UnitArray(unit("pfet_01v8_lvt", well="isolated"))


@pytest.mark.parametrize("fields, field_name", [
    (dict(unit=unit(fingers=2), fingers=1), "unit"),
    (dict(unit="nfet_01v8_lvt", fingers=1), "unit"),
    (dict(unit=unit(), fingers=0), "fingers"),
    (dict(unit=unit(), fingers=1.0), "fingers"),
])
def test_pair_fields(fields, field_name):
    with pytest.raises(ValueError, match=rf"^{field_name}:"):
        CommonCentroidPair(**fields)


def test_names():
    assert UnitArray(unit(fingers=4, well="isolated")).name == "array_nfet_01v8_lvt_dnw_nf4"
    assert UnitArray(unit("pfet_01v8", fingers=2), three_pattern).name == "array3_pfet_01v8_nf2"
    assert UnitArray(unit(fingers=1), ("DABAD",)).name == "array_nfet_01v8_lvt_DABAD_nf1"
    assert CommonCentroidPair(unit("pfet_01v8_lvt"), 5).name == "pair_pfet_01v8_lvt_nf5"
