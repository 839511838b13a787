import importlib.util
import re
from pathlib import Path

import pytest

from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor
from truma.views import lef

root = Path(__file__).resolve().parents[1]
# each block: its cell, the README section that holds its pin table, and its description
blocks = [("truma_amplifier", "Amplifier", root / "designs" / "amplifier" / "amplifier.py"),
          ("truma_comparator", "Comparator", root / "designs" / "comparator" / "comparator.py")]
lef_directions = {"input": "INPUT", "output": "OUTPUT", "probe": "OUTPUT"}


def lef_pins(text):
    """(name, DIRECTION, USE) of each PIN, in order."""
    pins = []
    for block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        name, body = block
        direction = re.findall(r"^    DIRECTION (\w+) ;$", body, re.M)
        use = re.findall(r"^    USE (\w+) ;$", body, re.M)
        if len(direction) != 1 or len(use) != 1:
            raise ValueError(f"pin {name}: no single DIRECTION and USE")
        pins.append((name, direction[0], use[0]))
    if text.count("  PIN ") != len(pins):
        raise ValueError("a PIN has no matching END")
    return pins


def subcircuit_ports(text, cell):
    found = re.findall(rf"^\.subckt {cell} (.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"no single .subckt {cell}")
    return tuple(found[0].split())


def pin_table(readme, heading):
    """The pin table of a README section: {pin: direction}, one row may list several pins."""
    section = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", readme, re.S | re.M)
    if not section:
        raise ValueError(f"no section {heading}")
    lines = section.group(1).splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("| Pin | Direction |"))
    except StopIteration:
        raise ValueError(f"{heading}: no pin table") from None
    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        names = re.findall(r"`(\w+)`", cells[0])
        if len(cells) < 3 or not names or re.sub(r"`\w+`|,|\s", "", cells[0]) or cells[1] not in ("supply", *lef_directions):
            raise ValueError(f"{heading}: garbled pin row {line!r}")
        for name in names:
            table[name] = cells[1]
    if not table:
        raise ValueError(f"{heading}: empty pin table")
    return table


def expected_pins(ports, table):
    pins = []
    for port in ports:
        if port == "vdd":
            pins.append((port, "INOUT", "POWER"))
        elif port == "vss":
            pins.append((port, "INOUT", "GROUND"))
        else:
            pins.append((port, lef_directions[table[port]], "SIGNAL"))
    return pins


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell, heading, description", blocks)
def test_block_lef_pins_match_spice_ports_and_pin_table(cell, heading, description):
    design = load(description)
    # the amplifier's description takes its sizes; the comparator's holds its own
    text = design.netlist(design.load()) if hasattr(design, "load") else design.netlist()
    ports = subcircuit_ports(text, cell)
    table = pin_table((root / "README.md").read_text(), heading)
    assert set(table) == set(ports)
    assert design.directions == table
    assert lef_pins((root / "lef" / f"{cell}.lef").read_text()) == expected_pins(ports, table)


def test_primitive_pins_are_inout_signals():
    text = lef.text(UnitTransistor("nfet_01v8", fingers=2).layout())
    assert lef_pins(text) == [(name, "INOUT", "SIGNAL") for name in "dgsb"]


def test_ring_on_vdd_is_a_power_pin():
    text = lef.text(GuardRing("nwell", net="vdd").layout())
    assert lef_pins(text) == [("vdd", "INOUT", "POWER")]


def test_directions_set_each_signal_pin():
    layout = UnitTransistor("nfet_01v8").layout()
    text = lef.text(layout, {"d": "output", "g": "input", "s": "probe", "b": "input"})
    assert lef_pins(text) == [("d", "OUTPUT", "SIGNAL"), ("g", "INPUT", "SIGNAL"), ("s", "OUTPUT", "SIGNAL"), ("b", "INPUT", "SIGNAL")]


@pytest.mark.parametrize("directions, message", [
    ({"d": "output", "g": "input", "s": "input"}, "lacks b"),
    ({"d": "output", "g": "input", "s": "input", "b": "input", "x": "input"}, "names x"),
    ({"d": "output", "g": "inward", "s": "input", "b": "input"}, "unknown"),
    ({"d": "supply", "g": "input", "s": "input", "b": "input"}, "unknown"),
])
def test_bad_directions_are_refused(directions, message):
    with pytest.raises(ValueError, match=message):
        lef.text(UnitTransistor("nfet_01v8").layout(), directions)


def test_supply_word_on_a_signal_port_is_refused_but_fits_vdd():
    layout = GuardRing("nwell", net="vdd").layout()
    assert "USE POWER" in lef.text(layout, {"vdd": "supply"})
    with pytest.raises(ValueError, match="unknown"):
        lef.text(layout, {"vdd": "input"})


readme = """## Amplifier

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | rails |
| `in` | input | signal |
| `out` | output | signal |

## Next
"""


def test_pin_table_reads_rows_of_several_pins():
    assert pin_table(readme, "Amplifier") == {"vdd": "supply", "vss": "supply", "in": "input", "out": "output"}


@pytest.mark.parametrize("text, message", [
    (readme.replace("| `in` | input", "| `in` | inward"), "garbled"),
    (readme.replace("| `in` | input | signal |", "| in | input | signal |"), "garbled"),
    (readme.replace("| `in` | input | signal |", "| `in` input |"), "garbled"),
    (readme.replace("| Pin |", "| Port |"), "no pin table"),
    (readme.replace("## Amplifier", "## Comparator"), "no section"),
])
def test_pin_table_refuses_bad_input(text, message):
    with pytest.raises(ValueError, match=message):
        pin_table(text, "Amplifier")


pins_text = """  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
  END vdd
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END out
"""


def test_lef_reader_and_comparison():
    table = {"vdd": "supply", "out": "output"}
    assert lef_pins(pins_text) == expected_pins(("vdd", "out"), table)


@pytest.mark.parametrize("text", [
    pins_text.replace("USE POWER", "USE SIGNAL"),
    pins_text.replace("DIRECTION OUTPUT", "DIRECTION INPUT"),
    pins_text.replace("  PIN out\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n  END out\n", ""),
])
def test_lef_comparison_catches_a_wrong_or_missing_pin(text):
    assert lef_pins(text) != expected_pins(("vdd", "out"), {"vdd": "supply", "out": "output"})


@pytest.mark.parametrize("text", [
    pins_text.replace("    USE POWER ;\n", ""),
    pins_text.replace("  END out\n", ""),
])
def test_lef_reader_refuses_a_garbled_pin(text):
    with pytest.raises(ValueError):
        lef_pins(text)


def test_subcircuit_ports_need_one_definition():
    assert subcircuit_ports(".subckt cell a b\n.ends\n", "cell") == ("a", "b")
    with pytest.raises(ValueError):
        subcircuit_ports(".subckt other a b\n", "cell")
