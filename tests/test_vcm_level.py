import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from truma.sizing.ngspice import figures

root = Path(__file__).resolve().parents[1]
benches = sorted((root / "designs" / "amplifier" / "benches").glob("*.sp"))


def sources(deck, kind="V"):
    """Sources of one kind by the node they drive (the positive node of a voltage source, the one a current
    source feeds from ground), with the value field."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in (kind, kind.lower()):
            if kind == "V" and fields[2] == "0":
                found[fields[1]] = " ".join(fields[3:])
            elif kind == "I" and fields[1] == "0":
                found[fields[2]] = " ".join(fields[3:])
    return found


@pytest.mark.parametrize("deck", benches, ids=lambda path: path.stem)
def test_every_vcm_source_and_load_rail_follow_the_parameter(deck):
    text = deck.read_text()
    driven = sources(text)
    assert "vcm" in driven, f"{deck.name} drives no vcm"
    assert re.search(r"^\.param vcm_level=0\.9$", text, re.MULTILINE), f"{deck.name} has no vcm_level default of 0.9 V"
    assert driven["vcm"] == "{vcm_level}"
    # the output bench holds out itself where the others return RL to a rail
    held = "rail" if "rail" in driven else "out"
    assert driven.get(held) == "{vcm_level}", f"{deck.name} holds neither a rail nor out at vcm_level"


def reference_feed(deck):
    """The value that sets the current into iref: an ideal source's, or that of the sink on the diode of the PMOS
    mirror whose output reaches the pin, directly or through a sensing source of 0 V."""
    if "iref" in sources(deck, "I"):
        return sources(deck, "I")["iref"]
    lines = [line.split() for line in deck.splitlines() if line.split()]
    pin = "iref"
    for fields in lines:
        if fields[0][0] in "Vv" and fields[2] == "iref" and fields[3] == "0":
            pin = fields[1]
    outputs = [fields for fields in lines if fields[0][0] in "Xx" and "sky130_fd_pr__pfet_01v8" in fields
               and fields[1] == pin]
    assert len(outputs) == 1, f"no single PMOS mirror output on {pin}"
    _, _, gate, source, body, *_ = outputs[0]
    diodes = [fields for fields in lines if fields[0][0] in "Xx" and fields[1:5] == [gate, gate, source, body]]
    assert len(diodes) == 1, f"no single PMOS diode on {gate}"
    sinks = [" ".join(fields[3:]) for fields in lines if fields[0][0] in "Ii" and fields[1:3] == [gate, "0"]]
    assert len(sinks) == 1, f"no single sink on {gate}"
    return sinks[0]


@pytest.mark.parametrize("deck", benches, ids=lambda path: path.stem)
def test_every_reference_source_follows_its_parameter(deck):
    text = deck.read_text()
    assert re.search(r"^\.param iref_level=10u$", text, re.MULTILINE), f"{deck.name} has no iref_level default of 10 uA"
    assert reference_feed(text) == "{iref_level}"


def test_reference_through_a_mirror_is_followed():
    deck = ("Ireference bias 0 {iref_level}\nXdiode bias bias supply supply sky130_fd_pr__pfet_01v8 w=4 l=2\n"
            "Xout fed bias supply supply sky130_fd_pr__pfet_01v8 w=4 l=2\nVref fed iref 0\n")
    assert reference_feed(deck) == "{iref_level}"
    assert reference_feed(deck.replace("{iref_level}", "12u")) == "12u"
    with pytest.raises(AssertionError, match="diode"):
        reference_feed(deck.replace("Xdiode bias bias", "Xdiode bias other"))
    with pytest.raises(AssertionError, match="mirror"):
        reference_feed(deck.replace("Vref fed iref 0", "Vref fed other 0"))


def test_signoff_deck_drives_vcm_and_the_load_at_the_row_level(tmp_path):
    # the deck as signoff writes it for the low-supply row, then run to its operating point alone
    command = ["signoff", "sim", "signoff/amplifier.toml", "ac", "--corner", "tt", "--schematic", "--samples", "0",
               "--at", "vdd=1.71", "--at", "vcm_level=0.95"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    written = list((root / "build" / "signoff").glob("amplifier.sim.ac/spec/ac/tt*vcm_level_0.95*vdd_1.71*/run.sp"))
    assert len(written) == 1, f"expected one deck, found {written}"
    folder = written[0].parent

    deck = written[0].read_text()
    start, end = deck.index(".control"), deck.index(".endc")
    probe = ["op", 'echo "vdd_level = $&v(vdd)"', 'echo "vcm_level = $&v(vcm)"', 'echo "rail_level = $&v(rail)"']
    deck = deck[:start] + "\n".join([".control", "set num_threads=1"] + probe) + "\n" + deck[end:]
    for name in os.listdir(folder):
        if name != "run.sp" and (folder / name).is_file():
            shutil.copy(folder / name, tmp_path / name)
    (tmp_path / "probe.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    levels = figures("vcm_level probe", run.stdout, ["vdd_level", "vcm_level", "rail_level"])
    assert levels["vdd_level"] == pytest.approx(1.71, abs=1e-6)
    assert levels["vcm_level"] == pytest.approx(0.95, abs=1e-6)
    assert levels["rail_level"] == pytest.approx(0.95, abs=1e-6)
