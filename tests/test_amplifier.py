import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from truma.sizing.ngspice import Corner, Run, execute, figures, lib_line

root = Path(__file__).resolve().parents[1]
benches = root / "designs" / "amplifier" / "benches"
spec = importlib.util.spec_from_file_location("amplifier", root / "designs" / "amplifier" / "amplifier.py")
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)
sizes = design.load()


def bench_run(name, corner):
    """A bench deck as the sign-off runs it: models, temperature and vdd ahead of the deck's own lines."""
    deck = (benches / f"{name}.sp").read_text().splitlines()
    lines = [deck[0], lib_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include amplifier.spice"] + deck[1:]
    return Run(f"{name}_{corner.name}", "\n".join(lines) + "\n", {"amplifier.spice": design.netlist(sizes)})


def test_subcircuit_ports_hold_the_probed_nodes():
    text = design.netlist(sizes)
    assert ".subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7 pcascode ncascode\n" in text


def test_uncascoded_attempts_keep_the_first_ports():
    plain = {name: fields for name, fields in sizes.items() if name not in ("m6_cascode", "m8_cascode", "taps")}
    text = design.netlist(plain)
    assert ".subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7\n" in text
    assert " d6 " not in text and "pcascode" not in text


def test_cascodes_stand_on_the_diode_nodes():
    nets = {group.name: group.nets for group in design.groups(sizes)}
    assert nets["m6_cascode"] == {"da": "pcascode", "ga": "pcascode", "sa": "g5", "db": "out", "gb": "pcascode",
                                       "sb": "d6", "b": "vdd"}
    assert nets["m8_cascode"] == {"da": "ncascode", "ga": "ncascode", "sa": "g7", "db": "out", "gb": "ncascode",
                                  "sb": "d8", "b": "vss"}
    assert nets["m5_m6"]["out"] == "d6" and nets["m7_m8"]["out"] == "d8"
    assert nets["tap5"] == {"d": "ncascode", "g": "g5", "s": "h", "b": "vdd"}
    assert nets["tap7"] == {"d": "pcascode", "g": "g7", "s": "vss", "b": "vss"}


def test_cascode_pattern_centres_the_replica():
    assert design.cascode_pattern({"replica": 2, "cascode": 5}) == ("DBBAABBBD",)
    assert design.cascode_pattern({"replica": 1, "cascode": 4}) == ("DBBABBD",)


def test_every_parked_node_has_its_switch():
    nets = {group.name: group.nets for group in design.groups(sizes)}
    parked = {"g5": "h", "g7": "vss", "g1": "vcm", "g3": "vcm", "x": "vcm", "reference": "vss", "pbias": "vdd",
              "pcascode": "h", "ncascode": "vss"}
    for node, level in parked.items():
        assert any({group["d"], group["s"]} == {node, level} and group["g"] in ("pd", "enable")
                   for name, group in nets.items() if "d" in group), node
    assert nets["header"] == {"d": "h", "g": "pd", "s": "vdd", "b": "vdd"}
    assert nets["switch"]["g"] == "enable" and nets["foot"]["g"] == "enable"


def test_reference_pin_is_opened_in_power_down():
    nets = {group.name: group.nets for group in design.groups(sizes)}
    assert nets["reference_switch"] == {"d": "iref", "g": "enable", "s": "reference", "b": "vss"}
    # the switch is the one device on the pin, so a driven iref has no path in power-down
    on_pin = [name for name, group in nets.items() if "iref" in {net for port, net in group.items() if port != "b"}]
    assert on_pin == ["reference_switch"]
    reference = nets["m12_m11_m13"]
    assert reference["da"] == reference["ga"] == reference["gb"] == reference["gc"] == "reference"
    assert nets["injector"]["s"] == "reference"


def test_power_down_current_is_the_sum_of_the_pins(tmp_path):
    run = bench_run("supply", Corner("ff_hot", "ff", 85))
    _, text = execute(run, tmp_path)
    names = ["vdd_pd", "vcm_pd", "in_pd", "iref_pd", "idd_pd"]
    printed = [line for line in text.splitlines() if line.startswith(tuple(names))]
    assert len(printed) == 15
    for start in range(0, 15, 5):
        values = figures(run.name, "\n".join(printed[start:start + 5]), names)
        assert values["idd_pd"] == pytest.approx(
            values["vdd_pd"] + values["vcm_pd"] + values["in_pd"] + values["iref_pd"], rel=1e-4)
        assert values["vcm_pd"] >= 0 and values["in_pd"] >= 0
        # the shunt once returned the 10 uA of the driven pin to vss
        assert 0 <= values["iref_pd"] < 1


@pytest.mark.parametrize("patch", sorted((root / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_m6_half_width_patch_is_what_its_generator_writes():
    spec = importlib.util.spec_from_file_location("m6_half_width", root / "tests" / "faults" / "m6_half_width.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (root / "tests" / "faults" / "m6_half_width.patch").read_text() == generator.patch()


def test_layout_puts_every_port_on_the_top_edge():
    spec = importlib.util.spec_from_file_location("layout", root / "designs" / "amplifier" / "layout.py")
    # the layout imports the description by its module name
    sys.path.insert(0, str(root / "designs" / "amplifier"))
    try:
        layout_module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(layout_module)
        cell = layout_module.draw(sizes)
    finally:
        sys.path.remove(str(root / "designs" / "amplifier"))
    top = cell.bbox()[3]
    assert sorted(pin.net for pin in cell.pins) == sorted(design.ports)
    assert all(pin.layer == "met3" and pin.rect.top == top for pin in cell.pins)
    assert all(value % 5 == 0 for rect in cell.rects for value in rect.box)
