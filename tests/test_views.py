import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from truma.primitives.unit import UnitTransistor
from truma.views import lef, spice


def parameters(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e]+)", line)}


def test_diffusion_parasitics_match_hand_calculation():
    # three 2 um fingers: regions s d s d, each 0.29 um long
    unit = UnitTransistor("nfet_01v8_lvt", w=2.0, l=0.5, fingers=3)
    text = spice.text(unit.name, ("d", "g", "s", "b"), unit.devices())
    lines = [parameters(line) for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3
    assert sum(values["as"] for values in lines) == pytest.approx(2 * 0.29 * 2.0, rel=1e-5)
    assert sum(values["ad"] for values in lines) == pytest.approx(2 * 0.29 * 2.0, rel=1e-5)
    assert sum(values["ps"] for values in lines) == pytest.approx(2 * 2 * (0.29 + 2.0), rel=1e-5)
    assert sum(values["pd"] for values in lines) == pytest.approx(2 * 2 * (0.29 + 2.0), rel=1e-5)


def test_each_finger_is_an_instance_of_its_own_width():
    unit = UnitTransistor("pfet_01v8_lvt", w=2.0, l=0.5, fingers=4)
    text = spice.text(unit.name, ("d", "g", "s", "b"), unit.devices())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.split()[0] for line in lines] == ["XM1_1", "XM1_2", "XM1_3", "XM1_4"]
    for line in lines:
        values = parameters(line)
        assert (values["w"], values["l"], values["nf"]) == (2.0, 0.5, 1)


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


def test_schematic_view_simulates_like_separate_fingers(tmp_path):
    # four 2 um fingers against four single 2 um devices, as extraction gives them, at ss and -40 C,
    # where a single w=8 nf=4 instance would carry about 8 % more
    unit = UnitTransistor("pfet_01v8_lvt", w=2.0, l=0.5, fingers=4)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    shutil.copy(kit / "spinit", tmp_path / ".spiceinit")
    library = kit / "sky130.lib.spice"
    single = " ".join(["sky130_fd_pr__pfet_01v8_lvt", "w=2", "l=0.5", "nf=1"])
    deck = tmp_path / "fingers.sp"
    deck.write_text("\n".join([
        "fingers", f".lib {library} ss", ".temp -40",
        spice.text(unit.name, ("d", "g", "s", "b"), unit.devices()),
        "Vs s 0 1.8", "Vg g 0 1.28", "Vview view 0 0.9", "Vsingle single 0 0.9",
        f"X1 view g s s {unit.name}",
    ] + [f"XS{index} single g s s {single}" for index in range(4)] + [
        ".control", "op", "print i(Vview) i(Vsingle)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path)
    currents = dict(re.findall(r"^i\((\w+)\) = ([-\d.e+]+)$", result.stdout, re.M))
    assert set(currents) == {"vview", "vsingle"}, result.stdout + result.stderr
    view, separate = float(currents["vview"]), float(currents["vsingle"])
    assert view > 5e-8
    assert view == pytest.approx(separate, rel=1e-3)
