import re

import pytest

from truma.primitives.unit import UnitTransistor
from truma.views import lef, spice


def parameters(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e]+)", line)}


def test_diffusion_parasitics_match_hand_calculation():
    # three 2 um fingers: regions s d s d, each 0.29 um long
    unit = UnitTransistor("nfet_01v8_lvt", w=2.0, l=0.5, fingers=3)
    text = spice.text(unit.name, ("d", "g", "s", "b"), unit.devices())
    line = next(line for line in text.splitlines() if line.startswith("X"))
    values = parameters(line)
    assert values["w"] == pytest.approx(6.0)
    assert values["nf"] == 3
    assert values["as"] == pytest.approx(2 * 0.29 * 2.0, rel=1e-6)
    assert values["ad"] == pytest.approx(2 * 0.29 * 2.0, rel=1e-6)
    assert values["ps"] == pytest.approx(2 * 2 * (0.29 + 2.0), rel=1e-6)
    assert values["pd"] == pytest.approx(2 * 2 * (0.29 + 2.0), rel=1e-6)


def test_even_fingers_put_the_end_regions_on_the_source():
    unit = UnitTransistor("pfet_01v8", w=1.0, l=0.5, fingers=4)
    device = unit.devices()[0]
    assert device.source_area == 3 * 290 * 1000
    assert device.drain_area == 2 * 290 * 1000


def test_diffusion_matches_drawn_regions():
    unit = UnitTransistor("nfet_01v8", w=1.0, l=0.5, fingers=2)
    layout = unit.layout()
    diffusion = [r for r in layout.rects if r.layer == "diff"]
    gates = [r for r in layout.rects if r.layer == "poly" and r.net is None]
    assert len(diffusion) == 1 and len(gates) == 2
    drawn = diffusion[0].width * diffusion[0].height - sum(g.width for g in gates) * diffusion[0].height
    device = unit.devices()[0]
    assert device.source_area + device.drain_area == drawn


def test_spice_view_has_full_model_name_and_no_multiplier():
    unit = UnitTransistor("pfet_01v8_lvt", fingers=2)
    text = spice.text(unit.name, ("d", "g", "s", "b"), unit.devices())
    assert ".subckt unit_pfet_01v8_lvt_nf2 d g s b" in text
    assert " sky130_fd_pr__pfet_01v8_lvt " in text
    assert not re.search(r"\bm\s*=", text)


def test_lef_pins_and_obstructions():
    layout = UnitTransistor("nfet_01v8", fingers=2).layout()
    text = lef.text(layout)
    assert "CLASS BLOCK ;" in text
    assert re.findall(r"PIN (\w+)", text) == ["d", "g", "s", "b"]
    left, bottom, right, top = layout.bbox()
    assert f"SIZE {right / 1000:.3f} BY {top / 1000:.3f} ;" in text
    assert "OBS" in text and "LAYER li1 ;" in text


def test_lef_refuses_a_layout_off_the_origin():
    layout = UnitTransistor("nfet_01v8").layout().moved(5, 0)
    with pytest.raises(ValueError, match="origin"):
        lef.text(layout)
