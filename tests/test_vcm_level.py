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


@pytest.mark.parametrize("deck", benches, ids=lambda path: path.stem)
def test_every_reference_source_follows_its_parameter(deck):
    text = deck.read_text()
    assert re.search(r"^\.param iref_level=10u$", text, re.MULTILINE), f"{deck.name} has no iref_level default of 10 uA"
    assert sources(text, "I").get("iref") == "{iref_level}"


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
