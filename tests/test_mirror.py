import importlib.util
import re
from pathlib import Path

import pytest

from truma import grid
from truma.primitives.mirror import Mirror, interdigitate
from truma.primitives.unit import UnitTransistor

root = Path(__file__).resolve().parents[1]
bench = root / "designs" / "primitives" / "benches"
mirrors = {name: cell for name, cell in grid.cells().items() if isinstance(cell, Mirror)}


def unit(device="nfet_01v8_lvt", fingers=3):
    return UnitTransistor(device, fingers=fingers)


def centroids(mirror):
    plan = mirror.plan()
    places = {}
    for finger in plan.fingers:
        places.setdefault(finger.letter, []).append(finger.left + plan.length / 2)
    return {letter: sum(x) / len(x) for letter, x in places.items()}


def test_pattern_for_one_to_two_with_three_fingers():
    # hand count: A holds 1 unit of 3 fingers, B 2 units of 3, one dummy finger at each end
    pattern = Mirror(unit(fingers=3), (1, 2)).pattern
    assert pattern == "DBBBAAABBBD"
    assert pattern.count("A") == 3 and pattern.count("B") == 6
    places = {letter: [i for i, l in enumerate(pattern) if l == letter] for letter in "AB"}
    assert sum(places["A"]) / 3 == 5 and sum(places["B"]) / 6 == 5


@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (1, 4), (2, 3)])
@pytest.mark.parametrize("fingers", [2, 3, 8])
def test_unit_counts_and_dummies(ratio, fingers):
    mirror = Mirror(unit(fingers=fingers), ratio, dummies=2)
    pattern = mirror.pattern
    assert pattern.startswith("DD") and pattern.endswith("DD") and pattern.count("D") == 4
    assert pattern.count("A") == ratio[0] * fingers
    assert pattern.count("B") == ratio[1] * fingers


@pytest.mark.parametrize("name", sorted(mirrors))
def test_drawn_centroids_coincide(name):
    mirror = mirrors[name]
    if name.endswith("_1to1_nf1"):
        pytest.xfail("truma:miss:mirror_1to1_nf1_centroid: one finger each cannot share a centroid in one row")
    found = centroids(mirror)
    assert abs(found["A"] - found["B"]) <= mirror.unit.pitch / 2


def test_interdigitation_is_symmetric_for_even_counts():
    for inputs, outputs in [(2, 2), (4, 8), (8, 32), (6, 12)]:
        pattern = interdigitate(inputs, outputs)
        assert pattern == pattern[::-1]


@pytest.mark.parametrize("fields, field_name", [
    (dict(ratio=(0, 1)), "ratio"),
    (dict(ratio=(1, 0)), "ratio"),
    (dict(ratio=(1, -2)), "ratio"),
    (dict(ratio=(1, 1.5)), "ratio"),
    (dict(ratio=(1, True)), "ratio"),
    (dict(ratio=2), "ratio"),
    (dict(output_w=0.415), "output_w"),
    (dict(output_w=1.902), "output_w"),
    (dict(dummies=0), "dummies"),
    (dict(dummies=-1), "dummies"),
    (dict(dummies=1.0), "dummies"),
])
def test_field_just_past_limit_names_field(fields, field_name):
    with pytest.raises(ValueError, match=rf"^{field_name}:"):
        Mirror(unit(), **fields)


def test_unit_must_be_a_unit_transistor():
    with pytest.raises(ValueError, match="^unit:"):
        Mirror("nfet_01v8_lvt")


def test_least_output_width_is_accepted():
    assert Mirror(unit(), output_w=0.42).output_w == 0.42


def test_trim_drawn_ratio_against_hand_calculation():
    # one input unit of 4 fingers of 2.0 um, one output unit of 4 fingers of 1.95 um: 7.8 / 8.0
    mirror = mirrors["mirror_pfet_01v8_lvt_trim_nf4"]
    assert mirror.drawn_ratio == pytest.approx(0.975, abs=1e-12)
    device = {d.name: d for d in mirror.devices()}
    assert device["MOUT"].w / device["MIN"].w == pytest.approx(0.975, abs=1e-12)
    assert device["MOUT"].fingers == device["MIN"].fingers == 4


def test_bench_deck_is_current():
    spec = importlib.util.spec_from_file_location("mirrors_bench", bench / "mirrors.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = module.deck()
    assert (bench / "mirrors.sp").read_text() == text
    assert text.count('echo "ratio_error_pct = $&error"') == len(mirrors) == 56
    trim = text.split("* mirror_nfet_01v8_lvt_trim_nf4, drawn ratio 0.975\n")[1].split("\n\n")[0]
    index = trim.split()[0][1:]
    assert f"let error = 100 * (-i(Vout{index}) / (1e-05 * 0.975) - 1)" in text


def test_bench_senses_current_by_polarity():
    text = (bench / "mirrors.sp").read_text()
    nmos = text.split("* mirror_nfet_01v8_lvt_1to4_nf1")[1].split("\n\n")[0]
    pmos = text.split("* mirror_pfet_01v8_lvt_1to4_nf1")[1].split("\n\n")[0]
    assert re.search(r"^I\d+ vdd in\d+ ", nmos, re.M) and " 0 mirror_nfet_01v8_lvt_1to4_nf1" in nmos
    assert re.search(r"^I\d+ in\d+ 0 ", pmos, re.M) and " vdd mirror_pfet_01v8_lvt_1to4_nf1" in pmos
    nmos_index = re.search(r"^X(\d+) ", nmos, re.M).group(1)
    pmos_index = re.search(r"^X(\d+) ", pmos, re.M).group(1)
    assert f"(-i(Vout{nmos_index}) /" in text and f"(i(Vout{pmos_index}) /" in text


def test_names_carry_every_field_that_differs():
    assert Mirror(unit(fingers=2)).name == "mirror_nfet_01v8_lvt_1to1_nf2"
    assert Mirror(unit(fingers=2), dummies=2).name == "mirror_nfet_01v8_lvt_1to1_dummies2_nf2"
    assert Mirror(unit(fingers=4), output_w=1.95, dummies=3).name == "mirror_nfet_01v8_lvt_trim_dummies3_nf4"
    assert Mirror(unit(fingers=1), (2, 3), output_w=1.5, dummies=2).name == "mirror_nfet_01v8_lvt_2to3_out1p5_dummies2_nf1"
